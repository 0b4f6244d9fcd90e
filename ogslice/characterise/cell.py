import re
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .decks import Deck, Point
from .tables import CONSTRAINT_SLEWS, LOADS, SLEWS, Table, least_passing, worst
from .waves import (MeasureError, crossing, delay_and_slew, excursion, integral, ramp_time, settled_level,
                    supply_energy)

NS = 1e-9
PF = 1e-12
# the fast edge of pins that only set up a state, and the time before the first edge
FAST = SLEWS[0] * NS
LEAD = 0.3 * NS
# a glitch on a node that holds is a swing past this share of VDD; for a hold, past the clock edge's own
GLITCH = 0.1
# a constraint passes while it pushes the output's delay out by less than this share
PUSH_OUT = 0.01
# trial values of each constraint before the bisection, in ns, and the bisection's steps
SETUP_SCAN = (-2.0, -1.0, -0.4, -0.2, 0.0, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2)
HOLD_SCAN = (-6.4, -3.2, -1.6, -0.8, -0.4, -0.2, -0.1, 0.0, 0.1, 0.2, 0.4, 0.8, 1.6)
PULSE_SCAN = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2)
BISECTIONS = 5
# Leakage is averaged over the last quarter of 20 us, because nodes that a state leaves floating settle by
# leakage alone; the steps may be long once the state is set.
LEAKAGE_STOP = 20e-6
LEAKAGE_STEP = 100e-9


def window(slew, load):
    """Time after an edge's 50 % crossing for the output to finish, with the slew in ns and the load in pF:
    3 ns, two ramps, and 60 ns per pF. At ss the DICE SR latch's clear against its set stacks takes 1.4 ns at
    the least load, and at 0.3 pF the latches' delay and slew are each near 4.5 ns."""
    return 3.0 * NS + 2 * ramp_time(slew * NS) + 60 * NS * load


@dataclass
class Description:
    name: str
    output: str
    rest: dict
    write: dict
    latch: dict
    arcs: list
    constraints: list = field(default_factory=list)
    pulses: list = field(default_factory=list)
    leakage: list = field(default_factory=list)

    @property
    def inputs(self):
        return list(self.rest)


