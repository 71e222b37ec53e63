import math
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

from .rules import ROOT, RuleError, Rules

RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "cfgblk" / "base"
NETLIST = RESULTS / "6_final.v"
CELL_MODELS = [ROOT / "verilog" / f"{cell}.v" for cell in ("cureg_celem_1", "cureg_tdly_1", "cureg_tff_1")]
DELAY_MODEL = ROOT / "verilog" / "cureg_tdly_1.v"
KIT_MODELS = ["sg13g2_udp.v", "sg13g2_stdcell.v"]
TOP = "cfgblk_tb"

# Icarus 12 leaves the delayed clock and data of the kit's timing checks undriven, so every kit
# flop stays X. Icarus 13 copies the original signals into them.
ICARUS = 13

NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

Load = namedtuple("Load", "shifted cfg parity width")   # hex words, flag bit, LOAD width in ns


class BlockError(Exception):
    pass


# MODEL DELAY

def path_delay(path=None, source="A", sink="Y"):
    """Rising and falling delay in ns of one path in a model's specify block."""
    path = path or DELAY_MODEL
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None

    blocks = re.findall(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    if len(blocks) != 1:
        raise BlockError(f"{path}: {len(blocks)} specify blocks, not one")
    arc = rf"\(\s*{source}\s*=>\s*{sink}\s*\)"
    lines = [line.strip() for line in blocks[0].splitlines() if re.match(rf"\s*{arc}", line)]
    if len(lines) != 1:
        raise BlockError(f"{path}: {len(lines)} specify paths {source} => {sink}, not one")

    match = re.fullmatch(rf"{arc}\s*=\s*\(\s*({NUMBER})\s*,\s*({NUMBER})\s*\)\s*;(\s*//.*)?",
                         lines[0])
    if not match:
        raise BlockError(f"{path}: cannot read the path '{lines[0]}'")
    rise, fall = float(match.group(1)), float(match.group(2))
    if not all(math.isfinite(value) and value > 0 for value in (rise, fall)):
        raise BlockError(f"{path}: path '{lines[0]}' has no positive, finite delays")
    return rise, fall


# SIMULATION

def tool(name):
    """An Icarus Verilog program on PATH, of ICARUS or later."""
    found = shutil.which(name)
    if found is None:
        raise BlockError(f"{name} is not on PATH")
    result = subprocess.run([found, "-V"], capture_output=True, text=True, timeout=30)
    match = re.search(r"Icarus Verilog (?:runtime )?version (\d+)\.", result.stdout + result.stderr)
    if not match:
        raise BlockError(f"{found}: '{name} -V' names no Icarus Verilog version")
    if int(match.group(1)) < ICARUS:
        raise BlockError(f"{found} is Icarus Verilog {match.group(1)}; the kit's flops need "
                         f"{ICARUS} or later")
    return found


def kit_models():
    try:
        kit = Rules().kit_root()
    except RuleError as error:
        raise BlockError(str(error)) from None
    folder = kit / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / name for name in KIT_MODELS]


def build(testbench, folder, netlist=None):
    """The testbench around the routed netlist, compiled into folder for vvp."""
    netlist = Path(netlist or NETLIST)
    if not netlist.is_file():
        raise BlockError(f"{netlist}: missing; run 'make block'")
    compiler = tool("iverilog")

    # The routed netlist has no `timescale, so it follows the cell models and takes theirs.
    sources = kit_models() + CELL_MODELS + [netlist, Path(testbench)]
    for path in sources:
        if not path.is_file():
            raise BlockError(f"{path}: missing")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    command = [compiler, "-g2012", "-gspecify", "-s", TOP, "-o", str(image),
               *[str(path) for path in sources]]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    log = folder / "iverilog.log"
    log.write_text(" ".join(command) + "\n\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BlockError(f"iverilog exited with {result.returncode}; see {log}")
    return image


def simulate(image, load_ns, timeout=120):
    """Output of one run of the compiled testbench with a LOAD pulse of load_ns."""
    image = Path(image)
    command = [tool("vvp"), "-n", str(image), f"+load_ns={load_ns:.4f}"]
    log = image.parent / f"load_{load_ns:.4f}ns.log"
    try:
        result = subprocess.run(command, cwd=image.parent, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BlockError(f"vvp ran past {timeout} s with +load_ns={load_ns:.4f}") from None
    log.write_text(" ".join(command) + "\n\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"vvp exited with {result.returncode}; see {log}")
    return result.stdout


def read_loads(text, where="vvp output"):
    """Every load of a run, each CFG line paired with the SHIFT line before it."""
    loads, shifted = [], None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("SHIFT"):
            match = re.fullmatch(r"SHIFT = ([0-9a-f]{2})", line)
            if not match:
                raise BlockError(f"{where}: cannot read '{line}'")
            shifted = match.group(1)
        elif line.startswith("CFG"):
            match = re.fullmatch(rf"CFG = ([0-9a-fxz]{{2}}) PARITY = ([01xz]) "
                                 rf"after LOAD of ({NUMBER}) ns", line, re.I)
            if not match:
                raise BlockError(f"{where}: cannot read '{line}'")
            if shifted is None:
                raise BlockError(f"{where}: '{line}' follows no SHIFT line")
            loads.append(Load(shifted, match.group(1).lower(), match.group(2).lower(),
                              float(match.group(3))))
            shifted = None
    if not loads:
        raise BlockError(f"{where}: no CFG line")
    return loads
