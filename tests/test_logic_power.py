import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic_power  # noqa: E402
from logic_power import LogicPowerError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def swap_fields(line, first, second):
    fields = line.split()
    fields[first], fields[second] = fields[second], fields[first]
    return "   ".join(fields)


# power report

def test_power_known_in_mw():
    rows = logic_power.power_table(case("logic_power_report.rpt"))
    assert rows["Total"]["Total"] == pytest.approx(0.08083, rel=0, abs=1e-9)
    assert rows["Total"]["Leakage"] == pytest.approx(0.0026957, rel=0, abs=1e-10)
    assert rows["Sequential"]["Total"] == pytest.approx(0.065983, rel=0, abs=1e-9)
    assert rows["Combinational"]["Switching"] == pytest.approx(0.0046398, rel=0, abs=1e-10)


def test_power_units():
    text = case("logic_power_report.rpt")
    assert "(Watts)" in text
    milliwatts = logic_power.power_table(text.replace("(Watts)", "(mW)"))
    assert milliwatts["Total"]["Total"] == pytest.approx(8.083e-5, rel=0, abs=1e-12)
    microwatts = logic_power.power_table(text.replace("(Watts)", "(uW)"))
    assert microwatts["Total"]["Total"] == pytest.approx(8.083e-8, rel=0, abs=1e-15)


def test_power_columns_are_read_by_name():
    lines = case("logic_power_report.rpt").splitlines()
    swapped = []
    for line in lines:
        if line.startswith("Group"):
            line = "Group   Internal   Switching   Total   Leakage"
        elif line.split()[:1] and line.split()[0] in ("Sequential", "Combinational", "Clock", "Macro", "Pad",
                                                       "Total"):
            line = swap_fields(line, 3, 4)
        swapped.append(line)
    rows = logic_power.power_table("\n".join(swapped))
    assert rows["Total"]["Total"] == pytest.approx(0.08083, rel=0, abs=1e-9)
    assert rows["Total"]["Leakage"] == pytest.approx(0.0026957, rel=0, abs=1e-10)


def test_power_swapped_values_fail():
    text = case("logic_power_report.rpt")
    old = "Total                7.2858e-05 5.2771e-06 2.6957e-06 8.0830e-05 100.0%"
    assert old in text
    with pytest.raises(LogicPowerError):
        new = "Total   7.2858e-05 5.2771e-06 8.0830e-05 2.6957e-06 100.0%"
        logic_power.power_table(text.replace(old, new))


def garbled_reports():
    text = case("logic_power_report.rpt")
    total = "Total                7.2858e-05 5.2771e-06 2.6957e-06 8.0830e-05 100.0%\n"
    sequential = "Sequential           6.4861e-05 5.7894e-07 5.4272e-07 6.5983e-05  81.6%\n"
    yield ""
    yield text.replace("(Watts)", "(Joules)")
    yield text.replace("(Watts)", "")
    yield text.replace("Group ", "Groups ")
    yield text.replace("Leakage      Total", "Leakage")
    yield text.replace(total, "")
    yield text.replace(sequential, "")
    yield text.replace(sequential, sequential + sequential)
    yield text.replace("8.0830e-05 100.0%", "nan 100.0%")
    yield text.replace("6.5983e-05", "6.5983e-04")
    yield text.split("Combinational")[0]
    yield text.replace("                          90.1%       6.5%       3.3%\n", "")
    yield "Warning: no clocks\n" + text
    yield text.replace("Pad  ", "Pads ")


@pytest.mark.parametrize("text", list(garbled_reports()))
def test_power_garbled(text):
    with pytest.raises(LogicPowerError):
        logic_power.power_table(text)


# activity annotation

def test_annotation_known():
    pins = logic_power.annotated_pins(case("logic_power_annotation.rpt"))
    assert pins == {"early", "ref_clk", "flop0/QN"}


@pytest.mark.parametrize("old, new", [
    ("vcd             3", "vcd             4"),
    ("input           1\n", ""),
    ("Annotated pins:\n", ""),
    ("unannotated     8\n", ""),
    ("  vcd flop0/QN", "  vcd"),
    ("  vcd early", "  vcd early extra"),
])
def test_annotation_garbled(old, new):
    text = case("logic_power_annotation.rpt")
    assert old in text
    with pytest.raises(LogicPowerError):
        logic_power.annotated_pins(text.replace(old, new))


# value change dump

