"""Schematic reader: one .subckt of MOS devices with the kit's device names."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _value(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[munpf])?", text.lower())
    if not match or match.group(2) == "meg":
        raise NetlistError(f"{where}: '{text}' is not a size")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


@dataclass
class Device:
    name: str
    model: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    w: float           # um
    l: float           # um


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)   # from *.PININFO: I, O or B
    path: str = ""


def read(path, devices, empty=False):
    """devices maps each of the kit's device names to its kind ("n" or "p"). A cell with no
    devices is refused unless empty is set."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such schematic")
    logical = []
    directions = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if line.upper().startswith("*.PININFO"):
            for word in line.split()[1:]:
                pin, _, kind = word.partition(":")
                if kind not in ("I", "O", "B"):
                    raise NetlistError(f"{path}:{number}: can't read pin '{word}'")
                directions[pin] = kind
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:].strip())
            continue
        logical.append((number, line))

    subckt = None
    done = False
    for number, line in logical:
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{where}: a second .subckt; one cell a schematic")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            subckt = Subckt(words[1], words[2:], path=str(path))
        elif head == ".ends":
            if subckt is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            done = True
        elif head in (".end", ".global"):
            continue
        elif head[0] == "m":
            if subckt is None or done:
                raise NetlistError(f"{where}: device outside the .subckt")
            subckt.devices.append(_device(words, where, devices))
        else:
            raise NetlistError(f"{where}: can't read '{line}'")
    if subckt is None:
        raise NetlistError(f"{path}: no .subckt")
    if not done:
        raise NetlistError(f"{path}: .subckt {subckt.name} has no .ends")
    if not subckt.devices and not empty:
        raise NetlistError(f"{path}: .subckt {subckt.name} has no devices")
    unknown = set(directions) - set(subckt.ports)
    if unknown:
        raise NetlistError(f"{path}: *.PININFO names {', '.join(sorted(unknown))}, not ports")
    subckt.directions = {p: directions.get(p, "B") for p in subckt.ports}
    return subckt


def _device(words, where, devices):
    if len(words) < 6:
        raise NetlistError(f"{where}: a MOS line needs D G S B MODEL and sizes: '{' '.join(words)}'")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in devices:
        raise NetlistError(f"{where}: device '{model}' is not in the kit; "
                           f"it has {', '.join(sorted(devices))}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: '{word}' is not a KEY=VALUE parameter")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: {name} has no {key}=")
    for key in ("m", "ng"):
        if key in params and _value(params[key], where) != 1:
            raise NetlistError(f"{where}: {name} has {key}={params[key]}; draw each finger as a device")
    unknown = set(params) - {"w", "l", "m", "ng"}
    if unknown:
        raise NetlistError(f"{where}: unknown parameters {', '.join(sorted(unknown))}")
    w = _value(params["w"], where) * 1e6
    l = _value(params["l"], where) * 1e6
    return Device(name, model, devices[model], drain, gate, source, bulk, round(w, 4), round(l, 4))


def write_cdl(subckt, path):
    lines = [f".SUBCKT {subckt.name} {' '.join(subckt.ports)}",
             "*.PININFO " + " ".join(f"{p}:{subckt.directions[p]}" for p in subckt.ports)]
    for d in subckt.devices:
        lines.append(f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
                     f"w={d.w:g}u l={d.l:g}u")
    lines.append(".ENDS")
    Path(path).write_text("\n".join(lines) + "\n")
