import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "adpll_logic"
SCOPE = ("loop_settle", "u_logic")
REF_PERIOD_NS = 4.0
MIN_REF_CYCLES = 50

LIBRARY_CORNERS = {"tt": "TT", "ss": "SS", "ff": "FF"}
LIBRARY_FILES = ("asap7sc7p5t_AO_LVT_{}_nldm_211120.lib.gz",
                 "asap7sc7p5t_INVBUF_LVT_{}_nldm_220122.lib.gz",
                 "asap7sc7p5t_OA_LVT_{}_nldm_211120.lib.gz",
                 "asap7sc7p5t_SIMPLE_LVT_{}_nldm_211120.lib.gz",
                 "asap7sc7p5t_SEQ_LVT_{}_nldm_220123.lib")
LEF_FILES = ("asap7_tech_1x_201209.lef", "asap7sc7p5t_28_L_1x_220121a.lef")
DONT_USE = ("*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*")
TIE_HIGH = "TIEHIx1_ASAP7_75t_L H"
TIE_LOW = "TIELOx1_ASAP7_75t_L L"
BUFFER = "BUFx2_ASAP7_75t_L"

# each output drives a control wire to an analog block, loaded as in the flow's constraints
OUTPUT_LOAD_FF = 2.0

# STA reads VCD times in these units only
TIME_UNITS = {"ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
POWER_UNITS_MW = {"Watts": 1e3, "W": 1e3, "mW": 1.0, "uW": 1e-3}
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
POWER_COLUMNS = ("Internal", "Switching", "Leakage", "Total")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LogicPowerError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LogicPowerError(f"{path} does not exist")
    return path.read_text()


def tool(name):
    found = shutil.which(name)
    if not found:
        raise LogicPowerError(f"{name} is not on the path")
    return found


# libraries

def platform():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise LogicPowerError("FLOW_HOME is not set")
    return Path(flow_home, "platforms", "asap7")


def lef_folder():
    return platform() / "lef"


def libraries(corner):
    """The kit's LVT NLDM libraries of the process corner, with their nominal supply and temperature."""
    if corner not in LIBRARY_CORNERS:
        raise LogicPowerError(f"no library corner for the analog corner {corner!r}")
    tag = LIBRARY_CORNERS[corner]
    folder = platform() / "lib" / "NLDM"
    files = [folder / name.format(tag) for name in LIBRARY_FILES]
    for path in files:
        if not path.is_file():
            raise LogicPowerError(f"{path} does not exist")
    vdd, temp = nominal_conditions(read(files[-1]))
    return tag, files, vdd, temp


def nominal_conditions(text):
    found = {}
    for key in ("nom_voltage", "nom_temperature"):
        values = re.findall(rf"(?m)^\s*{key}\s*:\s*({NUMBER})\s*;", text)
        if len(set(values)) != 1:
            raise LogicPowerError(f"the library has no single {key}: {values}")
        found[key] = float(values[0])
    return found["nom_voltage"], found["nom_temperature"]


# value change dump

class Vcd:
    def __init__(self, timescale, tick, variables, changes, start, end):
        self.timescale = timescale
        self.tick = tick
        self.variables = variables
        self.changes = changes
        self.start = start
        self.end = end


def parse_timescale(tokens):
    """The timescale as VCD text and in seconds."""
    match = re.fullmatch(r"(1|10|100)\s*(ns|ps|fs)", " ".join(tokens))
    if not match:
        raise LogicPowerError(f"unparsed VCD timescale {' '.join(tokens)!r}")
    return match[1] + match[2], int(match[1]) * TIME_UNITS[match[2]]


def parse_range(text):
    match = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", text)
    if not match:
        raise LogicPowerError(f"unparsed VCD range {text!r}")
    msb = int(match[1])
    return msb, int(match[2]) if match[2] is not None else msb


def logic_scope(scope):
    """The scope path down to the logic if scope lies in it, else None."""
    for start in range(len(scope) - len(SCOPE) + 1):
        if tuple(scope[start:start + len(SCOPE)]) == SCOPE:
            return tuple(scope[:start + len(SCOPE)])
    return None


def parse_vcd(text):
    """Variables under the logic's scope, keyed by (scope path below it, name), and their value changes.

    A variable is (id, msb, lsb), with msb and lsb None for a scalar.
    """
    tokens = text.split()
    position = 0

    def statement():
        nonlocal position
        body = []
        while position < len(tokens) and tokens[position] != "$end":
            body.append(tokens[position])
            position += 1
        if position == len(tokens):
            raise LogicPowerError("a VCD statement has no $end")
        position += 1
        return body

    tick = None
    scope = []
    paths = set()
    variables = {}
    known = set()
    while True:
        if position == len(tokens):
            raise LogicPowerError("the VCD has no $enddefinitions")
        word = tokens[position]
        position += 1
        if word in ("$date", "$version", "$comment"):
            statement()
        elif word == "$timescale":
            timescale, tick = parse_timescale(statement())
        elif word == "$scope":
            body = statement()
            if len(body) != 2:
                raise LogicPowerError(f"unparsed VCD scope {' '.join(body)!r}")
            scope.append(body[1])
        elif word == "$upscope":
            if statement() or not scope:
                raise LogicPowerError("unbalanced $upscope in the VCD")
            scope.pop()
        elif word == "$var":
            body = statement()
            if len(body) not in (4, 5) or not body[1].isdigit():
                raise LogicPowerError(f"unparsed VCD variable {' '.join(body)!r}")
            kind, width, code, name = body[0], int(body[1]), body[2], body[3]
            known.add(code)
            path = logic_scope(scope)
            if path is None or kind not in ("wire", "reg", "logic"):
                continue
            paths.add(path)
            if len(body) == 5:
                msb, lsb = parse_range(body[4])
                if abs(msb - lsb) + 1 != width:
                    raise LogicPowerError(f"VCD variable {name} has width {width} and range {body[4]}")
            elif width == 1:
                msb, lsb = None, None
            else:
                raise LogicPowerError(f"VCD vector {name} has no range")
            key = (tuple(scope[len(path):]), name)
            if key in variables:
                raise LogicPowerError(f"VCD variable {name} appears twice in one scope")
            variables[key] = (code, msb, lsb)
        elif word == "$enddefinitions":
            statement()
            break
        else:
            raise LogicPowerError(f"unparsed VCD header word {word!r}")
    if tick is None:
        raise LogicPowerError("the VCD has no timescale")
    if scope:
        raise LogicPowerError("the VCD leaves a scope open")
    if len(paths) != 1:
        raise LogicPowerError(f"the VCD has {len(paths)} scopes ending in {'.'.join(SCOPE)}, not one")

    widths = {code: 1 if msb is None else abs(msb - lsb) + 1 for code, msb, lsb in variables.values()}
    changes = {code: [] for code in widths}
    time = None
    start = None
    while position < len(tokens):
        word = tokens[position]
        position += 1
        if word[0] == "#":
            if not word[1:].isdigit():
                raise LogicPowerError(f"unparsed VCD time {word!r}")
            value = int(word[1:])
            if time is not None and value < time:
                raise LogicPowerError(f"VCD time runs backwards at {word}")
            time = value
            start = time if start is None else start
        elif word in ("$dumpvars", "$dumpall", "$end"):
            continue
        elif word == "$comment":
            statement()
        elif word[0] == "$":
            raise LogicPowerError(f"the VCD has {word}, and activity under it is unknown")
        else:
            if word[0] in "01xzXZ":
                code, value = word[1:], word[0].lower()
            elif word[0] in "bBrR" and position < len(tokens):
                code, value = tokens[position], word[1:].lower()
                position += 1
                if word[0] in "bB" and not re.fullmatch(r"[01xz]+", value):
                    raise LogicPowerError(f"unparsed VCD vector {word!r}")
            else:
                raise LogicPowerError(f"unparsed VCD value {word!r}")
            if code not in known:
                raise LogicPowerError(f"VCD value for unknown id {code!r}")
            if code not in widths:
                continue
            # Icarus gives parameter values before the first time, and only those may come there
            if time is None:
                raise LogicPowerError(f"VCD value {word!r} comes before any time")
            if word[0] in "rR":
                raise LogicPowerError(f"VCD real value for logic id {code!r}")
            if len(value) > widths[code]:
                raise LogicPowerError(f"VCD value {word} is wider than its variable")
            changes[code].append((time, value))
    if start is None or time <= start:
        raise LogicPowerError("the VCD has no time span")
    return Vcd(timescale, tick, variables, changes, start, time)


def bit_changes(vcd, key, bit=None, invert=False):
    """(time, level) of one bit of a variable, or of a scalar with bit None, a level only where it changes."""
    if key not in vcd.variables:
        raise LogicPowerError(f"the VCD has no variable {'.'.join(key[0] + (key[1],))}")
    code, msb, lsb = vcd.variables[key]
    if msb is None:
        if bit is not None:
            raise LogicPowerError(f"{key[1]} is a scalar in the VCD, not a vector with bit {bit}")
        width, index = 1, 0
    else:
        if bit is None or not min(msb, lsb) <= bit <= max(msb, lsb):
            raise LogicPowerError(f"bit {bit} is outside [{msb}:{lsb}] of {key[1]}")
        width = abs(msb - lsb) + 1
        index = msb - bit if msb >= lsb else bit - msb
    out = []
    for time, value in vcd.changes[code]:
        if len(value) > width:
            raise LogicPowerError(f"VCD value {value} is wider than {key[1]}")
        value = value.rjust(width, value[0] if value[0] in "xz" else "0")
        level = value[index]
        if invert and level in "01":
            level = "1" if level == "0" else "0"
        if not out or out[-1][1] != level:
            out.append((time, level))
    if not out or out[0][0] != vcd.start:
        raise LogicPowerError(f"{key[1]} has no value at the start of the VCD")
    return out


def rising_edges(changes):
    return sum(1 for (_, old), (_, new) in zip(changes, changes[1:]) if old == "0" and new == "1")


def vcd_identifier(number):
    characters = [chr(33 + number % 94)]
    while number >= 94:
        number = number // 94 - 1
        characters.append(chr(33 + number % 94))
    return "".join(reversed(characters))


def write_vcd(path, vcd, signals):
    """A VCD of netlist pins under the logic's scope; signals maps (instance or None, pin) to its changes."""
    if not signals:
        raise LogicPowerError("no signal to write")
    lines = [f"$timescale {vcd.timescale} $end"]
    lines += [f"$scope module {name} $end" for name in SCOPE]
    events = {}
    ordered = sorted(signals.items(), key=lambda item: (item[0][0] or "", item[0][1]))
    for number, ((instance, pin), changes) in enumerate(ordered):
        code = vcd_identifier(number)
        if instance:
            lines += [f"$scope module {instance} $end", f"$var wire 1 {code} {pin} $end", "$upscope $end"]
        else:
            lines.append(f"$var wire 1 {code} {pin} $end")
        if not changes or changes[0][0] != vcd.start:
            raise LogicPowerError(f"{pin} has no value at the start of the VCD")
        for time, level in changes:
            events.setdefault(time, []).append(f"{level}{code}")
    lines += ["$upscope $end"] * len(SCOPE)
    lines += ["$enddefinitions $end", f"#{vcd.start}", "$dumpvars"] + events.pop(vcd.start) + ["$end"]
    for time in sorted(events):
        lines += [f"#{time}"] + events[time]
    if vcd.end not in events:
        lines.append(f"#{vcd.end}")
    Path(path).write_text("\n".join(lines) + "\n")


# synthesis

def register_name(text):
    """(scope path, name, bit or None) of a register from the name Yosys gave its flip-flop."""
    match = re.fullmatch(r"([A-Za-z_]\w*(?:\.[A-Za-z_]\w*)*)(?:\[(\d+)\])?_reg", text)
    if not match:
        raise LogicPowerError(f"unparsed register name {text!r}")
    parts = match[1].split(".")
    return tuple(parts[:-1]), parts[-1], None if match[2] is None else int(match[2])


def read_state_map(text):
    """Flip-flop instances with their registers, and the input ports, from the synthesis map."""
    flops, inputs = {}, []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "flop" and re.fullmatch(r"flop\d+", fields[1]):
            if fields[1] in flops:
                raise LogicPowerError(f"{fields[1]} appears twice in the synthesis map")
            flops[fields[1]] = register_name(fields[2])
        elif len(fields) == 2 and fields[0] == "input" and re.fullmatch(r"[A-Za-z_]\w*", fields[1]):
            inputs.append(fields[1])
        else:
            raise LogicPowerError(f"unparsed line in the synthesis map: {line!r}")
    if not flops or not inputs:
        raise LogicPowerError("the synthesis map lists no flip-flop or no input")
    return flops, inputs


def braced(items):
    return " ".join("{" + str(item) + "}" for item in items)


def synthesis_script(files, rtl):
    liberty = " ".join(f"-liberty {{{path}}}" for path in files)
    dont_use = " ".join(f"-dont_use {{{cell}}}" for cell in DONT_USE)
    return f"""\
yosys read_liberty -overwrite -setattr liberty_cell -lib {braced(files)}
yosys read_slang -D SYNTHESIS --top {TOP} {braced(rtl)}
yosys setattr -unset init
yosys synth -top {TOP} -flatten

# every flip-flop is named after its register, then numbered so that its pins need no escapes in STA
set state {{{{t:$_*DFF*}} {{t:$_*DLATCH*}} {{t:$_SR_*}}}}
yosys rename -wire -suffix _reg {{*}}$state
yosys tee -q -o registers.txt select -list {{*}}$state
yosys tee -q -o inputs.txt select -list {{i:*}}
set map [open state.map w]
set number 0
yosys cd {TOP}
set listing [open registers.txt]
foreach line [split [string trim [read $listing]] "\\n"] {{
  set name [string range $line [expr {{[string first / $line] + 1}}] end]
  yosys rename $name flop$number
  puts $map "flop flop$number $name"
  incr number
}}
close $listing
yosys cd
set listing [open inputs.txt]
foreach line [split [string trim [read $listing]] "\\n"] {{
  puts $map "input [string range $line [expr {{[string first / $line] + 1}}] end]"
}}
close $listing
close $map

yosys dfflibmap {liberty} {dont_use}
yosys opt
yosys setundef -zero
yosys abc -D {REF_PERIOD_NS * 1000:.0f} -constr abc.constr {liberty} {dont_use}
yosys splitnets
yosys opt_clean -purge
yosys hilomap -singleton -hicell {TIE_HIGH} -locell {TIE_LOW}
yosys insbuf -buf {BUFFER} A Y
yosys check -assert -mapped
yosys tee -q -o cells.txt stat {liberty}
yosys write_verilog -noattr -nohex -nodec netlist.v
"""


def run(command, folder, log_name):
    """Run a tool in folder and return its CPU seconds."""
    env = dict(os.environ, TMPDIR="/tmp")
    with open(folder / log_name, "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, which the bench's other children would blur
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        tail = read(folder / log_name).splitlines()[-3:]
        raise LogicPowerError(f"{Path(command[0]).name} failed (exit {process.returncode}): " + " | ".join(tail))
    return usage.ru_utime + usage.ru_stime


def synthesise(folder, files):
    yosys = tool("yosys")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise LogicPowerError("rtl/ holds no SystemVerilog")
    (folder / "abc.constr").write_text(f"set_driving_cell {BUFFER}\nset_load {OUTPUT_LOAD_FF}\n")
    (folder / "synth.tcl").write_text(synthesis_script(files, rtl))
    for name in ("netlist.v", "state.map"):
        (folder / name).unlink(missing_ok=True)
    cpu = run([yosys, "-q", "-l", "yosys.log", "-c", "synth.tcl"], folder, "synth.log")
    if not (folder / "netlist.v").is_file():
        raise LogicPowerError("synthesis wrote no netlist")
    flops, inputs = read_state_map(read(folder / "state.map"))
    return flops, inputs, cpu


# power

def power_script(files, lefs=()):
    return f"""\
# the kit's SIMPLE libraries put timing groups on output ports, which STA reports and ignores
suppress_msg 1212
{chr(10).join(f"read_liberty {{{path}}}" for path in files)}
{chr(10).join(f"read_lef {{{path}}}" for path in lefs)}
read_verilog netlist.v
link_design {TOP}
set_cmd_units -time ns -capacitance fF
create_clock -name ref_clk -period {REF_PERIOD_NS} [get_ports ref_clk]
set_driving_cell -lib_cell {BUFFER} -pin Y [all_inputs]
set_load {OUTPUT_LOAD_FF} [all_outputs]

# STA seeds a tie cell's output, which has no fanin, with the default input activity
foreach {{cell duty}} {{{TIE_HIGH.split()[0]} 1 {TIE_LOW.split()[0]} 0}} {{
  set ties [get_cells -quiet -filter "ref_name == $cell" *]
  if {{[llength $ties]}} {{
    set_power_activity -pins [get_pins -of_objects $ties -filter "direction == output"] -density 0 -duty $duty
  }}
}}
read_vcd -scope {"/".join(SCOPE)} activity.vcd

set out [open sources.txt w]
foreach pin [all_registers -output_pins] {{
  puts $out "register [get_full_name $pin]"
}}
foreach port [all_inputs] {{
  puts $out "input [get_full_name $port]"
}}
puts $out "nets [llength [get_nets *]]"
close $out

report_activity_annotation -report_annotated > annotation.rpt
report_power -digits 4 > power.rpt
"""


def power_command(script):
    """The STA command line, and the LEF files that it needs to link a netlist."""
    if shutil.which("sta"):
        return [shutil.which("sta"), "-no_init", "-no_splash", "-exit", script], []
    if shutil.which("openroad"):
        # OpenROAD links a netlist into its database, which needs the cells' abstracts
        lefs = [lef_folder() / name for name in LEF_FILES]
        for path in lefs:
            if not path.is_file():
                raise LogicPowerError(f"{path} does not exist")
        return [shutil.which("openroad"), "-no_init", "-exit", script], lefs
    raise LogicPowerError("neither sta nor openroad is on the path")


def power_table(text):
    """Rows of report_power's design table, each {column: mW}."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split()[:1] != ["Group"]:
        raise LogicPowerError("the power report does not open with its table header")
    columns = lines[0].split()[1:]
    if sorted(columns) != sorted(POWER_COLUMNS):
        raise LogicPowerError(f"the power report has columns {columns}")
    units = lines[1].split() if len(lines) > 1 else []
    if units[:-1] != ["Power"] * len(columns) or not re.fullmatch(r"\(\w+\)", units[-1]):
        raise LogicPowerError("the power report has no units line under its header")
    unit = units[-1][1:-1]
    if unit not in POWER_UNITS_MW:
        raise LogicPowerError(f"unknown power unit {unit!r}")
    scale = POWER_UNITS_MW[unit]

    rows = {}
    row = re.compile(rf"(\w+)((?:\s+{NUMBER}){{{len(columns)}}})\s+({NUMBER})%")
    dashes = 0
    for line in lines[2:]:
        if re.fullmatch(r"-{20,}", line.strip()):
            dashes += 1
            continue
        match = row.fullmatch(line.strip())
        if match and match[1] in POWER_GROUPS + ("Total",):
            if match[1] in rows:
                raise LogicPowerError(f"{match[1]} appears twice in the power report")
            if (match[1] == "Total") != (dashes == 2):
                raise LogicPowerError(f"the power report row {match[1]} is out of place")
            values = [float(value) * scale for value in match[2].split()]
            rows[match[1]] = dict(zip(columns, values))
            continue
        if "Total" in rows and re.fullmatch(rf"(?:\s*{NUMBER}%){{{len(columns) - 1}}}", line):
            break
        raise LogicPowerError(f"unparsed line in the power report: {line!r}")
    else:
        raise LogicPowerError("the power report has no share line under its total")

    if not {"Total", "Sequential", "Combinational"} <= set(rows):
        raise LogicPowerError(f"the power report has rows {sorted(rows)}")
    # four digits round each entry by up to 5e-5 of itself
    for name, values in rows.items():
        parts = values["Internal"] + values["Switching"] + values["Leakage"]
        if abs(parts - values["Total"]) > 2e-4 * max(abs(values["Total"]), abs(parts)):
            raise LogicPowerError(f"{name}: internal, switching and leakage do not add to the total")
    groups = sum(values["Total"] for name, values in rows.items() if name != "Total")
    if abs(groups - rows["Total"]["Total"]) > 2e-4 * abs(rows["Total"]["Total"]):
        raise LogicPowerError("the groups do not add to the total in the power report")
    if rows["Total"]["Total"] <= 0:
        raise LogicPowerError(f"the power report gives a total of {rows['Total']['Total']} mW")
    return rows


def annotated_pins(text):
    """Pins that took their activity from the VCD, from report_activity_annotation -report_annotated."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    counts = {}
    position = 0
    while position < len(lines) and lines[position] != "Annotated pins:":
        match = re.fullmatch(r"(vcd|saif|input|unannotated)\s+(\d+)", lines[position])
        if not match or match[1] in counts:
            raise LogicPowerError(f"unparsed line in the annotation report: {lines[position]!r}")
        counts[match[1]] = int(match[2])
        position += 1
    if position == len(lines) or "unannotated" not in counts:
        raise LogicPowerError("the annotation report lacks its counts or its list")
    pins = set()
    others = 0
    for line in lines[position + 1:]:
        match = re.fullmatch(r"(vcd|saif|user|input)\s+(\S+)", line)
        if not match:
            raise LogicPowerError(f"unparsed line in the annotation report: {line!r}")
        if match[1] == "vcd":
            pins.add(match[2])
        else:
            others += 1
    if counts.get("vcd", 0) != len(pins) or counts.get("saif", 0) + counts.get("input", 0) != others:
        raise LogicPowerError(f"the annotation counts {counts} do not match the list")
    return pins


def read_sources(text):
    """Flip-flop output pins, input ports and the net count that the power run listed."""
    registers, inputs, nets = [], [], None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "register":
            registers.append(fields[1])
        elif len(fields) == 2 and fields[0] == "input":
            inputs.append(fields[1])
        elif len(fields) == 2 and fields[0] == "nets" and fields[1].isdigit() and nets is None:
            nets = int(fields[1])
        else:
            raise LogicPowerError(f"unparsed line in the source list: {line!r}")
    if not registers or not inputs or not nets:
        raise LogicPowerError("the source list has no registers, inputs or nets")
    return registers, inputs, nets


def check_log(text):
    # a VCD clock that disagrees with the constraint or a pin without transitions is a wrong dump
    for line in text.splitlines():
        if re.match(r"(?i)\s*\[?(error|warning)", line):
            raise LogicPowerError(f"power run: {line.strip()}")


def measure(folder, files):
    """STA on netlist.v and activity.vcd in folder: the power table, counts of flip-flops, annotated
    sources and nets, and the CPU seconds."""
    command, lefs = power_command("power.tcl")
    (folder / "power.tcl").write_text(power_script(files, lefs))
    for name in ("power.rpt", "annotation.rpt", "sources.txt"):
        (folder / name).unlink(missing_ok=True)
    cpu = run(command, folder, "power.log")
    check_log(read(folder / "power.log"))
    rows = power_table(read(folder / "power.rpt"))
    pins = annotated_pins(read(folder / "annotation.rpt"))
    registers, inputs, nets = read_sources(read(folder / "sources.txt"))

    # every flip-flop output and every input must carry the run's activity, and the nets between
    # them take theirs by propagation
    sources = registers + inputs
    missing = [pin for pin in sources if pin not in pins]
    if missing:
        raise LogicPowerError(f"{len(missing)} of {len(sources)} flip-flop outputs and inputs have no VCD "
                              f"activity, first {missing[0]}")
    return rows, len(registers), len(sources), nets, cpu


# activity of every state bit and input

def flop_outputs(netlist):
    """The output pin of every numbered flip-flop in the netlist, QN or Q."""
    outputs = {}
    for match in re.finditer(r"(?m)^\s*\w+\s+(flop\d+)\s*\((.*?)\);", netlist, re.S):
        pins = set(re.findall(r"\.(\w+)\s*\(", match[2]))
        found = pins & {"Q", "QN"}
        if len(found) != 1 or match[1] in outputs:
            raise LogicPowerError(f"{match[1]} has outputs {sorted(found)} in the netlist")
        outputs[match[1]] = found.pop()
    if len(outputs) != len(re.findall(r"\bflop\d+\b", netlist)):
        raise LogicPowerError("a flip-flop instance in the netlist is unparsed")
    if not outputs:
        raise LogicPowerError("the netlist has no numbered flip-flop")
    return outputs


def activity_signals(vcd, flops, outputs, inputs):
    """Changes of each flip-flop output and input bit, keyed by (instance or None, pin)."""
    signals = {}
    for flop, pin in outputs.items():
        if flop not in flops:
            raise LogicPowerError(f"{flop} of the netlist is not in the synthesis map")
        scope, name, bit = flops[flop]
        signals[(flop, pin)] = bit_changes(vcd, (scope, name), bit, invert=pin == "QN")
    for port in inputs:
        key = ((), port)
        if key not in vcd.variables:
            raise LogicPowerError(f"input {port} is not in the VCD")
        _, msb, lsb = vcd.variables[key]
        if msb is None:
            signals[(None, port)] = bit_changes(vcd, key)
        else:
            for bit in range(min(msb, lsb), max(msb, lsb) + 1):
                signals[(None, f"{port}[{bit}]")] = bit_changes(vcd, key, bit)
    return signals


def reference_cycles(vcd):
    cycles = rising_edges(bit_changes(vcd, ((), "ref_clk")))
    if cycles < MIN_REF_CYCLES:
        raise LogicPowerError(f"the VCD holds {cycles} reference cycles, fewer than {MIN_REF_CYCLES}")
    period = (vcd.end - vcd.start) * vcd.tick * 1e9 / cycles
    if abs(period - REF_PERIOD_NS) > 0.1 * REF_PERIOD_NS:
        raise LogicPowerError(f"the VCD's reference runs at {period:.3f} ns, not {REF_PERIOD_NS} ns")
    return cycles


def logic_power(ctx, vcd, folder):
    """The logic's power at the corner's library, with the activity of the settling run's VCD."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    dump = parse_vcd(read(vcd))
    cycles = reference_cycles(dump)
    corner, files, library_vdd, library_temp = libraries(ctx.corner)
    flops, inputs, synthesis_cpu = synthesise(folder, files)
    outputs = flop_outputs(read(folder / "netlist.v"))
    write_vcd(folder / "activity.vcd", dump, activity_signals(dump, flops, outputs, inputs))
    rows, registers, sources, nets, power_cpu = measure(folder, files)

    total = rows["Total"]
    return {
        "logic_power_mw": total["Total"],
        "logic_internal_mw": total["Internal"],
        "logic_switching_mw": total["Switching"],
        "logic_leakage_mw": total["Leakage"],
        "logic_sequential_mw": rows["Sequential"]["Total"],
        "logic_combinational_mw": rows["Combinational"]["Total"],
        "library_corner": corner,
        "library_vdd": library_vdd,
        "library_temp": library_temp,
        "flip_flops": registers,
        "annotated_sources": sources,
        "annotated_net_share": sources / nets,
        "vcd_ns": (dump.end - dump.start) * dump.tick * 1e9,
        "vcd_ref_cycles": cycles,
        "tool_cpu_s": synthesis_cpu + power_cpu,
    }
