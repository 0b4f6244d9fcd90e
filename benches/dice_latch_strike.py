import sys

from ogslice.see.strikes import Holding, main

CELL = "ogslice_dice_latch_1"
STORAGE = ("X0", "X1", "X2", "X3")


def holdings():
    """Both stored values, each with D equal to it and opposite it, both gate pins low. The bench drives
    each pin through an inverter of sg13g2_inv_1's size, so that a strike on a pin meets a real driver."""
    made = []
    for value in (True, False):
        for data in (value, not value):
            nodes = {"X0": value, "X1": not value, "X2": value, "X3": not value, "Q": value}
            inputs = {"GATE_A": False, "GATE_B": False, "D": data}
            made.append(Holding(f"q{int(value)}_d{int(data)}", inputs, nodes, "Q"))
    return made


if __name__ == "__main__":
    sys.exit(main("dice_latch_strike", CELL, STORAGE, holdings()))
