import argparse
import importlib.util
import math
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from ogslice.cells import ROOT, parameters
from ogslice.cells.columns import make_columns, rules
from ogslice.characterise.decks import corners
from ogslice.checks.netlists import SUPPLIES, element, number
from ogslice.checks.node_spacing import Device, NodeSpacingError, neighbour_pairs, same_value_pairs, storage_ring
from ogslice.see.qcrit import ParallelBench, load_holdings, pair_items
from ogslice.see.study import StudyError, charge_text, commit, list_table
from ogslice.spice import SimulationError, kit_header, kit_inverter
from ogslice.template import slice_template
from ogslice.writes import EDGE_PS, checked_ports, deck_head, read_measures, run_deck, simulate

CELL = "ogslice_dice_latch_1"
BENCHES = Path(__file__).resolve().parent
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
TABLE = ROOT / "doc" / "tables" / "dice_latch_sizing.rst"
RUN_DIR = ROOT / "build" / "sizing"
UNIT_UM = {"nmos": 0.30, "pmos": 0.44}
RAIL = {"nmos": "VSS", "pmos": "VDD"}
# the architecture's trial hung this on each storage node of the schematic; an extracted netlist has its own
STORAGE_LOAD_FF = 3
DATA = "D"
OUTPUT = "Q"
# the input stage's two nets: D inverted, and D again after a second inverter
STAGE_NETS = ("DATA_B", "DATA")

PULSE_TEMPERATURES = (-40, 125, 150)
PULSE_LOW_PS = 100
PULSE_HIGH_PS = 1000
PULSE_STEP_PS = 5

# D to Q and D's capacitance, both at tt 27 C
INPUT_TEMP = 27
# the load of the Liberty grid's second index, at which the cell's page compares it with the kit
Q_LOAD_FF = 23.4
D_RISE_PS = 1000
D_FALL_PS = 3500
DELAY_STOP_PS = 6000
# the charge that D draws is summed from the start of its ramp until the written nodes have settled
CHARGE_WINDOW_PS = 2000
INPUT_STEP_PS = 5

STRIKE_CORNERS = (("tt", 27), ("ss", 125))
# most critical-charge decks of one search that run at once; a step's items fill at most this many
STRIKE_CHUNKS = 3


class SizingError(Exception):
    pass


# the strike, critical-charge and write benches' errors are simulation errors, and the netlist and column
# readers' are value errors
ERRORS = (SizingError, StudyError, SimulationError, NodeSpacingError, ValueError)


def script(name):
    """A bench script beside this one, loaded as a module."""
    path = BENCHES / f"{name}.py"
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


write_bench = script("dice_latch_write")


@dataclass(frozen=True)
class Transistor:
    """One MOS line of the cell: its line index in the netlist, its words, nets in upper case, width and
    fingers."""

    index: int
    words: tuple
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width_um: float
    fingers: int

    @property
    def diffusion(self):
        return (self.drain, self.source)

    def device(self):
        return Device(self.name, self.drain, self.gate, self.source, self.kind)


@dataclass
class Netlist:
    """A netlist file as lines, continuations joined, with the cell's subcircuit between `start` and `end`."""

    path: Path
    lines: list
    start: int
    end: int
    transistors: list
    wiring: int

    @property
    def extracted(self):
        """Whether the netlist is extracted: it carries wiring capacitors or diffusion areas, which a
        schematic leaves to the models."""
        return self.wiring > 0 or any("ad" in {word.split("=")[0].lower() for word in transistor.words}
                                      for transistor in self.transistors)

    def port(self, name):
        words = self.lines[self.start].split()
        found = next((word for word in words[2:] if word.upper() == name), None)
        if found is None:
            raise SizingError(f"{self.path}: {CELL} has no port {name}")
        return found

    def net(self, name):
        """The netlist's own spelling of a net named in upper case."""
        for transistor in self.transistors:
            for word in transistor.words[1:5]:
                if word.upper() == name:
                    return word
        return self.port(name)


