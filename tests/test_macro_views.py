import json
import re
import shutil
import subprocess

import pytest

from cureg import spice
from cureg.char import liberty, macro, views
from cureg.rules import ROOT
from opensta import reads_cleanly

CASE = ROOT / "tests" / "cases" / "reg8_bit_result.json"
TYP = dict(spice.CORNERS["typ"], name="typ")
BITS = 8
AREA = 1900.5


@pytest.fixture
def bit():
    return json.loads(CASE.read_text())


def measured_arcs(bit, scale=lambda k: 1.0 + 0.01 * k):
    """CLK to Q tables of each bit as macroq writes them: the bit's own, bit k's scaled."""
    edge = next(arc for arc in pin_of(bit, "Q")["timing"] if arc["timing_type"] == "rising_edge")
    return [{key: dict(edge[key], values=[[value * scale(k) for value in row] for row in edge[key]["values"]])
             for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
            for k in range(BITS)]


@pytest.fixture
def arcs(bit):
    return measured_arcs(bit)


def pin_of(bit, name):
    return next(pin for pin in bit["pins"] if pin["name"] == name)


def group(text, opening):
    """The text of the first group that starts with opening, up to its closing brace."""
    start, depth = text.index(opening), 0
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if text[index] == "}" and depth == 0:
            return text[start:index + 1]
    raise AssertionError(f"{opening} is not closed")


def figure(text, key):
    return float(re.search(rf"^\s*{key} : ([^;]+);", text, re.M).group(1))


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on PATH"
    return found


# LIBERTY

def test_shared_inputs_sum_over_the_bits(bit, arcs):
    text = macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs)
    clock, iso = pin_of(bit, "CLK"), pin_of(bit, "ISO")
    assert clock["capacitance"] != pytest.approx(iso["capacitance"], rel=1e-4)
    for name, pin in (("CLK", clock), ("ISO", iso)):
        found = group(text, f"pin ({name}) {{")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert figure(found, key) == pytest.approx(BITS * pin[key], rel=1e-5), (name, key)
        energy = group(found, "fall_power (")
        values = [float(v) for v in re.search(r'values \("([^"]+)"', energy).group(1).split(",")]
        assert values == pytest.approx([BITS * v for v in pin["internal_power"][0]["fall_power"]["values"]],
                                       rel=1e-5)
    assert "timing ()" not in group(text, "pin (ISO) {")


def test_data_pins_are_the_bits(bit, arcs):
    text = macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs)
    data = group(text, "bus (D) {")
    for k in range(BITS):
        member = group(data, f"pin (D[{k}]) {{")
        assert figure(member, "capacitance") == pytest.approx(pin_of(bit, "D")["capacitance"], rel=1e-5)
    assert "setup_rising" in data and "hold_rising" in data
    assert "bit_from : 7;" in text and 'ff_bank (IQ, IQN, 8)' in text


def test_each_data_pin_adds_its_own_run(bit, arcs):
    wiring = {"D[2]": 0.004, "D[5]": 0.001}
    data = group(macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs, wiring), "bus (D) {")
    own = pin_of(bit, "D")["capacitance"]
    for k, extra in ((0, 0.0), (2, 0.004), (5, 0.001)):
        assert figure(group(data, f"pin (D[{k}]) {{"), "capacitance") == pytest.approx(own + extra, rel=1e-5)


def test_leakage_is_the_bits_alone(bit, arcs):
    text = macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs)
    assert figure(text, "cell_leakage_power") == pytest.approx(BITS * bit["leakage_mean"], rel=1e-5)
    assert "leakage_power ()" not in text


def rows_of(member, key):
    found = re.search(rf"{key} \(\w+\) \{{.*?values \((.*?)\);", member, re.S).group(1)
    return [float(x) for x in re.findall(r"[-\d.e]+", found)]


def test_q_energy_is_the_bits_and_its_arcs_are_measured(bit, arcs):
    text = macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs)
    single = liberty.library("cureg_typ", TYP, [bit], "test")
    out = group(text, "bus (Q) {")
    assert group(out, "internal_power () {") == group(group(single, "pin (Q) {"), "internal_power () {")
    for k in (0, 3, 7):
        member = group(out, f"pin (Q[{k}]) {{")
        assert 'related_pin : "CLK"' in member and "timing_type : rising_edge" in member
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            assert rows_of(member, key) == pytest.approx(sum(arcs[k][key]["values"], []), rel=1e-5)
    assert rows_of(group(out, "pin (Q[7]) {"), "cell_rise") != rows_of(group(out, "pin (Q[0]) {"), "cell_rise")


