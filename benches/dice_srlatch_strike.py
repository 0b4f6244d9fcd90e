import sys

from ogslice.see.strikes import Holding, main

CELL = "ogslice_dice_srlatch_1"
STORAGE = ("X0", "X1", "X2", "X3")
# every control pin at its idle level: SA and SB low, RESET_BA and RESET_BB high
IDLE = {"SA": False, "SB": False, "RESET_BA": True, "RESET_BB": True}


def holdings():
    """Both stored values with every control pin idle. The bench drives each pin through an inverter of
    sg13g2_inv_1's size, so that a strike on a pin meets a real driver."""
    made = []
    for value in (True, False):
        nodes = {"X0": value, "X1": not value, "X2": value, "X3": not value, "Q": value}
        made.append(Holding(f"q{int(value)}", dict(IDLE), nodes, "Q"))
    return made


if __name__ == "__main__":
    sys.exit(main("dice_srlatch_strike", CELL, STORAGE, holdings()))
