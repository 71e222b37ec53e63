"""Filter delay of the routed block against the strobe latency that its SDC states."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .. import block
from ..rules import ROOT

SDC = ROOT / "flow" / "cfgblk" / "constraint.sdc"
RESULTS = block.RESULTS
SLOW_LIBS = ["$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
             str(ROOT / "lib" / "cureg_slow.lib")]
PIN = "u_filter_celem/Y"
DRIVER = ("sg13g2_buf_1", "X")

# The driving cell matches the SDC's on LOAD. The graph is built by report_checks before the pin
# arrivals are read, because get_property on an unbuilt graph crashes OpenROAD.
SCRIPT = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_db {odb}
read_spef {spef}
create_clock -name virtual -period 100
set_input_delay 0 -clock virtual [get_ports LOAD]
set_driving_cell -lib_cell {driver} -pin {driver_pin} [get_ports LOAD]
report_checks -unconstrained -from [get_ports LOAD] -through [get_pins {pin}]
set pin [get_pins {pin}]
set rise [get_property $pin arrival_max_rise]
set fall [get_property $pin arrival_max_fall]
puts "filter_delay rise $rise fall $fall"
"""
LINE = re.compile(r"^filter_delay rise (\S+) fall (\S+)\s*$", re.M)


class StrobeError(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StrobeError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StrobeError(f"{what} {text!r} is not finite")
    return value


def latency(sdc_text, clock="strobe"):
    """Early and late source latency of CLOCK in ns, from the SDC's set_clock_latency lines."""
    found = {}
    for sense in ("early", "late"):
        pattern = re.compile(r"^\s*set_clock_latency\s+-source\s+-" + sense +
                             r"\s+(\S+)\s+\[get_clocks\s+" + re.escape(clock) + r"\]\s*$", re.M)
        values = pattern.findall(sdc_text)
        if len(values) != 1:
            raise StrobeError(f"{len(values)} {sense} source latencies of {clock} in the SDC, "
                              "not one")
        found[sense] = _number(values[0], f"{sense} latency")
    if found["early"] > found["late"]:
        raise StrobeError(f"early latency {found['early']} ns is above the late {found['late']} ns")
    return found["early"], found["late"]


def read_delays(text):
    """Rise and fall arrival at the C-element output in ns, from the OpenROAD log."""
    lines = LINE.findall(text)
    if len(lines) != 1:
        raise StrobeError(f"{len(lines)} filter_delay lines in the OpenROAD log, not one")
    rise, fall = (_number(value, edge) for value, edge in zip(lines[0], ("rise", "fall")))
    for edge, value in (("rise", rise), ("fall", fall)):
        if value <= 0:
            raise StrobeError(f"{edge} delay {value} ns is not a positive delay")
    return rise, fall


def spans(rise, fall, early, late):
    """True when both edges of the filter lie inside the stated latency."""
    return early <= min(rise, fall) and max(rise, fall) <= late


def measure(odb, spef, libs=None):
    libs = SLOW_LIBS if libs is None else libs
    libs = [os.path.expandvars(lib) for lib in libs]
    for path in [odb, spef, *libs]:
        if not Path(path).is_file():
            raise StrobeError(f"{path}: missing")
    script = SCRIPT.format(libs=" ".join(libs), odb=odb, spef=spef, pin=PIN,
                           driver=DRIVER[0], driver_pin=DRIVER[1])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "strobe.tcl"
        path.write_text(script)
        try:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(path)],
                                  capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise StrobeError(f"openroad: {error}") from None
    if done.returncode != 0:
        raise StrobeError(f"openroad exited with {done.returncode}: {done.stderr.strip()[-400:]}")
    return read_delays(done.stdout)


def main():
    try:
        early, late = latency(SDC.read_text())
        rise, fall = measure(RESULTS / "6_final.odb", RESULTS / "6_final.spef")
    except (StrobeError, OSError) as error:
        print(f"strobe: {error}", file=sys.stderr)
        return 1

    held = spans(rise, fall, early, late)
    verdict = "spans it" if held else "does NOT span it"
    print(f"filter delay to {PIN} at slow: rise {rise:.3f} ns, fall {fall:.3f} ns; "
          f"stated strobe latency {early:g} to {late:g} ns: {verdict}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