def test_vcd_known():
    vcd = logic_power.parse_vcd(case("logic_power_settle.vcd"))
    assert vcd.tick == 1e-12
    assert (vcd.start, vcd.end) == (1000, 9000)
    assert ((), "ref_a") not in vcd.variables
    assert ((), "ADDR_N") not in vcd.variables
    assert logic_power.bit_changes(vcd, ((), "reg_addr"), 0) == [(1000, "1"), (3000, "0")]
    assert logic_power.bit_changes(vcd, ((), "reg_addr"), 3) == [(1000, "0"), (3000, "1"), (5000, "0")]
    assert logic_power.bit_changes(vcd, ((), "state"), 1) == [(1000, "1"), (5000, "0")]
    assert logic_power.bit_changes(vcd, ((), "state"), 0) == [(1000, "0"), (3000, "1"), (5000, "0")]
    assert logic_power.bit_changes(vcd, (("filter",), "integral"), 5) == [
        (1000, "0"), (3000, "1"), (5000, "x"), (7000, "1")]
    assert logic_power.bit_changes(vcd, (("filter",), "settled")) == [(1000, "x"), (3000, "0"), (5000, "1")]


def test_vcd_ascending_range_and_inversion():
    vcd = logic_power.parse_vcd(case("logic_power_settle.vcd"))
    assert logic_power.bit_changes(vcd, (("window",), "count"), 2) == [(1000, "1"), (5000, "0")]
    assert logic_power.bit_changes(vcd, (("window",), "count"), 1) == [(1000, "0"), (5000, "1")]
    assert logic_power.bit_changes(vcd, ((), "early"), invert=True) == [(1000, "0"), (5000, "1")]
    assert logic_power.bit_changes(vcd, ((), "early")) == [(1000, "1"), (5000, "0")]


@pytest.mark.parametrize("key, bit", [
    (((), "reg_addr"), 4),
    (((), "reg_addr"), None),
    (((), "early"), 0),
    (((), "missing"), None),
    ((("window",), "count"), 3),
])
def test_vcd_bad_bits(key, bit):
    vcd = logic_power.parse_vcd(case("logic_power_settle.vcd"))
    with pytest.raises(LogicPowerError):
        logic_power.bit_changes(vcd, key, bit)


def test_vcd_scope_under_a_wrapper():
    text = case("logic_power_settle.vcd")
    top = "$scope module loop_settle $end"
    wrapped = text.replace(top, "$scope module cosim $end\n" + top)
    wrapped = wrapped.replace("$enddefinitions", "$upscope $end\n$enddefinitions")
    vcd = logic_power.parse_vcd(wrapped)
    assert logic_power.bit_changes(vcd, ((), "reg_addr"), 0) == [(1000, "1"), (3000, "0")]


def garbled_vcds():
    text = case("logic_power_settle.vcd")
    yield ""
    yield text.replace("u_logic", "u_core")
    yield text.replace("$enddefinitions", "$scope module spare $end\n$scope module loop_settle $end\n"
                       "$scope module u_logic $end\n$var wire 1 * early $end\n"
                       "$upscope $end\n$upscope $end\n$upscope $end\n$enddefinitions")
    yield text.replace("\t1ps\n", "\t1 parsec\n")
    yield text.replace("\t1ps\n", "\t1us\n")
    yield text.replace("$timescale\n\t1ps\n$end\n", "")
    yield text.replace("$enddefinitions $end", "")
    yield text.replace("#7000", "#4000")
    yield text.replace("b111111 '", "b111111 ?")
    yield text.replace("b111111 '", "b1111111 '")
    yield text.replace("b111111 '", "b11z1q1 '")
    yield text.replace("b0 &\n", "b0 &\n1#\n")
    yield text.replace("#9000", "#9000\n$dumpoff\n")
    yield text.replace("$var reg 6 ' integral [5:0] $end", "$var reg 6 ' integral $end")
    yield text.replace("$var reg 6 ' integral [5:0] $end", "$var reg 6 ' integral [4:0] $end")
    yield text.replace("#3000", "#3000\n1#\n#zz")
    yield text.replace("#3000", "#3000\n%%")
    yield text.split("#3000")[0].replace("#1000\n", "")


@pytest.mark.parametrize("text", list(garbled_vcds()))
def test_vcd_garbled(text):
    with pytest.raises(LogicPowerError):
        logic_power.parse_vcd(text)


def test_vcd_round_trip(tmp_path):
    vcd = logic_power.parse_vcd(case("logic_power_settle.vcd"))
    signals = {("flop3", "QN"): [(1000, "0"), (5000, "1")], (None, "reg_addr[2]"): [(1000, "1"), (3000, "0")]}
    logic_power.write_vcd(tmp_path / "pins.vcd", vcd, signals)
    back = logic_power.parse_vcd((tmp_path / "pins.vcd").read_text())
    assert (back.tick, back.start, back.end) == (vcd.tick, 1000, 9000)
    assert logic_power.bit_changes(back, (("flop3",), "QN")) == [(1000, "0"), (5000, "1")]
    assert logic_power.bit_changes(back, ((), "reg_addr[2]")) == [(1000, "1"), (3000, "0")]
    with pytest.raises(LogicPowerError):
        logic_power.write_vcd(tmp_path / "late.vcd", vcd, {("flop3", "QN"): [(3000, "0")]})


