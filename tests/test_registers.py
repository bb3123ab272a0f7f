import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc/registers.rst"
LOGIC = ROOT / "rtl/adpll_logic.sv"
COLUMNS = ["Address", "Name", "Bits", "Access", "Reset", "Function"]
RULE = re.compile(r"=+( +=+)+")


def register_table(text):
    """{name: (address, top bit, access, reset)} from the table under "Register map"."""
    parts = text.split("Register map\n------------\n", 1)
    if len(parts) != 2:
        raise ValueError("no register map section")
    lines = parts[1].splitlines()
    rules = [index for index, line in enumerate(lines) if RULE.fullmatch(line)]
    if len(rules) < 3 or not lines[rules[0]] == lines[rules[1]] == lines[rules[2]]:
        raise ValueError("the table needs three equal rules")
    top, middle, bottom = rules[:3]
    spans = [match.span() for match in re.finditer(r"=+", lines[top])]

    def cells(line):
        for position, char in enumerate(line):
            if char != " " and position < spans[-1][0] and not any(a <= position < b for a, b in spans):
                raise ValueError(f"text between columns: '{line}'")
        return [line[a:b if index < len(spans) - 1 else None].strip() for index, (a, b) in enumerate(spans)]

    if cells(lines[top + 1]) != COLUMNS or middle != top + 2:
        raise ValueError("unexpected table header")

    registers = {}
    last = None
    for line in lines[middle + 1:bottom]:
        row = cells(line)
        if not row[0]:
            if any(row[1:5]) or last is None:
                raise ValueError(f"a continuation line with a cell of its own: '{line}'")
            continue
        if not all(row[:5]):
            raise ValueError(f"a row with an empty cell: '{line}'")
        address, name, bits, access, reset = row[:5]
        found = re.fullmatch(r"(\d+):0", bits)
        if not re.fullmatch(r"0x[0-9A-F]", address) or not found or access not in ("RW", "RO") \
                or not reset.isdigit() or name in registers:
            raise ValueError(f"a malformed row: '{line}'")
        registers[name] = (int(address, 16), int(found[1]), access, int(reset))
        last = name
    if not registers:
        raise ValueError("an empty register table")
    return registers


def documented_parameters(text):
    return {name: int(value) for name, value in re.findall(r"parameter ``(\w+)`` \((\d+)\)", text)}


def rtl_parameters(text):
    return {name: int(value) for name, value in re.findall(r"parameter logic \[\d+:0\] (\w+) = \d+'d(\d+)", text)}


def rtl_registers(text):
    """{name: (address, top bit read back, top bit written or None)} from the logic's source."""
    addresses = {name: int(value, 16)
                 for name, value in re.findall(r"localparam logic \[3:0\] ADDR_(\w+)\s*= 4'h([0-9a-f]+);", text)}
    read = dict(re.findall(r"ADDR_(\w+):\s+reg_rdata = \{(\d+)'d0,", text))
    write_case = re.search(r"end else if \(reg_we\) begin\s+case \(reg_addr\)(.*?)default: ;", text, re.S)
    if not addresses or not write_case:
        raise ValueError("no register addresses or write case in the logic")
    items = re.split(r"\bADDR_(\w+):", write_case[1])[1:]
    assigns = dict(re.findall(r"assign (\w+) = ([^;]+);", text))
    written = {}
    for name, body in zip(items[::2], items[1::2]):
        # an item that stores a named term takes its bits from that term's assignment
        source = body + " ".join(assigns.get(word, "") for word in re.findall(r"\w+", body))
        bits = [int(bit) for bit in re.findall(r"reg_wdata\[(\d+)", source)]
        if not bits:
            raise ValueError(f"the write of {name} takes no bits of reg_wdata")
        written[name] = max(bits)
    missing = set(addresses) - set(read)
    if missing:
        raise ValueError(f"no read-back for {', '.join(sorted(missing))}")
    return {name: (address, 15 - int(read[name]), written.get(name)) for name, address in addresses.items()}


def reset_values(folder):
    """Every register read while rst_n is low, from the logic in Icarus."""
    bench = folder / "register_reset_tb.sv"
    bench.write_text("""`timescale 1ns / 1ps
module register_reset_tb;
    logic ref_clk = 1'b0, rst_n = 1'b1, early = 1'b0, fb = 1'b0, reg_we = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0, reg_rdata;
    logic [30:0] coarse_t;
    logic [4:0] fine, rep_fine, n_sel;
    logic code_load, dco_en, rep_en, cal_mode, pd_clear, div_rst, out_en, locked;
    adpll_logic dut (.*);
    // a falling rst_n, since a level held low from time zero gives the flops no reset event
    initial begin
        #1 rst_n = 1'b0;
        #1;
        for (int address = 0; address < 16; address++) begin
            reg_addr = address;
            #1 $display("reset %0d %0d", address, reg_rdata);
        end
        $finish;
    end
endmodule
""")
    compiled = folder / "register_reset_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(bench), *sources], check=True,
                   capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout
    values = {int(address): value for address, value in re.findall(r"(?m)^reset (\d+) (\S+)$", output)}
    if sorted(values) != list(range(16)) or not all(value.isdigit() for value in values.values()):
        raise ValueError(f"reset reads incomplete or unknown: {values}")
    return {address: int(value) for address, value in values.items()}


