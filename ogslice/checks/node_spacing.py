import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..cells import ROOT
from ..template import slice_template
from .kit_lvs import KitLvsError, lvs_match, read_report, run_kit_lvs
from .netlists import SUPPLIES, NetlistError, chosen_cell, read_subckt

RULE_UM = 2.0
KINDS = {"nmos": "n+", "pmos": "p+"}
SAME_KIND = (("n+", "n+"), ("p+", "p+"))
CROSS_KIND = (("p+", "n+"),)
ACCEPTED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


class NodeSpacingError(Exception):
    """A distance that cannot be measured: unreadable schematic, failed kit run, or a net it cannot find."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str

    @property
    def diffusion(self):
        return (self.drain, self.source)

    def across(self, net):
        return self.source if net == self.drain else self.drain


@dataclass(frozen=True)
class Measure:
    """The distance from the `kind` diffusion of `first` to the `second_kind` diffusion of `second`, which
    is the same kind unless given; a cross-kind measure names the guard bars between its two shapes."""

    first: str
    second: str
    kind: str
    distance: float
    second_kind: str = None
    between: tuple = ()

    @property
    def cross_kind(self):
        return self.second_kind not in (None, self.kind)

    def describe(self):
        if not self.cross_kind:
            return f"{self.first} {self.second} ({self.kind}) at {self.distance:.3f} um"
        bars = f"guard bars between: {', '.join(self.between)}" if self.between else "no guard bar between"
        return f"{self.first} ({self.kind}) {self.second} ({self.second_kind}) at {self.distance:.3f} um, {bars}"


@dataclass(frozen=True)
class Spacing:
    """The derived pairs of a cell, their measures, and the kinds of diffusion that each measured net has."""

    pairs: list
    measures: list
    adjacent: list
    adjacent_measures: list
    kinds: dict


def read_devices(path, cell):
    """The MOS devices of `cell` in a schematic, with net names in upper case."""
    try:
        subckt = read_subckt(path, cell)
    except NetlistError as error:
        raise NodeSpacingError(str(error)) from None
    devices = []
    for element in subckt.elements:
        kind = next((kind for kind in KINDS if kind in element.model.lower()), None)
        if kind is None or len(element.nodes) != 4:
            raise NodeSpacingError(f"{path}: {element.name} is not a MOS device that the check knows")
        drain, gate, source, _ = (node.upper() for node in element.nodes)
        devices.append(Device(element.name, drain, gate, source, kind))
    if not devices:
        raise NodeSpacingError(f"{path}: {cell} has no MOS device")
    return devices


def supply(net):
    return net in SUPPLIES


def diffusion_nets(devices):
    return {net for device in devices for net in device.diffusion if not supply(net)}


def storage_ring(devices):
    """{node: next node} of the DICE storage ring: the nets that are pulled up to VDD by a pmos and down
    to VSS by an nmos, each gated by another net of the ring."""
    ring = diffusion_nets(devices)
    while True:
        pull = {net: {} for net in ring}
        for device in devices:
            for net in device.diffusion:
                if net in ring and device.gate in ring and device.across(net) == ("VDD" if device.kind == "pmos"
                                                                                  else "VSS"):
                    pull[net].setdefault(device.kind, set()).add(device.gate)
        kept = {net for net, kinds in pull.items() if len(kinds) == 2}
        if kept == ring:
            break
        ring = kept
    following = {}
    for net in ring:
        after, before = pull[net]["nmos"], pull[net]["pmos"]
        if len(after) != 1 or len(before) != 1:
            raise NodeSpacingError(f"storage node {net} has {len(before)} pull-up and {len(after)} pull-down gates "
                                   f"in the ring, not one each")
        following[net] = next(iter(after))
    if len(ring) != 4 or sorted(following.values()) != sorted(ring):
        raise NodeSpacingError(f"the schematic has no DICE ring of four nodes (found {', '.join(sorted(ring)) or 'none'})")
    return following


def same_value_pairs(following):
    """Each node with the node two steps on around the ring, which holds the same value."""
    return sorted({tuple(sorted((node, following[following[node]]))) for node in following})


def neighbour_pairs(following):
    """Each node with the next node around the ring, which holds the other value."""
    return sorted({tuple(sorted((node, following[node]))) for node in following})


def driving_set(node, devices, ring, diffused):
    """The node and every net with diffusion that can pull it when struck: the series nodes of the stacks
    that drive it, and the nets with diffusion on the gates of those stacks. The ring's own pull-ups and
    pull-downs, gated by other storage nodes, are the storage itself and are left out."""
    return set(write_kinds(node, devices, ring, diffused))


def write_kinds(node, devices, ring, diffused):
    """{net of the node's driving set: {stored value: kinds of diffusion whose strike writes the node}}.

    A strike on n+ pulls its net down and one on p+ pulls it up. The node itself writes when pulled away
    from its level. A series node of a pull-down stack writes a high node through its n+, one of a pull-up
    stack a low node through its p+. A net on the gates of a stack writes when it opens that stack: pulled
    up through its p+ for an nmos stack, which writes a high node, and pulled down through its n+ for a
    pmos stack, which writes a low node."""
    found = {node: {True: {"n+"}, False: {"p+"}}}
    seen = set()

    def add(net, value, kind):
        found.setdefault(net, {}).setdefault(value, set()).add(kind)

    def follow(device, start):
        if device in seen:
            return
        seen.add(device)
        pulls_down = device.kind == "nmos"
        if device.gate in diffused and device.gate not in ring:
            add(device.gate, pulls_down, "p+" if pulls_down else "n+")
        other = device.across(start)
        if supply(other) or other in ring:
            return
        add(other, pulls_down, KINDS[device.kind])
        for next_device in devices:
            if other in next_device.diffusion:
                follow(next_device, other)

    for device in devices:
        if node in device.diffusion and device.gate not in ring:
            follow(device, node)
    return found


def driving_sets(devices):
    """({node: next node} of the storage ring, {node: driving set})."""
    following, kinds = driving_kinds(devices)
    return following, {node: set(nets) for node, nets in kinds.items()}


def driving_kinds(devices):
    """({node: next node} of the storage ring, {node: write_kinds of its driving set})."""
    following = storage_ring(devices)
    ring = set(following)
    diffused = diffusion_nets(devices)
    return following, {node: write_kinds(node, devices, ring, diffused) for node in following}


def sensitive_pairs(devices):
    """Every net of one driving set with every net of the other, for each same-value pair, in name order."""
    following, sets = driving_sets(devices)
    pairs = set()
    for first, second in same_value_pairs(following):
        for a, b in itertools.product(sets[first], sets[second]):
            if a != b:
                pairs.add(tuple(sorted((a, b))))
    return sorted(pairs)


def adjacent_pairs(devices):
    """(low net, high net) for each pair of neighbouring storage nodes and each stored value: every net of
    the low node's driving set with every net of the high node's, the low side first. adjacent_probes
    names the diffusions measured."""
    following, sets = driving_sets(devices)
    pairs = set()
    for node, other in neighbour_pairs(following):
        for low, high in ((node, other), (other, node)):
            pairs.update((a, b) for a, b in itertools.product(sets[low], sets[high]) if a != b)
    return sorted(pairs)


def probe(first, second, first_kind, second_kind):
    """(first, second, first kind, second kind) with the nets in name order."""
    if second < first:
        return second, first, second_kind, first_kind
    return first, second, first_kind, second_kind


def value_probes(first_set, second_set, first_value, second_value):
    """The probes of every net of one driving set's write_kinds with every net of another's, each set taken at
    its stored value."""
    return {probe(a, b, a_kind, b_kind) for a, b in itertools.product(first_set, second_set) if a != b
            for a_kind in first_set[a].get(first_value, ()) for b_kind in second_set[b].get(second_value, ())}


def sensitive_probes(devices):
    """The diffusions to measure for the same-value pairs: at each stored value, each net by the kinds whose
    strike writes its node."""
    following, kinds = driving_kinds(devices)
    return sorted(set().union(*(value_probes(kinds[first], kinds[second], value, value)
                                for first, second in same_value_pairs(following) for value in (True, False))))


def adjacent_probes(devices):
    """The diffusions to measure for the adjacent pairs: with one node low and its neighbour high, each net
    by the kinds whose strike writes its node."""
    following, kinds = driving_kinds(devices)
    return sorted(set().union(*(value_probes(kinds[low], kinds[high], False, True)
                                for node, other in neighbour_pairs(following)
                                for low, high in ((node, other), (other, node)))))


def layout_diffusion(report, cell, names):
    """({schematic net: {'n+': Region, 'p+': Region}}, database unit in um) of source and drain diffusion
    from the kit's LVS database, with the layout nets found by the cross-reference."""
    path = Path(report)
    try:
        database = read_report(path)
    except KitLvsError as error:
        raise NodeSpacingError(str(error)) from None
    xref = database.xref()
    if xref is None:
        raise NodeSpacingError(f"{path}: the LVS report holds no cross-reference")
    circuit = next((pair for pair in xref.each_circuit_pair()
                    if pair.first() is not None and pair.first().name == cell), None)
    if circuit is None or circuit.second() is None:
        raise NodeSpacingError(f"{path}: the cross-reference pairs no schematic circuit with {cell}")
    if any(True for _ in circuit.first().each_subcircuit()):
        raise NodeSpacingError(f"{path}: {cell} holds subcells; the check reads flat layouts only")
    layout_net = {}
    for pair in xref.each_net_pair(circuit):
        if pair.first() is not None and pair.second() is not None:
            # KLayout matches the inner nets of identical parallel stacks with a warning, since each could pair
            # with either of the others. The pairs come from the schematic's structure, which maps such nets
            # onto each other, so every pairing that the comparison accepts gives the same least distance.
            if pair.status() not in ACCEPTED:
                raise NodeSpacingError(f"{path}: net {pair.second().name} is not matched without doubt")
            layout_net[pair.second().name.upper()] = pair.first()
    found = {}
    for name in names:
        if name not in layout_net:
            raise NodeSpacingError(f"{path}: the cross-reference has no layout net for {name}")
        regions = {kind: db.Region() for kind in KINDS.values()}
        for terminal in layout_net[name].each_terminal():
            device = terminal.device()
            kind = next((KINDS[key] for key in KINDS if key in device.device_class().name.lower()), None)
            if kind is None or terminal.terminal_def().name not in ("S", "D"):
                continue
            for region in database.shapes_of_terminal(terminal).values():
                regions[kind] += region
        if all(region.is_empty() for region in regions.values()):
            raise NodeSpacingError(f"{path}: net {name} has no source or drain diffusion in the layout")
        found[name] = {kind: region.merged() for kind, region in regions.items()}
    return found, database.internal_layout().dbu


def point_to_segment(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy)
                                               / length))
    return math.hypot(point[0] - start[0] - share * dx, point[1] - start[1] - share * dy)