def read_description(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no cell description")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        return Description(path.stem, data["output"], data["rest"], {int(key): value for key, value in
                                                                     data["write"].items()},
                           data["latch"], data["arc"], data.get("constraint", []), data.get("pulse", []),
                           [entry["state"] for entry in data.get("leakage", [])])
    except (tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None


def grid_tables(by_side):
    """Tables of each output edge from the points measured in each side state, the slowest state at each
    point."""
    tables = {}
    for output_rising in by_side[0]:
        chosen = {key: worst(side[output_rising][key] for side in by_side) for key in by_side[0][output_rising]}
        for position, kind in enumerate(("delay", "slew", "energy")):
            values = [[chosen[(slew, load)][position] for load in LOADS] for slew in SLEWS]
            tables[(output_rising, kind)] = Table(SLEWS, LOADS, values)
    return tables


class Budget:
    """Transients counted against a limit, shared by the threads of one corner."""

    def __init__(self, limit):
        self.limit = limit
        self.count = 0
        self.lock = threading.Lock()

    def take(self, count):
        with self.lock:
            if self.count + count > self.limit:
                raise MeasureError(f"{self.count + count} transients would pass the limit of {self.limit}")
            self.count += count


class Characteriser:
    """The runs of one cell at one corner; every transient it asks ngspice for is counted."""

    def __init__(self, description, netlist, corner, folder, budget):
        self.cell = description
        self.corner = corner
        self.vdd = corner.vdd
        self.netlist = netlist
        self.folder = Path(folder)
        inputs = Deck(description.name, netlist, corner, description.output, self.folder).inputs
        missing = set(description.inputs) ^ set(inputs)
        if missing:
            raise MeasureError(f"{description.name}: the description and the netlist differ in {sorted(missing)}")
        self.budget = budget
        self.leakage_mean = 0.0

    def run(self, points, table, step="run"):
        """One ngspice process in a folder of the table's own, after the budget has taken its transients."""
        self.budget.take(len(points))
        deck = Deck(self.cell.name, self.netlist, self.corner, self.cell.output, self.folder / table)
        return deck.run(points, step)

    def out(self):
        return f"v({self.cell.output.lower()})"

    @staticmethod
    def vin(pin):
        return f"v({pin.lower()})"

    # written states

    def levels(self, value, changes=None):
        levels = dict(self.cell.write[value])
        levels.update(changes or {})
        return levels

    def move(self, edges, start, levels, time, slew=FAST):
        """Edges that take each pin from `start` to `levels` at `time`."""
        for pin, level in levels.items():
            if start[pin] != level:
                edges.setdefault(pin, []).append((time, bool(level), slew))
                start[pin] = level

    # delay tables

    def arc_point(self, arc, side, slew, load):
        """One transient of an arc at one grid point, and its measured edges: (pin, rising, output rising,
        from, to). The related pins switch together at the table's slew."""
        edge = slew * NS
        span = window(slew, load)
        pins = arc["pins"]
        kind = arc["type"]
        edges, measured = {}, []
        if kind == "combinational":
            start = self.levels(0, side)
            first = LEAD + ramp_time(edge)
            second = first + span
            for pin in pins:
                edges[pin] = [(first, True, edge), (second, False, edge)]
            measured = [(pins[0], True, True, first, second - ramp_time(edge) / 2),
                        (pins[0], False, False, second, second + span)]
            stop = second + span
        elif kind == "rising_edge":
            start = self.levels(0, side)
            levels = dict(start)
            self.move(edges, levels, {pin: 0 for pin in pins}, LEAD)
            data = self.cell.latch["data_in"]
            self.move(edges, levels, {data: 1}, 2 * LEAD)
            first = 3 * LEAD + ramp_time(edge)
            self.move(edges, levels, {pin: 1 for pin in pins}, first, edge)
            close = first + span
            self.move(edges, levels, {pin: 0 for pin in pins}, close)
            self.move(edges, levels, {data: 0}, close + LEAD)
            second = close + 2 * LEAD + ramp_time(edge)
            self.move(edges, levels, {pin: 1 for pin in pins}, second, edge)
            measured = [(pins[0], True, True, first, close - ramp_time(FAST) / 2),
                        (pins[0], True, False, second, second + span)]
            stop = second + span
        elif kind in ("preset", "clear"):
            value = 0 if kind == "preset" else 1
            start = self.levels(value)
            levels = dict(start)
            self.move(edges, levels, side, LEAD)
            first = 2 * LEAD + ramp_time(edge)
            rising = kind == "preset"
            active = {pin: int(rising) for pin in pins}
            self.move(edges, levels, active, first, edge)
            measured = [(pins[0], rising, rising, first, first + span)]
            stop = first + span
        else:
            raise MeasureError(f"{self.cell.name}: no stimulus for arcs of type {kind}")
        return Point(start, load * PF, stop, edges), measured

    def measure_edge(self, wave, edge_slew, load, pin, input_rising, output_rising, start, stop):
        after = start - ramp_time(edge_slew * NS)
        delay, slew = delay_and_slew(wave, self.vin(pin), self.out(), input_rising, output_rising, self.vdd,
                                     after)
        energy = supply_energy(wave, self.vdd, after, stop) - self.leakage_mean * (stop - after)
        if output_rising:
            energy -= load * PF * self.vdd ** 2
        return delay / NS, slew / NS, energy / 1e-12

    def arc_tables(self, arc, label):
        """Delay, slew and internal energy tables of one arc for each output edge: a list of (side state or
        None, tables). A conditional arc has tables of its own for each side state, which Liberty tells apart
        by `when`. Otherwise the slowest side state is chosen at each point."""
        by_side = []
        for index, side in enumerate(arc["sides"]):
            points, plans = [], []
            for slew in SLEWS:
                for load in LOADS:
                    point, measured = self.arc_point(arc, side, slew, load)
                    points.append(point)
                    plans.append((slew, load, measured))
            waves = self.run(points, label, f"side{index}")
            results = {}
            for wave, (slew, load, measured) in zip(waves, plans):
                for pin, input_rising, output_rising, start, stop in measured:
                    results.setdefault(output_rising, {})[(slew, load)] = self.measure_edge(
                        wave, slew, load, pin, input_rising, output_rising, start, stop)
            by_side.append(results)
        if arc.get("conditional"):
            return [(side, grid_tables([results])) for side, results in zip(arc["sides"], by_side)]
        return [(None, grid_tables(by_side))]

    # constraints

    def closing_point(self, constraint, data_rising, clock_slew, data_slew, data_time, close, moves=True):
        """The cell written with the old value and its clock closing at `close`, with D moving to the new
        value at `data_time` unless `moves` is false; and the time the run stops."""
        data = constraint["pin"]
        new = int(data_rising)
        edges = {data: [(data_time, bool(new), data_slew * NS)]} if moves else {}
        for pin in constraint["clock"]:
            edges[pin] = [(close, False, clock_slew * NS)]
        stop = max(close, data_time) + window(max(clock_slew, data_slew), LOADS[0])
        return Point(self.levels(1 - new), LOADS[0] * PF, stop, edges), stop

    def setup_point(self, constraint, data_rising, clock_slew, data_slew, setup):
        """D moves to the new value `setup` before the clock's closing edge."""
        data_time = LEAD + ramp_time(data_slew * NS) + max(0.0, -setup) * NS + ramp_time(clock_slew * NS)
        point, stop = self.closing_point(constraint, data_rising, clock_slew, data_slew, data_time,
                                         data_time + setup * NS)
        return point, (constraint["pin"], data_time, int(data_rising), stop)

    def setup_passes(self, wave, plan, reference):
        data, data_time, new, stop = plan
        if settled_level(wave, self.out(), self.vdd, stop - 0.2 * NS, stop) != new:
            return False, None
        threshold = 0.5 * self.vdd
        moved = crossing(wave.time, wave[self.out()], threshold, bool(new), data_time - NS)
        delay = moved - crossing(wave.time, wave[self.vin(data)], threshold, bool(new), 0.0)
        if excursion(wave, self.out(), new, self.vdd, moved, stop) > 1 - threshold / self.vdd:
            return False, delay
        if reference is not None and delay > reference * (1 + PUSH_OUT):
            return False, delay
        return True, delay

    def hold_point(self, constraint, data_rising, clock_slew, data_slew, hold, moves=True):
        """The cell holds the old value; D moves to the new value `hold` after the clock's closing edge, or
        without `moves` stays, for the clock edge's own disturbance of the output."""
        close = LEAD + ramp_time(clock_slew * NS) + max(0.0, -hold) * NS + ramp_time(data_slew * NS)
        data_time = close + hold * NS
        point, stop = self.closing_point(constraint, data_rising, clock_slew, data_slew, data_time, close, moves)
        return point, (constraint["pin"], data_time, 1 - int(data_rising), stop)

    def hold_excursion(self, wave, plan):
        data, data_time, held, stop = plan
        return excursion(wave, self.out(), held, self.vdd, 0.5 * LEAD, stop)

    def constraint_tables(self, constraint, kind, label):
        """Setup or hold on the 3 x 3 grid for each data edge: a scan, then a bisection of each point."""
        scan = SETUP_SCAN if kind == "setup" else HOLD_SCAN
        keys = [(rising, clock, data) for rising in (True, False) for clock in CONSTRAINT_SLEWS
                for data in CONSTRAINT_SLEWS]
        trials = {key: [] for key in keys}
        references = {}

        make = self.setup_point if kind == "setup" else self.hold_point

        def judge(values, step):
            points, plans = [], []
            for key, value in values:
                rising, clock, data = key
                point, plan = make(constraint, rising, clock, data, value)
                points.append(point)
                plans.append(plan)
            waves = self.run(points, label, step)
            for (key, value), wave, plan in zip(values, waves, plans):
                if kind == "setup":
                    ok, delay = self.setup_passes(wave, plan, references.get(key))
                else:
                    ok = self.hold_excursion(wave, plan) < references[key] + GLITCH / 2
                trials[key].append((value, ok))

        if kind == "setup":
            # the delay with the most setup is the reference of the push-out
            points = [self.setup_point(constraint, *key, scan[-1]) for key in keys]
            waves = self.run([point for point, _ in points], label, "reference")
            for key, wave, (_, plan) in zip(keys, waves, points):
                ok, delay = self.setup_passes(wave, plan, None)
                if not ok:
                    raise MeasureError(f"{self.cell.name}: setup fails even at {scan[-1]} ns for {key}")
                references[key] = delay
                trials[key].append((scan[-1], True))
            judge([(key, value) for key in keys for value in scan[:-1]], "scan")
        else:
            # the closing clock edge alone may disturb the output, and a hold adds to that
            points = [self.hold_point(constraint, *key, scan[-1], moves=False) for key in keys]
            waves = self.run([point for point, _ in points], label, "reference")
            for key, wave, (_, plan) in zip(keys, waves, points):
                references[key] = self.hold_excursion(wave, plan)
            judge([(key, value) for key in keys for value in scan], "scan")
        for step in range(BISECTIONS):
            values = []
            for key in keys:
                passing, failing = least_passing(trials[key])
                values.append((key, round((passing + failing) / 2, 6)))
            judge(values, f"bisect{step}")
        tables = {}
        for rising in (True, False):
            values = [[least_passing(trials[(rising, clock, data)])[0] for data in CONSTRAINT_SLEWS]
                      for clock in CONSTRAINT_SLEWS]
            tables[rising] = Table(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, values)
        return tables

    # pulse widths

    def pulse_point(self, pulse, value, width, skew=0.0):
        """A pulse of the pins at their active level `width` long, 50 % to 50 %, that writes `value`; the
        pins after the first pulse `skew` ns later, or earlier where it is negative."""
        pins = pulse["pins"]
        level = pulse["level"]
        start = self.levels(1 - value)
        levels = dict(start)
        edges = {}
        idle = {pin: 1 - level for pin in pins}
        self.move(edges, levels, idle, LEAD)
        written = self.levels(value)
        self.move(edges, levels, {pin: written[pin] for pin in written if pin not in pins}, 2 * LEAD)
        begin = 3 * LEAD + abs(skew) * NS
        for index, pin in enumerate(pins):
            shift = skew * NS if index else 0.0
            self.move(edges, levels, {pin: level}, begin + shift)
            self.move(edges, levels, {pin: 1 - level}, begin + shift + width * NS)
        stop = begin + abs(skew) * NS + width * NS + window(SLEWS[0], LOADS[0])
        return Point(start, LOADS[0] * PF, stop, edges), (value, stop)

    def pulse_width(self, pulse, label):
        """The least pulse that writes each value it can write, with the pins together and, where the pulse
        states a skew, with the later pins that much late and early; the greatest of these."""
        values = [value for value in (0, 1) if all(self.cell.write[value].get(pin) == pulse["level"]
                                                   for pin in pulse["pins"])]
        if not values:
            raise MeasureError(f"{self.cell.name}: pins {pulse['pins']} write no value at level {pulse['level']}")
        skew = pulse.get("skew", 0.0)
        cases = [(value, offset) for value in values for offset in sorted({0.0, skew, -skew})]
        trials = {case: [] for case in cases}

        def judge(pairs, step):
            made = [self.pulse_point(pulse, value, width, offset) for (value, offset), width in pairs]
            waves = self.run([point for point, _ in made], label, step)
            for (case, width), wave, (_, (written, stop)) in zip(pairs, waves, made):
                ok = settled_level(wave, self.out(), self.vdd, stop - 0.2 * NS, stop) == written
                trials[case].append((width, ok))

        judge([(case, width) for case in cases for width in PULSE_SCAN], "scan")
        for step in range(BISECTIONS):
            judge([(case, round(sum(least_passing(trials[case])) / 2, 6)) for case in cases], f"bisect{step}")
        return max(least_passing(trials[case])[0] for case in cases)

    # capacitance and leakage

    def capacitance(self, pin, label):
        """Charge over swing of one pin alone, the others at rest: (rise, fall) in pF."""
        edge = SLEWS[1] * NS
        first = LEAD + ramp_time(edge)
        second = first + 2 * NS
        point = Point(dict(self.cell.rest), LOADS[0] * PF, second + 2 * NS,
                      {pin: [(first, not self.cell.rest[pin], edge), (second, bool(self.cell.rest[pin]), edge)]})
        wave = self.run([point], label)[0]
        current = f"i(v{pin.lower()})"
        half = ramp_time(edge)
        charges = [integral(wave, current, first - half, second - half),
                   integral(wave, current, second - half, second + 1.9 * NS)]
        # ngspice counts the source's current into its positive terminal: negative while it charges the pin
        rising = charges if not self.cell.rest[pin] else charges[::-1]
        return -rising[0] / self.vdd / PF, rising[1] / self.vdd / PF

    def leakages(self, label):
        """Leakage power in pW of each state, after the state is written and settled."""
        points = []
        enable = set(re.findall(r"\w+", self.cell.latch.get("enable", "")))
        for state in self.cell.leakage:
            value = state[self.cell.output]
            start = self.levels(value)
            levels = dict(start)
            edges = {}
            wanted = {pin: state[pin] for pin in self.cell.inputs}
            order = sorted(wanted, key=lambda pin: pin not in enable)
            for step, pin in enumerate(order):
                self.move(edges, levels, {pin: wanted[pin]}, LEAD * (step + 1))
            points.append(Point(start, LOADS[0] * PF, LEAKAGE_STOP, edges, LEAKAGE_STEP))
        waves = self.run(points, label)
        powers = []
        begin = 0.75 * LEAKAGE_STOP
        for state, wave in zip(self.cell.leakage, waves):
            if settled_level(wave, self.out(), self.vdd, begin, LEAKAGE_STOP) != state[self.cell.output]:
                raise MeasureError(f"{self.cell.name}: state {state} does not hold its output")
            # every source's power, the inputs' gate leakage with the supply's
            energy = supply_energy(wave, self.vdd, begin, LEAKAGE_STOP)
            for pin in self.cell.inputs:
                energy += supply_energy(wave, self.vdd * state[pin], begin, LEAKAGE_STOP, f"i(v{pin.lower()})")
            powers.append(energy / (LEAKAGE_STOP - begin) / 1e-12)
        self.leakage_mean = sum(powers) / len(powers) * 1e-12
        return powers
