import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..cells import ROOT
from ..characterise.decks import MeasureError, corners
from ..checks import node_spacing
from ..checks.netlists import NetlistError
from ..spice import SimulationError, kit_header
from . import estimates
from .qcrit import (ParallelBench, QcritError, diffusion_nets, load_holdings, naming, records,
                    search_cell)
from .strikes import StrikeError

TEMPERATURES = (-40, 27, 125, 150)
TABLE_TEMPERATURES = (27, 125)
ESTIMATE_CORNER, ESTIMATE_TEMP = "tt", 27
CELLS = {"ogslice_dice_latch_1": "dice_latch_strike", "ogslice_dice_srlatch_1": "dice_srlatch_strike"}
# most strikes one search may make: every node or pair once at 1 pC, and 8 more for each that upsets
BUDGET = {"nodes": 400, "pairs": 5000}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    cell: str
    corner: str
    temp: int
    kind: str

    @property
    def label(self):
        return f"{self.cell}/{self.corner}_{self.temp}C/{self.kind}"


@dataclass
class Cell:
    name: str
    holdings: list
    names: dict
    devices: list

    @property
    def netlist(self):
        return ROOT / "build" / "extracted" / f"{self.name}.spice"


def prepare(name, folder):
    """A cell's holding states and its extracted nets named as in its schematic."""
    cell = Cell(name, load_holdings(ROOT / "benches" / f"{CELLS[name]}.py"), {}, [])
    cell.names, cell.devices = naming(diffusion_nets(cell.netlist, name), ROOT / "build" / "gds" / f"{name}.gds",
                                      name, ROOT / "cells" / f"{name}.spice", ROOT / "cdl" / f"{name}.cdl",
                                      folder / name / "kit_lvs")
    return cell


def header(folder, corner, temp):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{corner.name}_{temp}.sp"
    path.write_text(kit_header(corner.process, temp, corner.vdd))
    return path


def run_case(case, cell, corner, folder):
    """(records, strikes, ngspice runs, seconds) of one search."""
    started = time.monotonic()
    run_folder = folder / case.label
    run_folder.mkdir(parents=True, exist_ok=True)
    bench = ParallelBench(header(run_folder, corner, case.temp), cell.netlist, cell.name, corner.vdd, run_folder,
                          budget=BUDGET[case.kind])
    outcomes = search_cell(bench, cell.holdings, cell.names, cell.devices, case.kind == "pairs")
    found = records(outcomes, cell.names)
    (run_folder / "records.json").write_text(json.dumps(found, indent=1) + "\n")
    return found, bench.strikes, bench.runs, time.monotonic() - started


def capacitances(cell, corner, folder):
    """{schematic net: (extracted farads, least device farads at the operating point over the holdings)}."""
    extracted = {name: net for net, name in cell.names.items()}
    found = estimates.extracted_capacitance(cell.netlist, cell.name, list(extracted.values()))
    wires = {name: found[net] for name, net in extracted.items()}
    path = header(folder, corner, ESTIMATE_TEMP)
    devices = {}
    for holding in cell.holdings:
        found = estimates.device_capacitance(path, cell.netlist, cell.name, holding, corner.vdd,
                                             folder / cell.name / f"op_{holding.name}")
        for name, net in extracted.items():
            value = next((farads for key, farads in found.items() if key.upper() == net.upper()), None)
            if value is None:
                raise StudyError(f"no device capacitance of {name} in {cell.name} holding {holding.name}")
            devices[name] = min(devices.get(name, value), value)
    return {name: (wires[name], devices[name]) for name in extracted}


def charge_text(charge):
    return "no upset up to 1 pC" if charge is None else f"{charge * 1e15:.1f}"


def least_by(found, key):
    """{key: least charge over the holdings, or None when all held} of one search's records."""
    table = {}
    for record in found:
        name = key(record)
        charge = record["charge"]
        if name not in table or (charge is not None and (table[name] is None or charge < table[name])):
            table[name] = charge
    return table


def least_of_records(found):
    """The least charge of a search's records, or None when every case held."""
    if not found:
        raise StudyError("a search with no records")
    return min((record["charge"] for record in found if record["charge"] is not None), default=None)


def pair_kinds(cell):
    """{pair in name order: "sensitive", "adjacent" or both} of the pairs derived from a cell's schematic."""
    kinds = {}
    for word, pairs in (("sensitive", node_spacing.sensitive_pairs(cell.devices)),
                        ("adjacent", node_spacing.adjacent_pairs(cell.devices))):
        for pair in {tuple(sorted(pair)) for pair in pairs}:
            kinds[pair] = f"{kinds[pair]} and {word}" if pair in kinds else word
    return kinds


