import argparse
import math
import os
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..checks.netlists import NetlistError, read_subckt
from ..spice import SimulationError, kit_inverter, required, run_ngspice, settled
from .injector import STANDARD

FIRST_STRIKE = 1e-9
STRIKE_SPACING = 8e-9
# the settled state is judged from 10 tau_f after the strike starts until shortly before the next one;
# a window from 2 ns, the first plan's read, is only for showing what an early read counts
JUDGE_FROM = 6e-9
JUDGE_TO = 7.5e-9
# the held state is checked before the first strike, once the operating point has let go of the .ic values
HOLD_CHECK_FROM = 0.5e-9
STEP = 10e-12
RELTOL = 1e-4
LOAD_FF = 5
HELD, FLIPPED, UNSETTLED = "held", "flipped", "unsettled"


class StrikeError(SimulationError):
    pass


@dataclass(frozen=True)
class Holding:
    """A state that a cell holds: the level of each input pin, and the level each judged node must keep."""

    name: str
    inputs: dict
    nodes: dict
    output: str

    def ic_nodes(self, ports):
        return {node: level for node, level in self.nodes.items() if node.upper() not in ports}


@dataclass(frozen=True)
class Target:
    net: str
    polarity: str


@dataclass
class Result:
    holding: str
    target: Target
    verdict: str
    wrong: dict = field(default_factory=dict)
    q_glitch: float = 0.0
    struck_glitch: float = 0.0

    def describe(self):
        nodes = ", ".join(f"{node} at {volts:.3f} V" for node, volts in sorted(self.wrong.items()))
        return (f"{self.target.net} struck ({self.target.polarity}) holding {self.holding}, past VDD/2 for "
                f"{self.struck_glitch * 1e12:.0f} ps: {self.verdict}, {nodes}")


def verdict(volts, level, vdd):
    """HELD when every voltage is within 10 % of VDD of the rail of `level`, FLIPPED when all are near the
    other rail, UNSETTLED otherwise."""
    if settled(volts, level, vdd):
        return HELD
    if settled(volts, not level, vdd):
        return FLIPPED
    return UNSETTLED


def worst(verdicts):
    """The worst of several node verdicts: UNSETTLED over FLIPPED over HELD."""
    verdicts = list(verdicts)
    if not verdicts:
        raise StrikeError("no node to judge")
    if unknown := set(verdicts) - {UNSETTLED, FLIPPED, HELD}:
        raise StrikeError(f"unknown verdict {sorted(unknown)[0]!r}")
    return next(kind for kind in (UNSETTLED, FLIPPED, HELD) if kind in verdicts)


def count_upsets(results):
    """Strikes after which the cell did not hold: flipped or unsettled."""
    return sum(1 for result in results if result.verdict != HELD)


def widest_glitch(results):
    """The widest excursion of the output after a strike that the cell held, or None when it held none.
    An upset leaves the output wrong for good, which is counted as an upset, not as a glitch."""
    held = [result.q_glitch for result in results if result.verdict == HELD]
    return max(held) if held else None


def widest_excursion(times, volts, level, vdd, start, stop):
    """The longest time in [start, stop] that a waveform spends past VDD/2 on the side away from `level`,
    with the crossings interpolated linearly."""
    half = vdd / 2

    def wrong(value):
        return value < half if level else value > half

    widest, since = 0.0, None
    points = [(t, v) for t, v in zip(times, volts) if start <= t <= stop]
    if len(points) < 2:
        raise StrikeError(f"fewer than two samples between {start:g} s and {stop:g} s")
    previous = None
    for t, v in points:
        if previous is not None and wrong(v) != wrong(previous[1]):
            (t0, v0) = previous
            crossing = t0 + (t - t0) * (half - v0) / (v - v0)
            if wrong(v):
                since = crossing
            else:
                widest = max(widest, crossing - since)
                since = None
        elif previous is None and wrong(v):
            since = t
        previous = (t, v)
    if since is not None:
        widest = max(widest, points[-1][0] - since)
    return widest


