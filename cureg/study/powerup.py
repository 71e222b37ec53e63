import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import block, spice
from ..rules import ROOT, RuleError
from . import figure
from .macrohold import BITS, CELL, PORTS, MacroholdError, netlist_check

MODELS = {"cureg_bit_1": ROOT / "verilog" / "cureg_bit_1.v", CELL: ROOT / "verilog" / f"{CELL}.v"}

# SEQUENCE, ns
# Each supply ramps from zero, both together or one after the other. ISO follows VDDH through
# ISO_OHM, as a pull-up to the always-on rail would. D and CLK are held low.
RAMPS = {"fast": 10, "slow": 10000}
ORDERS = ["together", "vddh_first", "vdd_first"]
CASES = [(ramp, order) for ramp in RAMPS for order in ORDERS]
SETTLE = 20               # after the last ramp, then Q is read over the last REST, which the
REST = 5                  # largest step of the slow ramps must not skip
ISO_OHM = 1000
Q_FF = 6
CTRL_FF = 24
LONGEST = {"fast": 0.1, "slow": 10}   # largest step, ns
LEVEL = 0.1               # Q within this share of VDD of a rail holds that level


class PowerupError(ValueError):
    pass


# MODELS

TESTBENCH = """`timescale 1ns/1ps
module powerup_tb;
  reg clk = 1'b0, iso = 1'b1, d = 1'b0;
  reg [{top}:0] word = {bits}'b0;
  wire q, ctrl;
  wire [{top}:0] qs, ctrls;
  cureg_bit_1 bit0 (.D(d), .CLK(clk), .ISO(iso), .Q(q), .CTRL(ctrl));
  {cell} macro0 (.D(word), .CLK(clk), .ISO(iso), .Q(qs), .CTRL(ctrls));
  initial begin
    #1;
    $display("BIT = %b", q);
    $display("MACRO = %b", qs);
    $finish;
  end
endmodule
"""


