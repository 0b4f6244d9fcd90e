import argparse
import os
import sys
from dataclasses import dataclass

from .spice import RAIL_FRACTION, required
from .writes import (EDGE_PS, FOLLOWS, PROBES, BenchError, checked_ports, count_failures, deck_head, judge,
                     measure_name, measure_names, read_measures, run_deck)

HOLD_US = 100
# each held pin turns at 1 ns, once the operating point has let go of the .ic values
ASSERT_NS = 1
JUDGE_US = 1
# the largest time step; a stored node that leakage moves takes microseconds to drift
MAX_STEP_NS = 20
LOAD_FF = 5
RELTOL = 1e-4


@dataclass(frozen=True)
class Case:
    """One control pin held at its active level alone while the cell stores `value`."""
    pin: str
    value: bool

    @property
    def name(self):
        return f"{self.pin.lower()}_q{int(self.value)}"

    def level(self, node):
        """The level that `node` keeps while the cell holds `value`."""
        return FOLLOWS[node] == self.value


def held_pin(rest, active, release_ns=None):
    """A PWL source that turns a pin from `rest` to `active` at 1 ns and, given release_ns, back at that time."""
    points = f"0 {rest} {ASSERT_NS}n {rest} {ASSERT_NS * 1000 + EDGE_PS}p {active}"
    if release_ns is not None:
        points += f" {release_ns}n {active} {release_ns * 1000 + EDGE_PS}p {rest}"
    return f"pwl({points})"


def probe(index, node):
    return f"v(q{index})" if node == "Q" else f"v(x{index}.{node.lower()})"


def deck(title, header, netlist, vdd, cell, ports, made, inputs, windows, stop_ns):
    """One transient holding every case in its own instance of `cell`.

    `inputs(index, case)` gives the source lines of an instance's input pins and {pin: net}, and
    `windows(case)` the (judged, start_ns, stop_ns) in which its nodes are measured under the name of
    `judged`, the case or one of its windows."""
    ports = checked_ports(netlist, cell, ports)
    lines = deck_head(title, header, netlist, vdd, RELTOL)
    ic = []
    for index, case in enumerate(made):
        sources, nets = inputs(index, case)
        nets = {"VDD": "vdd", "VSS": "0", "Q": f"q{index}", **nets}
        lines += sources
        lines.append(f"x{index} {' '.join(nets[port.upper()] for port in ports)} {cell}")
        lines.append(f"cload{index} q{index} 0 {LOAD_FF}f")
        ic += [f"v(x{index}.{node.lower()})={vdd if case.level(node) else 0}" for node in PROBES if node != "Q"]
    # without uic these values hold only for the operating point
    lines.append(".ic " + " ".join(ic))
    lines += [".control", "set num_threads=1", f"tran 1n {stop_ns}n 0 {MAX_STEP_NS}n"]
    for index, case in enumerate(made):
        for judged, start_ns, window_stop_ns in windows(case):
            for node in PROBES:
                for kind in ("min", "max"):
                    lines.append(f"meas tran {measure_name(judged, node, kind)} {kind} {probe(index, node)} "
                                 f"from={start_ns}n to={window_stop_ns}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(text, judged, folder, label, executable="ngspice"):
    """Run a hold deck in `folder` and return the measurements of every case or window in `judged`."""
    log = run_deck(text, folder, label, executable)
    return read_measures(log, measure_names(judged))


def outcome(made, measures, vdd):
    """{case name: {node: volts}} of the nodes more than 10 % of VDD from their rail at the end of each case."""
    return {case.name: judge(case, measures, vdd) for case in made}


def lost_state(name, wrong):
    """Report lines for a case judged in one window, given {node: volts}."""
    return [f"{name} lost its state, {node} at {volts:.3f} V, more than {RAIL_FRACTION:.0%} of VDD from its rail"
            for node, volts in wrong.items()]


def bench_main(label, description, run, report=lost_state, argv=None):
    """A hold bench run by signoff: `run(header, netlist, vdd, folder, hold_us)` gives (results, runs), and
    `report(case name, failure)` the lines that explain each failed case."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--hold-us", type=float, default=HOLD_US, help="time each pin stays asserted")
    options = parser.parse_args(argv)
    try:
        if not options.hold_us > JUDGE_US:
            raise BenchError(f"a hold of {options.hold_us} us is not longer than the {JUDGE_US} us judging window")
        vdd = float(required(os.environ, "SIGNOFF_VDD"))
        if not vdd > 0:
            raise BenchError(f"SIGNOFF_VDD is {vdd}")
        results, runs = run(required(os.environ, "SIGNOFF_HEADER"), required(os.environ, "SIGNOFF_NETLIST"), vdd,
                            required(os.environ, "SIGNOFF_DIR"), options.hold_us)
    except (BenchError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, failure in results.items():
        for line in report(name, failure):
            print(f"{label}: {line}", file=sys.stderr)
    print(f"hold_failures = {count_failures(results)}")
    print(f"ngspice_runs = {runs}")
    return 0
