import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
DEVICE = re.compile(r"x\S+", re.I)
NAME = re.compile(r"[A-Za-z_][\w$]*")


class CdlError(Exception):
    """A schematic or model that cannot be turned into CDL."""


@dataclass
class Device:
    name: str
    nets: list
    model: str
    width: Decimal
    length: Decimal
    fingers: int
    multiplier: int

    def line(self):
        return (f"M{self.name[1:]} {' '.join(self.nets)} {self.model} m={self.multiplier} "
                f"w={microns(self.width)} l={microns(self.length)} ng={self.fingers}")


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list = field(default_factory=list)


def microns(metres):
    """A length in microns with at least two decimals, as the kit writes 0.30u."""
    value = metres * Decimal(10) ** 6
    if value == value.quantize(Decimal("0.01")):
        return f"{value.quantize(Decimal('0.01'))}u"
    return f"{format(value.normalize(), 'f')}u"


def read_lines(path):
    """(line number, text) of each logical line, continuation lines joined to the line they continue."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such file")
    lines = []
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        stripped = text.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise CdlError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def value(text, where):
    found = VALUE.fullmatch(text)
    if not found:
        raise CdlError(f"{where}: cannot read the value {text!r}")
    try:
        number = Decimal(found.group(1))
    except InvalidOperation:
        raise CdlError(f"{where}: cannot read the value {text!r}") from None
    scale = SCALES[found.group(2).lower()] if found.group(2) else 0
    return number * Decimal(10) ** scale


def count(text, where):
    number = value(text, where)
    if number != number.to_integral_value() or number < 1:
        raise CdlError(f"{where}: {text!r} is not a whole number of at least 1")
    return int(number)


def device(words, where):
    """A transistor from an X line: name, drain, gate, source, bulk, model and w, l, ng, m."""
    if not DEVICE.fullmatch(words[0]) or len(words) < 6:
        raise CdlError(f"{where}: cannot read the device line {' '.join(words)!r}")
    nets, model = words[1:5], words[5]
    if any(not NAME.fullmatch(net) and net != "0" for net in nets) or not NAME.fullmatch(model):
        raise CdlError(f"{where}: cannot read the device line {' '.join(words)!r}")
    if model not in MODELS:
        raise CdlError(f"{where}: unknown device model {model!r} (known: {', '.join(MODELS)})")
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        key = key.lower()
        if not equals or key not in ("w", "l", "ng", "m") or key in parameters:
            raise CdlError(f"{where}: cannot read the parameter {word!r} of {words[0]}")
        parameters[key] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise CdlError(f"{where}: device {words[0]} has no {key}")
    width, length = value(parameters["w"], where), value(parameters["l"], where)
    if width <= 0 or length <= 0:
        raise CdlError(f"{where}: device {words[0]} has a size that is not positive")
    return Device(words[0], nets, model, width, length, count(parameters.get("ng", "1"), where),
                  count(parameters.get("m", "1"), where))


def read_schematic(path):
    """The one subcircuit of a schematic written in SPICE, with its comments and devices in order."""
    subcircuits = []
    current = None
    names = set()
    for number, text in read_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        if not words:
            continue
        if words[0].startswith("*"):
            # comments inside the subcircuit carry over, but not "*." lines, which CDL readers take as directives
            if current is not None and not words[0].startswith("*."):
                current.body.append(text)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CdlError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2 or any("=" in word for word in words[1:]):
                raise CdlError(f"{where}: cannot read the .subckt line {text!r}")
            current = Subcircuit(words[1], words[2:])
            if len(set(current.ports)) != len(current.ports):
                raise CdlError(f"{where}: .subckt {current.name} names a port twice")
            subcircuits.append(current)
        elif keyword == ".ends":
            if current is None or len(words) > 2 or len(words) == 2 and words[1] != current.name:
                raise CdlError(f"{where}: .ends without its .subckt")
            current = None
        elif keyword == ".end" and current is None:
            break
        elif current is None:
            raise CdlError(f"{where}: cannot read the line {text!r} outside a .subckt")
        else:
            made = device(words, where)
            if made.name.lower() in names:
                raise CdlError(f"{where}: device {made.name} appears twice")
            names.add(made.name.lower())
            current.body.append(made)
    if current is not None:
        raise CdlError(f"{path}: .subckt {current.name} has no .ends")
    if len(subcircuits) != 1:
        raise CdlError(f"{path}: holds {len(subcircuits)} subcircuits, not one")
    return subcircuits[0]


def read_directions(path, module):
    """{port: 'I', 'O' or 'B'} of a Verilog module, from its input, output and inout declarations."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = re.search(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise CdlError(f"{path}: no module {module}")
    directions = {}
    for statement in found.group(1).split(";"):
        # ANSI ports in the header and declarations in the body read alike once split at the brackets and commas
        direction = None
        for piece in re.split(r"[(),]", statement):
            words = re.sub(r"\[[^\]]*\]", " ", piece).split()
            if words and words[0] in DIRECTIONS:
                direction = DIRECTIONS[words[0]]
                words = [word for word in words[1:] if word not in ("wire", "reg", "logic", "signed")]
            elif len(words) != 1 or not NAME.fullmatch(words[0]):
                direction = None
                continue
            for name in words if direction else ():
                if directions.setdefault(name, direction) != direction:
                    raise CdlError(f"{path}: port {name} of {module} has two directions")
    return directions


def generate(schematic, verilog=None):
    """The CDL text of a schematic, with pin directions from the cell's Verilog model."""
    cell = read_schematic(schematic)
    verilog = verilog or Path("verilog") / f"{cell.name}.v"
    directions = read_directions(verilog, cell.name)
    if missing := [port for port in cell.ports if port not in directions]:
        raise CdlError(f"{verilog}: module {cell.name} declares no direction for {', '.join(missing)}")
    if extra := sorted(set(directions) - set(cell.ports)):
        raise CdlError(f"{schematic}: .subckt {cell.name} lacks the Verilog ports {', '.join(extra)}")
    pins = [f"{port}:{kind}" for kind in "IOB" for port in cell.ports if directions[port] == kind]
    lines = [f"* generated by python -m ogslice.views.cdl from {schematic} and {verilog}; do not edit",
             f".SUBCKT {cell.name} {' '.join(cell.ports)}",
             f"*.PININFO {' '.join(pins)}"]
    lines += [entry if isinstance(entry, str) else entry.line() for entry in cell.body]
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogslice.views.cdl",
                                     description="turn a cell's schematic in SPICE into CDL")
    parser.add_argument("schematic", help="cells/CELL.spice")
    parser.add_argument("cdl", help="cdl/CELL.cdl")
    parser.add_argument("--verilog", help="the cell's Verilog model (default: verilog/CELL.v)")
    options = parser.parse_args(argv)
    try:
        text = generate(options.schematic, options.verilog)
    except CdlError as error:
        print(f"cdl: {error}", file=sys.stderr)
        return 1
    output = Path(options.cdl)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