def read_netlist(path, cell=CELL):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SizingError(f"{path}: no netlist")
    lines = re.sub(r"\n[ \t]*\+", " ", path.read_text(errors="replace")).splitlines()
    start = next((index for index, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]), None)
    if start is None:
        raise SizingError(f"{path}: no .subckt {cell}")
    transistors, wiring = [], 0
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        where = f"{path}:{index + 1}"
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return Netlist(path, lines, start, index, transistors, wiring)
        if words[0].startswith("."):
            raise SizingError(f"{where}: {words[0]} inside .subckt {cell}")
        found = element(words, where)
        if found.name[0].upper() in "CRL":
            wiring += 1
            continue
        models = [word for word in (*found.nodes, found.model) if word.lower().endswith(tuple(RAIL))]
        if not models:
            raise SizingError(f"{where}: {found.name} is not a MOS device ({' '.join(words)})")
        if models != [found.model] or len(found.nodes) != 4:
            raise SizingError(f"{where}: cannot read {found.name}: a MOS device has four nodes, then its model "
                              f"and name=value pairs ({' '.join(words)})")
        kind = next(kind for kind in RAIL if found.model.lower().endswith(kind))
        values = {key.lower(): value for key, value in found.values.items()}
        if "w" not in values:
            raise SizingError(f"{where}: {found.name} has no width")
        width = number(values["w"], where) * 1e6
        fingers = values.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise SizingError(f"{where}: {found.name} has {fingers!r} fingers")
        drain, gate, source, _ = (node.upper() for node in found.nodes)
        transistors.append(Transistor(index, tuple(words), found.name, drain, gate, source, kind, width,
                                      int(fingers)))
    raise SizingError(f"{path}: .subckt {cell} has no .ends")


@dataclass(frozen=True)
class Roles:
    """The transistors of the cell by role, each a set of names, and the nets that the roles rest on."""

    following: dict
    ring: frozenset
    write: frozenset
    output: frozenset
    stacks: frozenset
    complements: frozenset
    data_inverters: frozenset

    def of(self, name):
        for role in ("ring", "write", "output"):
            if name in getattr(self, role):
                return role
        return "other"


def classify(transistors):
    """The roles of the transistors, found by their nets alone, so that an extracted netlist classifies
    as the schematic does."""
    if not transistors:
        raise SizingError(f"{CELL} has no MOS device")
    following = storage_ring([transistor.device() for transistor in transistors])
    nodes = set(following)
    ring, stacks = set(), set()
    for transistor in transistors:
        on_node = [net for net in transistor.diffusion if net in nodes]
        if not on_node:
            continue
        other = transistor.source if transistor.drain in on_node else transistor.drain
        if transistor.gate in nodes and other == RAIL[transistor.kind]:
            ring.add(transistor.name)
        elif other not in SUPPLIES and other not in nodes:
            stacks.add(other)
        else:
            raise SizingError(f"{transistor.name} on storage node {on_node[0]} is neither a ring device nor the "
                              f"clock device of a write stack")
    # the series nodes further down each stack, towards its rail
    while True:
        deeper = {net for transistor in transistors if set(transistor.diffusion) & stacks
                  for net in transistor.diffusion if net not in SUPPLIES and net not in nodes} - stacks
        if not deeper:
            break
        stacks |= deeper
    write = {transistor.name for transistor in transistors if set(transistor.diffusion) & stacks}
    output = {transistor.name for transistor in transistors if OUTPUT in transistor.diffusion}
    if not write or not output:
        raise SizingError(f"{CELL} has {len(write)} write devices and {len(output)} output devices")
    if overlap := write & output:
        raise SizingError(f"{sorted(overlap)[0]} is both a write device and an output device")
    gates = {transistor.gate for transistor in transistors if transistor.name in write}
    inverters = {transistor.name for transistor in transistors if transistor.gate == DATA
                 and set(transistor.diffusion) & gates and RAIL[transistor.kind] in transistor.diffusion}
    complements = {net for transistor in transistors if transistor.name in inverters
                   for net in transistor.diffusion if net not in SUPPLIES}
    return Roles(following, frozenset(ring), frozenset(write), frozenset(output), frozenset(stacks),
                 frozenset(complements), frozenset(inverters))


@dataclass(frozen=True)
class Sizing:
    """Fingers of the write devices and the output inverter, a ring pmos width where it changes, and
    whether an input stage replaces the data complements."""

    name: str
    description: str
    write_nmos: int
    write_pmos: int
    ring_pmos_um: float = None
    output: int = 1
    input_stage: bool = False

    def target(self, transistor, roles):
        """(width in um, fingers) that the sizing gives a transistor, or None where it keeps its own."""
        role = roles.of(transistor.name)
        if role == "write":
            fingers = self.write_nmos if transistor.kind == "nmos" else self.write_pmos
        elif role == "output":
            fingers = self.output
        elif role == "ring" and transistor.kind == "pmos" and self.ring_pmos_um is not None:
            return self.ring_pmos_um, 1
        else:
            return None
        return fingers * UNIT_UM[transistor.kind], fingers


