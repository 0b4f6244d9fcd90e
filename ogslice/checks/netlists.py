import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    """One line of a subcircuit body: its name, its nodes in order, its model and its parameters."""

    name: str
    nodes: tuple
    model: str = ""
    values: dict = field(default_factory=dict, compare=False, hash=False)


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list

    def nets(self, without=SUPPLIES):
        """Every net of the ports and elements, in the order first seen, less the named ones (any case)."""
        left_out = {net.upper() for net in without}
        seen = {}
        for net in [*self.ports, *(node for element in self.elements for node in element.nodes)]:
            if net.upper() not in left_out:
                seen.setdefault(net.upper(), net)
        return list(seen.values())


def subckt_name(path):
    """The cell that a netlist describes: the name on its first .subckt line."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            return words[1]
    raise NetlistError(f"{path}: netlist has no .subckt line")


def chosen_cell(cell, netlist):
    """The cell given by name, or by the .subckt line of `netlist`; when both are given they must agree."""
    if netlist:
        named = subckt_name(netlist)
        if cell and cell != named:
            raise NetlistError(f"--cell {cell} differs from cell {named} of {netlist}")
        cell = named
    if not cell:
        raise NetlistError("no cell: give --cell or --cell-of")
    return cell


def element(words, where):
    name = words[0]
    kind = name[0].upper()
    if kind in "XM":
        # subcircuit or MOS instance: nodes, then the model, then name=value pairs
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        plain, values = words[1:first], words[first:]
        if len(plain) < 2 or not all("=" in word for word in values):
            raise NetlistError(f"{where}: cannot read {' '.join(words)!r}")
        return Element(name, tuple(plain[:-1]), plain[-1], dict(word.split("=", 1) for word in values))
    if kind in "CRL":
        if len(words) < 4:
            raise NetlistError(f"{where}: cannot read {' '.join(words)!r}")
        return Element(name, tuple(words[1:3]), "", {"value": words[3]})
    raise NetlistError(f"{where}: unknown element {' '.join(words)!r}")


def read_subckt(path, cell):
    """The subcircuit `cell` of a SPICE or CDL file; every body line must be an element it can read."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise NetlistError(f"{path}: no netlist")
    text = re.sub(r"\n[ \t]*\+", " ", path.read_text(errors="replace"))
    found = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if found is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1].lower() == cell.lower():
                found = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], [])
            continue
        if keyword == ".ends":
            return found
        if keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: {words[0]} inside .subckt {cell}")
        found.elements.append(element(words, f"{path}:{number}"))
    if found is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    raise NetlistError(f"{path}: .subckt {cell} has no .ends")


SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text, where):
    """A SPICE number with an optional scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?[a-zA-Z]*", text.strip(),
                         re.IGNORECASE)
    if not found:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def wiring_capacitance(subckt, net):
    """Farads of every capacitor with one terminal on `net` (any case) and the other elsewhere."""
    name = net.upper()
    if name not in {node.upper() for element in subckt.elements for node in element.nodes}:
        raise NetlistError(f"{subckt.name} has no net {net}")
    total = 0.0
    for element in subckt.elements:
        if element.name[0].upper() != "C":
            continue
        ends = [node.upper() for node in element.nodes]
        if ends.count(name) == 1:
            total += number(element.values["value"], f"{subckt.name} {element.name}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogslice.checks.netlists",
                                     description="wiring capacitance of nets in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        subckt = read_subckt(args.netlist, subckt_name(args.netlist))
        values = {net: wiring_capacitance(subckt, net) for net in args.nets}
    except NetlistError as error:
        print(f"netlists: {error}", file=sys.stderr)
        return 1
    for net, farads in values.items():
        print(f"{net} = {farads * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