def test_q_pins_keep_room_for_their_runs(bit, arcs):
    wiring = {"Q[1]": 0.008, "Q[6]": 0.003}
    out = group(macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs, wiring), "bus (Q) {")
    for k, extra in ((0, 0.0), (1, 0.008), (6, 0.003)):
        member = group(out, f"pin (Q[{k}]) {{")
        assert figure(member, "max_capacitance") == pytest.approx(0.024 - extra, rel=1e-5)


@pytest.mark.parametrize("rise_bit, fall_bit", [(2, 5), (5, 2)])
def test_specify_takes_the_slowest_bit_on_each_edge(bit, rise_bit, fall_bit):
    arcs = measured_arcs(bit, lambda k: 1.0)
    arcs[rise_bit]["cell_rise"]["values"][1][1] = 0.9
    arcs[fall_bit]["cell_fall"]["values"][1][1] = 0.8
    arcs[fall_bit]["cell_rise"]["values"][1][1] = 0.85
    text = macro.verilog_text(bit, BITS, "test", arcs)
    assert "(posedge CLK *> (Q +: D)) = (0.900, 0.800);" in text


def test_wiring_past_the_pin_range_is_refused(bit, arcs):
    with pytest.raises(macro.MacroViewError, match="leaves no room under its max_capacitance"):
        macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs, {"Q[3]": 0.03})


def fewer(arcs):
    return arcs[:-1]


def other_index(arcs):
    arcs[4]["cell_fall"] = dict(arcs[4]["cell_fall"], index_2=[0.001, 0.006, 0.03])


def not_positive(arcs):
    arcs[6]["rise_transition"]["values"][2][0] = 0.0


def no_table(arcs):
    del arcs[1]["fall_transition"]


@pytest.mark.parametrize("spoil, message", [
    (fewer, "7 sets of tables for 8 bits"),
    (other_index, r"Q\[4\] cell_fall: its indices are not the bit's"),
    (not_positive, r"Q\[6\] rise_transition: a value is not above zero"),
    (no_table, r"Q\[1\] has no fall_transition table"),
])
def test_spoilt_macro_arcs_are_refused(bit, arcs, spoil, message):
    arcs = fewer(arcs) if spoil is fewer else arcs
    if spoil is not fewer:
        spoil(arcs)
    with pytest.raises(macro.MacroViewError, match=message):
        macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs)
    with pytest.raises(macro.MacroViewError, match=message):
        macro.verilog_text(bit, BITS, "test", arcs)


def test_ctrl_has_a_direction_only(bit, arcs):
    found = group(macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs), "bus (CTRL) {")
    assert 'related_power_pin : "VDDH"' in found
    assert not re.search(r"timing|function|internal_power", found)


def test_header_is_the_library_header(bit, arcs):
    text = macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs)
    single = liberty.library("cureg_reg8_typ", TYP, [bit], "test")
    assert text[:text.index("  type (")] == single[:single.index("  cell (")]

    # the committed library, from units to voltage maps
    committed = (ROOT / "lib" / "cureg_typ.lib").read_text().splitlines()
    end = next(index for index, line in enumerate(committed) if line.startswith("  voltage_map (VDDH"))
    assert text.splitlines()[2:end + 1] == committed[2:end + 1]


def test_tools_read_the_liberty(bit, tmp_path, arcs):
    lib = macro.write_liberty(bit, BITS, AREA, "typ", tmp_path, "test", arcs)
    assert lib == tmp_path / "lib" / "cureg_reg8_typ.lib"
    reads_cleanly(lib, 1, tmp_path)
    done = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {lib}"], capture_output=True,
                          text=True, timeout=60)
    said = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?i)warning|error", said), said


# REFUSALS

def no_clock(bit):
    bit["pins"] = [pin for pin in bit["pins"] if pin["name"] != "CLK"]


def no_setup(bit):
    data = pin_of(bit, "D")
    data["timing"] = [arc for arc in data["timing"] if arc["timing_type"] != "setup_rising"]


