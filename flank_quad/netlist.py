import re
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float

    def other(self, net):
        if net == self.drain:
            return self.source
        if net == self.source:
            return self.drain
        raise NetlistError(f"{self.name} does not touch {net}")


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().lower().startswith("*.pininfo"):
            lines.append(line.strip())
            continue
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    subckts = {}
    current = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside {current.name}")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is None:
            continue
        elif head == "*.pininfo":
            for word in words[1:]:
                port, _, kind = word.partition(":")
                if port not in current.ports or kind.upper() not in ("I", "O", "B"):
                    raise NetlistError(f"{path}: {current.name}: cannot read pin direction {word!r}")
                current.directions[port] = kind.upper()
        elif head[0] in "xm":
            current.devices.append(_device(words, path))
        elif head[0] in "rc":
            continue
        else:
            raise NetlistError(f"{path}: cannot read line {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if not subckts:
        raise NetlistError(f"{path}: no .subckt found")
    return subckts


def _device(words, path):
    nodes = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(nodes) != 5:
        raise NetlistError(f"{path}: device {words[0]} needs four nodes and a model, got {nodes}")
    try:
        width, length = parse_value(params["w"]), parse_value(params["l"])
    except KeyError as missing:
        raise NetlistError(f"{path}: device {words[0]} has no {missing} parameter") from None
    if parse_value(params.get("m", "1")) != 1 or parse_value(params.get("ng", "1")) != 1:
        raise NetlistError(f"{path}: device {words[0]} must have m=1 and ng=1")
    return Device(words[0], *nodes[:4], nodes[4], width, length)


def read_cell(path, name=None):
    subckts = read_subckts(path)
    name = name or Path(path).stem
    if name not in subckts:
        raise NetlistError(f"{path}: no .subckt {name}")
    return subckts[name]
