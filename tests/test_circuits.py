import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
SUPPLIES = {"vdd", "vss", "0"}


class NetlistError(ValueError):
    pass


def parse(text, origin="netlist"):
    """Subcircuits of a netlist: {name: (ports, [(kind, nets, reference)])}; continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{origin}: a continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{origin}: bad or nested .subckt: {line}")
            current = words[1]
            circuits[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{origin}: .ends with no .subckt")
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"{origin}: a device outside any subcircuit: {line}")
        else:
            kind = head[0]
            if kind == "n" or kind == "m":
                nets, reference = words[1:5], words[5]
            elif kind in "cr":
                if len(words) < 4:
                    raise NetlistError(f"{origin}: a two-terminal device with no value: {line}")
                nets, reference = words[1:3], words[3]
            elif kind == "x":
                positional = [w for w in words[1:] if "=" not in w]
                nets, reference = positional[:-1], positional[-1]
            else:
                raise NetlistError(f"{origin}: device kind {kind!r} is not known here: {line}")
            circuits[current][1].append((kind, [n.lower() for n in nets], reference))
    if current is not None:
        raise NetlistError(f"{origin}: {current} has no .ends")
    return circuits


def loaded_ports(circuits):
    """Ports of each subcircuit that carry a capacitor inside it, directly or through a child."""
    memo = {}

    def loaded(name):
        if name not in memo:
            memo[name] = set()
            memo[name] = loaded_nets(name) & {p.lower() for p in circuits[name][0]}
        return memo[name]

    def loaded_nets(name):
        nets = set()
        for kind, connected, reference in circuits[name][1]:
            if kind == "c":
                nets.update(connected)
            elif kind == "x":
                if reference not in circuits:
                    raise NetlistError(f"{name}: subcircuit {reference} is used but not defined")
                ports = [p.lower() for p in circuits[reference][0]]
                if len(ports) != len(connected):
                    raise NetlistError(f"{name}: {reference} takes {len(ports)} nets, given {len(connected)}")
                inner = loaded(reference)
                nets.update(net for net, port in zip(connected, ports) if port in inner)
        return nets

    return loaded, loaded_nets


def unloaded_nets(circuits):
    """Internal nets (not ports, not supplies) of every subcircuit that carry no wire-load capacitor."""
    _, loaded_nets = loaded_ports(circuits)
    missing = {}
    for name, (ports, devices) in circuits.items():
        internal = {net for _, nets, _ in devices for net in nets} - {p.lower() for p in ports} - SUPPLIES
        bare = sorted(internal - loaded_nets(name))
        if bare:
            missing[name] = bare
    return missing


def circuit_library():
    files = sorted(CIRCUITS.rglob("*.sp"))
    if not files:
        raise NetlistError(f"no netlists under {CIRCUITS}")
    circuits = {}
    for path in files:
        for name, body in parse(path.read_text(), str(path)).items():
            if name in circuits:
                raise NetlistError(f"{name} is defined twice")
            circuits[name] = body
    return circuits


def test_every_internal_net_carries_a_wire_load():
    missing = unloaded_nets(circuit_library())
    assert not missing, "internal nets with no wire-load capacitor: " + "; ".join(
        f"{name}: {', '.join(nets)}" for name, nets in sorted(missing.items()))


def test_every_wire_load_goes_to_ground_and_scales_with_the_wires():
    wrong = [f"{name}: {' '.join(nets)} {value}" for name, (_, devices) in circuit_library().items()
             for kind, nets, value in devices if kind == "c" and ("vss" not in nets or "cscale*wscale" not in value)]
    assert not wrong, "; ".join(wrong)


def test_no_multiplier_on_an_own_subcircuit():
    for path in sorted(CIRCUITS.rglob("*.sp")):
        for line in path.read_text().splitlines():
            if line.lstrip().lower().startswith("x"):
                assert not re.search(r"\bm\s*=", line.split("$")[0], re.I), f"{path}: {line}"


STACK = """.subckt cell a y vdd vss
Np y a vdd vdd pmos_lvt nfin=1 l=20n $ unit
Nn y a mid vss nmos_lvt nfin=1 l=20n $ unit
Nn2 mid a vss vss nmos_lvt nfin=1 l=20n $ unit
Cy y vss {0.15f}
.ends cell
"""


def test_a_bare_stack_node_is_found():
    assert unloaded_nets(parse(STACK)) == {"cell": ["mid"]}


def test_a_loaded_stack_node_passes():
    assert unloaded_nets(parse(STACK.replace(".ends", "Cmid mid vss {0.15f}\n.ends"))) == {}


def test_a_child_port_with_its_own_capacitor_loads_the_parent_net():
    top = ".subckt top in out vdd vss\nXa in inner vdd vss cell\nXb inner out vdd vss cell\n.ends top\n"
    loaded = parse(STACK.replace(".ends", "Cmid mid vss {0.15f}\n.ends") + top)
    assert unloaded_nets(loaded) == {}
    bare_child = STACK.replace("Cy y vss {0.15f}\n", "Cmid mid vss {0.15f}\n") + top
    assert unloaded_nets(parse(bare_child)) == {"top": ["inner"]}


def test_a_continuation_line_is_joined():
    text = STACK.replace("Nn2 mid a vss vss", "Nn2 mid a\n+ vss vss")
    assert parse(text)["cell"][1][2][1] == ["mid", "a", "vss", "vss"]


@pytest.mark.parametrize("text", [
    ".subckt cell a vdd vss\nNp a a vdd vdd pmos_lvt nfin=1\n",
    "Np a a vdd vdd pmos_lvt nfin=1\n",
    ".subckt cell a vdd vss\nQ1 a a vdd npn\n.ends cell\n",
    ".subckt top a vdd vss\nXa a vdd vss missing\n.ends top\n",
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        unloaded_nets(parse(text))
