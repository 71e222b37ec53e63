import math
from pathlib import Path

from .. import spice
from . import liberty
from .views import SPECIFY_POINT

TAP_LEAKAGE = 0.0   # nW, cureg_tap_1 holds no devices


class MacroViewError(Exception):
    pass


def macro_name(bits):
    return f"cureg_reg{bits}"


def library_name(bits, corner):
    return f"{macro_name(bits)}_{corner}"


# BIT RESULT

def _count(bits):
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise MacroViewError(f"bits is {bits!r}, not a positive integer")
    return bits


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MacroViewError(f"{where} is {value!r}, not a finite number")
    return value


def _figure(owner, key, where):
    if key not in owner:
        raise MacroViewError(f"{where} has no {key}")
    return _number(owner[key], f"{where} {key}")


def _numbers(values, where):
    if not isinstance(values, list) or not values:
        raise MacroViewError(f"{where} is {values!r}, not a list of numbers")
    return [_number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def _table(owner, key, where):
    """A scalar, one-index or two-index table, checked for numbers and shape."""
    if not isinstance(owner.get(key), dict):
        raise MacroViewError(f"{where} has no {key} table")
    table, where = owner[key], f"{where} {key}"
    if "index_1" not in table:
        _figure(table, "values", where)
        return table
    rows = table.get("values")
    first = _numbers(table["index_1"], f"{where} index_1")
    if not isinstance(rows, list) or len(rows) != len(first):
        raise MacroViewError(f"{where} values do not match its {len(first)} by index_1")
    if "index_2" not in table:
        _numbers(rows, f"{where} values")
        return table
    second = _numbers(table["index_2"], f"{where} index_2")
    for index, row in enumerate(rows):
        if len(_numbers(row, f"{where} values[{index}]")) != len(second):
            raise MacroViewError(f"{where} values[{index}] do not match its {len(second)} by index_2")
    return table


def _pin(bit, name):
    found = [pin for pin in bit.get("pins", []) if isinstance(pin, dict) and pin.get("name") == name]
    if len(found) != 1:
        raise MacroViewError(f"{_label(bit)}: {len(found)} pins named {name}, not one")
    return found[0]


def _arc(bit, pin, timing_type, keys):
    where = f"{_label(bit)} {pin['name']}"
    found = [arc for arc in pin.get("timing", [])
             if arc.get("timing_type") == timing_type and arc.get("related_pin") == "CLK"]
    if len(found) != 1:
        raise MacroViewError(f"{where}: {len(found)} {timing_type} arcs from CLK, not one")
    arc = found[0]
    for key in keys:
        if key.endswith("_constraint") and not isinstance(arc.get(key), dict):
            _figure(arc, key, f"{where} {timing_type}")
        else:
            _table(arc, key, f"{where} {timing_type}")
    return arc


def _greatest(arc, keys):
    """The greatest value of a constraint arc over its keys, each a figure or a table."""
    values = []
    for key in keys:
        table = arc[key]
        if not isinstance(table, dict):
            values.append(table)
        elif "index_1" not in table:
            values.append(table["values"])
        elif "index_2" not in table:
            values += table["values"]
        else:
            values += [value for row in table["values"] for value in row]
    return max(values)


def _powers(bit, pin, related=None):
    where = f"{_label(bit)} {pin['name']}"
    found = [power for power in pin.get("internal_power", []) if power.get("related_pin") == related]
    if not found:
        source = f" related to {related}" if related else ""
        raise MacroViewError(f"{where} has no internal power{source}")
    for power in found:
        for key in ("rise_power", "fall_power"):
            _table(power, key, f"{where} internal power")
    return found


def _capacitances(bit, pin):
    where = f"{_label(bit)} {pin['name']}"
    return {key: _figure(pin, key, where) for key in ("capacitance", "rise_capacitance", "fall_capacitance")}


def _label(bit):
    return f"{bit.get('name', 'bit result')} {bit.get('corner', '')}".rstrip()


# LIBERTY

def _scaled(table, factor):
    values = table["values"]
    if isinstance(values, list):
        values = [[value * factor for value in row] if isinstance(row, list) else row * factor
                  for row in values]
    else:
        values = values * factor
    return dict(table, values=values)


def _scaled_power(power, factor, added=0.0):
    """A power group times factor, with added (pJ) on every value of both edges."""
    return dict(power, rise_power=_added(_scaled(power["rise_power"], factor), added),
                fall_power=_added(_scaled(power["fall_power"], factor), added))


def _added(table, added):
    values = table["values"]
    if isinstance(values, list):
        values = [[value + added for value in row] if isinstance(row, list) else row + added
                  for row in values]
    else:
        values = values + added
    return dict(table, values=values)


def _measured(arcs, bit, bits):
    """The macro's own CLK to Q tables, one set a bit, on the bit's slew and load indices."""
    where = "macro CLK to Q"
    if not isinstance(arcs, list) or len(arcs) != bits:
        raise MacroViewError(f"{where}: {len(arcs) if isinstance(arcs, list) else 'no'} sets of tables "
                             f"for {bits} bits")
    slews, loads = bit["slews"], bit["loads"]
    for index, arc in enumerate(arcs):
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            table = _table(arc if isinstance(arc, dict) else {}, key, f"{where} of Q[{index}]")
            if table.get("index_1") != slews or table.get("index_2") != loads:
                raise MacroViewError(f"{where} of Q[{index}] {key}: its indices are not the bit's "
                                     f"{slews} by {loads}")
            if min(min(row) for row in table["values"]) <= 0:
                raise MacroViewError(f"{where} of Q[{index}] {key}: a value is not above zero")
    return arcs


def _room(pin, extra, where):
    """The load that a macro pin may take, so that the bit's own pin stays within its range."""
    room = _figure(pin, "max_capacitance", f"{where} {pin['name']}") - extra
    if room <= 0:
        raise MacroViewError(f"{where} {pin['name']}: the macro's wiring of {extra * 1e3:.2f} fF "
                             f"leaves no room under its max_capacitance")
    return room


def _bus_type(name, bits):
    """Buses run from bit bits - 1 down to 0, as the Verilog ports do. OpenSTA orders a bus by
    bit_from and bit_to and ignores downto, and Yosys orders it by downto, so both are set."""
    return [f"  type ({name}) {{", "    base_type : array;", "    data_type : bit;",
            f"    bit_width : {bits};", f"    bit_from : {bits - 1};", "    bit_to : 0;",
            "    downto : true;", "  }"]


def _macro_pins(bit, bits, bus_type, arcs, wiring=None, clock_energy=0.0):
    """Pin dicts of D, CLK, ISO, Q and CTRL for liberty.pin_group. Only the 1.2 V interface has
    arcs. ISO and CTRL get no timing, because signoff re-simulates every macro arc bit by bit and
    the bit's own Liberty already carries the VDDH arcs. arcs: each bit's CLK to Q tables,
    measured on the macro (macroq). clock_energy: pJ that each CLK edge draws beyond the bits'
    own, for the macro's wiring on their clock nets."""
    clock, data, iso, out = (_pin(bit, name) for name in ("CLK", "D", "ISO", "Q"))
    wiring = wiring or {}
    _pin(bit, "CTRL")
    where = _label(bit)

    if bit.get("ff") != {"clocked_on": "CLK", "next_state": "D"}:
        raise MacroViewError(f"{where}: ff is {bit.get('ff')!r}, not clocked on CLK with next state D")
    if out.get("function") != "IQ":
        raise MacroViewError(f"{where} Q: function is {out.get('function')!r}, not IQ")

    # shared inputs, summed over the bits
    clock_pin = {"name": "CLK", "direction": "input", "related_power_pin": "VDD", "clock": True,
                 **{key: bits * value + _wire(wiring, "CLK")
                    for key, value in _capacitances(bit, clock).items()},
                 "max_transition": _figure(clock, "max_transition", f"{where} CLK"),
                 "timing": [_arc(bit, clock, "min_pulse_width", ("rise_constraint", "fall_constraint"))],
                 "internal_power": [_scaled_power(power, bits, clock_energy)
                                    for power in _powers(bit, clock)]}
    if len(clock_pin["internal_power"]) != 1:
        raise MacroViewError(f"{where} CLK: {len(clock_pin['internal_power'])} internal power groups, "
                             f"not one")
    iso_pin = {"name": "ISO", "direction": "input", "related_power_pin": "VDDH",
               **{key: bits * value + _wire(wiring, "ISO")
                  for key, value in _capacitances(bit, iso).items()},
               "max_transition": _figure(iso, "max_transition", f"{where} ISO"),
               "internal_power": [_scaled_power(power, bits) for power in _powers(bit, iso)]}

    # one bus bit as one register bit, each with the wiring of its own run to the edge
    constraints = ("rise_constraint", "fall_constraint")
    data_bus = {"name": "D", "bus_type": bus_type, "direction": "input", "related_power_pin": "VDD",
                "nextstate_type": "data",
                "max_transition": _figure(data, "max_transition", f"{where} D"),
                "timing": [_arc(bit, data, "setup_rising", constraints),
                           _arc(bit, data, "hold_rising", constraints)],
                "internal_power": _powers(bit, data),
                "members": [{"name": f"D[{k}]", "direction": "input", "related_power_pin": "VDD",
                             **{key: value + _wire(wiring, f"D[{k}]")
                                for key, value in _capacitances(bit, data).items()}}
                            for k in range(bits)]}
    edge = _arc(bit, out, "rising_edge", ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    arcs = _measured(arcs, bit, bits)
    out_bus = {"name": "Q", "bus_type": bus_type, "direction": "output", "related_power_pin": "VDD",
               "function": "IQ", "max_capacitance": _figure(out, "max_capacitance", f"{where} Q"),
               "internal_power": _powers(bit, out, "CLK"),
               "members": [{"name": f"Q[{k}]", "direction": "output", "related_power_pin": "VDD",
                            "max_capacitance": _room(out, _wire(wiring, f"Q[{k}]"), where),
                            "timing": [dict(edge, **{key: arcs[k][key] for key in
                                                     ("cell_rise", "rise_transition", "cell_fall",
                                                      "fall_transition")})]}
                           for k in range(bits)]}
    control_bus = {"name": "CTRL", "bus_type": bus_type, "direction": "output",
                   "related_power_pin": "VDDH"}
    return [data_bus, clock_pin, iso_pin, out_bus, control_bus]


def _wire(wiring, pin):
    value = _number(wiring.get(pin, 0.0), f"macro wiring of {pin}")
    if value < 0:
        raise MacroViewError(f"macro wiring of {pin} is {value!r} pF, below zero")
    return value


def liberty_text(bit, bits, area_um2, corner, generator, arcs, wiring=None, clock_wiring=0.0):
    """The macro's library at one corner. corner: dict with process, vdd, temp, vddh and name, as
    views.write_liberty builds it. arcs: each bit's CLK to Q tables at that corner. wiring: pF of
    the macro's own wiring on each pin beyond the bits' own, added to the bits' capacitance.
    clock_wiring: pF that the macro adds to the bits' own clock nets over every bit, which every
    CLK cycle charges once from VDD, half of it on each edge."""
    bits = _count(bits)
    area = _number(area_um2, "macro area")
    if area <= 0:
        raise MacroViewError(f"macro area is {area_um2!r}, not positive")
    if bit.get("corner") != corner.get("name"):
        raise MacroViewError(f"{_label(bit)}: the result is of corner {bit.get('corner')!r}, "
                             f"not {corner.get('name')!r}")
    _numbers(bit.get("slews"), f"{_label(bit)} slews")
    _numbers(bit.get("loads"), f"{_label(bit)} loads")
    leakage = bits * _figure(bit, "leakage_mean", _label(bit)) + TAP_LEAKAGE
    bus_type = f"cureg_bus_{bits}"
    added = _number(clock_wiring, "macro wiring of the bits' clock nets")
    if added < 0:
        raise MacroViewError(f"macro wiring of the bits' clock nets is {clock_wiring!r} pF, below zero")
    pins = _macro_pins(bit, bits, bus_type, arcs, wiring, added * corner["vdd"] ** 2 / 2)
    names = liberty._template_names(len(bit["slews"]), len(bit["loads"]))

    # every delay table of the macro lies on the bit's own grid, whatever grids the bit's side arcs
    # take; its setup and hold tables are the bit's
    grid = {"slews": bit["slews"], "loads": bit["loads"], "pins": pins}
    out = liberty.header(library_name(bits, corner["name"]), corner, [grid], generator)
    out += _bus_type(bus_type, bits)
    out += [f"  cell ({macro_name(bits)}) {{",
            f"    area : {area:.4f};",
            "    /* the bits' leakage alone, as the tap slices (cureg_tap_1) hold no devices */",
            f"    cell_leakage_power : {leakage:.6g};"]
    for supply in ("VDD", "VDDH"):
        out += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};",
                "      pg_type : primary_power;", "    }"]
    out += ["    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    for pin in pins:
        out += liberty.pin_group(pin, names)
    out += [f"    ff_bank (IQ, IQN, {bits}) {{", '      clocked_on : "CLK";', '      next_state : "D";',
            "    }", "  }", "}"]
    return "\n".join(out) + "\n"


def write_liberty(bit, bits, area_um2, corner_name, views, generator, arcs, wiring=None, clock_wiring=0.0):
    if corner_name not in spice.CORNERS:
        raise MacroViewError(f"unknown corner {corner_name!r}")
    corner = dict(spice.CORNERS[corner_name], name=corner_name)
    text = liberty_text(bit, bits, area_um2, corner, generator, arcs, wiring, clock_wiring)
    return liberty.write(Path(views) / "lib" / f"{library_name(bits, corner_name)}.lib", text)


# VERILOG

def _specify(bit, bits, arcs):
    s, k = SPECIFY_POINT
    where = _label(bit)
    constraints = ("rise_constraint", "fall_constraint")
    arcs = _measured(arcs, bit, bits)
    setup = _arc(bit, _pin(bit, "D"), "setup_rising", constraints)
    hold = _arc(bit, _pin(bit, "D"), "hold_rising", constraints)
    width = _arc(bit, _pin(bit, "CLK"), "min_pulse_width", constraints)
    try:
        rise = max(arc["cell_rise"]["values"][s][k] for arc in arcs)
        fall = max(arc["cell_fall"]["values"][s][k] for arc in arcs)
    except (IndexError, TypeError):
        raise MacroViewError(f"{where} Q rising_edge: no delay at slew {s}, load {k}") from None

    # One full path for the whole bus, with the delay of its slowest bit on each edge: Icarus's
    # -gspecify refuses a parallel path on bit selects.
    lines = ["  specify", f"    (posedge CLK *> (Q +: D)) = ({rise:.3f}, {fall:.3f});"]
    # the greatest setup and hold over both D edges and every slew of their tables
    lines += [f"    $setuphold(posedge CLK, D[{index}], {_greatest(setup, constraints):.3f}, "
              f"{_greatest(hold, constraints):.3f});" for index in range(bits)]
    lines += [f"    $width(posedge CLK, {width['rise_constraint']:.3f});",
              f"    $width(negedge CLK, {width['fall_constraint']:.3f});",
              "  endspecify"]
    return lines


def verilog_text(bit, bits, generator, arcs):
    bits = _count(bits)
    if bit.get("corner") != "typ":
        raise MacroViewError(f"{_label(bit)}: the specify delays must come from the typ result, "
                             f"not {bit.get('corner')!r}")
    s, k = SPECIFY_POINT
    slews = _numbers(bit.get("slews"), f"{_label(bit)} slews")
    loads = _numbers(bit.get("loads"), f"{_label(bit)} loads")
    if s >= len(slews) or k >= len(loads):
        raise MacroViewError(f"{_label(bit)}: no grid point at slew {s}, load {k}")
    specify = _specify(bit, bits, arcs)
    name, top = macro_name(bits), bits - 1
    return "\n".join([
        f"// Generated by {generator}; do not edit.",
        f"// {bits} register bits sharing CLK and ISO, each behaving as cureg_bit_1.",
        "`timescale 1ns/1ps",
        f"module {name} (D, CLK, ISO, Q, CTRL);",
        f"  input [{top}:0] D;",
        "  input CLK, ISO;",
        f"  output [{top}:0] Q, CTRL;",
        f"  reg [{top}:0] state;   // no reset: every bit powers up in either level, so it starts x",
        "  reg previous;",
        "  integer index;",
        "",
        "  // CLK rising from 0 or x writes D, and CLK going to x keeps a bit's state only where D",
        "  // matches it, as in the bit's model.",
        "  always @(CLK) begin",
        "    if (CLK === 1'b1 && previous !== 1'b1) state <= D;",
        "    else if (CLK !== 1'b0 && CLK !== 1'b1) begin",
        f"      for (index = 0; index < {bits}; index = index + 1)",
        "        if (state[index] !== D[index]) state[index] <= 1'bx;",
        "    end",
        "    previous = CLK;",
        "  end",
        "",
        "  assign Q = state;",
        f"  assign CTRL = state & {{{bits}{{!ISO}}}};",
        "",
        f"  // specify delays in ns from {library_name(bits, 'typ')}, input slew {slews[s]} ns, "
        f"load {loads[k]} pF",
        "  // CTRL has no path here because its timing is in the Liberty of cureg_bit_1.",
        *specify,
        "endmodule",
    ]) + "\n"


def write_verilog(bit, bits, views, generator, arcs):
    text = verilog_text(bit, bits, generator, arcs)
    path = Path(views) / "verilog" / f"{macro_name(_count(bits))}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
