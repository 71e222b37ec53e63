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
class Instance:
    name: str
    nets: list
    cell: str


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)   # from *.PININFO: I, O or B
    path: str = ""


def read(path, devices, empty=False, name=None):
    """One .subckt of a schematic: the file's only one, or the one named. devices maps each of
    the kit's device names to its kind ("n" or "p"). A cell with neither devices nor instances is
    refused unless empty is set."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such schematic")
    logical = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if line.upper().startswith("*.PININFO"):
            logical.append((number, line))
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:].strip())
            continue
        logical.append((number, line))

    blocks = []
    current = None
    for number, line in logical:
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current[0].name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = (Subckt(words[1], words[2:], path=str(path)), [], {})
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            blocks.append(current)
            current = None
        elif head in (".end", ".global"):
            continue
        elif head == "*.pininfo":
            if current is None:
                raise NetlistError(f"{where}: *.PININFO outside a .subckt")
            for word in words[1:]:
                pin, _, kind = word.partition(":")
                if kind not in ("I", "O", "B"):
                    raise NetlistError(f"{where}: can't read pin '{word}'")
                current[2][pin] = kind
        elif head[0] == "m":
            if current is None:
                raise NetlistError(f"{where}: device outside the .subckt")
            current[0].devices.append(_device(words, where, devices))
        elif head[0] == "x":
            if current is None:
                raise NetlistError(f"{where}: instance outside the .subckt")
            if len(words) < 3:
                raise NetlistError(f"{where}: an instance needs its nets and its cell: '{line}'")
            current[0].instances.append(Instance(words[0], words[1:-1], words[-1]))
        else:
            raise NetlistError(f"{where}: can't read '{line}'")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current[0].name} has no .ends")
    if not blocks:
        raise NetlistError(f"{path}: no .subckt")
    if name is None:
        if len(blocks) > 1:
            raise NetlistError(f"{path}: a second .subckt; one cell a schematic")
        subckt, _, directions = blocks[0]
    else:
        found = [b for b in blocks if b[0].name == name]
        if not found:
            raise NetlistError(f"{path}: no .subckt {name}; it has "
                               f"{', '.join(b[0].name for b in blocks)}")
        subckt, _, directions = found[0]
    if not subckt.devices and not subckt.instances and not empty:
        raise NetlistError(f"{path}: .subckt {subckt.name} has no devices")
    unknown = set(directions) - set(subckt.ports)
    if unknown:
        raise NetlistError(f"{path}: *.PININFO names {', '.join(sorted(unknown))}, not ports")
    subckt.directions = {p: directions.get(p, "B") for p in subckt.ports}
    nets = set(subckt.ports) | {n for d in subckt.devices for n in (d.drain, d.gate, d.source, d.bulk)}
    nets |= {n for i in subckt.instances for n in i.nets}
    spelt = {}
    for net in sorted(nets):
        other = spelt.setdefault(net.lower(), net)
        if other != net:
            raise NetlistError(f"{path}: nets {other} and {net} differ only in case, and SPICE "
                               f"takes them as one")
    return subckt


def names(path):
    """Names of every .subckt in a schematic, in the file's order."""
    return [line.split()[1] for line in Path(path).read_text().splitlines()
            if line.strip().lower().startswith(".subckt") and len(line.split()) > 1]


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


def cdl_text(subckt):
    lines = [f".SUBCKT {subckt.name} {' '.join(subckt.ports)}",
             "*.PININFO " + " ".join(f"{p}:{subckt.directions[p]}" for p in subckt.ports)]
    for d in subckt.devices:
        lines.append(f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
                     f"w={d.w:g}u l={d.l:g}u")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cdl(subckt, path):
    Path(path).write_text(cdl_text(subckt))


# EXTRACTED NETLISTS

@dataclass
class ExtractedDevice:
    name: str
    kind: str          # "n" or "p"
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    params: str        # as extracted, for a deck that runs the device alone


@dataclass
class Extracted:
    path: Path
    cell: str
    ports: list
    devices: list
    capacitors: list   # (net, net, farads)

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found |= {device.drain, device.gate, device.source, device.bulk}
        for first, second, _ in self.capacitors:
            found |= {first, second}
        return found


def farads(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munpf]?)", text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_extracted(path, cell, devices):
    """The cell's .subckt in a netlist that signoff extracted: its ports, MOS devices (the kit's
    names in devices, each mapped to "n" or "p") and wiring capacitors. Any other line is an
    error."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    logical = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and logical:
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            logical.append((number, line))
    found, inside = None, False
    for number, line in logical:
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{where}: .subckt inside .subckt")
            inside = len(words) > 1 and words[1] == cell
            if inside:
                if found is not None:
                    raise NetlistError(f"{where}: a second .subckt {cell}")
                found = Extracted(path, cell, words[2:], [], [])
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("x") and len(words) >= 6 and words[5] in devices:
            if not all("=" in word for word in words[6:]):
                raise NetlistError(f"{where}: can't read the parameters of '{line}'")
            drain, gate, source, bulk = words[1:5]
            found.devices.append(ExtractedDevice(words[0], devices[words[5]], words[5], drain, gate,
                                                 source, bulk, " ".join(words[6:])))
        elif head.startswith("c") and len(words) == 4:
            found.capacitors.append((words[1], words[2], farads(words[3], where)))
        else:
            raise NetlistError(f"{where}: can't read '{line}'")
    if found is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if inside:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    if not found.devices:
        raise NetlistError(f"{path}: .subckt {cell} has no MOS devices")
    return found