SIZINGS = (
    Sizing("write_1_1", "write nmos 1, write pmos 1, as in the 23-site latch", 1, 1),
    Sizing("write_2_1", "write nmos 2, write pmos 1", 2, 1),
    Sizing("write_1_2", "write nmos 1, write pmos 2", 1, 2),
    Sizing("write_2_2", "write nmos 2, write pmos 2", 2, 2),
    Sizing("write_3_2", "write nmos 3, write pmos 2", 3, 2),
    Sizing("ring_022_write_1_1", "ring pmos 0.22 um, write nmos 1, write pmos 1", 1, 1, ring_pmos_um=0.22),
    Sizing("ring_022_write_2_2", "ring pmos 0.22 um, write nmos 2, write pmos 2", 2, 2, ring_pmos_um=0.22),
    Sizing("output_2_write_2_2", "output inverter 2 fingers, write nmos 2, write pmos 2", 2, 2, output=2),
    Sizing("input_stage_write_2_2", "input stage, write nmos 2, write pmos 2", 2, 2, input_stage=True),
)
AS_DRAWN = "as_drawn"


def with_value(words, key, value):
    """The words of a device line with KEY=value set, in place or added at the end."""
    words = list(words)
    for index, word in enumerate(words):
        if "=" in word and word.split("=", 1)[0].lower() == key:
            words[index] = f"{word.split('=', 1)[0]}={value}"
            return words
    return [*words, f"{key}={value}"]


def resized(transistor, target):
    """The transistor at (width in um, fingers), or itself where it already has them."""
    width, fingers = target
    if math.isclose(width, transistor.width_um, abs_tol=1e-9) and fingers == transistor.fingers:
        return transistor
    words = with_value(with_value(transistor.words, "w", f"{width:.2f}u"), "ng", fingers)
    return replace(transistor, words=tuple(words), width_um=width, fingers=fingers)


def write_stacks(transistors, roles):
    """{(storage node, kind): [stacks]}, each stack the set of names of the devices that join the node to its
    rail through one set of series nodes, in netlist order. Parallel fingers on one series node are one stack."""
    nodes = set(roles.following)
    by_name = {transistor.name: transistor for transistor in transistors}
    found = {}
    for transistor in transistors:
        if transistor.name not in roles.write or not set(transistor.diffusion) & nodes:
            continue
        node = next(net for net in transistor.diffusion if net in nodes)
        series, members = set(), {transistor.name}
        frontier = {net for net in transistor.diffusion if net in roles.stacks}
        while frontier:
            series |= frontier
            members |= {other.name for other in transistors if set(other.diffusion) & frontier}
            frontier = {net for name in members for net in by_name[name].diffusion if net in roles.stacks} - series
        ends = {net for name in members for net in by_name[name].diffusion} - series
        kinds = {by_name[name].kind for name in members}
        if len(kinds) != 1 or ends != {node, RAIL[transistor.kind]}:
            raise SizingError(f"the write stack of {transistor.name} does not join {node} to one rail alone")
        stacks = found.setdefault((node, transistor.kind), [])
        if not any(members & stack for stack in stacks):
            stacks.append(members)
        elif members not in stacks:
            raise SizingError(f"the write stacks of {node} share devices without being one stack")
    return found


def merged(transistors, roles):
    """The transistors with each storage node's parallel write stacks of one kind reduced to the one of
    fewest devices, the first of them where several tie, so that a sizing sets the fingers of the node's
    one stack."""
    dropped = set()
    for stacks in write_stacks(transistors, roles).values():
        kept = min(stacks, key=len)
        dropped |= set().union(*(stack for stack in stacks if stack is not kept))
    return [transistor for transistor in transistors if transistor.name not in dropped]


def sized(transistors, roles, sizing):
    """The transistors with the sizing's widths and fingers."""
    found = []
    for transistor in transistors:
        target = sizing.target(transistor, roles)
        found.append(transistor if target is None else resized(transistor, target))
    return found


