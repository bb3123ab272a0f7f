import concurrent.futures
import os
import subprocess
import sys

import numpy as np

import measure
import mismatch
import spice
from drive import driver, level_points

# against a 500 ps cycle, the shorter reset moves the offset by 0.04 ps at tt and 0.09 ps at ss,
# which the 40 searches of the mismatch run accept for their run time
CYCLE = 300e-12
CLOCK_START = 150e-12
SOURCE_EDGE = 20e-12
REF_IN_EDGE = 50e-12
REF_IN_OHMS = 100.0
SPAN = 40e-12
POINTS = 16
NOMINAL_POINTS = 8
RESOLUTION = 0.05e-12
REF_PERIOD = 4e-9
POWER_CYCLES = 4
POWER_TAIL = 0.25e-9
RESOLVE_SKEWS = (-0.1e-12, -0.01e-12, 0.01e-12, 0.1e-12)
RESOLVE_CYCLE = 1e-9
CLEAR_END = 50e-12
CLEAR_EDGE = 0.2e-9
CLEAR_HELD_END = 0.6e-9
DIVIDER_START = 1.0e-9
CLEAR_CLOCK = 1.5e-9
CLEAR_DATA_LEAD = 30e-12

SEEDS = range(1, 21)
MISMATCHED = ("n.xbbpd.", "n.xrefrx.")
# the seeds' offsets sit within 1.2 ps of the nominal one at tt and ff and 1.9 ps at ss; 64 steps of the
# resolution take six decisions, and a search whose span misses reaches beyond it
SEED_SPREAD = 1.6e-12

RETRY_SPREAD = 0.9e-12
RETRY_FIRST = 4
RETRY_POINTS = 3

# traces
READ = 0.8
HOLD = 0.82
SPARE_LEAD = 30e-12
TRACE_CYCLES = 64
# at ss a late pulse that still falls 30 ps into the reset turned the next decision at the bracket's early
# end, so the proof goes as far late as a search steps before its second reach, and as far early as the spare
PROOF_LATE = 2 * SEED_SPREAD
# the nominal runs' bracket is no wider than the resolution around the centre
PROOF_SPREAD = 2 * RESOLUTION

MODES = {
    # mode: (cal_mode, clock pin, data pin)
    "normal": (0, "ref", "fb"),
    "cal": (1, "fb", "rep_div"),
}

# the detector, its receiver and the loads of the nets around them
SURROUNDINGS = """
vblk vblk 0 {vdd}
vrx vrx 0 {vdd}
vdrv vdrv 0 {vdd}
rin ref_src ref_in {ohms*rscale}
cin ref_in 0 {0.5f*cscale}
xrefrx ref_in ref vrx 0 refrx
xbbpd ref fb rep_div cal_mode clear early early_b vblk 0 bbpd

* divider output stages
nnfbd fb fb_src 0 0 nmos_lvt nfin=2 l=20n
npfbd fb fb_src vdrv vdrv pmos_lvt nfin=2 l=20n
nnrpd rep_div rep_src 0 0 nmos_lvt nfin=2 l=20n
nprpd rep_div rep_src vdrv vdrv pmos_lvt nfin=2 l=20n

* wires
* fb, rep_div and early have no stated wire load, so 1 fF each is assumed
cref ref 0 {2.0f*cscale*wscale}
cfb fb 0 {1.0f*cscale*wscale}
crep rep_div 0 {1.0f*cscale*wscale}
cearly early 0 {1.0f*cscale*wscale}
cearly_b early_b 0 {0.5f*cscale*wscale}

* logic input pins
nnrefpin ref_pin ref 0 0 nmos_lvt nfin=2 l=20n
nprefpin ref_pin ref vdrv vdrv pmos_lvt nfin=2 l=20n
nnfbpin fb_pin fb 0 0 nmos_lvt nfin=1 l=20n
npfbpin fb_pin fb vdrv vdrv pmos_lvt nfin=1 l=20n
nnearlypin early_pin early 0 0 nmos_lvt nfin=1 l=20n
npearlypin early_pin early vdrv vdrv pmos_lvt nfin=1 l=20n
crefpin ref_pin 0 0.5f
cfbpin fb_pin 0 0.5f
cearlypin early_pin 0 0.5f
"""
LOADS = "\n" + driver("clear", "clear", level_points([(0.0, True), (CLEAR_END, False)])) + SURROUNDINGS


