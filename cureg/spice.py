"""ngspice in batch mode: one thread a run, one folder a run, figures read from 'name = value'."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from .rules import ROOT, Rules


def _corners():
    """The specification's corners, as the locked limits file states them."""
    with open(ROOT / "signoff" / "cureg.limits.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: {"process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
                        "vddh": c["params"]["vddh"]} for c in table["corner"]}


CORNERS = _corners()


class SpiceError(Exception):
    pass


def header(corner, rules=None):
    rules = rules or Rules()
    kit = rules.kit_root()
    c = CORNERS[corner]
    return "\n".join([
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{c['process']}",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOShv.lib mos_{c['process']}",
        f".param vdd={c['vdd']} vddh={c['vddh']}",
        f".temp {c['temp']}",
        ".options method=gear",
    ])


def run(deck, folder, expect):
    """Run one deck in its own folder; return the figures named in expect, each present once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rules = Rules()
    kit = rules.kit_root()
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    init = init.replace("$PDK_ROOT/$PDK", str(kit)).replace("$PDK_ROOT/ihp-sg13g2", str(kit))
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    stopped(log, folder / "run.log")
    return parse(log, expect, folder / "run.log")


def stopped(log, where="ngspice output"):
    """A transient that ngspice gave up part way is an error even where it exits with 0, as it
    does in some decks with .meas lines."""
    for line in log.splitlines():
        if re.search(r"timestep too small|simulation\(s\) aborted", line, re.I):
            raise SpiceError(f"{where}: {line.strip()}")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(log, expect, where="ngspice output"):
    """Figures printed as 'name = number'. A figure missing, printed twice, or failed is an error,
    never a zero."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(\s|$)", line.strip(), re.I)
        if match:
            name = match.group(1).lower()
            if name in expect:
                if name in found:
                    raise SpiceError(f"{where}: {name} printed twice")
                found[name] = float(match.group(2))
        # a .control block prints a failed measure as the meas command followed by 'failed!'
        failed = (re.match(r"^([a-z_][a-z0-9_]*)\s*=?\s*failed", line.strip(), re.I) or
                  re.match(r"^meas\s+\w+\s+([a-z_][a-z0-9_]*)\s.*\sfailed!?$", line.strip(), re.I))
        if failed and failed.group(1).lower() in expect:
            raise SpiceError(f"{where}: measurement {failed.group(1)} failed")
    missing = [name for name in expect if name not in found]
    if missing:
        raise SpiceError(f"{where}: no value for {', '.join(missing)}")
    return found


def extracted(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise SpiceError(f"{path}: missing; run 'signoff extract signoff/cureg.toml {cell}'")
    return path


def compose(bench, corner, includes):
    """A bench deck with the corner's models and the cells' netlists after its title line."""
    return compose_text(Path(bench).read_text(), corner, includes, str(bench))


def compose_text(text, corner, includes=(), where="deck"):
    lines = text.splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise SpiceError(f"{where}: the first line must be the deck's title")
    middle = [header(corner)] + [f".include {Path(p).resolve()}" for p in includes]
    return "\n".join([lines[0]] + middle + lines[1:]) + "\n"
