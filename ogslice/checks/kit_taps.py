import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from ..cells import ROOT
from ..tech import KitError, kit_path
from .netlists import NetlistError, subckt_name

TAPS = ("ptap1", "ntap1")
ELEMENTS = "RCDQMLX"
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


class KitTapsError(Exception):
    """A figure that cannot be measured: missing input, failed kit run, missing or unreadable output."""


def run_lvs_script():
    try:
        script = kit_path() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    except KitError as error:
        raise KitTapsError(str(error)) from None
    if not script.is_file():
        raise KitTapsError(f"the kit's LVS runner {script} is missing")
    return script


def interpreter():
    """$PYTHON_EXE, or the Python running this check when that variable is unset."""
    if "PYTHON_EXE" not in os.environ:
        return sys.executable
    python = os.environ["PYTHON_EXE"]
    if not python.strip():
        raise KitTapsError("PYTHON_EXE is set but empty")
    return python


def outputs(gds, run_dir):
    """(report, deck log, extracted netlist) that run_lvs.py writes for `gds` into `run_dir`."""
    # run_lvs.py names its outputs after the GDS name up to its first dot.
    stem = Path(gds).name.split(".")[0]
    run_dir = Path(run_dir)
    return run_dir / f"{stem}.lvsdb", run_dir / f"{stem}.log", run_dir / f"{stem}_extracted.cir"


def check_inputs(gds, cell, netlist):
    gds, netlist = Path(gds), Path(netlist)
    if not gds.is_file():
        raise KitTapsError(f"{gds}: no such GDS file")
    if not netlist.is_file():
        raise KitTapsError(f"{netlist}: no such netlist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise KitTapsError(f"{gds}: unreadable GDS: {error}") from None
    if not layout.has_cell(cell):
        raise KitTapsError(f"{gds}: no cell {cell}")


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
    if not path.is_file():
        raise KitTapsError(f"{path}: no LVS report")
    database = db.LayoutVsSchematic()
    try:
        database.read(str(path))
    except RuntimeError as error:
        raise KitTapsError(f"{path}: unreadable LVS report: {error}") from None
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


def lvs_match(log_path):
    """1 when the deck's log says the netlists match, 0 when it says they differ."""
    path = Path(log_path)
    if not path.is_file():
        raise KitTapsError(f"{path}: no LVS log")
    text = path.read_text(errors="replace")
    matched, differs = MATCH in text, MISMATCH in text
    if matched == differs:
        raise KitTapsError(f"{path}: LVS log states neither {MATCH!r} nor {MISMATCH!r} alone")
    return int(matched)


def run(gds, cell, netlist, run_dir=None):
    """{'ptap1': n, 'ntap1': n, 'lvs_match': 0 or 1} from the kit's LVS of `cell` against `netlist`."""
    check_inputs(gds, cell, netlist)
    script = run_lvs_script()
    python = interpreter()
    run_dir = Path(run_dir or ROOT / "build" / "kit_taps" / cell).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report, log, extracted = outputs(gds, run_dir)

    # clear earlier outputs
    # A failed run leaves no new files, and results of an earlier run must not stand in for them.
    for stale in (report, log, extracted):
        stale.unlink(missing_ok=True)

    # run the kit's LVS
    # Parallel reduction folds the two ptap1 rings on the one substrate net into a single device,
    # so it is turned off to keep one device per tap region.
    command = [python, str(script), f"--layout={Path(gds).resolve()}", f"--netlist={Path(netlist).resolve()}",
               f"--topcell={cell}", f"--run_dir={run_dir}", "--run_mode=deep", "--no_parallel_res"]
    transcript = run_dir / "run_lvs.out"
    with open(transcript, "w") as stream:
        try:
            finished = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=run_dir)
        except OSError as error:
            raise KitTapsError(f"cannot start {python}: {error}") from None
    if finished.returncode != 0:
        raise KitTapsError(f"run_lvs.py exited with code {finished.returncode}; its output is in {transcript}")

    # read the results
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
        cell = args.cell
        if args.cell_of:
            named = subckt_name(args.cell_of)
            if cell and cell != named:
                raise KitTapsError(f"--cell {cell} differs from cell {named} of {args.cell_of}")
            cell = named
        if not cell:
            raise KitTapsError("no cell: give --cell or --cell-of")
        args.cell = cell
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