def list_table(title, header_row, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header_row, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines + [""]


def table(results, cells, capacitance, run):
    """The generated reStructuredText of the study."""
    combinations = [(corner, temp) for corner in ("tt", "ss") for temp in TEMPERATURES]
    shown = [(corner, temp) for corner in ("tt", "ss") for temp in TABLE_TEMPERATURES]
    lines = [".. generated by make study (python -m ogslice.see.study); edit the generator, not this file", "",
             f"The tables below are from ``make study`` on commit {run['commit']}, {run['date']}, which made "
             f"{run['strikes']} strikes in {run['runs']} ngspice runs in {run['minutes']:.0f} minutes on "
             f"{run['jobs']} cores.", ""]
    for name, cell in cells.items():
        rows = []
        for corner, temp in combinations:
            nodes = results[(name, corner, temp, "nodes")]
            pairs = results[(name, corner, temp, "pairs")]
            lowest = min((record for record in pairs if record["charge"] is not None),
                         key=lambda record: record["charge"], default=None)
            rows.append([f"{corner} {temp} C",
                         sum(1 for record in nodes if record["charge"] is not None),
                         charge_text(least_of_records(nodes)),
                         f"{sum(1 for record in pairs if record['charge'] is not None)} of {len(pairs)}",
                         charge_text(None if lowest is None else lowest["charge"]),
                         "" if lowest is None else f"{', '.join(lowest['nets'])} holding {lowest['holding']}"])
        lines += list_table(f"{name}, least critical charge in fC",
                            ["corner", "node cases upset", "least, nodes", "pair cases upset", "least, pairs",
                             "least pair"], rows)
        by_node = {(corner, temp): least_by(results[(name, corner, temp, "nodes")], lambda r: r["nets"][0])
                   for corner, temp in shown}
        rows = []
        for combination, found in by_node.items():
            if set(found) != set(capacitance[name]):
                raise StudyError(f"{name} {combination[0]} {combination[1]} C: the searched nets and the "
                                 f"estimated nets differ")
        for net in sorted(capacitance[name]):
            wire, device = capacitance[name][net]
            vdd = run["vdd"][ESTIMATE_CORNER]
            rows.append([net, f"{wire * 1e15:.3f}", f"{estimates.charge_estimate(wire, vdd) * 1e15:.2f}",
                         f"{device * 1e15:.3f}", f"{estimates.charge_estimate(wire + device, vdd) * 1e15:.2f}",
                         *(charge_text(by_node[combination][net]) for combination in shown)])
        lines += list_table(f"{name}, critical charge per node in fC, least over the holding states",
                            ["net", "C extracted, fF", "C U extracted, fC", "C devices, fF",
                             "C U with devices, fC", *(f"{corner} {temp} C" for corner, temp in shown)], rows)
        by_pair = {(corner, temp): least_by(results[(name, corner, temp, "pairs")], lambda r: tuple(r["nets"]))
                   for corner, temp in shown}
        upset = sorted({pair for found in by_pair.values() for pair, charge in found.items() if charge is not None})
        rows = []
        kinds = pair_kinds(cell)
        for pair in upset:
            wire = [estimates.charge_estimate(capacitance[name][net][0], run["vdd"][ESTIMATE_CORNER]) * 1e15
                    for net in pair]
            rows.append([", ".join(pair), kinds[pair], f"{wire[0]:.2f}, {wire[1]:.2f}",
                         *(charge_text(by_pair[combination][pair]) for combination in shown)])
        held = len({tuple(record["nets"]) for record in results[(name, "tt", 27, "pairs")]}) - len(upset)
        lines += list_table(f"{name}, critical charge per pair in fC, least over the holding states, for the "
                            f"pairs that upset at 1 pC or less in one of these corners ({held} other pairs held)",
                            ["pair", "derived as", "C U extracted of each, fC",
                             *(f"{corner} {temp} C" for corner, temp in shown)], rows)
    return "\n".join(lines).rstrip("\n") + "\n"


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise StudyError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogslice.see.study",
                                     description="critical charge of every node and every sensitive pair of the "
                                                 "DICE cells over the corners and temperatures of the study")
    parser.add_argument("--out", default=str(ROOT / "build" / "study"), help="run folder")
    parser.add_argument("--table", default=str(ROOT / "doc" / "tables" / "critical_charge.rst"))
    parser.add_argument("--jobs", type=int, default=1, help="searches run at once, one ngspice thread each")
    options = parser.parse_args(argv)
    folder = Path(options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        # the commit is read before the runs, since the tree may change while they go on
        made_on = commit()
        found_corners = corners()
        cells = {name: prepare(name, folder) for name in CELLS}
        cases = [Case(name, corner, temp, kind) for name in CELLS for corner in ("tt", "ss")
                 for temp in TEMPERATURES for kind in ("nodes", "pairs")]
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            futures = {case: pool.submit(run_case, case, cells[case.cell], found_corners[case.corner], folder)
                       for case in cases}
            results, strikes, runs = {}, 0, 0
            for case, future in futures.items():
                found, case_strikes, case_runs, seconds = future.result()
                results[(case.cell, case.corner, case.temp, case.kind)] = found
                strikes, runs = strikes + case_strikes, runs + case_runs
                print(f"study: {case.label}: {case_strikes} strikes, {case_runs} ngspice runs, {seconds:.0f} s")
        capacitance = {name: capacitances(cell, found_corners[ESTIMATE_CORNER], folder / "estimates")
                       for name, cell in cells.items()}
        for name in CELLS:
            for corner in ("tt", "ss"):
                for temp in TEMPERATURES:
                    for kind in ("nodes", "pairs"):
                        lowest = least_of_records(results[(name, corner, temp, kind)])
                        print(f"study: {name} {corner} {temp} C {kind}: least {charge_text(lowest)}")
        run = {"commit": made_on, "date": time.strftime("%Y-%m-%d"), "strikes": strikes, "runs": runs,
               "minutes": (time.monotonic() - started) / 60, "jobs": options.jobs,
               "vdd": {name: corner.vdd for name, corner in found_corners.items()}}
        text = table(results, cells, capacitance, run)
    except (StudyError, QcritError, StrikeError, SimulationError, NetlistError, MeasureError,
            node_spacing.NodeSpacingError, ValueError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    Path(options.table).parent.mkdir(parents=True, exist_ok=True)
    Path(options.table).write_text(text)
    print(f"study: {strikes} strikes, {runs} ngspice runs, {(time.monotonic() - started) / 60:.1f} minutes; "
          f"wrote {options.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
