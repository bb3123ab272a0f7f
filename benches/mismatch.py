import hashlib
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


def offset(name, nfin, length, seed, sigma=SIGMA_MIN_DEVICE):
    """Threshold offset of one device, drawn from the seed and the device's hierarchical name alone, so that it
    is the same in every deck of a seed whatever else the deck holds."""
    digest = hashlib.sha256(f"{int(seed)} {name.lower()}".encode()).digest()
    draw = np.random.default_rng(int.from_bytes(digest[:8], "little")).standard_normal()
    return sigma / np.sqrt(nfin * length / MIN_AREA) * draw


def instances(body):
    """Subcircuit instances at the top level of a deck's body, in lower case."""
    return sorted({match[1].lower() for match in re.finditer(r"(?m)^\s*(x\S+)\s", body)})


class SeedOffsets:
    """One seed's offsets, put on every transistor of any deck whose instances the listed devices cover.
    devices: (name, nfin, l) from runnable listings. aliases: {instance: instance in the block it stands for},
    for a stand-in that other decks hold as part of a larger block."""

    def __init__(self, seed, devices, aliases=None, sigma=SIGMA_MIN_DEVICE):
        self.seed, self.sigma = int(seed), sigma
        self.aliases = {key.lower(): value.lower() for key, value in (aliases or {}).items()}
        self.devices = {}
        for name, nfin, length in devices:
            key = name.lower()
            if self.devices.setdefault(key, (nfin, length)) != (nfin, length):
                raise spice.SimError(f"{name} is listed with two sizes")

    def physical(self, name):
        prefix, instance, rest = name.split(".", 2)
        return ".".join([prefix, self.aliases.get(instance, instance), rest])

    def shifts(self, body):
        if re.search(r"(?im)^\s*n\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_", body):
            raise spice.SimError("a transistor at the deck's top level has no listed offset")
        out = []
        for instance in instances(body):
            under = sorted(name for name in self.devices if name.startswith(f"n.{instance}."))
            if not under:
                raise spice.SimError(f"no listed transistor under {instance}")
            out += [(name, offset(self.physical(name), *self.devices[name], self.seed, self.sigma)) for name in under]
        return out

    def __call__(self, body):
        shifts = self.shifts(body)
        blocks = re.findall(r"(?m)^\.control\s*$", body)
        if len(blocks) != 1:
            raise spice.SimError(f"a seeded deck needs exactly one control block, not {len(blocks)}")
        body = re.sub(r"(?m)^\.control\s*$", lambda match: ".control\n" + control(shifts), body, count=1)
        return body, lambda log, name: check(log, shifts, f"{name}, seed {self.seed}")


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
