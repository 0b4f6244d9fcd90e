import sys
from dataclasses import dataclass
from pathlib import Path

from ogslice import holds
from ogslice.spice import RAIL_FRACTION
from ogslice.writes import header_file, judge

CELL = "ogslice_dice_latch_1"
PORTS = ("D", "GATE_A", "GATE_B", "Q", "VDD", "VSS")
# the storage nodes whose write drivers each gate pin clocks
WRITTEN = {"GATE_A": ("X0", "X1"), "GATE_B": ("X2", "X3")}
# the nodes are judged again from 1 us after the pin falls
RECOVERY_US = 1


class Case(holds.Case):
    @property
    def data(self):
        """D, held opposite the stored value so that the open write half pulls against it."""
        return not self.value

    @property
    def opposed(self):
        """The storage node that D pulls towards the other rail through the pin's open nmos write half.

        Of the pin's two nodes it is the high one: the pmos write halves stay off while the other pin is low."""
        return next(node for node in WRITTEN[self.pin] if self.level(node))


@dataclass(frozen=True)
class Window:
    """One judging window of a case: `held`, the last microsecond with the pin high, or `released`, after it
    falls. Its name keeps the measurements of the two windows apart."""
    case: Case
    label: str

    @property
    def name(self):
        return f"{self.case.name}_{self.label}"

    @property
    def when(self):
        return f"with {self.case.pin} high" if self.label == "held" else f"after {self.case.pin} fell"

    def level(self, node):
        return self.case.level(node)


def cases():
    """Each gate pin high alone, with each stored value."""
    return [Case(pin, value) for pin in WRITTEN for value in (True, False)]


def windows(made):
    """Both judging windows of each case."""
    return [Window(case, label) for case in made for label in ("held", "released")]


def deck(header, netlist, vdd, hold_us=holds.HOLD_US):
    """One transient holding every case in its own instance of the cell, and the cases."""
    made = cases()
    hold_ns = hold_us * 1000
    judge_ns = holds.JUDGE_US * 1000
    recovered_ns = hold_ns + RECOVERY_US * 1000

    def inputs(index, case):
        # D drives only gates and never moves, so an ideal source stands for any driver
        lines, nets = [f"vd{index} d{index} 0 {vdd if case.data else 0}"], {"D": f"d{index}"}
        for pin in WRITTEN:
            net = f"{pin.lower()}{index}"
            nets[pin] = net
            if pin == case.pin:
                lines.append(f"v{net} {net} 0 {holds.held_pin(0, vdd, hold_ns)}")
            else:
                lines.append(f"v{net} {net} 0 0")
        return lines, nets

    def spans(case):
        return [(Window(case, "held"), hold_ns - judge_ns, hold_ns),
                (Window(case, "released"), recovered_ns, recovered_ns + judge_ns)]

    title = f"{CELL} holding with one gate pin high for {hold_us} us"
    text = holds.deck(title, header, netlist, vdd, CELL, PORTS, made, inputs, spans, recovered_ns + judge_ns)
    return text, made


def judge_held(window, measures, vdd):
    """The nodes off their rails with the pin high, where the case fails there: only the opposed node may stand
    off its rail, and only on its own side of VDD/2."""
    wrong = judge(window, measures, vdd)
    opposed = window.case.opposed
    if opposed in wrong:
        volts = wrong[opposed]
        on_its_side = volts > vdd / 2 if window.level(opposed) else volts < vdd / 2
        if on_its_side and len(wrong) == 1:
            return {}
    return wrong


def outcome(made, measures, vdd):
    """{case name: {window: {node: volts}}} of the windows in which each case failed, with the nodes that were
    more than 10 % of VDD from their rails."""
    results = {}
    for case in made:
        held, released = Window(case, "held"), Window(case, "released")
        failed = {held.when: judge_held(held, measures, vdd), released.when: judge(released, measures, vdd)}
        results[case.name] = {when: wrong for when, wrong in failed.items() if wrong}
    return results


def report(name, failed):
    """Report lines for a failed case, one for each window it failed in."""
    lines = []
    for when, wrong in failed.items():
        nodes = ", ".join(f"{node} at {volts:.3f} V" for node, volts in wrong.items())
        lines.append(f"{name} failed {when}, more than {RAIL_FRACTION:.0%} of VDD from the rail: {nodes}")
    return lines


def run(header, netlist, vdd, folder, hold_us=holds.HOLD_US, executable="ngspice"):
    text, made = deck(header_file(header), Path(netlist).resolve(), vdd, hold_us)
    return outcome(made, holds.measure(text, windows(made), folder, "dice_latch_hold", executable), vdd), 1


def main(argv=None):
    return holds.bench_main("dice_latch_hold", f"hold {CELL} with each gate pin high alone and D opposite", run,
                            report, argv)


if __name__ == "__main__":
    sys.exit(main())