def pulse_points(rises, width, edge, vdd, invert=False, holds=()):
    """PWL points of pulses of the given width starting at each rise time, ramps of length edge; a hold is a
    corner at the resting level after the pulse of the same index."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    if holds and len(holds) != len(rises):
        raise ValueError("one hold for each pulse")
    points = [(0.0, low)]
    for index, rise in enumerate(rises):
        if rise - edge / 2 <= points[-1][0]:
            raise ValueError("pulses overlap, start before zero or are out of order")
        points += [(rise - edge / 2, low), (rise + edge / 2, high),
                   (rise + width - edge / 2, high), (rise + width + edge / 2, low)]
        if holds:
            if holds[index] <= points[-1][0]:
                raise ValueError("a hold falls inside its pulse")
            points.append((holds[index], low))
    return points


def pwl_values(points):
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def pulses(rises, width, edge, vdd, invert=False, holds=()):
    """PWL text for pulses of the given width starting at each rise time, ramps of length edge."""
    order = sorted(range(len(rises)), key=lambda i: rises[i])
    rises, holds = [rises[i] for i in order], [holds[i] for i in order] if holds else ()
    return "pwl(" + pwl_values(pulse_points(rises, width, edge, vdd, invert, holds)) + ")"


def still(vdd, invert=False):
    return f"dc {vdd if invert else 0.0:g}"


def stimulus(mode, clock_times, data_times, width, vdd, holds=()):
    """Sources for one run: the clock and data edges at the driver inputs of the chosen mode."""
    cal, clock_pin, data_pin = MODES[mode]
    sources = {"ref": still(vdd), "fb": still(vdd, invert=True), "rep_div": still(vdd, invert=True)}
    sources[clock_pin] = pulses(clock_times, width, REF_IN_EDGE if clock_pin == "ref" else SOURCE_EDGE,
                                vdd, invert=clock_pin != "ref")
    sources[data_pin] = pulses(data_times, width, SOURCE_EDGE, vdd, invert=True, holds=holds)
    return "\n".join([
        f".param ohms={REF_IN_OHMS:g}",
        driver("cal_mode", "cal_mode", level_points([(0.0, bool(cal))])),
        f"vref_src ref_src 0 {sources['ref']}",
        f"vfb_src fb_src 0 {sources['fb']}",
        f"vrep_src rep_src 0 {sources['rep_div']}",
    ])


def decision(t, early, early_b, when, vdd):
    """The latched decision at time when: 1 for early, 0 for late; a level that is not full raises."""
    t, early = np.asarray(t, float), np.asarray(early, float)
    early_b = np.asarray(early_b, float)
    if t.size < 2 or early.size != t.size or early_b.size != t.size:
        raise measure.MeasureError("decision waveform is empty or ragged")
    if not t[0] <= when <= t[-1]:
        raise measure.MeasureError(f"no waveform at {when:g} s")
    high, low = 0.9 * vdd, 0.1 * vdd
    q, q_b = np.interp(when, t, early), np.interp(when, t, early_b)
    if q > high and q_b < low:
        return 1
    if q < low and q_b > high:
        return 0
    raise measure.MeasureError(f"no full decision at {when:g} s (early {q:.3f} V, early_b {q_b:.3f} V)")


def flip(skews, decisions):
    """Bracket (last early skew, first late skew) of decisions sorted by skew; raises unless monotone."""
    order = np.argsort(skews)
    skews, decisions = np.asarray(skews, float)[order], np.asarray(decisions)[order]
    if skews.size < 2 or not set(decisions.tolist()) <= {0, 1}:
        raise measure.MeasureError("decisions must be 0 or 1, at least two of them")
    if decisions[0] != 1 or decisions[-1] != 0:
        raise measure.MeasureError("the span does not bracket the offset")
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size != 1:
        raise measure.MeasureError(f"decisions change {changes.size} times across the span")
    index = changes[0]
    return skews[index], skews[index + 1]


def bisect(decide, low, high, resolution=RESOLUTION, first=POINTS, points=POINTS, reach=0.0):
    """Narrow [low, high] to a bracket no wider than resolution around the skew at which decide()
    turns from early to late.

    decide(skews) returns one decision for each skew. The first round asks for first skews evenly
    from low to high. While every decision is early (or late), the next round looks beyond them, at
    most reach outside [low, high], so with no reach a span that misses the offset fails. Each later
    round asks for up to points skews inside the bracket, and no more than the resolution needs.
    Points are asked for out of order, so that a detector with memory shows up as a decision that
    is not monotone in skew. Returns the final bracket and every (skew, decision) tried.
    """
    if not low < high:
        raise ValueError("low must be below high")
    if first < 2 or points < 1 or resolution <= 0:
        raise ValueError("a round needs two points, later rounds one, and the resolution must be positive")
    tried = []

    def ask(skews):
        asked = [skews[i] for i in interleave(len(skews))]
        decisions = list(decide(asked))
        if len(decisions) != len(asked):
            raise measure.MeasureError("decide returned the wrong number of decisions")
        tried.extend(zip(asked, decisions))

    ask(list(np.linspace(low, high, first)))
    span = high - low
    while {d for _, d in tried} in ({0}, {1}):
        early = tried[0][1] == 1
        edge = max(s for s, _ in tried) if early else min(s for s, _ in tried)
        beyond = edge + span if early else edge - span
        if beyond > high + reach * (1 + 1e-9) or beyond < low - reach * (1 + 1e-9):
            raise measure.MeasureError("the span does not bracket the offset")
        ask(list(np.linspace(edge, beyond, first)[1:]))
        span *= 2

    bracket = flip([s for s, _ in tried], [d for _, d in tried])
    while bracket[1] - bracket[0] > resolution * (1 + 1e-9):
        count = min(points, int(np.ceil((bracket[1] - bracket[0]) / resolution * (1 - 1e-9))) - 1)
        ask(list(np.linspace(*bracket, count + 2)[1:-1]))
        bracket = flip([s for s, _ in tried], [d for _, d in tried])
    return bracket, tried


def search(decide, low, high, resolution=RESOLUTION, reach=0.0):
    """Bisection one skew at a time on a grid of the resolution from low to high: the bracket (last early
    skew, first late skew) one grid step wide, and every (skew, decision) tried in the order asked.

    decide(skew) returns 1 for early and 0 for late. An end of the span is decided only when the bracket
    closes on it. When that end decides the other way, the search moves beyond it by the last span, which
    doubles each time, at most reach outside [low, high], so with no reach a span that misses the offset fails.
    """
    if not low < high:
        raise ValueError("low must be below high")
    if resolution <= 0 or reach < 0:
        raise ValueError("the resolution must be positive and the reach not negative")
    steps = round((high - low) / resolution)
    if steps < 1 or abs(steps * resolution - (high - low)) > 1e-6 * resolution:
        raise ValueError("the span must be a whole number of resolution steps")
    limit = int(np.floor(reach / resolution * (1 + 1e-9)))
    tried, known = [], {}

    def ask(index):
        skew = low + index * resolution
        answer = decide(skew)
        if answer not in (0, 1):
            raise measure.MeasureError(f"decision {answer!r} at {skew:g} s is neither early nor late")
        tried.append((skew, answer))
        known[index] = answer
        return answer

    early, late, span = 0, steps, steps
    while True:
        while late - early > 1:
            middle = (early + late) // 2
            if ask(middle):
                early = middle
            else:
                late = middle
        if early not in known and not ask(early):
            late, early = early, max(early - span, -limit)
            span *= 2
            if early == late:
                raise measure.MeasureError("the span does not bracket the offset")
            continue
        if late not in known and ask(late):
            early, late = late, min(late + span, steps + limit)
            span *= 2
            if early == late:
                raise measure.MeasureError("the span does not bracket the offset")
            continue
        break
    bracket = flip([skew for skew, _ in tried], [answer for _, answer in tried])
    return bracket, tried


def independent(skews, decisions, low, high):
    """Raise unless every cycle at low decided early and every cycle at high late, each after cycles of
    both signs; the first cycle only sets the history."""
    if len(skews) != len(decisions) or len(skews) < 2:
        raise measure.MeasureError("the proof needs a decision for each skew, two of them at least")
    history = {low: set(), high: set()}
    for previous, skew, decision in zip(decisions, skews[1:], decisions[1:]):
        if skew not in history:
            continue
        want = 1 if skew == low else 0
        if decision != want:
            raise measure.MeasureError(f"the decision at {skew:g} s turned after a cycle that decided {previous}")
        history[skew].add(previous)
    for skew, seen in history.items():
        if seen != {0, 1}:
            raise measure.MeasureError(f"the skew {skew:g} s was not decided after cycles of both signs")


def proof_skews(low, high):
    """Skews that decide both ends of a bracket after an early and after a late cycle, near and far."""
    return [high, low, low, high, high, high + PROOF_LATE, low, low - SPARE_LEAD, high]


def interleave(count):
    """An order of count points in which neighbours in skew are rarely neighbours in time."""
    return sorted(range(count), key=lambda i: (int(f"{i:016b}"[::-1], 2), i))


class Detector:
    """Runs of the detector in one mode: a train of decisions, one per cycle, with the given
    threshold offsets (if any) set on its transistors."""

    def __init__(self, ctx, mode, shifts=(), cycle=CYCLE, label=None, start=None, options="method=trap",
                 steps=(0.5e-12, 1e-12), loads=LOADS):
        self.ctx, self.mode, self.shifts, self.cycle = ctx, mode, list(shifts), cycle
        self.label = label or mode
        # the transient's options, its (step, ceiling) and the detector's surroundings: another bench that compares
        # a run with these decisions sets its own
        self.options, self.steps, self.loads = options, steps, loads
        self.runs = 0
        # every train of a mode starts from the same source levels, so the first run's operating point
        # serves the later ones, and another detector's as a guess
        self.start = start

    def train(self, skews, cycle=None, tag="train"):
        vdd = self.ctx.vdd
        cycle = cycle or self.cycle
        clocks = [CLOCK_START + k * cycle for k in range(len(skews) + 1)]
        # the first cycle is a spare so that every counted decision follows a real one
        data = [clocks[0] - 30e-12] + [c + s for c, s in zip(clocks[1:], skews)]
        stop = clocks[-1] + 0.85 * cycle
        _, clock_pin, data_pin = MODES[self.mode]
        body = "\n".join([
            stimulus(self.mode, clocks, data, cycle / 2, vdd),
            self.loads,
            nodesets(self.start) if self.start else "",
            f".options {self.options}",
            ".control",
            mismatch.control(self.shifts) if self.shifts else "",
            f"tran {self.steps[0]:.3g} {stop:.6e} 0 {self.steps[1]:.3g}",
            f"wrdata wave.txt v({clock_pin}) v({data_pin}) v(early) v(early_b) v(xbbpd.sa_p) v(xbbpd.sa_n)",
            ".endc",
        ])
        name = f"{self.label}_{tag}_{self.runs}"
        self.runs += 1
        log = spice.run(self.ctx, name, body)
        if self.shifts:
            mismatch.check(log, self.shifts, name)
        if self.start is None:
            self.start = operating_point(log)
        t, (clock, data_wave, early, early_b, sa_p, sa_n) = spice.read_wrdata(self.ctx.dir / name / "wave.txt", 6)
        level = vdd / 2
        clock_edges = measure.crossings(t, clock, level, "rise")
        data_edges = measure.crossings(t, data_wave, level, "rise")
        if clock_edges.size != len(clocks) or data_edges.size != len(data):
            raise measure.MeasureError(f"{name}: {clock_edges.size} clock and {data_edges.size} data edges, "
                                       f"expected {len(clocks)}")
        results = []
        for k in range(1, len(clocks)):
            when = clocks[k] + 0.8 * cycle
            results.append({
                "skew": data_edges[k] - clock_edges[k],
                "early": decision(t, early, early_b, when, vdd),
                "resolve": resolve_time(t, sa_p, sa_n, clock_edges[k], clock_edges[k] + cycle / 2, vdd),
            })
        return results

    def offset(self, low=-SPAN, high=SPAN, **rounds):
        """Offset by bisection: the pin skew (data minus clock) at which early turns to late, and the
        bracket in source skew."""
        pin_skews = {}

        def decide(skews):
            results = self.train(skews, tag="bisect")
            for skew, result in zip(skews, results):
                pin_skews[skew] = result["skew"]
            return [result["early"] for result in results]

        (low, high), _ = bisect(decide, low, high, **rounds)
        return 0.5 * (pin_skews[low] + pin_skews[high]), low, high

    def traced_offset(self, low, high, reach=0.0, prove=False):
        """Offset by bisection in one trace, one decision a cycle. With prove, the trace goes on to decide
        both ends of the bracket after cycles of each sign, and a decision that turns raises."""
        trace = Trace(self, "trace")
        try:
            (low, high), tried = search(trace.decide, low, high, reach=reach)
            asked = [skew for skew, _ in tried]
            if prove:
                skews = proof_skews(low, high)
                decisions = [trace.decide(skew) for skew in skews]
                independent([asked[-1]] + skews, [tried[-1][1]] + decisions, low, high)
        except BaseException:
            trace.abandon()
            raise
        pins = trace.close()
        return 0.5 * (pins[asked.index(low)] + pins[asked.index(high)]), low, high


class Session:
    """One ngspice process in pipe mode, led command by command, so that a transient can pause, take new
    source points and go on."""

    def __init__(self, ctx, name, body):
        self.name, self.folder = name, ctx.dir / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(spice.deck(ctx, name, body))
        self.log, self.marks = [], 0
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, *lines):
        """Run the lines and return what ngspice printed for them; an error in it raises."""
        self.marks += 1
        mark = f"pd_mark_{self.marks}"
        self.process.stdin.write("\n".join(lines) + f"\necho {mark}\n")
        self.process.stdin.flush()
        printed = []
        for line in self.process.stdout:
            if line.strip() == mark:
                break
            printed.append(line)
        else:
            self.log += printed
            raise spice.SimError(f"{self.name}: ngspice stopped during {lines[-1][:80]}")
        self.log += printed
        text = "".join(printed)
        bad = spice.ERROR.search(text)
        if bad:
            raise spice.SimError(f"{self.name}: {bad[0].strip()[:200]}")
        return text

    def advance(self, until, *lines):
        """Run the transient on to the first time point after until."""
        # the last stop condition still holds and would pause the run again at once
        text = self.command("delete all", f"stop when time > {until:.6e}", *lines)
        paused(text, self.name)
        return text

    def close(self):
        """End ngspice and keep its log and CPU time beside the deck; returns the log."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.log += self.process.stdout.readlines()
        self.process.stdout.close()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        (self.folder / "cpu_s.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
        log = "".join(self.log)
        (self.folder / "run.log").write_text(log)
        if self.process.returncode != 0:
            raise spice.SimError(f"{self.name}: ngspice exit code {self.process.returncode}")
        bad = spice.ERROR.search(log)
        if bad:
            raise spice.SimError(f"{self.name}: {bad[0].strip()[:200]}")
        return log

    def abandon(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        (self.folder / "run.log").write_text("".join(self.log))


def paused(text, name):
    """Raise unless a transient's output shows that it paused on its stop condition."""
    if "condition met" not in text or "interrupted" not in text:
        raise spice.SimError(f"{name}: the transient did not pause where it was told to")


class Trace:
    """One detector in one transient that decides one skew a cycle, each chosen after the last decision.
    The run pauses after each decision, and the data source takes the next pulse."""

    def __init__(self, detector, tag, cycles=TRACE_CYCLES):
        self.detector, self.cycles = detector, cycles
        ctx, cycle = detector.ctx, detector.cycle
        self.clocks = [CLOCK_START + k * cycle for k in range(cycles + 1)]
        # the first cycle is a spare so that every counted decision follows a real one
        self.rises = [self.clocks[0] - SPARE_LEAD]
        self.name = f"{detector.label}_{tag}"
        self.data_source = {"fb": "vfb_src", "rep_div": "vrep_src"}[MODES[detector.mode][2]]
        body = "\n".join([
            stimulus(detector.mode, self.clocks, self.rises, cycle / 2, ctx.vdd, self.holds()),
            detector.loads,
            nodesets(detector.start) if detector.start else "",
            f".options {detector.options}",
        ])
        self.session = Session(ctx, self.name, body)
        try:
            if detector.shifts:
                self.session.command(mismatch.control(detector.shifts))
            stop = self.clocks[-1] + cycle
            step, ceiling = detector.steps
            text = self.session.advance(self.read_time(0), f"tran {step:.3g} {stop:.6e} 0 {ceiling:.3g}")
        except BaseException:
            self.session.abandon()
            raise
        if detector.start is None:
            detector.start = operating_point(text)

    def holds(self):
        # each pulse ends on a corner at its resting level just after the read, so that the breakpoint the
        # source sets there is still a corner when the next pulse is put in behind it
        return [self.clocks[k] + HOLD * self.detector.cycle for k in range(len(self.rises))]

    def read_time(self, k):
        return self.clocks[k] + READ * self.detector.cycle

    def decide(self, skew):
        k = len(self.rises)
        if k > self.cycles:
            raise measure.MeasureError(f"{self.name}: more than {self.cycles} decisions")
        rise = self.clocks[k] + skew
        if rise - SOURCE_EDGE / 2 <= self.clocks[k - 1] + HOLD * self.detector.cycle:
            raise measure.MeasureError(f"{self.name}: a skew of {skew:g} s starts before the last read")
        self.rises.append(rise)
        vdd = self.detector.ctx.vdd
        points = pulse_points(self.rises, self.detector.cycle / 2, SOURCE_EDGE, vdd, invert=True,
                              holds=self.holds())
        self.session.advance(self.read_time(k), f"alter @{self.data_source}[pwl] = [ {pwl_values(points)} ]",
                             "resume")
        self.session.command("wrdata decision.txt v(early) v(early_b)")
        t, (early, early_b) = spice.read_wrdata(self.session.folder / "decision.txt", 2)
        return decision(t, early, early_b, self.read_time(k), vdd)

    def close(self):
        """End the run; returns the skew at the pins for each counted cycle."""
        _, clock_pin, data_pin = MODES[self.detector.mode]
        try:
            self.session.command(f"wrdata wave.txt v({clock_pin}) v({data_pin})")
        except BaseException:
            self.session.abandon()
            raise
        log = self.session.close()
        if self.detector.shifts:
            mismatch.check(log, self.detector.shifts, self.name)
        t, (clock, data) = spice.read_wrdata(self.session.folder / "wave.txt", 2)
        level = self.detector.ctx.vdd / 2
        clock_edges = measure.crossings(t, clock, level, "rise")
        data_edges = measure.crossings(t, data, level, "rise")
        if clock_edges.size != len(self.rises) or data_edges.size != len(self.rises):
            raise measure.MeasureError(f"{self.name}: {clock_edges.size} clock and {data_edges.size} data edges, "
                                       f"expected {len(self.rises)}")
        return list(data_edges[1:] - clock_edges[1:])

    def abandon(self):
        self.session.abandon()


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints, without branch currents and
    device-internal nodes."""
    _, found, table = log.partition("Initial Transient Solution")
    if not found:
        raise measure.MeasureError("the log holds no initial transient solution")
    points = {}
    for line in table.splitlines()[5:]:
        words = line.split()
        if not words:
            break
        if len(words) != 2:
            raise measure.MeasureError(f"unexpected operating point line: {line.strip()[:120]}")
        try:
            volts = float(words[1])
        except ValueError:
            raise measure.MeasureError(f"unexpected operating point line: {line.strip()[:120]}") from None
        if "#" not in words[0]:
            points[words[0]] = volts
    if not points:
        raise measure.MeasureError("the initial transient solution holds no node")
    return points


def nodesets(points):
    # a guess for the operating point: gmin stepping from nothing took 7% of a train's iterations
    return "\n".join(f".nodeset v({node})={volts:.6e}" for node, volts in points.items())


def resolve_time(t, sa_p, sa_n, start, end, vdd):
    """Time from start until one strongarm output has fallen to 10% of vdd, before end."""
    t, sa_p, sa_n = np.asarray(t, float), np.asarray(sa_p, float), np.asarray(sa_n, float)
    inside = (t >= start) & (t <= end)
    low = np.minimum(sa_p, sa_n)
    falls = measure.crossings(t[inside], low[inside], 0.1 * vdd, "fall")
    if falls.size == 0:
        raise measure.MeasureError(f"the strongarm did not decide between {start:g} and {end:g} s")
    return falls[0] - start


def power_run(ctx):
    """Normal mode at the reference rate: receiver and detector delay and power, decisions alternating."""
    vdd = ctx.vdd
    clocks = [CLOCK_START + k * REF_PERIOD for k in range(POWER_CYCLES + 1)]
    lead = 40e-12
    data = [c + (-lead if k % 2 == 0 else lead) for k, c in enumerate(clocks)]
    stop = clocks[-1] + REF_PERIOD / 2 + POWER_TAIL
    body = "\n".join([
        stimulus("normal", clocks, data, REF_PERIOD / 2, vdd),
        LOADS,
        ".options method=trap",
        ".control",
        f"tran 0.5p {stop:.6e} 0 1p",
        "wrdata wave.txt v(ref_in) v(ref) v(early) v(early_b) i(vblk) i(vrx)",
        ".endc",
    ])
    spice.run(ctx, "power", body)
    t, (ref_in, ref, early, early_b, current, rx_current) = spice.read_wrdata(ctx.dir / "power" / "wave.txt", 6)
    level = vdd / 2
    in_rise, in_fall = measure.crossings(t, ref_in, level, "rise"), measure.crossings(t, ref_in, level, "fall")
    out_rise, out_fall = measure.crossings(t, ref, level, "rise"), measure.crossings(t, ref, level, "fall")
    count = len(clocks)
    for name, edges in (("ref_in rises", in_rise), ("ref_in falls", in_fall), ("ref rises", out_rise),
                        ("ref falls", out_fall)):
        if edges.size != count:
            raise measure.MeasureError(f"power run: {edges.size} {name}, expected {count}")
    refrx_delay = max(np.max(out_rise - in_rise), np.max(out_fall - in_fall))

    pd_delay = []
    for k in range(1, count):
        want = 1 if k % 2 == 0 else 0
        got = decision(t, early, early_b, out_rise[k] + REF_PERIOD / 2, vdd)
        if got != want:
            raise measure.MeasureError(f"power run: cycle {k} decided {got}, expected {want}")
        wave = early if want else early_b
        settle = measure.crossings(t, wave, level, "rise")
        after = settle[(settle > out_rise[k]) & (settle < out_rise[k] + REF_PERIOD / 2)]
        if after.size != 1:
            raise measure.MeasureError(f"power run: cycle {k} has {after.size} output edges")
        pd_delay.append(after[0] - out_rise[k])
    power = measure.supply_power(t, current, vdd, out_rise[1], out_rise[-1])
    rx_power = measure.supply_power(t, rx_current, vdd, out_rise[1], out_rise[-1])
    return {"refrx_delay_ps": refrx_delay * 1e12, "pd_delay_ps": max(pd_delay) * 1e12,
            "refrx_power_mw": rx_power * 1e3, "pd_power_mw": (power + rx_power) * 1e3}


def clear_run(ctx):
    """Calibration mode with an early decision taken while clear is held, as when the dividers enter reset
    and hold fb and rep_div high, then one clock edge with the data leading after the dividers start: the
    latch must read late until that edge and early after it."""
    vdd = ctx.vdd
    edge = SOURCE_EDGE

    def two_pulses(first, second):
        # source levels, inverted by the output stages
        points = [(0.0, vdd), (first - edge / 2, vdd), (first + edge / 2, 0.0), (DIVIDER_START - edge / 2, 0.0),
                  (DIVIDER_START + edge / 2, vdd), (second - edge / 2, vdd), (second + edge / 2, 0.0)]
        return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"

    body = "\n".join([
        f".param ohms={REF_IN_OHMS:g}",
        driver("cal_mode", "cal_mode", level_points([(0.0, True)])),
        driver("clear", "clear", level_points([(0.0, True), (CLEAR_HELD_END, False)])),
        "vref_src ref_src 0 dc 0",
        f"vfb_src fb_src 0 {two_pulses(CLEAR_EDGE, CLEAR_CLOCK)}",
        f"vrep_src rep_src 0 {two_pulses(CLEAR_EDGE - CLEAR_DATA_LEAD, CLEAR_CLOCK - CLEAR_DATA_LEAD)}",
        SURROUNDINGS,
        ".options method=trap",
        ".control",
        f"tran 0.5p {CLEAR_CLOCK + CYCLE:.6e} 0 1p",
        "wrdata wave.txt v(early) v(early_b)",
        ".endc",
    ])
    spice.run(ctx, "clear", body)
    t, (early, early_b) = spice.read_wrdata(ctx.dir / "clear" / "wave.txt", 2)
    return clear_decisions(t, early, early_b, vdd)


def clear_decisions(t, early, early_b, vdd):
    """Decisions of the clear run after clear has fallen and after the clock edge; raises unless they
    are late and then early."""
    cleared = decision(t, early, early_b, 0.5 * (CLEAR_HELD_END + DIVIDER_START), vdd)
    if cleared != 0:
        raise measure.MeasureError("the latch shows a decision that the strongarm took while clear was held")
    decided = decision(t, early, early_b, CLEAR_CLOCK + 0.8 * CYCLE, vdd)
    if decided != 1:
        raise measure.MeasureError("the first clock edge after clear gave no early decision")
    return cleared, decided


def resolve_figure(ctx, mode, centre):
    results = Detector(ctx, mode).train([centre + s for s in RESOLVE_SKEWS], cycle=RESOLVE_CYCLE, tag="resolve")
    return max(r["resolve"] for r in results)


def seed_offset(ctx, devices, seed, mode, centre, start=None):
    """Offset in one mode with one seed's threshold offsets, searched from the nominal centre."""
    detector = Detector(ctx, mode, mismatch.offsets(devices, seed), label=f"seed{seed}_{mode}", start=start)
    try:
        offset, _, _ = detector.traced_offset(centre - SEED_SPREAD, centre + SEED_SPREAD, reach=SPAN)
    except measure.MeasureError as error:
        if not str(error).startswith("no full decision"):
            raise
        # a skew within femtoseconds of the threshold leaves the latch undecided at the read, so the seed is
        # searched again in separate runs, whose skews come in another order on the same grid
        print(f"seed {seed} in {mode} mode: {error}; searched again in separate runs", file=sys.stderr)
        offset, _, _ = detector.offset(centre - RETRY_SPREAD, centre + RETRY_SPREAD, first=RETRY_FIRST,
                                       points=RETRY_POINTS, reach=SPAN)
    return offset


def proven_offset(ctx, mode, centre, start):
    """Offset at nominal devices from a trace like the seeds', which then proves that a decision does not
    depend on the cycle before it."""
    detector = Detector(ctx, mode, label=f"{mode}_proof", start=start)
    offset, _, _ = detector.traced_offset(centre - PROOF_SPREAD, centre + PROOF_SPREAD, reach=SPAN, prove=True)
    return offset


def agreement(traced, nominal, mode, tolerance=2 * RESOLUTION):
    """Raise unless the traced offset at nominal devices is within tolerance of the nominal runs' offset."""
    if not (np.isfinite(traced) and np.isfinite(nominal)):
        raise measure.MeasureError(f"{mode}: an offset at nominal devices is not a number")
    if abs(traced - nominal) > tolerance * (1 + 1e-9):
        raise measure.MeasureError(f"{mode}: the trace puts the nominal offset at {traced * 1e12:.3f} ps, the separate "
                                   f"runs at {nominal * 1e12:.3f} ps")


def seed_statistics(offsets):
    """Mean, sample standard deviation and |mean| + 3 sigma of the offsets over the seeds."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("the spread needs two offsets or more, all of them numbers")
    mean, sigma = values.mean(), values.std(ddof=1)
    return mean, sigma, abs(mean) + 3 * sigma


def worse_mode(spreads):
    """(mode, spread) of the mode with the larger spread."""
    if set(spreads) != set(MODES):
        raise measure.MeasureError(f"spreads for {sorted(spreads)}, expected {sorted(MODES)}")
    worst = measure.worst(list(spreads.values()), "max")
    return next((mode, value) for mode, value in spreads.items() if value == worst)


def run(ctx):
    listing = "\n".join([stimulus("normal", [CLOCK_START], [CLOCK_START], CYCLE / 2, ctx.vdd), LOADS,
                         ".control", "listing runnable", "tran 1p 10p", ".endc"])
    devices = mismatch.devices(spice.run(ctx, "listing", listing), MISMATCHED)

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, ctx.workers))
    try:
        detectors = {mode: Detector(ctx, mode) for mode in MODES}
        nominal = {mode: pool.submit(detectors[mode].offset, first=NOMINAL_POINTS, points=NOMINAL_POINTS)
                   for mode in MODES}
        power = pool.submit(power_run, ctx)
        cleared = pool.submit(clear_run, ctx)
        centres, figures = {}, {}
        for mode, job in nominal.items():
            offset, low, high = job.result()
            figures[f"offset_{mode}_ps"] = offset * 1e12
            centres[mode] = 0.5 * (low + high)
        proofs = {mode: pool.submit(proven_offset, ctx, mode, centres[mode], detectors[mode].start) for mode in MODES}
        resolve = [pool.submit(resolve_figure, ctx, mode, centres[mode]) for mode in MODES]
        seeds = {mode: [pool.submit(seed_offset, ctx, devices, seed, mode, centres[mode], detectors[mode].start)
                        for seed in SEEDS] for mode in MODES}
        figures.update(power.result())
        cleared.result()
        figures["resolve_ps"] = max(job.result() for job in resolve) * 1e12
        traced = {mode: job.result() for mode, job in proofs.items()}
        found = {mode: np.array([job.result() for job in jobs]) for mode, jobs in seeds.items()}
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    # the seeds are searched in traces and the nominal offsets in separate runs, so the two must agree
    for mode in MODES:
        agreement(traced[mode], figures[f"offset_{mode}_ps"] * 1e-12, mode)

    spreads = {}
    for mode in MODES:
        mean, sigma, spreads[mode] = seed_statistics(found[mode])
        figures[f"offset_{mode}_mm_ps"] = spreads[mode] * 1e12
        figures[f"offset_{mode}_mm_mean_ps"] = mean * 1e12
        figures[f"offset_{mode}_mm_sigma_ps"] = sigma * 1e12
    figures["offset_ps"] = worse_mode(spreads)[1] * 1e12
    figures["mm_transistors"] = len(devices)
    for name in ("offset_ps", "offset_normal_mm_ps", "offset_cal_mm_ps", "offset_normal_mm_mean_ps",
                 "offset_normal_mm_sigma_ps", "offset_cal_mm_mean_ps", "offset_cal_mm_sigma_ps", "offset_normal_ps",
                 "offset_cal_ps", "pd_delay_ps", "resolve_ps", "refrx_delay_ps", "refrx_power_mw", "pd_power_mw",
                 "mm_transistors"):
        print(f"{name} = {figures[name]:.4g}")
