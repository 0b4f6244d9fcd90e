import argparse
import importlib.util
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from ..checks import node_spacing
from ..checks.netlists import NetlistError, chosen_cell, read_subckt
from ..spice import SimulationError, required, run_ngspice
from .strikes import (FIRST_STRIKE, HELD, HOLD_CHECK_FROM, JUDGE_TO, LOAD_FF, STEP, Bench, StrikeError,
                      read_waveforms, verdict, worst)

LIMIT = 1e-12
STEPS = 8
# the bisection starts from [LIMIT / 128, LIMIT] on a log scale, so 8 steps close it to a ratio of
# 2^(7/256) = 1.019, inside 2 % of the charge; a charge under LIMIT / 128 is never bracketed and fails
FLOOR = LIMIT / 128
INSTANCES_PER_DECK = 8


class QcritError(StrikeError):
    pass


class Search:
    """The bisection of one item's critical charge: one run at the limit, then, only if that upsets, at most
    `steps` runs halving the bracket on a log scale."""

    def __init__(self, limit=LIMIT, steps=STEPS, floor=FLOOR):
        if not 0 < floor < limit:
            raise QcritError(f"the floor {floor:g} C must lie between 0 and the limit {limit:g} C")
        if steps < 1:
            raise QcritError(f"the bisection needs at least one step, not {steps}")
        self.limit, self.steps, self.floor = limit, steps, floor
        self.held, self.upset = None, None
        self.tried = []

    @property
    def done(self):
        if not self.tried:
            return False
        if self.upset is None:
            return True
        return len(self.tried) > self.steps

    def next(self):
        if self.done:
            raise QcritError("the search is done")
        if not self.tried:
            return self.limit
        return math.sqrt((self.held or self.floor) * self.upset)

    def record(self, charge, upset):
        if self.done:
            raise QcritError("the search is done")
        if not math.isclose(charge, self.next(), rel_tol=1e-9):
            raise QcritError(f"a result at {charge:g} C, where the search asked for {self.next():g} C")
        self.tried.append((charge, bool(upset)))
        if upset:
            self.upset = charge
        else:
            self.held = charge

    def result(self):
        """The least charge that upset, or None for no upset up to the limit."""
        if not self.done:
            raise QcritError(f"the search is not done after {len(self.tried)} runs")
        if self.upset is None:
            return None
        if self.held is None:
            raise QcritError(f"the bisection never bracketed: every run upset, down to {self.upset:g} C")
        return self.upset


@dataclass(frozen=True)
class Item:
    """One case of a critical-charge search: a holding state and the nets struck together in it."""

    holding: object
    targets: tuple

    @property
    def label(self):
        return "+".join(f"{target.net}({target.polarity})" for target in self.targets)


@dataclass(frozen=True)
class Outcome:
    item: Item
    charge: object
    runs: int

    def describe(self):
        found = "no upset up to 1 pC" if self.charge is None else f"{self.charge * 1e15:.1f} fC"
        return f"{self.item.label} holding {self.item.holding.name}: {found}"


def least(outcomes):
    """The outcome with the least critical charge, or None when every item held up to the limit."""
    outcomes = list(outcomes)
    if not outcomes:
        raise QcritError("no outcome to choose from")
    found = [outcome for outcome in outcomes if outcome.charge is not None]
    if not found:
        return None
    return min(found, key=lambda outcome: outcome.charge)


