import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..cells import parameters
from ..template import slice_template
from .cell import Budget, Characteriser, read_description
from .decks import ROOT, corners
from .liberty import CellResult, library
from .waves import MeasureError

# the CI budget of the ogslice architecture (section CI budget on a 2-core machine)
MOST_TRANSIENTS = 1500
COMMAND = "make lib (python -m ogslice.characterise)"


def area(name):
    t = slice_template()
    return round(parameters(name).PARAMETERS["sites"] * t.site_width * t.slice_height, 4)


def characterise(name, corner, netlist, folder, budget, jobs):
    description = read_description(ROOT / "cells" / f"{name}.toml")
    worker = Characteriser(description, netlist, corner, folder, budget)
    # leakage first: each arc's internal energy is taken less the cell's mean leakage
    leakage = worker.leakages("leakage")
    tasks = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for index, arc in enumerate(description.arcs):
            tasks[("arc", index)] = pool.submit(worker.arc_tables, arc, f"arc{index}")
        for index, constraint in enumerate(description.constraints):
            for kind in ("setup", "hold"):
                tasks[(kind, index)] = pool.submit(worker.constraint_tables, constraint, kind, f"{kind}{index}")
        for index, pulse in enumerate(description.pulses):
            tasks[("pulse", index)] = pool.submit(worker.pulse_width, pulse, f"pulse{index}")
        for pin in description.inputs:
            tasks[("capacitance", pin)] = pool.submit(worker.capacitance, pin, f"capacitance{pin}")
        results = {key: task.result() for key, task in tasks.items()}
    return CellResult(
        description, area(name), {pin: results[("capacitance", pin)] for pin in description.inputs}, leakage,
        [(arc, results[("arc", index)]) for index, arc in enumerate(description.arcs)],
        [(constraint, kind, results[(kind, index)]) for index, constraint in enumerate(description.constraints)
         for kind in ("setup", "hold")],
        [(pulse, results[("pulse", index)]) for index, pulse in enumerate(description.pulses)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogslice.characterise",
                                     description="Liberty of the described cells at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default="lib", help="folder of the library")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--run-dir", default="build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        corner = corners()[args.corner]
    except KeyError:
        print(f"characterise: no corner {args.corner}", file=sys.stderr)
        return 2
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    budget = Budget(MOST_TRANSIENTS)
    results = []
    started = time.monotonic()
    try:
        for name in args.cells:
            before, clock = budget.count, time.monotonic()
            netlist = Path(args.netlists) / f"{name}.spice"
            folder = Path(args.run_dir) / corner.name / name
            results.append(characterise(name, corner, netlist, folder, budget, args.jobs))
            count = budget.count - before
            print(f"characterise: {name} at {corner.name}: {count} transients, "
                  f"{(time.monotonic() - clock) / max(count, 1):.2f} s each", flush=True)
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    path = Path(args.out) / f"{corner.library}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library(corner.library, corner, COMMAND, results))
    print(f"characterise: {path}: {budget.count} transients of at most {MOST_TRANSIENTS}, "
          f"{(time.monotonic() - started) / max(budget.count, 1):.2f} s each")
    return 0


if __name__ == "__main__":
    sys.exit(main())
