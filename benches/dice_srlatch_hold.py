import sys
from pathlib import Path

from ogslice import holds
from ogslice.holds import Case, outcome
from ogslice.writes import header_file

CELL = "ogslice_dice_srlatch_1"
PORTS = ("SA", "SB", "RESET_BA", "RESET_BB", "Q", "VDD", "VSS")
IDLE = {"SA": False, "SB": False, "RESET_BA": True, "RESET_BB": True}


def cases():
    """Each control pin asserted alone, with each stored value."""
    return [Case(pin, value) for pin in IDLE for value in (True, False)]


def deck(header, netlist, vdd, hold_us=holds.HOLD_US):
    """One transient holding every case in its own instance of the cell, and the cases."""
    made = cases()
    stop_ns = hold_us * 1000

    def inputs(index, case):
        lines, nets = [], {}
        for pin, idle in IDLE.items():
            net = f"{pin.lower()}{index}"
            nets[pin] = net
            rest = vdd if idle else 0
            if pin == case.pin:
                lines.append(f"v{net} {net} 0 {holds.held_pin(rest, 0 if idle else vdd)}")
            else:
                lines.append(f"v{net} {net} 0 {rest}")
        return lines, nets

    def windows(case):
        return [(case, stop_ns - holds.JUDGE_US * 1000, stop_ns)]

    title = f"{CELL} holding with one control pin asserted for {hold_us} us"
    return holds.deck(title, header, netlist, vdd, CELL, PORTS, made, inputs, windows, stop_ns), made


def run(header, netlist, vdd, folder, hold_us=holds.HOLD_US, executable="ngspice"):
    text, made = deck(header_file(header), Path(netlist).resolve(), vdd, hold_us)
    return outcome(made, holds.measure(text, made, folder, "dice_srlatch_hold", executable), vdd), 1


def main(argv=None):
    return holds.bench_main("dice_srlatch_hold", f"hold {CELL} with each control pin asserted alone", run, argv=argv)


if __name__ == "__main__":
    sys.exit(main())
