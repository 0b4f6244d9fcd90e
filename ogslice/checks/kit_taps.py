import argparse
import sys
from pathlib import Path

from ..cells import ROOT
from .kit_lvs import KitLvsError as KitTapsError
from .kit_lvs import lvs_match, read_report, run_kit_lvs
from .netlists import NetlistError, chosen_cell

TAPS = ("ptap1", "ntap1")
ELEMENTS = "RCDQMLX"


def logical_lines(path):
    """(line number, text) of each SPICE line, with '+' continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise KitTapsError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {text[1:].strip()}")
            continue
        lines.append((number, text))
    return lines


def parse_device(path, number, text):
    """(element letter, model or subcircuit name) of one device line."""
    words = text.split()
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    named = words[1 + len(positional):]
    element = words[0][0].upper()
    if element not in ELEMENTS or len(positional) < 2 or not all("=" in word for word in named):
        raise KitTapsError(f"{path}:{number}: unparsed line where a device line was expected: {text}")
    model = positional[-1]
    if model.lower() in TAPS and len(positional) != 3:
        raise KitTapsError(f"{path}:{number}: {model} line with {len(positional) - 1} nodes, not 2: {text}")
    return element, model


def count_taps(extracted_netlist_path, cell=None):
    """{'ptap1': n, 'ntap1': n} in `cell` of an extracted netlist, subcircuits expanded.

    Without `cell`, the netlist must have exactly one subcircuit that no other one calls.
    """
    path = Path(extracted_netlist_path)
    if not path.is_file():
        raise KitTapsError(f"{path}: no extracted netlist")
    circuits = {}
    current = None
    for number, text in logical_lines(path):
        word = text.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise KitTapsError(f"{path}:{number}: .SUBCKT inside .SUBCKT {current}")
            if len(text.split()) < 2:
                raise KitTapsError(f"{path}:{number}: .SUBCKT line without a name")
            current = text.split()[1]
            circuits[current] = {"taps": dict.fromkeys(TAPS, 0), "calls": []}
        elif word == ".ends":
            if current is None:
                raise KitTapsError(f"{path}:{number}: .ENDS without .SUBCKT")
            current = None
        elif word == ".end":
            break
        elif current is None:
            raise KitTapsError(f"{path}:{number}: unparsed line outside any .SUBCKT: {text}")
        else:
            element, model = parse_device(path, number, text)
            if element == "X":
                circuits[current]["calls"].append((number, model))
            elif model.lower() in TAPS:
                circuits[current]["taps"][model.lower()] += 1
    if current is not None:
        raise KitTapsError(f"{path}: .SUBCKT {current} has no .ENDS")
    if not circuits:
        raise KitTapsError(f"{path}: no .SUBCKT in the extracted netlist")

    if cell is None:
        called = {name for body in circuits.values() for number, name in body["calls"]}
        tops = [name for name in circuits if name not in called]
        if len(tops) != 1:
            raise KitTapsError(f"{path}: {len(tops)} top subcircuits ({', '.join(tops)}), not one")
        cell = tops[0]
    if cell not in circuits:
        raise KitTapsError(f"{path}: no .SUBCKT {cell}")

    def expanded(name, stack):
        if name in stack:
            raise KitTapsError(f"{path}: subcircuit {name} calls itself")
        totals = dict(circuits[name]["taps"])
        for number, callee in circuits[name]["calls"]:
            if callee not in circuits:
                raise KitTapsError(f"{path}:{number}: call of {callee}, which the netlist does not define")
            for tap, count in expanded(callee, stack + (name,)).items():
                totals[tap] += count
        return totals

    return expanded(cell, ())


def report_taps(report_path, cell):
    """{'ptap1': n, 'ntap1': n} in `cell` of the layout netlist that an .lvsdb holds."""
    path = Path(report_path)
    database = read_report(path)
    netlist = database.netlist()
    if netlist is None or netlist.circuit_by_name(cell) is None:
        raise KitTapsError(f"{path}: LVS report holds no layout circuit {cell}")
    netlist.flatten()
    totals = dict.fromkeys(TAPS, 0)
    for device in netlist.circuit_by_name(cell).each_device():
        name = device.device_class().name.lower()
        if name in totals:
            totals[name] += 1
    return totals


def run(gds, cell, netlist, run_dir=None):
    """{'ptap1': n, 'ntap1': n, 'lvs_match': 0 or 1} from the kit's LVS of `cell` against `netlist`."""
    # Parallel reduction folds the two ptap1 rings on the one substrate net into a single device,
    # so it is turned off to keep one device per tap region.
    report, log, extracted = run_kit_lvs(gds, cell, netlist, run_dir or ROOT / "build" / "kit_taps" / cell,
                                         ["--no_parallel_res"])
    taps = count_taps(extracted, cell)
    stored = report_taps(report, cell)
    if stored != taps:
        raise KitTapsError(f"{extracted} holds {taps} but the LVS report {report} holds {stored}")
    return {**taps, "lvs_match": lvs_match(log)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogslice.checks.kit_taps",
                                     description="ptap1 and ntap1 devices that the kit's KLayout LVS extracts")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", help="top cell of the GDS")
    parser.add_argument("--cell-of", metavar="NETLIST", help="take the cell from this netlist's .subckt line")
    parser.add_argument("--netlist", required=True, help="schematic naming the cell's ptap1 and ntap1 devices")
    parser.add_argument("--run-dir", help="folder for the kit's LVS outputs (default: build/kit_taps/CELL)")
    args = parser.parse_args(argv)
    try:
        cell = args.cell = chosen_cell(args.cell, args.cell_of)
        figures = run(args.gds, cell, args.netlist, args.run_dir)
    except (KitTapsError, NetlistError) as error:
        print(f"kit_taps: {error}", file=sys.stderr)
        return 1
    if not figures["lvs_match"]:
        print(f"kit_taps: {args.cell}: the kit's LVS reports that layout and {args.netlist} differ", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