def edges(polygon):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    return list(zip(points, points[1:] + points[:1]))


def closest(first, second):
    """(least edge-to-edge distance between two Regions in their units, the shape of each at which it lies);
    0 where they touch or overlap. Shapes that do not touch have no crossing edges, so the least distance
    lies at an edge's end."""
    if first.is_empty() or second.is_empty():
        raise NodeSpacingError("a distance needs shapes on both sides")
    best = (math.inf, None, None)
    for near, far in itertools.product(list(first.each()), list(second.each())):
        if not db.Region(near).interacting(db.Region(far)).is_empty():
            return 0.0, near, far
        gap = min(min(point_to_segment(p, r, s), point_to_segment(q, r, s),
                      point_to_segment(r, p, q), point_to_segment(s, p, q))
                  for (p, q), (r, s) in itertools.product(edges(near), edges(far)))
        if gap < best[0]:
            best = (gap, near, far)
    return best


def distance(first, second):
    """Least edge-to-edge distance between two Regions, in their units; 0 where they touch or overlap."""
    return closest(first, second)[0]


def bars_between(first, second, dbu):
    """Names of the template's guard bars whose y range lies between two shapes, from the bottom up. The
    shapes are in the cell's coordinates, which put the lower VSS rail at y = 0 as the template does."""
    lower, upper = sorted((first.bbox(), second.bbox()), key=lambda box: (box.bottom, box.top))
    bottom, top = round(lower.top * dbu, 6), round(upper.bottom * dbu, 6)
    return tuple(name for name, _, band, _ in slice_template().guard_bars() if bottom <= band.low and band.high <= top)


