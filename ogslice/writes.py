import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .spice import NUMBER, required, run_ngspice, settled
from .spice import SimulationError as BenchError

EDGE_PS = 50
# a write is judged from 1 ns after its pulse ends until 1.5 ns after it
SETTLE_FROM_PS = 1000
SETTLE_TO_PS = 1500

# the DICE nodes and the output, each with whether it takes the written value or its complement
PROBES = {"X0": "v(xdut.x0)", "X1": "v(xdut.x1)", "X2": "v(xdut.x2)", "X3": "v(xdut.x3)", "Q": "v(q)"}
FOLLOWS = {"X0": True, "X1": False, "X2": True, "X3": False, "Q": True}


@dataclass(frozen=True)
class Write:
    """One write pulse from start_ps. A write with a skew drives a second pulse of the same width
    skew_ps after the first, or before it where the skew is negative; start_ps is the earlier rise."""
    name: str
    value: bool
    width_ps: float
    start_ps: float
    judged: bool
    skew_ps: float = 0.0

    @property
    def end_ps(self):
        return self.start_ps + abs(self.skew_ps) + self.width_ps

    @property
    def settle_from_ps(self):
        return self.end_ps + SETTLE_FROM_PS

    @property
    def settle_to_ps(self):
        return self.end_ps + SETTLE_TO_PS

    def edges(self, second=False):
        """The (ps, rising) edges of the first pulse, or with `second` of the skewed one."""
        late = self.skew_ps if second else -self.skew_ps
        rise = self.start_ps + max(late, 0.0)
        return [(rise, True), (rise + self.width_ps, False)]

    def level(self, node):
        """The logic level that `node` holds once this write has settled."""
        return FOLLOWS[node] == self.value


def ramps(edges, vdd):
    """PWL points of a signal that crosses 50 % at each edge (ps, rising), starting opposite its first edge."""
    points = [(0.0, 0.0 if edges[0][1] else vdd)]
    for time, rising in edges:
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(time - EDGE_PS / 2, low), (time + EDGE_PS / 2, high)]
    return " ".join(f"{time:g}p {volts:g}" for time, volts in points)


def subckt_ports(path, cell):
    """The ports of `cell` in a netlist file, in order."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BenchError(f"{path}: no netlist")
    text = re.sub(r"\n[ \t]*\+", " ", path.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"{path}: no .subckt {cell}")


def measure_name(write, node, kind):
    return f"{write.name}_{node.lower()}_{kind}"


def measure_lines(writes):
    """ngspice measurements of the lowest and highest voltage of each probe in each write's settling window."""
    return [f"meas tran {measure_name(write, node, kind)} {kind} {probe} "
            f"from={write.settle_from_ps:g}p to={write.settle_to_ps:g}p"
            for write in writes for node, probe in PROBES.items() for kind in ("min", "max")]


def measure_names(writes):
    return {measure_name(write, node, kind) for write in writes for node in PROBES for kind in ("min", "max")}


def read_measures(text, names):
    """The value of each named measurement in an ngspice log; each must appear once, as one finite number."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", text):
        name = name.lower()
        if name in names:
            if name in found:
                raise BenchError(f"measurement {name} printed twice")
            if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
                raise BenchError(f"measurement {name} reads {value!r}, not a number")
            found[name] = float(value)
    if missing := sorted(name for name in names if name not in found):
        raise BenchError(f"ngspice printed no {', '.join(missing[:4])}{' and more' * (len(missing) > 4)}")
    return found


def judge(write, measures, vdd):
    """The nodes that did not settle at their level after `write`, each with its worst voltage."""
    wrong = {}
    for node in PROBES:
        volts = [measures[measure_name(write, node, kind)] for kind in ("min", "max")]
        if not settled(volts, write.level(node), vdd):
            wrong[node] = min(volts) if write.level(node) else max(volts)
    return wrong


def outcome(writes, measures, vdd):
    """{write name: {node: volts}} of the nodes off their rail after each judged write.

    A judged write whose previous write left the cell off its rail did not start from the opposite
    value, so those nodes count against it too, under "NODE before"."""
    results, before = {}, {}
    for write in writes:
        wrong = judge(write, measures, vdd)
        if write.judged:
            results[write.name] = {**{f"{node} before": volts for node, volts in before.items()}, **wrong}
        before = wrong
    return results


def count_failures(results):
    """The number of writes with at least one node off its rail, given {write: {node: volts}}."""
    return sum(1 for wrong in results.values() if wrong)


def deck_head(title, header, netlist, vdd, reltol):
    """The first lines of a write deck: its title, the models and the cell, and the supply."""
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f".options reltol={reltol}",
            f"vsupply vdd 0 {vdd}"]


def checked_ports(netlist, cell, expected):
    """The ports of `cell` in the netlist, which must be those expected in any order."""
    ports = subckt_ports(netlist, cell)
    if sorted(port.upper() for port in ports) != sorted(expected):
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(ports)}, expected {' '.join(expected)}")
    return ports


def run_deck(text, folder, label, executable="ngspice"):
    """Write a deck into `folder` as LABEL.sp, run it and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{label}.sp"
    deck_path.write_text(text)
    return run_ngspice(deck_path, executable)


def simulate(text, writes, folder, label, vdd, executable="ngspice"):
    """Run one deck of writes in `folder` and return {write name: {node: volts}} of the failed nodes."""
    log = run_deck(text, folder, label, executable)
    return outcome(writes, read_measures(log, measure_names(writes)), vdd)


def crossing(times, volts, level, vdd, start, stop):
    """The first time in [start, stop] at which a waveform reaches VDD/2 from the side away from `level`,
    interpolated linearly, or None where it does not."""
    half = vdd / 2

    def reached(value):
        return value >= half if level else value <= half

    points = [(t, v) for t, v in zip(times, volts) if start <= t <= stop]
    if len(points) < 2:
        raise BenchError(f"fewer than two samples between {start:g} s and {stop:g} s")
    if reached(points[0][1]):
        return points[0][0]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if reached(v1):
            return t0 + (t1 - t0) * (half - v0) / (v1 - v0)
    return None


def header_file(header):
    header = Path(header)
    if not header.is_file() or header.stat().st_size == 0:
        raise BenchError(f"{header}: no header")
    return header.resolve()


def bench_main(label, description, width_ps, run, argv=None):
    """A write bench run by signoff: `run(header, netlist, vdd, folder, width_ps)` gives (results, runs)."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--width-ps", type=float, help="pulse width, 50 %% to 50 %% (default: $SIGNOFF_PULSE_PS, "
                        f"which signoff sets from --at pulse_ps=..., else {width_ps:g})")
    options = parser.parse_args(argv)
    try:
        if options.width_ps is None:
            options.width_ps = float(os.environ.get("SIGNOFF_PULSE_PS") or width_ps)
        vdd = float(required(os.environ, "SIGNOFF_VDD"))
        if not vdd > 0:
            raise BenchError(f"SIGNOFF_VDD is {vdd}")
        results, runs, figures = run(required(os.environ, "SIGNOFF_HEADER"), required(os.environ, "SIGNOFF_NETLIST"),
                                     vdd, required(os.environ, "SIGNOFF_DIR"), options.width_ps)
    except (BenchError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, wrong in results.items():
        for node, volts in wrong.items():
            print(f"{label}: {name} failed, {node} at {volts:.3f} V", file=sys.stderr)
    print(f"write_failures = {count_failures(results)}")
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    print(f"ngspice_runs = {runs}")
    return 0
