import argparse
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

from ogslice.cells import CELLS
from ogslice.checks.netlists import NetlistError, number, read_subckt
from ogslice.checks.node_spacing import NodeSpacingError, read_devices, storage_ring
from ogslice.see.injector import STANDARD
from ogslice.see.qcrit import Item, ParallelBench
from ogslice.see.strikes import Holding, Target
from ogslice.spice import KIT_INVERTER, NUMBER, kit_file, kit_header, kit_inverter, run_ngspice
from ogslice.spice import SimulationError as BalanceError

PROCESS = "tt"
TEMP = 27
VDD = 1.2
NMOS_WIDTH_UM = 0.30
LENGTH_UM = 0.13
PMOS_WIDTHS_UM = tuple(round(0.30 + 0.05 * step, 2) for step in range(19))
RELTOL = 1e-4
DICE_CELLS = ("ogslice_dice_latch_1", "ogslice_dice_srlatch_1")
RAILS = {"pmos": "VDD", "nmos": "VSS"}


def deck(sizes):
    """One DC point of two inverters for each (Wp, Wn), their outputs held by voltage sources.

    In the first the input is high and the output is held at VDD, so the holding source carries
    the NMOS current (the PMOS has no drain to source voltage). In the second the input is low and
    the output is held at 0, so it carries the PMOS current."""
    lines = [
        "* inverter short-circuit currents over the device widths",
        f".lib {kit_file('models', 'cornerMOSlv.lib')} mos_{PROCESS}",
        f".temp {TEMP}",
        f".options reltol={RELTOL}",
        f"vsupply vdd 0 {VDD}",
        f"vhigh high 0 {VDD}",
        "vlow low 0 0",
    ]
    for index, (pmos, nmos) in enumerate(sizes):
        lines += [
            f"vholdn{index} outn{index} 0 {VDD}",
            f"xpn{index} outn{index} high vdd vdd sg13_lv_pmos w={pmos}u l={LENGTH_UM}u ng=1 m=1",
            f"xnn{index} outn{index} high 0 0 sg13_lv_nmos w={nmos}u l={LENGTH_UM}u ng=1 m=1",
            f"vholdp{index} outp{index} 0 0",
            f"xpp{index} outp{index} low vdd vdd sg13_lv_pmos w={pmos}u l={LENGTH_UM}u ng=1 m=1",
            f"xnp{index} outp{index} low 0 0 sg13_lv_nmos w={nmos}u l={LENGTH_UM}u ng=1 m=1",
        ]
    lines += [".control", "set num_threads=1", f"dc vsupply {VDD} {VDD} 1"]
    lines += [f"print i(vholdn{index}) i(vholdp{index})" for index in range(len(sizes))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(text, count):
    """The holding-source currents printed for `count` sizes, as {name: amperes}."""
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


def currents(folder, sizes, executable="ngspice"):
    """[(I_n, I_p)] in amperes for each (Wp, Wn) in um, from one ngspice run in `folder`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "drive_balance.sp"
    deck_path.write_text(deck(sizes))
    found = read_currents(run_ngspice(deck_path, executable), len(sizes))
    table = []
    for index, (pmos, nmos) in enumerate(sizes):
        # a source's current flows into its positive node, so the NMOS current reads negative
        current_n, current_p = -found[f"vholdn{index}"], found[f"vholdp{index}"]
        if not (current_n > 0 and current_p > 0):
            raise BalanceError(f"at Wp = {pmos} um and Wn = {nmos} um the currents {current_n:.4g} A and "
                               f"{current_p:.4g} A are not both positive")
        table.append((current_n, current_p))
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


def ring_ratio(schematic, cell):
    """Wp/Wn of the storage ring of a DICE cell's schematic: the widths of the pmos and the nmos that pull each
    ring node to its supply, gated from the ring. Every node must have the same two widths."""
    try:
        devices = read_devices(schematic, cell)
        following = storage_ring(devices)
        elements = {element.name: element for element in read_subckt(schematic, cell).elements}
        widths = {}
        for device in devices:
            node = next((net for net in device.diffusion if net in following), None)
            if node is None or device.gate not in following or device.across(node) != RAILS[device.kind]:
                continue
            values, where = elements[device.name].values, f"{schematic} {device.name}"
            if "w" not in values:
                raise BalanceError(f"{where} has no width")
            width = number(values["w"], where) * number(values.get("m", "1"), where)
            widths[node, device.kind] = widths.get((node, device.kind), 0.0) + width
    except (NodeSpacingError, NetlistError) as error:
        raise BalanceError(str(error)) from None
    ratio = {}
    for kind in RAILS:
        found = {node: width for (node, each), width in widths.items() if each == kind}
        if not math.isclose(min(found.values()), max(found.values()), rel_tol=1e-9):
            raise BalanceError(f"{schematic}: the {kind} widths of the storage ring differ: "
                               + ", ".join(f"{node} {width * 1e6:.3f} um" for node, width in sorted(found.items())))
        ratio[kind] = max(found.values())
    return ratio["pmos"] / ratio["nmos"]


def pair_holdings():
    """The pair holding 1 and 0 on A, each with A struck in the polarity that pulls it away."""
    return [Item(Holding(f"stored_{int(value)}", {}, {"A": value, "B": not value}, "A"),
                 (Target("A", "n" if value else "p"),)) for value in (True, False)]


def pair_upsets(folder, executable="ngspice"):
    """{stored value: I0 in amperes of the least standard-shape strike that upsets the pair, or None when no
    strike up to the critical-charge limit does}, and the ngspice runs taken."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "pair.spice"
    header.write_text(kit_header(PROCESS, TEMP, VDD))
    netlist.write_text("\n".join([".subckt pair VDD VSS", *kit_inverter("a", "a", "b", "VDD", "VSS"),
                                  *kit_inverter("b", "b", "a", "VDD", "VSS"), ".ends pair"]) + "\n")
    # The bench loads A with the 5 fF that it puts on a cell's output. Without that load the pair upsets at 2 %
    # less charge, one bisection step.
    bench = ParallelBench(header, netlist, "pair", VDD, folder, executable=executable)
    found = {}
    for outcome in bench.search(pair_holdings()):
        value = outcome.item.holding.nodes["A"]
        found[value] = None if outcome.charge is None else outcome.charge / (STANDARD.tau_f - STANDARD.tau_r)
    return found, bench.runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="the Wp/Wn at which an inverter's short-circuit currents are "
                                     "equal, the ratio of each DICE cell, and the strike that upsets a pair of "
                                     "sg13g2_inv_1 inverters")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR") or "build/runs/drive_balance")
    options = parser.parse_args(argv)
    kit_sizes = (KIT_INVERTER["pmos"], KIT_INVERTER["nmos"])
    try:
        ratios = {cell: ring_ratio(CELLS / f"{cell}.spice", cell) for cell in DICE_CELLS}
        *swept, kit = currents(options.run_dir, [*((width, NMOS_WIDTH_UM) for width in PMOS_WIDTHS_UM), kit_sizes])
        width = balance([(pmos, *found) for pmos, found in zip(PMOS_WIDTHS_UM, swept)])
        upsets, runs = pair_upsets(Path(options.run_dir) / "pair")
    except BalanceError as error:
        print(f"drive_balance: {error}", file=sys.stderr)
        return 1
    # Table 2 of the reference paper finds I_n and I_p nearly equal at beta = 2 in its 90 nm process,
    # which is context for this kit and not a target.
    print(f"balance_ratio = {width / NMOS_WIDTH_UM:.3f}")
    for cell, ratio in ratios.items():
        print(f"ratio_{cell} = {ratio:.3f}")
    print(f"inverter_in_ua = {kit[0] * 1e6:.1f}")
    print(f"inverter_ip_ua = {kit[1] * 1e6:.1f}")
    for value in (True, False):
        if upsets[value] is None:
            print(f"drive_balance: the pair holding {int(value)} takes no upset up to 1 pC", file=sys.stderr)
            continue
        print(f"pair_upset_{int(value)}_i0_ua = {upsets[value] * 1e6:.1f}")
        print(f"pair_upset_{int(value)}_peak_ua = {replace(STANDARD, i0=upsets[value]).peak * 1e6:.1f}")
    print(f"ngspice_runs = {1 + runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
