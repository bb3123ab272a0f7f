import re

import numpy as np

import spice

SIGMA_MIN_DEVICE = 0.015
MIN_AREA = 20e-9
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise spice.SimError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def devices(log, prefixes):
    """(name, nfin, l) of every transistor whose name starts with one of prefixes (such as n.xdut.),
    from a runnable listing, sorted by name."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith(tuple(p.lower() for p in prefixes)):
            continue
        if not any(re.fullmatch(r"[np]mos_\w+", word) for word in words):
            raise spice.SimError(f"unexpected device line: {line.strip()[:120]}")
        text = " ".join(words)
        nfin = re.search(r"\bnfin\s*=\s*(\S+)", text)
        length = re.search(r"\bl\s*=\s*(\S+)", text)
        if not nfin or not length:
            raise spice.SimError(f"{words[0]} has no nfin or no l")
        found.append((words[0], number(nfin[1]), number(length[1])))
    if not found:
        raise spice.SimError(f"the listing holds no transistor under {', '.join(prefixes)}")
    names = [name for name, _, _ in found]
    if len(set(names)) != len(names):
        raise spice.SimError("the listing names a transistor twice")
    return sorted(found)


def offsets(devices, seed, sigma=SIGMA_MIN_DEVICE):
    """Threshold offset of every device for one seed, sigma falling as 1/sqrt(nfin * l / 20n)."""
    rng = np.random.default_rng(seed)
    return [(name, sigma / np.sqrt(nfin * length / MIN_AREA) * rng.standard_normal())
            for name, nfin, length in devices]


def control(shifts):
    """Control lines that set delvtrand on every device and then print each value back."""
    lines = [f"alter @{name}[delvtrand] = {shift:.6e}" for name, shift in shifts]
    for index, (name, _) in enumerate(shifts):
        lines += [f"let delvt_{index} = @{name}[delvtrand]", f"print delvt_{index}"]
    return "\n".join(lines)


def check(log, shifts, label):
    """Raise unless the log reads back every offset that control() set."""
    read = spice.measures(log, [f"delvt_{index}" for index in range(len(shifts))])
    for (name, shift), value in zip(shifts, read.values()):
        if not np.isclose(value, shift, rtol=1e-4, atol=1e-9):
            raise spice.SimError(f"{label}: {name} reads back delvtrand {value}, not {shift}")