def rewired(transistors, roles):
    """The transistors with an input stage: D drives one inverter to DATA_B, which a second inverter turns
    into DATA, and DATA_B takes the data complements' places on the write stacks and DATA takes D's."""
    taken = {net for transistor in transistors for net in (transistor.drain, transistor.gate, transistor.source)}
    if clash := taken & set(STAGE_NETS):
        raise SizingError(f"{CELL} already has a net {sorted(clash)[0]}")
    complements = sorted(roles.complements)
    if len(complements) != 2:
        raise SizingError(f"{CELL} has {len(complements)} data complements, where the input stage replaces two")
    first, second = complements
    inverted, buffered = STAGE_NETS
    found = []
    for transistor in transistors:
        nets = {}
        if transistor.name in roles.write:
            nets = {DATA: buffered, first: inverted, second: inverted}
        elif transistor.name in roles.data_inverters:
            nets = {first: inverted} if first in transistor.diffusion else {DATA: inverted, second: buffered}
        if not nets:
            found.append(transistor)
            continue
        words = list(transistor.words)
        words[1:4] = [nets.get(word.upper(), word) for word in words[1:4]]
        drain, gate, source = (word.upper() for word in words[1:4])
        found.append(replace(transistor, words=tuple(words), drain=drain, gate=gate, source=source))
    gated = {transistor.name for transistor in found if transistor.gate == DATA}
    if len(gated) != 2 or gated - roles.data_inverters:
        raise SizingError(f"with the input stage D still reaches {', '.join(sorted(gated))}, not one inverter")
    return found


def netlist_text(netlist, transistors, storage_load_ff):
    """The netlist file with the transistors' lines, less those of the netlist's transistors left out, and a
    capacitor to ground on each storage node."""
    kept = {transistor.index: transistor for transistor in transistors}
    left_out = {transistor.index for transistor in netlist.transistors} - set(kept)
    loads = []
    if storage_load_ff:
        following = storage_ring([transistor.device() for transistor in transistors])
        loads = [f"cstorage_{node.lower()} {netlist.net(node)} {netlist.port('VSS')} {storage_load_ff:g}f"
                 for node in sorted(following)]
    lines = []
    for index, line in enumerate(netlist.lines):
        if index == netlist.end:
            lines += loads
        if index in kept:
            lines.append(" ".join(kept[index].words))
        elif index not in left_out:
            lines.append(line)
    return "\n".join(lines) + "\n"


def columns_of(transistors, columns):
    """{transistor name: column name}, each transistor matched to the column band with its gate and its
    source and drain nets."""
    bands = {}
    for name, column in columns.items():
        for band in column.bands:
            bands.setdefault((band, column.gates[band].upper(), frozenset(net.upper() for net in column.nets[band])),
                             []).append(name)
    found = {}
    for transistor in transistors:
        names = bands.get((transistor.kind, transistor.gate, frozenset(transistor.diffusion)), [])
        if len(names) != 1:
            raise SizingError(f"{transistor.name} matches {len(names)} columns of {CELL}'s parameters, not one")
        found[transistor.name] = names[0]
    return found


def estimated_sites(transistors, drawn=None):
    """The drawn cell's sites plus, in the row that grows most, the gates the sizing adds times the
    contacted gate pitch, rounded up to the site. A drawn column that no transistor matches has left the
    netlist, and its gates count as removed."""
    drawn = drawn or parameters(CELL).PARAMETERS
    columns = make_columns(drawn["columns"])
    where = columns_of(transistors, columns)
    gates = {}
    for transistor in transistors:
        column = where[transistor.name]
        gates[column] = max(gates.get(column, 0), transistor.fingers)
    pitch, site = rules().contacted, slice_template().site_width
    added = [sum(gates.get(name, 0) - columns[name].fingers for name in row if name)
             for row in drawn["rows"]]
    return drawn["sites"] + max(math.ceil(count * pitch / site - 1e-9) for count in added)


@dataclass(frozen=True)
class Pulse:
    """A least write pulse: None where the high bound did not write, and `at_most` where the low bound
    wrote, so that the least lies at or under it."""

    width_ps: float = None
    at_most: bool = False
    runs: int = 0

    def text(self):
        if self.width_ps is None:
            return "not written"
        return f"{self.width_ps:g} or less" if self.at_most else f"{self.width_ps:g}"