def measure(pairs, diffusion, dbu, kinds=SAME_KIND):
    """A Measure in um for each pair and each (first kind, second kind) of `kinds` whose diffusions its
    nets have."""
    return measure_probes([(first, second, first_kind, second_kind) for first, second in pairs
                           for first_kind, second_kind in kinds], diffusion, dbu)


def measure_probes(probes, diffusion, dbu):
    """A Measure in um for each (first, second, first kind, second kind) whose diffusions both nets have."""
    measures = []
    for first, second, first_kind, second_kind in probes:
        near, far = diffusion[first][first_kind], diffusion[second][second_kind]
        if near.is_empty() or far.is_empty():
            continue
        gap, near_shape, far_shape = closest(near, far)
        between = bars_between(near_shape, far_shape, dbu) if first_kind != second_kind else ()
        measures.append(Measure(first, second, first_kind, gap * dbu, second_kind, between))
    return measures


def least(measures, group="pair"):
    """The measure with the least distance; between equal distances, the first in name order."""
    if not measures:
        raise NodeSpacingError(f"no {group} has the diffusion that its measure needs on both nets, "
                               f"so nothing was measured")
    return min(measures, key=lambda item: (round(item.distance, 6), item.first, item.second, item.kind,
                                           item.second_kind or item.kind))