class ParallelBench(Bench):
    """Critical-charge runs on many instances of one cell in one deck, each with its own input drivers and
    strike, so that the items of one bisection step share a transient."""

    def __init__(self, *args, jobs=1, budget=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.jobs = jobs
        self.budget = budget
        self.strikes = 0

    def instance_probe(self, index, net):
        return f"{net.lower()}_{index}" if net.upper() in self.ports else f"xdut{index}.{net.lower()}"

    def cases_deck(self, cases, data_file):
        """A deck with one instance for each (item, charge), its strikes at FIRST_STRIKE."""
        lines = self.preamble(f"{self.subckt.name}, {len(cases)} critical-charge cases")
        ic, probes = [], []
        for index, (item, charge) in enumerate(cases):
            holding = item.holding
            lines += self.drivers(holding, f"_{index}")
            nets = [{"VDD": "vdd", "VSS": "0"}.get(port, self.instance_probe(index, port)) for port in self.ports]
            lines.append(f"xdut{index} {' '.join(nets)} {self.subckt.name}")
            lines.append(f"cload{index} {self.instance_probe(index, holding.output)} 0 {LOAD_FF}f")
            ic += [f"v({self.instance_probe(index, node)})={self.vdd if level else 0}"
                   for node, level in holding.ic_nodes(self.ports).items()]
            current = charge / (self.strike.tau_f - self.strike.tau_r)
            strike = replace(self.strike, i0=current, delay=FIRST_STRIKE)
            for number, target in enumerate(item.targets):
                lines.append(strike.source_line(f"istrike{index}_{number}", self.instance_probe(index, target.net),
                                                target.polarity, supply="vdd", ground="0"))
            probes += [f"v({self.instance_probe(index, node)})" for node in holding.nodes]
        if ic:
            lines.append(".ic " + " ".join(ic))
        stop = FIRST_STRIKE + JUDGE_TO
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                  f"wrdata {data_file} " + " ".join(probes),
                  "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n", probes

    def judge_case(self, index, holding, times, waves):
        """Whether the instance `index` upset: any judged node off its rail after the strike. It must hold
        before the strike."""
        verdicts = []
        for node, level in holding.nodes.items():
            wave = waves[f"v({self.instance_probe(index, node)})"]
            before = [v for t, v in zip(times, wave) if HOLD_CHECK_FROM <= t <= FIRST_STRIKE]
            if verdict(before, level, self.vdd) != HELD:
                raise QcritError(f"{self.subckt.name} instance {index} does not hold {holding.name} before "
                                 f"the strike: {node} reaches {min(before) if level else max(before):.3f} V")
            after = [v for t, v in zip(times, wave)
                     if FIRST_STRIKE + self.judge_from <= t <= FIRST_STRIKE + JUDGE_TO]
            verdicts.append(verdict(after, level, self.vdd))
        return worst(verdicts) != HELD

    def simulate_chunk(self, cases, label):
        folder = self.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        text, probes = self.cases_deck(cases, "waves.txt")
        deck_path = folder / "qcrit.sp"
        deck_path.write_text(text)
        run_ngspice(deck_path, self.executable)
        times, waves = read_waveforms(folder / "waves.txt", probes)
        return [self.judge_case(index, item.holding, times, waves) for index, (item, _) in enumerate(cases)]

    def upsets(self, cases, label):
        """Whether each (item, charge) upset, from decks of at most INSTANCES_PER_DECK instances."""
        if self.budget is not None and self.strikes + len(cases) > self.budget:
            raise QcritError(f"{self.strikes + len(cases)} strikes would pass the bench's count of {self.budget}")
        chunks = [cases[start:start + INSTANCES_PER_DECK] for start in range(0, len(cases), INSTANCES_PER_DECK)]
        labels = [f"{label}_{number}" for number in range(len(chunks))]
        with ThreadPoolExecutor(max_workers=max(1, self.jobs)) as pool:
            found = list(pool.map(self.simulate_chunk, chunks, labels))
        self.runs += len(chunks)
        self.strikes += len(cases)
        return [upset for chunk in found for upset in chunk]

    def search(self, items, limit=LIMIT, steps=STEPS, floor=FLOOR):
        """The outcome of each item's search, all items of a step in shared decks."""
        searches = [Search(limit, steps, floor) for _ in items]
        step = 0
        while True:
            active = [(item, search) for item, search in zip(items, searches) if not search.done]
            if not active:
                break
            cases = [(item, search.next()) for item, search in active]
            for (item, search), (_, charge), upset in zip(active, cases, self.upsets(cases, f"step{step}")):
                search.record(charge, upset)
            step += 1
        return [Outcome(item, search.result(), len(search.tried)) for item, search in zip(items, searches)]


def diffusion_nets(netlist, cell):
    """The nets of `cell` in an extracted netlist that are a source or drain of a MOS device, less the
    supplies, in the order first seen."""
    try:
        subckt = read_subckt(netlist, cell)
    except NetlistError as error:
        raise QcritError(str(error)) from None
    found = {}
    for element in subckt.elements:
        if element.name[0].upper() in "XM" and len(element.nodes) == 4:
            for net in (element.nodes[0], element.nodes[2]):
                if net.upper() not in ("VDD", "VSS"):
                    found.setdefault(net.upper(), net)
    if not found:
        raise QcritError(f"{netlist}: {cell} has no net with diffusion")
    return list(found.values())


def node_items(bench, holdings, nets):
    """One item for each net in each holding, struck away from the level it holds."""
    return pair_items(bench, holdings, [(net,) for net in nets])


def pair_items(bench, holdings, pairs):
    """One item for each pair in each holding, each net struck away from the level it holds."""
    items = []
    nets = list(dict.fromkeys(net for pair in pairs for net in pair))
    for holding in holdings:
        polarity = {target.net.upper(): target for target in bench.targets(holding, nets)}
        items += [Item(holding, tuple(polarity[net.upper()] for net in pair)) for pair in pairs]
    return items


# Magic names an unlabelled net after a point on it, in um, which in these cells lies on the net's diffusion
MAGIC_NAME = re.compile(r"net_(\d+)_(\d+)_(\d+)_(\d+)", re.IGNORECASE)


def point_of(name):
    """The point in um that Magic's name of an unlabelled net gives, or None for another name."""
    found = MAGIC_NAME.fullmatch(name)
    if not found:
        return None
    x_whole, x_fraction, y_whole, y_fraction = found.groups()
    return float(f"{x_whole}.{x_fraction}"), float(f"{y_whole}.{y_fraction}")


def schematic_names(extracted, diffusion, dbu):
    """{extracted net: schematic net}, in upper case, for nets with diffusion. A net that the extraction
    names as the schematic does keeps its name. An unlabelled net takes the name of the one schematic net
    whose source or drain diffusion holds its point. `diffusion` is node_spacing.layout_diffusion's map."""
    names = {}
    for net in extracted:
        if net.upper() in diffusion:
            names[net.upper()] = net.upper()
            continue
        point = point_of(net)
        if point is None:
            raise QcritError(f"extracted net {net} is neither a schematic net nor named after a point")
        spot = db.Point(round(point[0] / dbu), round(point[1] / dbu))
        probe = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
        hits = sorted({name for name, regions in diffusion.items() for region in regions.values()
                       if not (region & probe).is_empty()})
        if len(hits) != 1:
            raise QcritError(f"extracted net {net} lies on the diffusion of {len(hits)} schematic nets "
                             f"({', '.join(hits) or 'none'}), not one")
        names[net.upper()] = hits[0]
    taken = {}
    for net, name in names.items():
        if name in taken:
            raise QcritError(f"extracted nets {taken[name]} and {net} both take the schematic name {name}")
        taken[name] = net
    return names


def naming(extracted_nets, gds, cell, schematic, netlist, run_dir):
    """schematic_names from the kit's LVS of the cell against its CDL view, which must match."""
    devices = node_spacing.read_devices(schematic, cell)
    wanted = sorted(node_spacing.diffusion_nets(devices))
    report = node_spacing.matched_report(gds, cell, netlist, run_dir)
    diffusion, dbu = node_spacing.layout_diffusion(report, cell, wanted)
    names = schematic_names(extracted_nets, diffusion, dbu)
    if missing := sorted(set(wanted) - set(names.values())):
        raise QcritError(f"the extracted netlist has no net for {', '.join(missing)}")
    return names, devices


def derived_pairs(devices):
    """The sensitive and adjacent pairs that the node spacing check derives, each once, in name order."""
    pairs = node_spacing.sensitive_pairs(devices) + node_spacing.adjacent_pairs(devices)
    return sorted({tuple(sorted(pair)) for pair in pairs})


def load_holdings(path):
    """The holding states of a strike bench script, from its holdings()."""
    path = Path(path)
    if not path.is_file():
        raise QcritError(f"{path}: no bench script")
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not callable(getattr(module, "holdings", None)):
        raise QcritError(f"{path} has no holdings()")
    return module.holdings()


def search_cell(bench, holdings, names, devices, pairs):
    """Outcomes for every net with diffusion, or with `pairs` for every derived pair, in every holding."""
    extracted = {name: net for net, name in names.items()}
    if pairs:
        wanted = [tuple(extracted[net] for net in pair) for pair in derived_pairs(devices)]
        items = pair_items(bench, holdings, wanted)
    else:
        items = node_items(bench, holdings, [extracted[name] for name in sorted(extracted)])
    return bench.search(items)


def records(outcomes, names):
    """The outcomes as plain data, with schematic names."""
    return [{"holding": outcome.item.holding.name,
             "nets": [names[target.net.upper()] for target in outcome.item.targets],
             "polarities": [target.polarity for target in outcome.item.targets],
             "charge": outcome.charge,
             "runs": outcome.runs} for outcome in outcomes]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogslice.see.qcrit",
                                     description="critical charge of every net with diffusion of a cell, or of "
                                                 "every sensitive pair, on its extracted netlist")
    parser.add_argument("--cell-of", metavar="NETLIST", required=True, help="the extracted netlist")
    parser.add_argument("--holdings", required=True, help="strike bench script whose holdings() are used")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True, help="the cell's schematic, from which pairs are derived")
    parser.add_argument("--netlist", required=True, help="the CDL view that the kit's LVS reads")
    parser.add_argument("--pairs", action="store_true", help="strike the derived pairs, not single nets")
    parser.add_argument("--budget", type=int, required=True, help="most strikes the run may make")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--record", help="JSON file for every outcome")
    options = parser.parse_args(argv)
    name = "qcrit_pairs" if options.pairs else "qcrit"
    try:
        cell = chosen_cell(None, options.cell_of)
        folder = Path(required(os.environ, "SIGNOFF_DIR"))
        bench = ParallelBench(required(os.environ, "SIGNOFF_HEADER"), options.cell_of, cell,
                              float(required(os.environ, "SIGNOFF_VDD")), folder, jobs=options.jobs,
                              budget=options.budget)
        names, devices = naming(diffusion_nets(options.cell_of, cell), options.gds, cell, options.schematic,
                                options.netlist, folder / "kit_lvs")
        outcomes = search_cell(bench, load_holdings(options.holdings), names, devices, options.pairs)
        found = records(outcomes, names)
        lowest = least(outcomes)
    except (QcritError, StrikeError, SimulationError, NetlistError, node_spacing.NodeSpacingError,
            ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for record in found:
        charge = "no upset up to 1 pC" if record["charge"] is None else f"{record['charge'] * 1e15:.1f} fC"
        struck = " + ".join(f"{net} ({polarity})" for net, polarity in zip(record["nets"], record["polarities"]))
        print(f"{name}: {struck} holding {record['holding']}: {charge}", file=sys.stderr)
    if options.record:
        Path(options.record).write_text(json.dumps({"cell": cell, "records": found}, indent=1) + "\n")
    print(f"upsets = {sum(1 for outcome in outcomes if outcome.charge is not None)}")
    if lowest is None:
        print(f"{name}: no upset up to 1 pC in any case", file=sys.stderr)
    else:
        print(f"least_fc = {lowest.charge * 1e15:.1f}")
        print(f"{name}: least after {' + '.join(names[t.net.upper()] for t in lowest.item.targets)} struck "
              f"holding {lowest.item.holding.name}", file=sys.stderr)
    print(f"strikes = {bench.strikes}")
    print(f"ngspice_runs = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