def least_pulse(writes, low_ps=PULSE_LOW_PS, high_ps=PULSE_HIGH_PS, step_ps=PULSE_STEP_PS):
    """The least width on the grid from low_ps to high_ps in steps of step_ps for which `writes(width)`
    holds: a run at each bound, then a bisection of the grid's steps, at most log2 of their count."""
    count = round((high_ps - low_ps) / step_ps)
    if count < 1 or not math.isclose(low_ps + count * step_ps, high_ps):
        raise SizingError(f"{low_ps} to {high_ps} ps is no whole count of {step_ps} ps steps")
    runs = 1
    if not writes(high_ps):
        return Pulse(None, runs=runs)
    runs += 1
    if writes(low_ps):
        return Pulse(low_ps, at_most=True, runs=runs)
    failing, passing = 0, count
    for _ in range(math.ceil(math.log2(count))):
        if passing - failing <= 1:
            break
        middle = (failing + passing) // 2
        runs += 1
        if writes(low_ps + middle * step_ps):
            passing = middle
        else:
            failing = middle
    return Pulse(low_ps + passing * step_ps, runs=runs)


class Slots:
    """The count of ngspice processes that may run at once, shared by every search of the bench."""

    def __init__(self, count):
        self.semaphore = threading.BoundedSemaphore(max(1, count))
        self.lock = threading.Lock()
        self.runs = 0

    def run(self, call, *args):
        """call(*args), which runs ngspice once, in a slot."""
        with self.semaphore:
            with self.lock:
                self.runs += 1
            return call(*args)


class SharedBench(ParallelBench):
    """A ParallelBench whose ngspice runs each wait for a slot."""

    def __init__(self, *args, slots, **kwargs):
        super().__init__(*args, **kwargs)
        self.slots = slots

    def simulate(self, *args):
        return self.slots.run(super().simulate, *args)

    def simulate_chunk(self, *args):
        return self.slots.run(super().simulate_chunk, *args)


def header(folder, corner, temp):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{corner.name}_{temp}.sp"
    path.write_text(kit_header(corner.process, temp, corner.vdd))
    return path


def pulse_search(netlist, corner, temp, folder, slots):
    """The least write pulse at one corner and temperature over the write bench's three skews."""
    path = header(folder, corner, temp)

    def writes(width_ps):
        text, schedule = write_bench.deck(path, netlist, corner.vdd, width_ps)
        results = slots.run(simulate, text, schedule, folder / f"width_{width_ps:g}", "write", corner.vdd)
        return not any(results.values())

    return least_pulse(writes)


def instance(index, ports, gates):
    """The lines of latch `index` with both gate pins on the net `gates`, its D on d{index}, and its load."""
    nets = {"D": f"d{index}", "GATE_A": gates, "GATE_B": gates, "Q": f"q{index}", "VDD": "vdd", "VSS": "0"}
    return [f"xdut{index} {' '.join(nets[port.upper()] for port in ports)} {CELL}",
            f"cload{index} q{index} 0 {Q_LOAD_FF:g}f"]


def ending(stop_ps, measures):
    return [".control", "set num_threads=1", f"tran {INPUT_STEP_PS}p {stop_ps}p 0 {INPUT_STEP_PS}p", *measures,
            "quit", ".endc", ".end"]


def delay_deck(header_path, netlist, vdd):
    """D to Q with both gate pins high, D from an inverter of sg13g2_inv_1's size whose input is an ideal
    ramp."""
    ports = checked_ports(netlist, CELL, write_bench.PORTS)
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines = [*deck_head(f"{CELL} D to Q", header_path, netlist, vdd, write_bench.RELTOL),
             f"vdata d_bar 0 pwl({write_bench.ramps([(D_RISE_PS, False), (D_FALL_PS, True)], vdd)})",
             *kit_inverter("drive", "d0", "d_bar"), *instance(0, ports, "vdd")]
    lines += ending(DELAY_STOP_PS, [
        f"meas tran d_to_q_rise trig v(d0) val={half:g} rise=1 targ v(q0) val={half:g} rise=1",
        f"meas tran d_to_q_fall trig v(d0) val={half:g} fall=1 targ v(q0) val={half:g} fall=1",
        f"meas tran d_slew_rise trig v(d0) val={low:g} rise=1 targ v(d0) val={high:g} rise=1",
        f"meas tran d_slew_fall trig v(d0) val={high:g} fall=1 targ v(d0) val={low:g} fall=1"])
    return "\n".join(lines) + "\n"


