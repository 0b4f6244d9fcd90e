import sys

from ogslice.see.strikes import Holding, main

CELL = "ogslice_dice_latch_1"
STORAGE = ("X0", "X1", "X2", "X3")


def holdings():
    """Both stored values, each with D equal to it and opposite it, GATE low."""
    made = []
    for value in (True, False):
        for data in (value, not value):
            nodes = {"X0": value, "X1": not value, "X2": value, "X3": not value, "Q": value}
            made.append(Holding(f"q{int(value)}_d{int(data)}", {"GATE": False, "D": data}, nodes, "Q"))
    return made


if __name__ == "__main__":
    sys.exit(main("dice_latch_strike", CELL, STORAGE, holdings()))
