import concurrent.futures
import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimError(RuntimeError):
    pass


@dataclasses.dataclass
class Context:
    header: Path
    netlist: Path
    dir: Path
    corner: str
    vdd: float
    temp: float
    workers: int
    params: dict
    # static period decks start from every node at zero rather than from an operating point
    from_zero: bool = False
    # a mismatch seed's offsets, called on each deck's body; it returns the body with its alter lines and a check
    # of the log
    alter: object = None
    # further .options of the static period decks, such as tolerances that a compared run needs
    options: str = ""

    @classmethod
    def from_env(cls):
        def need(name):
            value = os.environ.get(name)
            if not value:
                raise SimError(f"{name} is not set; run this bench through signoff")
            return value

        header, netlist = Path(need("SIGNOFF_HEADER")), Path(need("SIGNOFF_NETLIST"))
        for path in (header, netlist):
            if not path.is_file():
                raise SimError(f"{path} does not exist")
        params = {}
        for line in header.read_text().splitlines():
            match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
            if match:
                params[match[1].lower()] = float(match[2])
        return cls(header, netlist, Path(need("SIGNOFF_DIR")), need("SIGNOFF_CORNER"),
                   float(need("SIGNOFF_VDD")), float(need("SIGNOFF_TEMP")),
                   int(os.environ.get("ADPLL_WORKERS", "2")), params)


DONE = re.compile(r"(?m)^\s*(No\. of Data Rows|Total analysis time|ngspice-\d+ done)")
ERROR = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal|.*timestep too small|.*simulation\(s\) aborted|"
                   r".*is not a valid .* line|undefined parameter|unable to open|.*too (few|many) parameters)")
MEASURE_FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!|(\w+)\s*=\s*failed\s*$)")
VALUE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def deck(ctx, name, body):
    return "\n".join([f"* {name} at {ctx.corner}", f".include {ctx.header}", f".include {ctx.netlist}",
                      body.strip(), ".end", ""])


def run(ctx, name, body):
    """Write <dir>/<name>/deck.sp, run ngspice there and return the log; any error raises SimError."""
    verify = None
    if ctx.alter is not None:
        body, verify = ctx.alter(body)
    folder = ctx.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck(ctx, name, body))
    # the two streams go to separate files, because ngspice buffers only its standard output, and a shared file
    # would take messages into the middle of a listing's lines
    with open(folder / "stdout.txt", "w+") as output, open(folder / "stderr.txt", "w+") as errors:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=errors, text=True)
        # waited for with wait4, so that each deck's own CPU time is kept beside its log; the bench's only time
        # limit is the one the sign-off configuration sets on the whole bench
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        (folder / "cpu_s.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
        output.seek(0)
        errors.seek(0)
        log = output.read() + errors.read()
    (folder / "stdout.txt").unlink()
    (folder / "stderr.txt").unlink()
    (folder / "run.log").write_text(log)
    check(log, name, process.returncode)
    if verify is not None:
        verify(log, name)
    return log


def check(log, name, returncode=0):
    # asap7 can abort a transient and still exit 0, so the end of the run is looked for too
    if returncode != 0:
        raise SimError(f"{name}: ngspice exit code {returncode}")
    bad = ERROR.search(log)
    if bad:
        raise SimError(f"{name}: {bad[0].strip()[:200]}")
    if not DONE.search(log):
        raise SimError(f"{name}: the log has no end of run")


def measures(log, names):
    failed = {(m[1] or m[2] or m[3]).lower() for m in MEASURE_FAILED.finditer(log)}
    found = {}
    for match in VALUE.finditer(log):
        found[match[1].lower()] = float(match[2])
    out = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise SimError(f"measure {name} failed")
        if key not in found:
            raise SimError(f"measure {name} was not printed")
        out[name] = found[key]
    return out


def read_wrdata(path, columns=None):
    """wrdata writes a time column before every vector; returns (time, [vector, ...])."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimError(f"{path}: {error}") from None
    if data.size == 0 or data.shape[1] % 2:
        raise SimError(f"{path} holds no time and value pairs")
    if columns is not None and data.shape[1] != 2 * columns:
        raise SimError(f"{path} has {data.shape[1] // 2} vectors, not {columns}")
    # event breakpoints repeat a time point; keep the last value written at each time
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        raise SimError(f"{path}: time runs backwards")
    keep = np.append(step > 0, True)
    return time[keep], [data[keep, 2 * i + 1] for i in range(data.shape[1] // 2)]


def run_many(ctx, jobs):
    """Run (name, body) pairs on ctx.workers processes; returns the logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, ctx.workers)) as pool:
        futures = [pool.submit(run, ctx, name, body) for name, body in jobs]
        return [future.result() for future in futures]