def capacitance_deck(header_path, netlist, vdd):
    """Two latches, the gate pins of one low and of the other high, each with D on an ideal ramp from 0 to
    VDD."""
    ports = checked_ports(netlist, CELL, write_bench.PORTS)
    start, end = D_RISE_PS - EDGE_PS / 2, D_RISE_PS + EDGE_PS / 2
    lines = deck_head(f"{CELL} D capacitance", header_path, netlist, vdd, write_bench.RELTOL)
    for index, gates in ((1, "0"), (2, "vdd")):
        lines += [f"vd{index} d{index} 0 pwl(0 0 {start:g}p 0 {end:g}p {vdd:g})", *instance(index, ports, gates)]
    # the held latch starts at D's 0, where the operating point alone might settle it either way
    lines.append(".ic " + " ".join(f"v(xdut1.{node})={vdd * level:g}"
                                   for node, level in (("x0", 0), ("x1", 1), ("x2", 0), ("x3", 1))))
    lines += ending(end + CHARGE_WINDOW_PS, [
        f"meas tran d_charge_low integ i(vd1) from={start:g}p to={end + CHARGE_WINDOW_PS:g}p",
        f"meas tran d_charge_high integ i(vd2) from={start:g}p to={end + CHARGE_WINDOW_PS:g}p"])
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Delay:
    """D to Q in s, rising and falling, and D's 20 to 80 % slews in s at the inverter's output."""

    rise: float
    fall: float
    slew_rise: float
    slew_fall: float

    @property
    def greater(self):
        return max(self.rise, self.fall)


def measured(deck, folder, names, slots, executable):
    log = (slots or Slots(1)).run(run_deck, deck, folder, folder.name, executable)
    return read_measures(log, set(names))


def delay_run(header_path, netlist, vdd, folder, slots=None, executable="ngspice"):
    names = ("d_to_q_rise", "d_to_q_fall", "d_slew_rise", "d_slew_fall")
    found = measured(delay_deck(Path(header_path).resolve(), Path(netlist).resolve(), vdd), Path(folder), names,
                     slots, executable)
    return Delay(*(found[name] for name in names))


def capacitance_run(header_path, netlist, vdd, folder, slots=None, executable="ngspice"):
    """D's capacitance in F, the greater of the two with the gate pins low and high."""
    found = measured(capacitance_deck(Path(header_path).resolve(), Path(netlist).resolve(), vdd), Path(folder),
                     ("d_charge_low", "d_charge_high"), slots, executable)
    # a source that delivers charge carries a negative current in ngspice
    return max(-found["d_charge_low"], -found["d_charge_high"]) / vdd


def strike_pairs(following):
    """{kind: pairs of storage nodes} of the same-value and the adjacent pairs."""
    return {"same": same_value_pairs(following), "adjacent": neighbour_pairs(following)}


def least_charges(outcomes, kinds):
    """{kind: least critical charge, or None where every item held}, where `kinds` gives each pair's kind."""
    found = {kind: None for kind in set(kinds.values())}
    for outcome in outcomes:
        pair = tuple(sorted(target.net.upper() for target in outcome.item.targets))
        kind = kinds[pair]
        if outcome.charge is not None and (found[kind] is None or outcome.charge < found[kind]):
            found[kind] = outcome.charge
    return found


def strike_search(netlist, following, holdings, corner, temp, folder, slots):
    """{"same": least charge of the same-value pairs, "adjacent": that of the adjacent pairs} at one corner."""
    bench = SharedBench(header(folder, corner, temp), netlist, CELL, corner.vdd, folder, jobs=STRIKE_CHUNKS,
                        slots=slots)
    kinds = {pair: kind for kind, pairs in strike_pairs(following).items() for pair in pairs}
    items = pair_items(bench, holdings, sorted(kinds))
    return least_charges(bench.search(items), kinds)


@dataclass
class Row:
    sizing: Sizing
    netlist: Path
    sites: int
    estimated: bool
    following: dict
    merged: bool
    pulses: dict = None
    delay: Delay = None
    capacitance: float = None
    charges: dict = None


def prepare(netlist, sizing, folder):
    """The row's netlist file, written into `folder`, and its width in sites."""
    roles = classify(netlist.transistors)
    if sizing is None:
        drawn = parameters(CELL).PARAMETERS["sites"]
        return Row(Sizing(AS_DRAWN, "as drawn, extracted", 0, 0), netlist.path.resolve(), drawn, False,
                   roles.following, False)
    single = merged(netlist.transistors, roles)
    transistors = sized(single, roles, sizing)
    sites = estimated_sites(transistors)
    if sizing.input_stage:
        transistors = rewired(transistors, roles)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(netlist_text(netlist, transistors, 0 if netlist.extracted else STORAGE_LOAD_FF))
    return Row(sizing, path.resolve(), sites, True, roles.following, len(single) < len(netlist.transistors))


