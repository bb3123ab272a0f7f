import numpy as np


class MeasureError(ValueError):
    pass


def _series(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError("time and value differ in length")
    if t.size < 2:
        raise MeasureError("fewer than two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("a point is not a number")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    return t, v


def crossings(t, v, level, edge):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    t, v = _series(t, v)
    above = v >= level
    index = np.nonzero(above[1:] & ~above[:-1] if edge == "rise" else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def transitions(t, v, level):
    """Times of every crossing of level, rising and falling, in order."""
    return np.sort(np.concatenate([crossings(t, v, level, edge) for edge in ("rise", "fall")]))


def periods(t, v, level, edge="rise"):
    times = crossings(t, v, level, edge)
    if times.size < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(times)


def duty(t, v, level):
    """High time over period for each whole cycle that starts on a rising edge."""
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    out = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"cycle at {start:g} s has {inside.size} falling edges")
        out.append((inside[0] - start) / (end - start))
    if not out:
        raise MeasureError("no whole cycle")
    return np.array(out)


def edges_between(times, start, end):
    times = np.asarray(times, dtype=float)
    return int(np.count_nonzero((times > start) & (times <= end)))


def nearest_offsets(reference, edges):
    """For each reference time, the signed time of the nearest edge after minus before (edge - reference)."""
    reference, edges = np.asarray(reference, dtype=float), np.asarray(edges, dtype=float)
    if reference.size == 0 or edges.size == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(edges, reference), 1, edges.size - 1) if edges.size > 1 else np.zeros(reference.size, int)
    before, after = edges[np.maximum(index - 1, 0)], edges[index]
    pick = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    return pick - reference


def worst(values, sense):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values, or a value that is not a number")
    return float(values.max() if sense == "max" else values.min())


def supply_power(t, current, vdd, start, end):
    """Mean power drawn from a supply over [start, end]; current is the source's branch current (negative when sourcing)."""
    t, current = _series(t, current)
    if not (t[0] <= start < end <= t[-1]):
        raise MeasureError("the window lies outside the run")
    inside = (t >= start) & (t <= end)
    ts = np.concatenate(([start], t[inside], [end]))
    cs = np.interp(ts, t, current)
    energy = np.sum(0.5 * (cs[1:] + cs[:-1]) * np.diff(ts)) * vdd
    return float(-energy / (end - start))


def _inside(edges, start, end):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be numbers that rise")
    return edges[(edges >= start) & (edges <= end)]


def last_period(rises, falls, start, end):
    """The last whole period inside [start, end], between two rising or two falling edges, whichever pair ends
    later."""
    found = []
    for edges in (rises, falls):
        inside = _inside(edges, start, end)
        if inside.size >= 2:
            found.append((inside[-1], inside[-1] - inside[-2]))
    if not found:
        raise MeasureError(f"no whole period between {start:g} and {end:g} s")
    return max(found)[1]


def mean_period(rises, falls, start, end, count):
    """The mean of the last count whole periods inside [start, end], averaged over the edge kinds that hold them."""
    means = []
    for edges in (rises, falls):
        inside = _inside(edges, start, end)
        if inside.size > count:
            means.append((inside[-1] - inside[-1 - count]) / count)
    if not means:
        raise MeasureError(f"no {count} whole periods between {start:g} and {end:g} s")
    return float(np.mean(means))