def garbled_capacitance(bit):
    pin_of(bit, "ISO")["capacitance"] = "n/a"


def garbled_delay(bit):
    pin_of(bit, "Q")["timing"][0]["cell_rise"]["values"][1][1] = "fast"


@pytest.mark.parametrize("spoil, message", [
    (no_clock, "0 pins named CLK"),
    (no_setup, "0 setup_rising arcs"),
    (garbled_capacitance, "ISO capacitance is 'n/a', not a finite number"),
    (garbled_delay, r"cell_rise values\[1\]\[1\] is 'fast'"),
])
def test_a_spoilt_bit_result_is_refused(bit, spoil, message, arcs):
    spoil(bit)
    with pytest.raises(macro.MacroViewError, match=message):
        macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs)
    if spoil in (no_clock, no_setup):
        with pytest.raises(macro.MacroViewError, match=message):
            macro.verilog_text(bit, BITS, "test", arcs)


def garbled_setup(bit):
    arc = next(arc for arc in pin_of(bit, "D")["timing"] if arc["timing_type"] == "setup_rising")
    arc["fall_constraint"]["values"][2][0] = "late"


def test_a_garbled_setup_table_is_refused(bit, arcs):
    garbled_setup(bit)
    with pytest.raises(macro.MacroViewError, match=r"fall_constraint values\[2\]\[0\] is 'late'"):
        macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs)


def test_setup_and_hold_tables_are_the_bits(bit, arcs):
    text = macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs)
    single = liberty.library("cureg_typ", TYP, [bit], "test")
    template = group(single, "lu_table_template (constraint_template_3x3) {")
    assert template in text
    for timing_type in ("setup_rising", "hold_rising"):
        mine = group(text[text.index(f"timing_type : {timing_type};"):], "rise_constraint (")
        theirs = group(single[single.index(f"timing_type : {timing_type};"):], "rise_constraint (")
        assert mine == theirs and mine.startswith("rise_constraint (constraint_template_3x3)")


# the greatest of both senses and every point, wherever it lies
@pytest.mark.parametrize("where", [("rise_constraint", 0, 2), ("fall_constraint", 2, 0)])
def test_greatest_constraint_of_the_tables(where):
    tables = {key: {"index_1": [0.02, 0.15, 0.6], "index_2": [0.02, 0.15, 0.6], "values": [[0.5] * 3 for _ in range(3)]}
              for key in ("rise_constraint", "fall_constraint")}
    key, row, column = where
    tables[key]["values"][row][column] = 0.75
    assert macro._greatest(tables, ("rise_constraint", "fall_constraint")) == 0.75
    assert macro._greatest({"rise_constraint": 0.3, "fall_constraint": 0.4}, ("rise_constraint", "fall_constraint")) == 0.4


@pytest.mark.parametrize("bits", [0, -8, "8", 2.0])
def test_bits_must_be_a_positive_integer(bit, bits):
    with pytest.raises(macro.MacroViewError, match="not a positive integer"):
        macro.liberty_text(bit, bits, AREA, TYP, "test", measured_arcs(bit))
    with pytest.raises(macro.MacroViewError, match="not a positive integer"):
        macro.verilog_text(bit, bits, "test", measured_arcs(bit))


# VERILOG

def test_specify_follows_the_bit(bit):
    text = macro.verilog_text(bit, BITS, "cureg macro reg8", measured_arcs(bit, lambda k: 1.0))
    assert text.startswith("// Generated by cureg macro reg8; do not edit.\n")
    specify = text[text.index("  specify\n"):text.index("  endspecify")]
    single = views.flop_specify(bit)
    edge = next(line for line in single if "posedge CLK => (Q " in line)
    check = next(line for line in single if "$setuphold" in line)
    assert edge.replace("=>", "*>") in specify
    for index in range(BITS):
        assert check.replace(" D,", f" D[{index}],") in specify
    assert "CTRL" not in specify and specify.count("$width") == 2


STEPS = [            # CLK, ISO, D
    ("0", "0", "00000000"),
    ("1", "0", "10100101"),
    ("0", "1", "11110000"),
    ("1", "1", "11110000"),
    ("0", "0", "0x1x0x1x"),
    ("x", "0", "0111xx01"),
    ("1", "0", "00110011"),
    ("0", "x", "00110011"),
    ("x", "0", "00110011"),
    ("0", "0", "01010101"),
]