def read_waveforms(path, names):
    """{name: [values]} and the times from an ngspice wrdata file written with one scale and vector names."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise StrikeError(f"{path}: ngspice wrote no waveforms")
    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split()
    wanted = ["time", *names]
    if [word.lower() for word in header] != [word.lower() for word in wanted]:
        raise StrikeError(f"{path}: columns are {' '.join(header)}, expected {' '.join(wanted)}")
    columns = [[] for _ in wanted]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StrikeError(f"{path}:{number}: cannot read {line.strip()[:60]!r}") from None
        if len(values) != len(wanted) or not all(math.isfinite(value) for value in values):
            raise StrikeError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        for column, value in zip(columns, values):
            column.append(value)
    times = columns[0]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise StrikeError(f"{path}: the time column is short or runs backwards")
    return times, dict(zip(names, columns[1:]))


class Bench:
    """Strikes on one cell of an extracted netlist, one ngspice run per sequence of strikes on one instance."""

    def __init__(self, header, netlist, cell, vdd, folder, strike=STANDARD, judge_from=JUDGE_FROM,
                 executable="ngspice"):
        self.header = Path(header).resolve()
        if not self.header.is_file() or self.header.stat().st_size == 0:
            raise StrikeError(f"{header}: no header")
        self.netlist = Path(netlist).resolve()
        try:
            self.subckt = read_subckt(self.netlist, cell)
        except NetlistError as error:
            raise StrikeError(str(error)) from None
        self.ports = [port.upper() for port in self.subckt.ports]
        if not vdd > 0:
            raise StrikeError(f"VDD is {vdd}")
        self.vdd = vdd
        self.folder = Path(folder)
        self.strike = strike
        if not 0 < judge_from < JUDGE_TO:
            raise StrikeError(f"the judging window must start between 0 and {JUDGE_TO:g} s, not at {judge_from:g} s")
        self.judge_from = judge_from
        self.executable = executable
        self.runs = 0

    def probe(self, net):
        """The bench's name of a cell net: ports are nets of the bench, other nets lie inside xdut."""
        return net.lower() if net.upper() in self.ports else f"xdut.{net.lower()}"

    def preamble(self, title):
        """The deck's title, models, netlist, options and supply."""
        return [f"* {title}",
                f'.include "{self.header}"',
                f'.include "{self.netlist}"',
                f".options reltol={RELTOL}",
                f"vsupply vdd 0 {self.vdd}"]

    def drivers(self, holding, suffix=""):
        """A source and an inverter for each input pin, on nets named with `suffix`. Every port but the
        supplies and the output must be an input of the holding state."""
        lines = []
        for pin, level in holding.inputs.items():
            # each input comes from an inverter of sg13g2_inv_1's size, so a strike on it meets a real driver
            source = f"{pin.lower()}_in{suffix}"
            lines.append(f"v{source} {source} 0 {0 if level else self.vdd}")
            lines += kit_inverter(f"drive_{pin.lower()}{suffix}", f"{pin.lower()}{suffix}", source)
        missing = [port for port in self.ports if port not in ("VDD", "VSS") and port not in holding.inputs
                   and port != holding.output.upper()]
        if missing:
            raise StrikeError(f"{self.subckt.name}: the bench drives no {' '.join(missing)}")
        return lines

    def deck(self, holding, targets, stop, probes, data_file):
        lines = self.preamble(f"{self.subckt.name} holding {holding.name}, {len(targets)} strikes")
        lines += self.drivers(holding)
        nets = {"VDD": "vdd", "VSS": "0"}
        lines.append(f"xdut {' '.join(nets.get(port, port.lower()) for port in self.ports)} {self.subckt.name}")
        lines.append(f"cload {holding.output.lower()} 0 {LOAD_FF}f")
        # without uic these values hold only for the operating point
        ic = holding.ic_nodes(self.ports)
        if ic:
            lines.append(".ic " + " ".join(f"v({self.probe(node)})={self.vdd if level else 0}"
                                           for node, level in ic.items()))
        for index, target in enumerate(targets):
            strike = replace(self.strike, delay=FIRST_STRIKE + index * STRIKE_SPACING)
            lines.append(strike.source_line(f"istrike{index}", self.probe(target.net), target.polarity,
                                            supply="vdd", ground="0"))
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"tran {STEP:g} {stop:g} 0 {STEP:g}",
                  f"wrdata {data_file} " + " ".join(f"v({self.probe(net)})" for net in probes),
                  "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, holding, targets, stop, probes, label):
        folder = self.folder / label
        folder.mkdir(parents=True, exist_ok=True)
        deck_path = folder / "strike.sp"
        deck_path.write_text(self.deck(holding, targets, stop, probes, "waves.txt"))
        self.runs += 1
        run_ngspice(deck_path, self.executable)
        return read_waveforms(folder / "waves.txt", [f"v({self.probe(net)})" for net in probes])

    def levels(self, holding, nets):
        """The voltage of each net while the cell holds, from a run without strikes."""
        probes = list(dict.fromkeys([*holding.nodes, *nets]))
        times, waves = self.simulate(holding, [], FIRST_STRIKE, probes, f"{holding.name}_levels")
        self.check_held(holding, times, waves)
        return {net: waves[f"v({self.probe(net)})"][-1] for net in nets}

    def check_held(self, holding, times, waves):
        for node, level in holding.nodes.items():
            volts = [v for t, v in zip(times, waves[f"v({self.probe(node)})"]) if HOLD_CHECK_FROM <= t <= FIRST_STRIKE]
            if verdict(volts, level, self.vdd) != HELD:
                raise StrikeError(f"{self.subckt.name} does not hold {holding.name} before the first strike: "
                                  f"{node} reaches {min(volts) if level else max(volts):.3f} V")

    def targets(self, holding, nets):
        """Each net struck in the polarity that pulls it away from the level it holds."""
        found = self.levels(holding, nets)
        return [Target(net, "n" if volts > self.vdd / 2 else "p") for net, volts in found.items()]

    def judge(self, holding, target, index, times, waves):
        start = FIRST_STRIKE + index * STRIKE_SPACING
        wrong, verdicts = {}, []
        for node, level in holding.nodes.items():
            volts = [v for t, v in zip(times, waves[f"v({self.probe(node)})"])
                     if start + self.judge_from <= t <= start + JUDGE_TO]
            kind = verdict(volts, level, self.vdd)
            verdicts.append(kind)
            if kind != HELD:
                wrong[node] = min(volts) if level else max(volts)
        output = waves[f"v({self.probe(holding.output)})"]
        glitch = widest_excursion(times, output, holding.nodes[holding.output], self.vdd, start,
                                  start + JUDGE_TO)
        # an n strike lands on a net that was high
        struck = widest_excursion(times, waves[f"v({self.probe(target.net)})"], target.polarity == "n", self.vdd,
                                  start, start + JUDGE_TO)
        return Result(holding.name, target, worst(verdicts), wrong, glitch, struck)

    def run(self, holding, targets):
        """A result for each target. After a strike that the cell did not hold, the rest start again
        in a new run from the held state, so no strike lands on a disturbed cell."""
        results, left = [], list(targets)
        while left:
            probes = list(dict.fromkeys([*holding.nodes, *(target.net for target in left)]))
            stop = FIRST_STRIKE + len(left) * STRIKE_SPACING
            times, waves = self.simulate(holding, left, stop, probes, f"{holding.name}_{len(results)}")
            self.check_held(holding, times, waves)
            for index, target in enumerate(left):
                result = self.judge(holding, target, index, times, waves)
                results.append(result)
                if result.verdict != HELD:
                    left = left[index + 1:]
                    break
            else:
                left = []
        return results


