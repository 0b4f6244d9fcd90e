import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..cells import ROOT
from .kit_lvs import KitLvsError, lvs_match, read_report, run_kit_lvs
from .netlists import SUPPLIES, NetlistError, chosen_cell, read_subckt

RULE_UM = 2.0
KINDS = {"nmos": "n+", "pmos": "p+"}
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
    first: str
    second: str
    kind: str
    distance: float

    def describe(self):
        return f"{self.first} {self.second} ({self.kind}) at {self.distance:.3f} um"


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


def driving_set(node, devices, ring, diffused):
    """The node and every net with diffusion that can pull it when struck: the series nodes of the stacks
    that drive it, and the nets with diffusion on the gates of those stacks. The ring's own pull-ups and
    pull-downs, gated by other storage nodes, are the storage itself and are left out."""
    found, seen = {node}, set()

    def follow(device, start):
        if device in seen:
            return
        seen.add(device)
        if device.gate in diffused and device.gate not in ring:
            found.add(device.gate)
        other = device.across(start)
        if supply(other) or other in ring:
            return
        found.add(other)
        for next_device in devices:
            if other in next_device.diffusion:
                follow(next_device, other)

    for device in devices:
        if node in device.diffusion and device.gate not in ring:
            follow(device, node)
    return found


def sensitive_pairs(devices):
    """Every net of one driving set with every net of the other, for each same-value pair, in name order."""
    following = storage_ring(devices)
    ring = set(following)
    diffused = diffusion_nets(devices)
    pairs = set()
    for first, second in same_value_pairs(following):
        for a, b in itertools.product(driving_set(first, devices, ring, diffused),
                                      driving_set(second, devices, ring, diffused)):
            if a != b:
                pairs.add(tuple(sorted((a, b))))
    return sorted(pairs)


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


def edges(region):
    for polygon in region.each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        yield from zip(points, points[1:] + points[:1])


def distance(first, second):
    """Least edge-to-edge distance between two Regions, in their units; 0 where they touch or overlap.
    Shapes that do not touch have no crossing edges, so the least distance lies at an edge's end."""
    if first.is_empty() or second.is_empty():
        raise NodeSpacingError("a distance needs shapes on both sides")
    if not first.interacting(second).is_empty():
        return 0.0
    best = math.inf
    for (p, q), (r, s) in itertools.product(list(edges(first)), list(edges(second))):
        best = min(best, point_to_segment(p, r, s), point_to_segment(q, r, s),
                   point_to_segment(r, p, q), point_to_segment(s, p, q))
    return best


def measure(pairs, diffusion, dbu):
    """A Measure in um for each pair and each kind of diffusion that both of its nets have."""
    measures = []
    for first, second in pairs:
        for kind in KINDS.values():
            if not (diffusion[first][kind].is_empty() or diffusion[second][kind].is_empty()):
                measures.append(Measure(first, second, kind,
                                        distance(diffusion[first][kind], diffusion[second][kind]) * dbu))
    return measures


def least(measures):
    """The measure with the least distance; between equal distances, the first in name order."""
    if not measures:
        raise NodeSpacingError("no pair has diffusion of one kind on both nets, so nothing was measured")
    return min(measures, key=lambda item: (round(item.distance, 6), item.first, item.second, item.kind))


def under_rule(measure, rule=RULE_UM):
    return measure.distance < rule


def run(gds, cell, schematic, netlist, run_dir):
    """(pairs, measures) of `cell`: the derived sensitive pairs and their distances."""
    pairs = sensitive_pairs(read_devices(schematic, cell))
    try:
        report, log, _ = run_kit_lvs(gds, cell, netlist, run_dir)
        if not lvs_match(log):
            raise NodeSpacingError(f"the kit's LVS finds that {gds} and {netlist} differ, so no net can be named")
    except KitLvsError as error:
        raise NodeSpacingError(str(error)) from None
    names = sorted({net for pair in pairs for net in pair})
    return pairs, measure(pairs, *layout_diffusion(report, cell, names))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ogslice.checks.node_spacing",
                                     description="least distance between the diffusions of a cell's sensitive pairs")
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
        pairs, measures = run(args.gds, cell, args.schematic, args.netlist or args.schematic,
                              args.run_dir or ROOT / "build" / "node_spacing" / cell)
        worst = least(measures)
    except (NodeSpacingError, NetlistError) as error:
        print(f"node_spacing: {error}", file=sys.stderr)
        return 1
    measured = {(item.first, item.second) for item in measures}
    for item in sorted(measures, key=lambda item: (item.first, item.second, item.kind)):
        print(f"node_spacing: {cell}: {item.describe()}", file=sys.stderr)
    for first, second in pairs:
        if (first, second) not in measured:
            print(f"node_spacing: {cell}: {first} {second} have no diffusion of one kind in common, not measured",
                  file=sys.stderr)
    print(f"node_spacing: {cell}: {len(pairs)} sensitive pairs, least {worst.describe()}", file=sys.stderr)
    print(f"{cell} = {worst.distance:.3f}")
    if args.rule and under_rule(worst):
        print(f"node_spacing: {cell}: {worst.describe()} is under the {RULE_UM} um rule", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