def picked(names, extracted):
    """The sizings that --rows names, in the table's order; None stands for the extracted row as drawn."""
    if extracted:
        if names and names != [AS_DRAWN]:
            raise SizingError(f"an extracted netlist runs only the row {AS_DRAWN}")
        return [None]
    known = {sizing.name: sizing for sizing in SIZINGS}
    if unknown := [name for name in names or [] if name not in known]:
        raise SizingError(f"no row {unknown[0]}; the rows are {', '.join(known)}")
    return [sizing for sizing in SIZINGS if not names or sizing.name in names]


def table(rows, run):
    """The generated reStructuredText of the sweep."""
    kind = "the extracted netlist" if run["extracted"] else "the schematic"
    lines = [".. generated by make sizing (python benches/dice_latch_sizing.py); edit the generator, not this file",
             "",
             f"The table below is from ``make sizing`` on commit {run['commit']}, {run['date']}, on {kind} "
             f"``{run['netlist']}``, in {run['runs']} ngspice runs in {run['minutes']:.0f} minutes on "
             f"{run['jobs']} cores.", ""]
    header_row = ["sizing", *(f"least write pulse, ss {temp} C, ps" for temp in PULSE_TEMPERATURES),
                  "D to Q, tt 27 C, ps", "capacitance of D, tt 27 C, fF",
                  *(f"least {name} pair charge, {corner} {temp} C, fC" for name in ("same-value", "adjacent")
                    for corner, temp in STRIKE_CORNERS),
                  "width, sites, estimated" if any(row.estimated for row in rows) else "width, sites"]
    body = []
    for row in rows:
        body.append([row.sizing.description, *(row.pulses[temp].text() for temp in PULSE_TEMPERATURES),
                     f"{row.delay.greater * 1e12:.0f}", f"{row.capacitance * 1e15:.1f}",
                     *(charge_text(row.charges[(corner, temp)][name]) for name in ("same", "adjacent")
                       for corner, temp in STRIKE_CORNERS),
                     f"{row.sites}" if row.estimated else f"{row.sites}, as drawn"])
    lines += list_table(f"{CELL}, sizings of the write drivers", header_row, body)
    storage = ("The storage nodes carry only the extracted netlist's own capacitance." if run["extracted"] else
               f"Each storage node of the schematic carries {STORAGE_LOAD_FF} fF to ground, as in the "
               f"architecture's trial.")
    lines += [
        f"The ss runs are at {corners()['ss'].vdd:g} V and the tt runs at {corners()['tt'].vdd:g} V. The least "
        f"write pulse is the least width of both gate pins, 50 % to 50 %, that writes both values with GATE_B "
        f"together with GATE_A and 50 ps early and late, judged as ``benches/dice_latch_write.py`` judges. It is "
        f"bisected in {PULSE_STEP_PS} ps steps between {PULSE_LOW_PS} and {PULSE_HIGH_PS} ps. A sizing that does "
        f"not write at the high bound is marked not written, and one that writes at the low bound is marked with "
        f"it and \"or less\". D to Q is the greater of the rising "
        f"and falling delay, 50 % to 50 %, with both gate pins high, D driven by an inverter of sg13g2_inv_1's size "
        f"from an ideal ramp and Q loaded with {Q_LOAD_FF:g} fF. The capacitance of D is the charge that an ideal "
        f"source on D delivers over a ramp from 0 to VDD and the {CHARGE_WINDOW_PS / 1000:g} ns after it, divided "
        f"by VDD, the greater of the two with both gate pins low and both high. The pair charges are the least "
        f"critical charge per struck net over the holding states of ``benches/dice_latch_strike.py``, for X0 with X2 "
        f"and X1 with X3 struck toward the other value, and for each pair of neighbouring storage nodes with the low "
        f"node struck up and the high node struck down. {storage}",
        ""]
    if any(row.estimated for row in rows):
        lines += [
            f"The width is an estimate, not a drawn layout. It is the drawn cell's {run['drawn_sites']} sites plus, "
            f"in the row of the cell that grows most, the gates that the sizing adds or removes times the "
            f"contacted gate pitch of "
            f"{rules().contacted:g} um, rounded up to the site of {slice_template().site_width:g} um.", ""]
    if any(row.merged for row in rows):
        lines += [
            "The netlist drives each storage node through parallel write stacks. The sweep keeps each node's "
            "stack of fewest devices of each kind, the first where several tie, leaves the others out and sets "
            "the fingers of the one it keeps, so that a row's fingers are the node's whole write strength.", ""]
    if any(row.sizing.input_stage for row in rows):
        lines += [
            "In the input stage, D drives one inverter, whose output and that of a second inverter after it take "
            "the places of D and the two data complements on the write stacks, so that D reaches the gates of one "
            "inverter only. The two nets of the stage would carry diffusion into every storage node's driving set, "
            "so the node spacing rule of 2.0 um would have to hold between them and every storage node. That is "
            "why the stage is weighed here and not drawn.", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def shown_path(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def sweep(rows, folder, jobs, log=print):
    """Every search of every row, their ngspice runs sharing `jobs` slots. Returns the count of runs."""
    found = corners()
    ss, slots = found["ss"], Slots(jobs)
    holdings = load_holdings(BENCHES / "dice_latch_strike.py")
    tasks = {}
    with ThreadPoolExecutor(max_workers=len(rows) * 7) as pool:
        # the strike searches first, since each runs longest
        for row in rows:
            place = folder / row.sizing.name
            for corner, temp in STRIKE_CORNERS:
                tasks[(row.sizing.name, "strike", corner, temp)] = pool.submit(
                    strike_search, row.netlist, row.following, holdings, found[corner], temp,
                    place / f"strike_{corner}_{temp}", slots)
            for temp in PULSE_TEMPERATURES:
                tasks[(row.sizing.name, "pulse", "ss", temp)] = pool.submit(
                    pulse_search, row.netlist, ss, temp, place / f"pulse_ss_{temp}", slots)
            tt = found["tt"]
            for kind, run in (("delay", delay_run), ("capacitance", capacitance_run)):
                tasks[(row.sizing.name, kind, "tt", INPUT_TEMP)] = pool.submit(
                    run, header(place / kind, tt, INPUT_TEMP), row.netlist, tt.vdd, place / kind, slots)
        for row in rows:
            row.pulses, row.charges = {}, {}
            for temp in PULSE_TEMPERATURES:
                row.pulses[temp] = tasks[(row.sizing.name, "pulse", "ss", temp)].result()
                log(f"sizing: {row.sizing.name}: least pulse at ss {temp} C {row.pulses[temp].text()} ps "
                    f"in {row.pulses[temp].runs} runs")
            row.delay = tasks[(row.sizing.name, "delay", "tt", INPUT_TEMP)].result()
            row.capacitance = tasks[(row.sizing.name, "capacitance", "tt", INPUT_TEMP)].result()
            log(f"sizing: {row.sizing.name}: D to Q {row.delay.greater * 1e12:.0f} ps, D "
                f"{row.capacitance * 1e15:.2f} fF")
            for corner, temp in STRIKE_CORNERS:
                row.charges[(corner, temp)] = tasks[(row.sizing.name, "strike", corner, temp)].result()
                log(f"sizing: {row.sizing.name}: {corner} {temp} C same-value "
                    f"{charge_text(row.charges[(corner, temp)]['same'])}, adjacent "
                    f"{charge_text(row.charges[(corner, temp)]['adjacent'])}")
    return slots.runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write pulse, D to Q, pair charges and width of sizings of "
                                                 f"{CELL}'s write drivers")
    parser.add_argument("--netlist", default=str(SCHEMATIC),
                        help="the schematic (default), or an extracted netlist, which runs only the row as drawn")
    parser.add_argument("--out", default=str(TABLE), help="the table to write")
    parser.add_argument("--run-dir", default=str(RUN_DIR))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--rows", help="comma-separated row names (default: every row)")
    options = parser.parse_args(argv)
    started = time.monotonic()
    folder = Path(options.run_dir).resolve()
    try:
        # the commit is read before the runs, since the tree may change while they go on
        made_on = commit()
        netlist = read_netlist(options.netlist)
        names = [name.strip() for name in options.rows.split(",")] if options.rows else None
        rows = [prepare(netlist, sizing, folder / (AS_DRAWN if sizing is None else sizing.name))
                for sizing in picked(names, netlist.extracted)]
        runs = sweep(rows, folder, options.jobs)
        run = {"commit": made_on, "date": time.strftime("%Y-%m-%d"), "extracted": netlist.extracted,
               "netlist": shown_path(options.netlist), "runs": runs, "jobs": options.jobs,
               "drawn_sites": parameters(CELL).PARAMETERS["sites"],
               "minutes": (time.monotonic() - started) / 60}
        text = table(rows, run)
    except ERRORS as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    print(f"sizing: {runs} ngspice runs, {(time.monotonic() - started) / 60:.1f} minutes; wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
