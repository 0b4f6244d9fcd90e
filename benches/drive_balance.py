import argparse
import math
import os
import re
import sys
from pathlib import Path

from ogslice.spice import NUMBER, kit_file, run_ngspice
from ogslice.spice import SimulationError as BalanceError

PROCESS = "tt"
TEMP = 27
VDD = 1.2
NMOS_WIDTH_UM = 0.30
LENGTH_UM = 0.13
LATCH_RATIO = 0.44 / 0.30
PMOS_WIDTHS_UM = tuple(round(0.30 + 0.05 * step, 2) for step in range(19))
RELTOL = 1e-4





def deck(widths):
    """One DC point of two inverters for each PMOS width, their outputs held by voltage sources.

    In the first the input is high and the output is held at VDD, so the holding source carries
    the NMOS current (the PMOS has no drain to source voltage). In the second the input is low and
    the output is held at 0, so it carries the PMOS current."""
    lines = [
        "* inverter short-circuit currents over the PMOS width",
        f".lib {kit_file('models', 'cornerMOSlv.lib')} mos_{PROCESS}",
        f".temp {TEMP}",
        f".options reltol={RELTOL}",
        f"vsupply vdd 0 {VDD}",
        f"vhigh high 0 {VDD}",
        "vlow low 0 0",
    ]
    for index, width in enumerate(widths):
        lines += [
            f"vholdn{index} outn{index} 0 {VDD}",
            f"xpn{index} outn{index} high vdd vdd sg13_lv_pmos w={width}u l={LENGTH_UM}u ng=1 m=1",
            f"xnn{index} outn{index} high 0 0 sg13_lv_nmos w={NMOS_WIDTH_UM}u l={LENGTH_UM}u ng=1 m=1",
            f"vholdp{index} outp{index} 0 0",
            f"xpp{index} outp{index} low vdd vdd sg13_lv_pmos w={width}u l={LENGTH_UM}u ng=1 m=1",
            f"xnp{index} outp{index} low 0 0 sg13_lv_nmos w={NMOS_WIDTH_UM}u l={LENGTH_UM}u ng=1 m=1",
        ]
    lines += [".control", "set num_threads=1", f"dc vsupply {VDD} {VDD} 1"]
    lines += [f"print i(vholdn{index}) i(vholdp{index})" for index in range(len(widths))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(text, count):
    """The holding-source currents printed for `count` widths, as {name: amperes}."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*i\((vhold[np]\d+)\)\s*=\s*(\S+)", text):
        if name in found:
            raise BalanceError(f"current of {name} printed twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise BalanceError(f"current of {name} reads {value!r}, not a number")
        found[name] = float(value)
    wanted = [f"vhold{kind}{index}" for index in range(count) for kind in "np"]
    if missing := [name for name in wanted if name not in found]:
        raise BalanceError(f"ngspice printed no current of {', '.join(missing[:4])}")
    return found


def currents(folder, widths=PMOS_WIDTHS_UM, executable="ngspice"):
    """[(Wp in um, I_n, I_p)] in amperes from one ngspice run in `folder`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "drive_balance.sp"
    deck_path.write_text(deck(widths))
    found = read_currents(run_ngspice(deck_path, executable), len(widths))
    table = []
    for index, width in enumerate(widths):
        # a source's current flows into its positive node, so the NMOS current reads negative
        current_n, current_p = -found[f"vholdn{index}"], found[f"vholdp{index}"]
        if not (current_n > 0 and current_p > 0):
            raise BalanceError(f"at Wp = {width} um the currents {current_n:.4g} A and {current_p:.4g} A are not both positive")
        table.append((width, current_n, current_p))
    return table


def balance(table):
    """The PMOS width at which I_n equals I_p, interpolated linearly in a table of (Wp, I_n, I_p).

    The table may come in any order. It must cross exactly once."""
    rows = sorted(table)
    if len(rows) < 2:
        raise BalanceError("the table needs at least two widths")
    if len({width for width, _, _ in rows}) != len(rows):
        raise BalanceError("the table holds a width twice")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise BalanceError("the table holds a value that is not a finite number")
    crossings = []
    for (width_a, n_a, p_a), (width_b, n_b, p_b) in zip(rows, rows[1:]):
        excess_a, excess_b = n_a - p_a, n_b - p_b
        if excess_a == 0:
            crossings.append(width_a)
        elif excess_a * excess_b < 0:
            crossings.append(width_a + (width_b - width_a) * excess_a / (excess_a - excess_b))
    if rows[-1][1] == rows[-1][2]:
        crossings.append(rows[-1][0])
    if not crossings:
        raise BalanceError(f"I_n and I_p do not cross between Wp = {rows[0][0]} and {rows[-1][0]} um")
    if len(crossings) > 1:
        raise BalanceError(f"I_n and I_p cross {len(crossings)} times")
    return crossings[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the Wp/Wn at which an inverter's short-circuit currents are equal")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR") or "build/runs/drive_balance")
    options = parser.parse_args(argv)
    try:
        width = balance(currents(options.run_dir))
    except BalanceError as error:
        print(f"drive_balance: {error}", file=sys.stderr)
        return 1
    # Table 2 of the reference paper finds I_n and I_p nearly equal at beta = 2 in its 90 nm process,
    # which is context for this kit and not a target.
    print(f"balance_ratio = {width / NMOS_WIDTH_UM:.3f}")
    print(f"latch_ratio = {LATCH_RATIO:.3f}")
    print("ngspice_runs = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