def strike(bench, holdings, nets):
    """Results of a strike on each of `nets` in each holding; None strikes every net but the supplies."""
    results = []
    for holding in holdings:
        results += bench.run(holding, bench.targets(holding, bench.subckt.nets() if nets is None else list(nets)))
    return results


def main(label, cell, storage, holdings, argv=None):
    """A strike bench run by signoff: the storage nodes of `cell`, or with --every-net every net, struck in
    each holding. Prints upsets, the widest Q glitch of the strikes that the cell held, strikes and runs."""
    parser = argparse.ArgumentParser(description=f"standard strikes on {cell} while it holds")
    parser.add_argument("--every-net", action="store_true", help="strike every net but the supplies, "
                        "not only the storage nodes")
    options = parser.parse_args(argv)
    name = f"{label}_all" if options.every_net else label
    try:
        bench = Bench(required(os.environ, "SIGNOFF_HEADER"), required(os.environ, "SIGNOFF_NETLIST"), cell,
                      float(required(os.environ, "SIGNOFF_VDD")), required(os.environ, "SIGNOFF_DIR"))
        results = strike(bench, holdings, None if options.every_net else storage)
    except (StrikeError, SimulationError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for result in results:
        if result.verdict != HELD:
            print(f"{name}: {result.describe()}", file=sys.stderr)
    print(f"upsets = {count_upsets(results)}")
    glitch = widest_glitch(results)
    if glitch is None:
        print(f"{name}: no strike was held, so no Q glitch is measured", file=sys.stderr)
    else:
        if glitch > 0:
            widest = next(result for result in results if result.verdict == HELD and result.q_glitch == glitch)
            print(f"{name}: widest Q glitch after {widest.target.net} struck ({widest.target.polarity}) "
                  f"holding {widest.holding}", file=sys.stderr)
        print(f"q_glitch_ps = {glitch * 1e12:.1f}")
    print(f"strikes = {len(results)}")
    print(f"ngspice_runs = {bench.runs}")
    return 0