def test_vcd_identifiers_are_unique():
    codes = [logic_power.vcd_identifier(number) for number in range(20000)]
    assert len(set(codes)) == len(codes)
    assert all(33 <= ord(c) <= 126 for code in codes for c in code)


def reference_vcd(period_ps, cycles):
    lines = ["$timescale 1ps $end", "$scope module loop_settle $end", "$scope module u_logic $end",
             "$var wire 1 ! ref_clk $end", "$var wire 1 \" early $end", "$var reg 1 # early_fall $end",
             "$upscope $end", "$upscope $end", "$enddefinitions $end"]
    end = cycles * period_ps
    events = {}
    for time in range(0, end + 1, period_ps // 2):
        events.setdefault(time, []).append(f"{time // (period_ps // 2) % 2}!")
    # early flips every 10 ns and the register every 20 ns
    for time in range(0, end + 1, 10000):
        events.setdefault(time, []).append(f"{time // 10000 % 2}\"")
    for time in range(0, end + 1, 20000):
        events.setdefault(time, []).append(f"{time // 20000 % 2}#")
    for time in sorted(events):
        lines += [f"#{time}"] + events[time]
    return "\n".join(lines) + "\n"


def test_reference_cycles():
    assert logic_power.reference_cycles(logic_power.parse_vcd(reference_vcd(4000, 100))) == 100
    with pytest.raises(LogicPowerError):
        logic_power.reference_cycles(logic_power.parse_vcd(reference_vcd(8000, 100)))
    with pytest.raises(LogicPowerError):
        logic_power.reference_cycles(logic_power.parse_vcd(reference_vcd(4000, 40)))


# synthesis map and source list

def test_register_names():
    assert logic_power.register_name("filter.integral[13]_reg") == (("filter",), "integral", 13)
    assert logic_power.register_name("early_fall_reg") == ((), "early_fall", None)
    assert logic_power.register_name("filter.raise.band[0]_reg") == (("filter", "raise"), "band", 0)
    for name in ("$auto$ff.cc:266$12", "integral[13]", "filter.[3]_reg", "state[1:0]_reg"):
        with pytest.raises(LogicPowerError):
            logic_power.register_name(name)


def test_state_map():
    text = "flop flop0 state[1]_reg\nflop flop1 window.full_reg\ninput fb\n"
    flops, inputs = logic_power.read_state_map(text)
    assert flops == {"flop0": ((), "state", 1), "flop1": (("window",), "full", None)}
    assert inputs == ["fb"]
    for bad in ("", "flop flop0 state[1]_reg\n", "input fb\n", "flop cell0 a_reg\ninput fb\n",
                "flop flop0 a_reg\nflop flop0 b_reg\ninput fb\n", "flop flop0 a_reg\ninput fb\noutput q\n"):
        with pytest.raises(LogicPowerError):
            logic_power.read_state_map(bad)


def test_flop_outputs():
    netlist = case("logic_power_netlist.v")
    assert logic_power.flop_outputs(netlist) == {"flop0": "QN"}
    assert logic_power.flop_outputs(netlist.replace(".QN(qn)", ".Q(qn)")) == {"flop0": "Q"}
    for bad in (netlist.replace(".QN(qn)", ".Z(qn)"), netlist.replace(".D(early),", ".D(early),\n    .Q(q),"),
                netlist.replace("flop0 (", "flop0 [0] ("), netlist.replace("flop0", "cell0")):
        with pytest.raises(LogicPowerError):
            logic_power.flop_outputs(bad)


def test_activity_signals():
    vcd = logic_power.parse_vcd(case("logic_power_settle.vcd"))
    flops = {"flop0": ((), "state", 1), "flop1": ((), "state", 0)}
    signals = logic_power.activity_signals(vcd, flops, {"flop0": "QN", "flop1": "Q"}, ["early", "reg_addr"])
    assert signals[("flop0", "QN")] == [(1000, "0"), (5000, "1")]
    assert signals[("flop1", "Q")] == [(1000, "0"), (3000, "1"), (5000, "0")]
    assert signals[(None, "early")] == [(1000, "1"), (5000, "0")]
    assert signals[(None, "reg_addr[3]")] == [(1000, "0"), (3000, "1"), (5000, "0")]
    assert len(signals) == 7
    with pytest.raises(LogicPowerError):
        logic_power.activity_signals(vcd, {"flop0": (("filter",), "base", 0)}, {"flop0": "QN"}, ["early"])
    with pytest.raises(LogicPowerError):
        logic_power.activity_signals(vcd, flops, {"flop2": "QN"}, ["early"])
    with pytest.raises(LogicPowerError):
        logic_power.activity_signals(vcd, flops, {"flop0": "QN"}, ["rst_n"])


def test_sources():
    text = "register flop0/QN\nregister flop1/QN\ninput ref_clk\nnets 12\n"
    assert logic_power.read_sources(text) == (["flop0/QN", "flop1/QN"], ["ref_clk"], 12)
    for bad in ("", "register flop0/QN\nnets 12\n", text + "nets 13\n", text.replace("nets 12", "nets many"),
                text + "output q\n"):
        with pytest.raises(LogicPowerError):
            logic_power.read_sources(bad)


def test_log_warnings_fail():
    logic_power.check_log("Annotated 219 pin activities.\n")
    for line in ("Warning 1452: clock ref_clk vcd period 8.000 differs from SDC clock period 4.000\n",
                 "[WARNING STA-1453] clock ref_clk pin ref_clk has no vcd transitions.\n",
                 "Error: power.tcl, 9 cannot open 'activity.vcd'.\n"):
        with pytest.raises(LogicPowerError):
            logic_power.check_log("Annotated 3 pin activities.\n" + line)


def test_library_conditions():
    text = "library (x) {\n  nom_process : 1;\n  nom_temperature : 100;\n  nom_voltage : 0.63;\n"
    assert logic_power.nominal_conditions(text) == (0.63, 100.0)
    with pytest.raises(LogicPowerError):
        logic_power.nominal_conditions(text.replace("nom_voltage : 0.63;", ""))
    with pytest.raises(LogicPowerError):
        logic_power.nominal_conditions(text + "  nom_voltage : 0.7;\n")


# missing inputs and tools

def test_missing_vcd(tmp_path):
    ctx = SimpleNamespace(corner="tt", vdd=0.7, temp=25.0, workers=1)
    with pytest.raises(LogicPowerError):
        logic_power.logic_power(ctx, tmp_path / "settle.vcd", tmp_path / "power")


def test_missing_tools(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicPowerError):
        logic_power.tool("yosys")
    with pytest.raises(LogicPowerError):
        logic_power.power_command("power.tcl")
    with pytest.raises(LogicPowerError):
        logic_power.synthesise(tmp_path, [])


def test_tool_failures(tmp_path):
    assert logic_power.run(["/bin/sh", "-c", "echo done"], tmp_path, "ok.log") >= 0
    assert (tmp_path / "ok.log").read_text() == "done\n"
    with pytest.raises(LogicPowerError):
        logic_power.run(["/bin/sh", "-c", "echo broken; exit 3"], tmp_path, "fail.log")


def test_missing_libraries(tmp_path, monkeypatch):
    with pytest.raises(LogicPowerError):
        logic_power.libraries("typ")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(LogicPowerError):
        logic_power.libraries("tt")
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(LogicPowerError):
        logic_power.libraries("tt")


def test_kit_libraries():
    corners = (("tt", "TT", 0.7, 25.0), ("ss", "SS", 0.63, 100.0), ("ff", "FF", 0.77, 0.0))
    for corner, tag, vdd, temp in corners:
        found, files, library_vdd, library_temp = logic_power.libraries(corner)
        assert (found, library_vdd, library_temp) == (tag, vdd, temp)
        assert all(f"_LVT_{tag}_" in path.name for path in files)


def test_missing_power_reports(tmp_path):
    with pytest.raises(LogicPowerError):
        logic_power.read(tmp_path / "power.rpt")


# one flip-flop and one inverter through STA, about 5 s

def test_power_run_known_switching(tmp_path):
    if not shutil.which("sta") and not shutil.which("openroad"):
        pytest.fail("neither sta nor openroad is on the path")
    shutil.copy(CASES / "logic_power_netlist.v", tmp_path / "netlist.v")
    vcd = logic_power.parse_vcd(reference_vcd(4000, 100))
    flops = {"flop0": ((), "early_fall", None)}
    outputs = logic_power.flop_outputs((tmp_path / "netlist.v").read_text())
    signals = logic_power.activity_signals(vcd, flops, outputs, ["ref_clk", "early"])
    logic_power.write_vcd(tmp_path / "activity.vcd", vcd, signals)
    _, files, vdd, _ = logic_power.libraries("tt")
    rows, registers, sources, nets, cpu = logic_power.measure(tmp_path, files)
    assert cpu > 0
    assert (registers, sources, nets) == (1, 3, 5)

    # half of C V^2 a transition, on the 2 fF output loads: 40 and 20 transitions in 400 ns
    inverter = 0.5 * 2e-15 * vdd ** 2 * 40 / 400e-9 * 1e3
    flop = 0.5 * 2e-15 * vdd ** 2 * 20 / 400e-9 * 1e3
    assert rows["Combinational"]["Switching"] == pytest.approx(inverter, rel=0, abs=1e-9)
    assert rows["Sequential"]["Switching"] == pytest.approx(flop, rel=0, abs=1e-9)