def model_starts(folder, models=None):
    """The level on Q of each model 1 ns after time zero, with CLK held low: {cell: '0', '1' or
    'x' for the bit, a string of BITS of them for the macro, Q[BITS - 1] first}."""
    models = models or MODELS
    for path in models.values():
        if not Path(path).is_file():
            raise PowerupError(f"{path}: missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "powerup_tb.v"
    bench.write_text(TESTBENCH.format(top=BITS - 1, bits=BITS, cell=CELL))
    image = folder / "powerup_tb.vvp"
    try:
        compiled = subprocess.run([block.tool("iverilog"), "-g2012", "-s", "powerup_tb", "-o", str(image),
                                   *[str(path) for path in models.values()], str(bench)],
                                  capture_output=True, text=True, timeout=120)
        if compiled.returncode != 0:
            raise PowerupError(f"iverilog exited with {compiled.returncode}: {compiled.stderr.strip()}")
        ran = subprocess.run([block.tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                             timeout=120)
    except block.BlockError as error:
        raise PowerupError(str(error)) from None
    except subprocess.TimeoutExpired as error:
        raise PowerupError(f"{error.cmd[0]} ran past {error.timeout} s") from None
    if ran.returncode != 0:
        raise PowerupError(f"vvp exited with {ran.returncode}: {ran.stderr.strip()}")
    return read_starts(ran.stdout)


def read_starts(text):
    found = {}
    for name, cell, width in (("BIT", "cureg_bit_1", 1), ("MACRO", CELL, BITS)):
        lines = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(lines) != 1 or not re.fullmatch(rf"[01xz]{{{width}}}", lines[0].strip().lower()):
            raise PowerupError(f"the models' run printed no single {name} line of {width} levels")
        found[cell] = lines[0].strip().lower()
    return found


# RUNS

@dataclass(frozen=True)
class Case:
    ramp: str
    order: str

    @property
    def name(self):
        return f"{self.order}_{self.ramp}"

    def starts(self):
        """When VDD and VDDH start to ramp (ns)."""
        length = RAMPS[self.ramp]
        return {"together": (0, 0), "vddh_first": (length, 0), "vdd_first": (0, length)}[self.order]

    @property
    def stop(self):
        return max(self.starts()) + RAMPS[self.ramp] + SETTLE


def ramp(start, length, level):
    """A supply at zero until start, then a straight ramp to level (ns)."""
    held = f" {start}n 0" if start else ""
    return f"PWL(0 0{held} {start + length}n {{{level}}})"


def deck(case, header, netlist):
    vdd_at, vddh_at = case.starts()
    length = RAMPS[case.ramp]
    wiring = {"CLK": "0", "ISO": "iso", "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}
    for k in range(BITS):
        wiring.update({f"D[{k}]": "0", f"Q[{k}]": f"q{k}", f"CTRL[{k}]": f"ctrl{k}"})
    window = f"from={case.stop - REST:.4f}n to={case.stop:.4f}n"
    lines = [f"{CELL} power-up, {case.name}", header, f".include {Path(netlist).resolve()}",
             f"VDD vdd 0 {ramp(vdd_at, length, 'vdd')}", f"VDDH vddh 0 {ramp(vddh_at, length, 'vddh')}",
             f"RISO vddh iso {ISO_OHM}",
             f"X0 {' '.join(wiring[port] for port in PORTS)} {CELL}"]
    lines += [f"CQ{k} q{k} 0 {Q_FF}f" for k in range(BITS)]
    lines += [f"CCTRL{k} ctrl{k} 0 {CTRL_FF}f" for k in range(BITS)]
    lines += [f".meas tran vdd_v min v(vdd) {window}"]
    lines += [f".meas tran q{k}_{end} {end} v(q{k}) {window}" for k in range(BITS) for end in ("min", "max")]
    # a stop time on the step grid makes ngspice-45 end with 'timestep too small'
    lines += [f".tran {LONGEST[case.ramp] / 10:g}n {case.stop + 0.0037:.4f}n 0 {LONGEST[case.ramp]:g}n",
              ".end"]
    return "\n".join(lines) + "\n"


NAMES = ["vdd_v"] + [f"q{k}_{end}" for k in range(BITS) for end in ("min", "max")]


def word(found, where):
    """The stored word, Q[BITS - 1] first, from the least and greatest level of each Q over the
    end of the run. A Q that leaves the band of its rail there is an error."""
    vdd = figure.positive("VDD", found.get("vdd_v"), PowerupError)
    levels = []
    for k in reversed(range(BITS)):
        low, high = (figure.finite(f"q{k}_{end}", found.get(f"q{k}_{end}"), PowerupError)
                     for end in ("min", "max"))
        if high <= LEVEL * vdd and low >= -LEVEL * vdd:
            levels.append("0")
        elif low >= (1 - LEVEL) * vdd and high <= (1 + LEVEL) * vdd:
            levels.append("1")
        else:
            raise PowerupError(f"{where}: Q[{k}] from {low:.3f} to {high:.3f} V holds neither rail")
    return "".join(levels)


def run_case(case, header, netlist, folder):
    where = Path(folder) / case.name
    try:
        spice.run(deck(case, header, netlist), where, [])
        log = (where / "run.log").read_text(errors="replace")
    except (spice.SpiceError, RuleError, OSError) as error:
        raise PowerupError(f"{case.name}: {error}") from None
    return word(figure.parsed(log, NAMES, str(where / "run.log"), PowerupError), case.name)


# JUDGEMENT

def mismatches(words, starts):
    """Bits that a model starts at a known level other than the one the macro powered up in,
    over every case and both models. A model that starts unknown matches either level."""
    count = 0
    for found in words:
        for k in range(BITS):
            level = found[BITS - 1 - k]
            for model in (starts["cureg_bit_1"], starts[CELL][BITS - 1 - k]):
                count += model in "01" and model != level
    return count


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PowerupError(message)


def main(argv=None):
    parser = Parser(prog="powerup", description=f"The word that the extracted {CELL} powers up "
                                                "in, beside its models' starting state.")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--netlist", type=Path,
                        help="the macro (default: $SIGNOFF_NETLIST, else its extracted netlist)")
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    try:
        options = parser.parse_args(argv)
        corner, folder, header = figure.bench_setting(options, PowerupError)
        netlist = options.netlist or os.environ.get("SIGNOFF_NETLIST")
        netlist = Path(netlist) if netlist else spice.extracted(CELL)
        netlist_check(netlist, 0, {})
        starts = model_starts(Path(folder) / "models")
        cases = [Case(*case) for case in CASES]

        started = time.monotonic()
        before = figure.core_seconds()
        with ThreadPoolExecutor(max_workers=max(1, min(options.workers, len(cases)))) as pool:
            words = list(pool.map(lambda case: run_case(case, header, netlist, folder), cases))
        cost = figure.core_seconds() - before
    except (PowerupError, MacroholdError, spice.SpiceError, RuleError, OSError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1

    print(f"mismatches = {mismatches(words, starts)}")
    print(f"core_s = {cost:.1f}")
    # Report lines start with '* ' so that signoff reads no figure in them.
    print(f"* {corner}: cureg_bit_1 starts at {starts['cureg_bit_1']} and {CELL} at {starts[CELL]} "
          f"(Q[{BITS - 1}] first) in their models")
    for case, found in zip(cases, words):
        print(f"* {case.name}: {RAMPS[case.ramp]} ns ramps, {CELL} powered up storing {found}")
    print(f"* {len(cases)} runs, {cost:.1f} core-seconds, {time.monotonic() - started:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