def differences(documented, rtl, resets):
    found = []
    for name in sorted(set(documented) | set(rtl)):
        if name not in documented or name not in rtl:
            found.append(f"{name} only in the {'RTL' if name in rtl else 'table'}")
            continue
        address, top, access, reset = documented[name]
        rtl_address, read_top, write_top = rtl[name]
        if address != rtl_address:
            found.append(f"{name} at 0x{address:X} in the table and 0x{rtl_address:X} in the RTL")
        if top != read_top:
            found.append(f"{name} reads back bits {read_top}:0, the table gives {top}:0")
        if access != ("RO" if write_top is None else "RW"):
            found.append(f"{name} is {access} in the table")
        if write_top is not None and write_top != top:
            found.append(f"{name} stores bits up to {write_top}, the table gives {top}:0")
        if resets.get(rtl_address) != reset:
            found.append(f"{name} resets to {resets.get(rtl_address)}, the table gives {reset}")
    return found


@pytest.fixture(scope="module")
def resets(tmp_path_factory):
    return reset_values(tmp_path_factory.mktemp("registers"))


def test_table_matches_rtl(resets):
    documented = register_table(DOC.read_text())
    rtl = rtl_registers(LOGIC.read_text())
    assert len(documented) == 16
    assert differences(documented, rtl, resets) == []


def test_parameters_match_rtl():
    source = LOGIC.read_text()
    assert documented_parameters(DOC.read_text()) == rtl_parameters(source)
    assert set(rtl_parameters(source)) == {"REPLICA_BAND", "DEFAULT_STEP", "DEFAULT_FINE_STEP"}


def test_fine_step_default_rounds_down():
    # 0.923 ps a code, from the tt loop bench, in units of 1/64 ps
    assert rtl_parameters(LOGIC.read_text())["DEFAULT_FINE_STEP"] == int(0.923 * 64) == 59


def doctored(old, new):
    text = DOC.read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, expected", [
    ("0xF     FINE_STEP      7:0    RW     59", "0xF     FINE_STEP      7:0    RW     51", "FINE_STEP resets to 59"),
    ("0x1     KP             3:0    RW     1 ", "0x1     KP             4:0    RW     1 ", "KP reads back bits 3:0"),
    ("0x8     X              4:0    RO", "0x9     X              4:0    RO", "X at 0x9"),
    ("0x9     Y              4:0    RO", "0x8     Y              4:0    RO", "Y at 0x8"),
    ("0xE     GEAR           5:0    RW", "0xE     GEAR           5:0    RO", "GEAR is RO"),
    ("0xD     FINE ", "0xD     FINES", "FINE only in the RTL"),
])
def test_doctored_table_differs(resets, old, new, expected):
    found = differences(register_table(doctored(old, new)), rtl_registers(LOGIC.read_text()), resets)
    assert any(item.startswith(expected) for item in found), found


def test_doctored_rtl_differs(resets):
    read = "ADDR_KI:           reg_rdata = {13'd0,"
    source = LOGIC.read_text().replace(read, read.replace("13'd0", "12'd0"))
    found = differences(register_table(DOC.read_text()), rtl_registers(source), resets)
    assert found == ["KI reads back bits 3:0, the table gives 2:0"]
    source = LOGIC.read_text().replace("ADDR_GEAR         = 4'he", "ADDR_GEAR         = 4'h6")
    assert any(item.startswith("GEAR at 0xE") for item in
               differences(register_table(DOC.read_text()), rtl_registers(source), resets))


@pytest.mark.parametrize("old, new", [
    ("0x3     STEP_MARGIN    4:0    RW     1 ", "0x3     STEP_MARGIN    4:0    RW       "),
    ("0x3     STEP_MARGIN    4:0", "0x3     STEP_MARGIN         4:0"),
    ("0x2     KI             2:0    RW     4", "0x2     KI             2:0    RW     four"),
    ("0x2     KI ", "0x1     KP "),
    ("0x2     KI ", "2       KI "),
    ("                                             as 8 and", "                        x                    as 8 and"),
    ("Register map\n------------", "Registers\n---------"),
])
def test_garbled_table_fails(old, new):
    with pytest.raises(ValueError):
        register_table(doctored(old, new))


def test_truncated_table_fails():
    text = DOC.read_text()
    cut = text.index("0x8     X")
    with pytest.raises(ValueError):
        register_table(text[:cut])


def test_garbled_rtl_fails():
    with pytest.raises(ValueError):
        rtl_registers(LOGIC.read_text().replace("ADDR_FINE_STEP:    reg_rdata", "ADDR_FINE_STEP:    reg_data"))
    with pytest.raises(ValueError):
        rtl_registers(LOGIC.read_text().replace("kp <= reg_wdata[3:0];", "kp <= 4'd1;"))