def under_rule(measure, rule=RULE_UM):
    return measure.distance < rule


def matched_report(gds, cell, netlist, run_dir):
    """The report of the kit's LVS of `cell` against `netlist`, which must match."""
    try:
        report, log, _ = run_kit_lvs(gds, cell, netlist, run_dir)
        if not lvs_match(log):
            raise NodeSpacingError(f"the kit's LVS finds that {gds} and {netlist} differ, so no net can be named")
    except KitLvsError as error:
        raise NodeSpacingError(str(error)) from None
    return report


def run(gds, cell, schematic, netlist, run_dir):
    """The Spacing of `cell`: its derived sensitive and adjacent pairs and their distances."""
    devices = read_devices(schematic, cell)
    pairs, adjacent = sensitive_pairs(devices), adjacent_pairs(devices)
    report = matched_report(gds, cell, netlist, run_dir)
    names = sorted({net for pair in pairs + adjacent for net in pair})
    diffusion, dbu = layout_diffusion(report, cell, names)
    kinds = {net: {kind for kind, region in regions.items() if not region.is_empty()}
             for net, regions in diffusion.items()}
    return Spacing(pairs, measure_probes(sensitive_probes(devices), diffusion, dbu), adjacent,
                   measure_probes(adjacent_probes(devices), diffusion, dbu), kinds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogslice.checks.node_spacing",
                                     description="least distance between the diffusions of a cell's sensitive "
                                                 "and adjacent pairs")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", help="top cell of the GDS")
    parser.add_argument("--cell-of", metavar="NETLIST", help="take the cell from this netlist's .subckt line")
    parser.add_argument("--schematic", required=True, help="the cell's schematic, from which the pairs are derived")
    parser.add_argument("--netlist", help="the netlist that the kit's LVS reads (default: the schematic)")
    parser.add_argument("--run-dir", help="folder for the kit's LVS outputs (default: build/node_spacing/CELL)")
    parser.add_argument("--rule", action="store_true",
                        help=f"exit 1 when a pair lies closer than the project's rule of {RULE_UM} um")
    args = parser.parse_args(argv)
    try:
        cell = chosen_cell(args.cell, args.cell_of)
        spacing = run(args.gds, cell, args.schematic, args.netlist or args.schematic,
                      args.run_dir or ROOT / "build" / "node_spacing" / cell)
        worst = least(spacing.measures)
        worst_adjacent = least(spacing.adjacent_measures, "adjacent pair")
    except (NodeSpacingError, NetlistError) as error:
        print(f"node_spacing: {error}", file=sys.stderr)
        return 1

    def log(line):
        print(f"node_spacing: {cell}: {line}", file=sys.stderr)

    # same-value pairs
    measured = {(item.first, item.second) for item in spacing.measures}
    for item in sorted(spacing.measures, key=lambda item: (item.first, item.second, item.kind,
                                                           item.second_kind or item.kind)):
        log(item.describe())
    for first, second in spacing.pairs:
        if (first, second) not in measured:
            log(f"{first} {second} have none of the diffusions that write their nodes, not measured")
    log(f"{len(spacing.pairs)} sensitive pairs, least {worst.describe()}")

    # adjacent pairs
    measured = {tuple(sorted((item.first, item.second))) for item in spacing.adjacent_measures}
    for item in spacing.adjacent_measures:
        log(item.describe())
    for low, high in spacing.adjacent:
        if tuple(sorted((low, high))) not in measured:
            log(f"{low} {high} have none of the diffusions that write their nodes, not measured")
    log(f"{len(spacing.adjacent)} adjacent pairs, least {worst_adjacent.describe()}")

    print(f"{cell} = {worst.distance:.3f}")
    print(f"{cell}_adjacent = {worst_adjacent.distance:.3f}")
    failing = [item for item in (worst, worst_adjacent) if under_rule(item)]
    if args.rule and failing:
        for item in failing:
            log(f"under the {RULE_UM} um rule: {item.describe()}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