def test_verilog_behaves_as_eight_bits(bit, tmp_path, arcs):
    model = macro.write_verilog(bit, BITS, tmp_path, "test", arcs)
    assert model == tmp_path / "verilog" / "cureg_reg8.v"
    # D and ISO settle before CLK moves, to avoid a race at the ports
    steps = "\n".join(f"    iso = 1'b{iso}; d = 8'b{data}; #1 clk = 1'b{clock}; #4 compare;"
                      for clock, iso, data in STEPS)
    bench = tmp_path / "bench.v"
    bench.write_text(f"""`timescale 1ns/1ps
module bench;
  reg [7:0] d;
  reg clk, iso;
  wire [7:0] q, ctrl, q_bits, ctrl_bits;
  cureg_reg8 macro (.D(d), .CLK(clk), .ISO(iso), .Q(q), .CTRL(ctrl));
  cureg_bit_1 bits [7:0] (.D(d), .CLK(clk), .ISO(iso), .Q(q_bits), .CTRL(ctrl_bits));
  task compare;
    $display("STEP %b %b %b %b %b", q, ctrl, q_bits, ctrl_bits, (q === q_bits) && (ctrl === ctrl_bits));
  endtask
  initial begin
{steps}
    $finish;
  end
endmodule
""")
    for options in (["-g2012"], []):
        image = tmp_path / "bench.vvp"
        compiled = subprocess.run([tool("iverilog"), *options, "-o", str(image), str(model),
                                   str(ROOT / "verilog" / "cureg_bit_1.v"), str(bench)],
                                  capture_output=True, text=True, timeout=60)
        assert compiled.returncode == 0, compiled.stdout + compiled.stderr
        run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=60)
        rows = re.findall(r"^STEP (\S+) (\S+) \S+ \S+ (\d)$", run.stdout, re.M)
        assert len(rows) == len(STEPS), run.stdout + run.stderr
        assert all(same == "1" for *_, same in rows), run.stdout
        assert rows[1][:2] == ("10100101", "10100101") and rows[2][1] == "00000000"


def test_yosys_reads_the_verilog(bit, tmp_path, arcs):
    model = macro.write_verilog(bit, BITS, tmp_path, "test", arcs)
    done = subprocess.run([tool("yosys"), "-p", f"read_verilog {model}"], capture_output=True,
                          text=True, timeout=60)
    said = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?i)warning|error", said), said


# The macro's wiring on the bits' clock nets is drawn once a CLK cycle, half on each edge.
@pytest.mark.parametrize("added_pf", [0.0, 0.021])
def test_clock_energy_takes_the_macros_wiring_on_the_bits_clock_nets(bit, arcs, added_pf):
    text = macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs, clock_wiring=added_pf)
    found = group(text, "pin (CLK) {")
    for kind in ("rise_power", "fall_power"):
        values = [float(v) for v in re.search(r'values \("([^"]+)"', group(found, f"{kind} (")).group(1).split(",")]
        own = [BITS * v for v in pin_of(bit, "CLK")["internal_power"][0][kind]["values"]]
        assert values == pytest.approx([v + added_pf * TYP["vdd"] ** 2 / 2 for v in own], rel=1e-5)


@pytest.mark.parametrize("added_pf, says", [(-0.001, "below zero"), ("x", "not a finite number")])
def test_clock_wiring_below_zero_or_garbled_fails(bit, arcs, added_pf, says):
    with pytest.raises(macro.MacroViewError, match=says):
        macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs, clock_wiring=added_pf)


def test_templates_are_those_of_the_macros_own_tables(bit, arcs):
    ctrl = pin_of(bit, "CTRL")
    table = {"index_1": [0.02, 0.05, 0.085, 0.15, 0.25, 0.4, 0.6], "index_2": [0.001, 0.006, 0.024],
             "values": [[0.1, 0.2, 0.3]] * 7}
    ctrl.setdefault("timing", []).append({"related_pin": "ISO", "timing_type": "combinational",
                                          "cell_rise": table, "cell_fall": table})
    text = macro.liberty_text(bit, BITS, AREA, TYP, "test", arcs)
    assert "delay_template_7x3" not in text and "lu_table_template (delay_template_3x3)" in text
