import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ogslice.spice import RAIL_FRACTION, required
from ogslice.writes import (FOLLOWS, PROBES, BenchError, checked_ports, deck_head, header_file, judge, measure_name,
                            read_measures, run_deck)

CELL = "ogslice_dice_srlatch_1"
PORTS = ("SA", "SB", "RESET_BA", "RESET_BB", "Q", "VDD", "VSS")
IDLE = {"SA": False, "SB": False, "RESET_BA": True, "RESET_BB": True}
HOLD_US = 100
# each pin turns at 1 ns, once the operating point has let go of the .ic values; a 1 us window ends the run
ASSERT_NS = 1
EDGE_PS = 50
JUDGE_US = 1
# the largest time step; a stored node that leakage moves takes microseconds to drift
MAX_STEP_NS = 20
LOAD_FF = 5
RELTOL = 1e-4


@dataclass(frozen=True)
class Case:
    pin: str
    value: bool

    @property
    def name(self):
        return f"{self.pin.lower()}_q{int(self.value)}"

    def level(self, node):
        """The level that `node` keeps while the cell holds `value`."""
        return FOLLOWS[node] == self.value


def cases():
    """Each control pin asserted alone, with each stored value."""
    return [Case(pin, value) for pin in IDLE for value in (True, False)]


def deck(header, netlist, vdd, hold_us=HOLD_US):
    """One transient holding every case in its own instance of the cell, and the cases."""
    ports = checked_ports(netlist, CELL, PORTS)
    made = cases()
    stop_ns = hold_us * 1000
    lines = deck_head(f"{CELL} holding with one control pin asserted for {hold_us} us", header, netlist, vdd, RELTOL)
    ic = []
    for index, case in enumerate(made):
        nets = {"VDD": "vdd", "VSS": "0", "Q": f"q{index}"}
        for pin, idle in IDLE.items():
            net = f"{pin.lower()}{index}"
            nets[pin] = net
            rest = vdd if idle else 0
            if pin == case.pin:
                turned = 0 if idle else vdd
                lines.append(f"v{net} {net} 0 pwl(0 {rest} {ASSERT_NS}n {rest} "
                             f"{ASSERT_NS * 1000 + EDGE_PS}p {turned})")
            else:
                lines.append(f"v{net} {net} 0 {rest}")
        lines.append(f"x{index} {' '.join(nets[port.upper()] for port in ports)} {CELL}")
        lines.append(f"cload{index} q{index} 0 {LOAD_FF}f")
        ic += [f"v(x{index}.{node.lower()})={vdd if case.level(node) else 0}" for node in PROBES if node != "Q"]
    # without uic these values hold only for the operating point
    lines.append(".ic " + " ".join(ic))
    lines += [".control", "set num_threads=1", f"tran 1n {stop_ns}n 0 {MAX_STEP_NS}n"]
    start = stop_ns - JUDGE_US * 1000
    for index, case in enumerate(made):
        for node in PROBES:
            probe = f"v(q{index})" if node == "Q" else f"v(x{index}.{node.lower()})"
            for kind in ("min", "max"):
                lines.append(f"meas tran {measure_name(case, node, kind)} {kind} {probe} "
                             f"from={start}n to={stop_ns}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", made


def outcome(made, measures, vdd):
    """{case name: {node: volts}} of the nodes more than 10 % of VDD from their rail at the end of each case."""
    return {case.name: judge(case, measures, vdd) for case in made}


def run(header, netlist, vdd, folder, hold_us=HOLD_US, executable="ngspice"):
    text, made = deck(header_file(header), Path(netlist).resolve(), vdd, hold_us)
    log = run_deck(text, folder, "dice_srlatch_hold", executable)
    names = {measure_name(case, node, kind) for case in made for node in PROBES for kind in ("min", "max")}
    return outcome(made, read_measures(log, names), vdd), 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"hold {CELL} with each control pin asserted alone")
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
        print(f"dice_srlatch_hold: {error}", file=sys.stderr)
        return 1
    for name, wrong in results.items():
        for node, volts in wrong.items():
            print(f"dice_srlatch_hold: {name} lost its state, {node} at {volts:.3f} V, more than "
                  f"{RAIL_FRACTION:.0%} of VDD from its rail", file=sys.stderr)
    print(f"hold_failures = {sum(1 for wrong in results.values() if wrong)}")
    print(f"ngspice_runs = {runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
