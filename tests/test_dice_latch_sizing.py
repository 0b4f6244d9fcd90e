import re
from pathlib import Path

import pytest

from ogslice.cells import parameters
from ogslice.cells.columns import rules
from ogslice.see.qcrit import Item, Outcome
from ogslice.see.strikes import Holding, Target
from ogslice.slices import slice_width
from ogslice.spice import kit_header, run_ngspice
from ogslice.template import slice_template
from ogslice.writes import read_measures
from scripts import load, load_bench

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "sizing"
SCHEMATIC = ROOT / "cells" / "ogslice_dice_latch_1.spice"
EXTRACTED = ROOT / "build" / "extracted" / "ogslice_dice_latch_1.spice"
LIBERTY = ROOT / "lib" / "ogslice_tt_1p20V_27C.lib"
TWO_FINGER = CASES / "two_finger.spice"
PARALLEL = CASES / "parallel_stacks.spice"
GATED = CASES / "gated_stacks.spice"
bench = load_bench("dice_latch_sizing")
DRAWN = load(Path(__file__).parent / "cases" / "landed_latch" / "parameters.py").PARAMETERS
RING = {f"X{kind}S{node}" for kind in "NP" for node in range(4)}


def sizing(name):
    return next(sizing for sizing in bench.SIZINGS if sizing.name == name)


def read(path):
    netlist = bench.read_netlist(path)
    return netlist, bench.classify(netlist.transistors)


def lines_by_name(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in ("X", "M")}


@pytest.mark.parametrize("path", [SCHEMATIC, TWO_FINGER, PARALLEL, GATED],
                         ids=["schematic", "two_finger", "parallel", "gated"])
def test_classification_of_a_schematic(path):
    netlist, roles = read(path)
    names = {transistor.name for transistor in netlist.transistors}
    assert not netlist.extracted
    assert roles.following == {"X0": "X1", "X1": "X2", "X2": "X3", "X3": "X0"}
    assert roles.ring == RING
    assert roles.write == {name for name in names if name.startswith(("XNW", "XPW"))}
    assert roles.output == {"XNQ", "XPQ"}
    assert roles.complements == {"DB0", "DB2"}
    assert roles.data_inverters == {"XND0", "XPD0", "XND2", "XPD2"}
    assert roles.of("XNC2") == roles.of("XNGAB") == "other"


def test_classification_of_an_extracted_netlist():
    netlist, roles = read(CASES / "extracted.spice")
    assert netlist.extracted
    assert roles.following == {"X0": "X1", "X1": "X2", "X2": "X3", "X3": "X0"}
    assert roles.ring == {"X0", "X1", "X3", "X4", "X5", "X6", "X7", "X8"}
    assert roles.write == {"X2", *(f"X{number}" for number in range(9, 25))}
    assert roles.output == {"X33", "X34"}
    assert roles.stacks == {"NET_1_23_0_55", "W0P", "W1N", "W1P", "W2N", "W2P", "NET_8_4_0_55", "W3P"}
    assert roles.complements == {"DB0", "DB2"}
    assert roles.data_inverters == {"X25", "X26", "X27", "X28"}
    # the two fingers of X2's clock device share one stack, which is not a parallel stack
    assert bench.merged(netlist.transistors, roles) == netlist.transistors
    assert netlist.net("X2") == "x2"


def test_rewrite_sets_fingers_and_widths_and_leaves_unit_devices(tmp_path):
    netlist, roles = read(TWO_FINGER)
    original = lines_by_name(TWO_FINGER.read_text())
    cases = {"write_3_2": {"nmos": ("0.90u", 3), "pmos": ("0.88u", 2)},
             "write_1_1": {"nmos": ("0.30u", 1), "pmos": ("0.44u", 1)}}
    for name, targets in cases.items():
        text = bench.netlist_text(netlist, bench.sized(netlist.transistors, roles, sizing(name)), 3)
        for device, line in lines_by_name(text).items():
            if device in roles.write:
                width, fingers = targets["nmos" if "nmos" in line else "pmos"]
                assert f" w={width} " in line and f" ng={fingers} " in line
                assert line.split()[:6] == original[device].split()[:6]
            else:
                assert line == original[device]
        assert [line for line in text.splitlines() if line.startswith("cstorage")] == [
            f"cstorage_x{node} X{node} VSS 3f" for node in range(4)]
        # the rewritten netlist reads back with the widths and fingers it was given
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        for transistor in bench.read_netlist(path).transistors:
            if transistor.name in roles.write:
                width, fingers = targets[transistor.kind]
                assert (transistor.width_um, transistor.fingers) == (pytest.approx(float(width[:-1])), fingers)
    # the writes of this netlist are already 2 and 2, so that sizing leaves every line as it was
    unchanged = bench.netlist_text(netlist, bench.sized(netlist.transistors, roles, sizing("write_2_2")), 0)
    assert unchanged == TWO_FINGER.read_text()


def test_rewrite_of_the_ring_and_the_output():
    netlist, roles = read(TWO_FINGER)
    narrow = lines_by_name(bench.netlist_text(netlist, bench.sized(netlist.transistors, roles,
                                                                    sizing("ring_022_write_1_1")), 0))
    assert all(" w=0.22u " in narrow[f"XPS{node}"] and " ng=1 " in narrow[f"XPS{node}"] for node in range(4))
    assert all(" w=0.30u " in narrow[f"XNS{node}"] for node in range(4))
    output = lines_by_name(bench.netlist_text(netlist, bench.sized(netlist.transistors, roles,
                                                                    sizing("output_2_write_2_2")), 0))
    assert " w=0.88u " in output["XPQ"] and " ng=2 " in output["XPQ"]
    assert " w=0.60u " in output["XNQ"] and " ng=2 " in output["XNQ"]
    assert " w=0.44u " in output["XPC0"] and " ng=1 " in output["XPC0"]


@pytest.mark.parametrize("path, left_out", [(PARALLEL, 16), (GATED, 20)], ids=["parallel", "gated"])
def test_parallel_stacks_are_sized_as_one(path, left_out):
    netlist, roles = read(path)
    single = bench.merged(netlist.transistors, roles)
    assert len(netlist.transistors) - len(single) == left_out
    assert not {net for transistor in single for net in transistor.diffusion if re.fullmatch(r"W\d[NP][23]", net)}
    assert {len(stacks) for stacks in bench.write_stacks(single, roles).values()} == {1}
    merged = lines_by_name(bench.netlist_text(netlist, bench.sized(single, roles, sizing("write_1_1")), 0))
    two_finger, two_finger_roles = read(TWO_FINGER)
    one_stack = lines_by_name(bench.netlist_text(two_finger, bench.sized(two_finger.transistors, two_finger_roles,
                                                                         sizing("write_1_1")), 0))
    assert merged == one_stack


def test_stacks_of_the_gated_form():
    netlist, roles = read(GATED)
    stacks = bench.write_stacks(netlist.transistors, roles)
    assert stacks[("X0", "nmos")] == [{"XNW0B", "XNW0A"}, {"XNW0B2", "XNW0A2", "XNW0C2"}]
    assert stacks[("X0", "pmos")] == [{"XPW0B", "XPW0A"}, {"XPW0B2", "XPW0A2"}]
    assert {"W0N3", "W1N3", "W2N3", "W3N3"} <= roles.stacks


def test_input_stage_leaves_d_on_one_inverter():
    netlist, roles = read(TWO_FINGER)
    transistors = bench.rewired(bench.sized(netlist.transistors, roles, sizing("input_stage_write_2_2")), roles)
    gates = {transistor.name: transistor.gate for transistor in transistors}
    assert {name for name, gate in gates.items() if gate == "D"} == {"XND0", "XPD0"}
    assert gates["XND2"] == gates["XPD2"] == "DATA_B"
    assert {gates[name] for name in roles.write} == {"DATA", "DATA_B", "GATE_A", "GATE_B", "GATE_BA", "GATE_BB"}
    outputs = {transistor.name: transistor.drain for transistor in transistors}
    assert outputs["XND0"] == "DATA_B" and outputs["XND2"] == "DATA"
    text = bench.netlist_text(netlist, transistors, 0)
    assert " DB0 " not in text and " DB2 " not in text


@pytest.mark.parametrize("name, sites", [
    # the contacted gate pitch is 0.51 um and the site 0.48 um; row 0 holds the write columns W0A, W0B, W3A
    # and W3B, row 1 W1A, W1B, W2A, W2B and the output inverter
    ("write_1_1", 23),
    ("ring_022_write_1_1", 23),
    # 2 gates in each write column: 4 more in each row, 2.04 um, 4.25 sites, so 5
    ("write_2_1", 28),
    ("write_2_2", 28),
    # 3 gates in each write column: 8 more, 4.08 um, 8.5 sites, so 9
    ("write_3_2", 32),
    # row 1 also takes the output inverter's second gate: 5 more, 2.55 um, 5.31 sites, so 6
    ("output_2_write_2_2", 29),
])
def test_width_estimate_against_a_hand_count(name, sites):
    assert rules().contacted == pytest.approx(0.51)
    netlist, roles = read(TWO_FINGER)
    assert bench.estimated_sites(bench.sized(netlist.transistors, roles, sizing(name)), DRAWN) == sites


def test_width_estimate_from_a_two_finger_drawing():
    columns = {name: (*entry[:2], *(" ".join([*nets.split(), nets.split()[0]]) for nets in entry[2:4]), 2)
               if name[:1] == "W" else entry for name, entry in DRAWN["columns"].items()}
    drawn = dict(DRAWN, columns=columns)
    netlist, roles = read(TWO_FINGER)
    assert bench.estimated_sites(netlist.transistors, drawn) == 23
    # one gate fewer in each of four write columns of a row: -2.04 um, -4.25 sites, so 4 fewer
    assert bench.estimated_sites(bench.sized(netlist.transistors, roles, sizing("write_1_1")), drawn) == 19


def test_width_estimate_refuses_a_device_that_no_column_draws():
    netlist, roles = read(PARALLEL)
    with pytest.raises(bench.SizingError, match="XPW0A2 matches 0 columns"):
        bench.estimated_sites(netlist.transistors, DRAWN)
    assert bench.estimated_sites(bench.merged(netlist.transistors, roles), DRAWN) == 23


def threshold_judge(threshold, tried):
    def writes(width_ps):
        tried.append(width_ps)
        return width_ps >= threshold
    return writes


LOW, HIGH, STEP = bench.PULSE_LOW_PS, bench.PULSE_HIGH_PS, bench.PULSE_STEP_PS


@pytest.mark.parametrize("threshold, expected", [
    (455, "455"), (457, "460"),
    (HIGH - STEP, f"{HIGH - STEP}"), (HIGH, f"{HIGH}"), (HIGH + STEP, "not written"),
    (LOW + STEP, f"{LOW + STEP}"), (LOW, f"{LOW} or less"), (LOW - STEP, f"{LOW} or less"),
])
def test_pulse_bisection_near_its_bounds(threshold, expected):
    tried = []
    pulse = bench.least_pulse(threshold_judge(threshold, tried))
    assert pulse.text() == expected
    assert tried[0] == HIGH
    assert pulse.runs == len(tried) <= 2 + 8
    assert all(LOW <= width <= HIGH and (width - LOW) % STEP == 0 for width in tried)


def test_pulse_bisection_needs_a_whole_count_of_steps():
    with pytest.raises(bench.SizingError, match="whole count"):
        bench.least_pulse(lambda width: True, 100, 1002, 5)
    with pytest.raises(bench.SizingError, match="whole count"):
        bench.least_pulse(lambda width: True, 100, 100, 5)


def outcome(nets, charge, holding="q1_d1"):
    item = Item(Holding(holding, {}, {}, "Q"), tuple(Target(net, "n") for net in nets))
    return Outcome(item, charge, 1)


def test_least_charges_in_both_orders():
    kinds = {pair: kind for kind, pairs in bench.strike_pairs({"X0": "X1", "X1": "X2", "X2": "X3", "X3": "X0"})
             .items() for pair in pairs}
    assert kinds == {("X0", "X2"): "same", ("X1", "X3"): "same", ("X0", "X1"): "adjacent",
                     ("X1", "X2"): "adjacent", ("X2", "X3"): "adjacent", ("X0", "X3"): "adjacent"}
    outcomes = [outcome(("X0", "X2"), 50e-15), outcome(("X2", "X0"), 41e-15, "q0_d0"), outcome(("X1", "X3"), None),
                outcome(("X0", "X1"), 20e-15), outcome(("X1", "X2"), 19e-15), outcome(("X3", "X2"), None)]
    for order in (outcomes, outcomes[::-1]):
        assert bench.least_charges(order, kinds) == {"same": 41e-15, "adjacent": 19e-15}
    held = [outcome(("X0", "X2"), None), outcome(("X0", "X1"), 30e-15)]
    assert bench.least_charges(held, kinds) == {"same": None, "adjacent": 30e-15}


def broken_netlist(tmp_path, case):
    path = tmp_path / "cell.spice"
    text = TWO_FINGER.read_text()
    if case == "missing":
        return path
    path.write_text({
        "other cell": text.replace("ogslice_dice_latch_1", "ogslice_other"),
        "three nodes": text.replace("XNS0 X0 X1 VSS VSS", "XNS0 X0 X1 VSS"),
        "garbled": text.replace("XNS0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u", "XNS0 X0 X1 VSS VSS sg13_lv_nmos w 0.30u"),
        "no width": text.replace("XNS0 X0 X1 VSS VSS sg13_lv_nmos w=0.30u", "XNS0 X0 X1 VSS VSS sg13_lv_nmos"),
        "no ends": text.replace(".ends", "* .ends"),
    }[case])
    return path


@pytest.mark.parametrize("case, message", [
    ("missing", "cell.spice: no netlist"), ("other cell", "no .subckt ogslice_dice_latch_1"),
    ("three nodes", "cannot read XNS0"), ("garbled", "cannot read XNS0"), ("no width", "XNS0 has no width"),
    ("no ends", "has no .ends")])
def test_bad_netlist_fails_with_a_clear_error(tmp_path, capsys, case, message):
    path = broken_netlist(tmp_path, case)
    with pytest.raises(bench.ERRORS, match=message):
        bench.read_netlist(path)
    table = tmp_path / "table.rst"
    assert bench.main(["--netlist", str(path), "--run-dir", str(tmp_path / "run"), "--out", str(table)]) == 1
    out, err = capsys.readouterr()
    assert err.startswith("sizing: ") and message in err
    assert not table.exists()


def test_rows_that_do_not_exist_or_do_not_apply_fail(tmp_path, capsys):
    arguments = ["--run-dir", str(tmp_path / "run"), "--out", str(tmp_path / "table.rst")]
    assert bench.main(["--netlist", str(TWO_FINGER), "--rows", "write_2_2,write_9_9", *arguments]) == 1
    assert "no row write_9_9" in capsys.readouterr().err
    assert bench.main(["--netlist", str(CASES / "extracted.spice"), "--rows", "write_2_2", *arguments]) == 1
    assert "only the row as_drawn" in capsys.readouterr().err
    assert [sizing.name for sizing in bench.picked(["write_3_2", "write_1_1"], False)] == ["write_1_1", "write_3_2"]
    assert bench.picked(None, True) == [None]


def test_table_reads_as_generated():
    rows = []
    for sizing_row, pulse in ((sizing("write_1_1"), bench.Pulse(455, runs=9)), (sizing("write_3_2"), bench.Pulse())):
        row = bench.Row(sizing_row, Path("cell.spice"), 23, True, {}, False)
        row.pulses = {temp: pulse for temp in bench.PULSE_TEMPERATURES}
        row.delay = bench.Delay(480e-12, 470e-12, 30e-12, 20e-12)
        row.capacitance = 5.8e-15
        row.charges = {corner: {"same": 43e-15, "adjacent": None} for corner in bench.STRIKE_CORNERS}
        rows.append(row)
    run = {"commit": "abc1234", "date": "2026-12-21", "extracted": False, "netlist": "cells/cell.spice",
           "runs": 12, "minutes": 3.2, "jobs": 8, "drawn_sites": 23}
    text = bench.table(rows, run)
    lines = text.splitlines()
    assert lines[0] == (".. generated by make sizing (python benches/dice_latch_sizing.py); edit the generator, "
                        "not this file")
    assert lines[2].startswith("The table below is from ``make sizing`` on commit abc1234, 2026-12-21, on the "
                               "schematic")
    assert "in 12 ngspice runs in 3 minutes on 8 cores." in lines[2]
    assert "     - not written" in lines and "     - 455" in lines and "     - 480" in lines
    assert "     - no upset up to 1 pC" in lines and "     - 43.0" in lines
    assert "width, sites, estimated" in text and "is an estimate" in text and "drawn cell's 23 sites" in text
    assert "input stage" not in text


def extracted():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make extract writes it"
    return EXTRACTED


def ramp_delay(tmp_path, slews):
    """D to Q of the extracted latch with D on a straight ramp of each edge's 20 to 80 % slew, as the
    characteriser drives it, the gate pins high and Q on the bench's load: a second deck beside the bench's."""
    rise, fall = (slew / 0.6 * 1e12 for slew in slews)
    start, turn = bench.D_RISE_PS - rise / 2, bench.D_FALL_PS - fall / 2
    deck = "\n".join([
        ".include header.sp", f'.include "{extracted()}"', "vsupply vdd 0 1.2",
        f"vd d 0 pwl(0 0 {start:g}p 0 {start + rise:g}p 1.2 {turn:g}p 1.2 {turn + fall:g}p 0)",
        f"xdut d vdd vdd q vdd 0 {bench.CELL}", f"cload q 0 {bench.Q_LOAD_FF:g}f",
        ".control", "set num_threads=1", f"tran 5p {bench.DELAY_STOP_PS}p 0 5p",
        "meas tran rise trig v(d) val=0.6 rise=1 targ v(q) val=0.6 rise=1",
        "meas tran fall trig v(d) val=0.6 fall=1 targ v(q) val=0.6 fall=1", "quit", ".endc", ".end", ""])
    (tmp_path / "header.sp").write_text(kit_header("tt", 27, 1.2))
    (tmp_path / "ramp.sp").write_text(deck)
    return max(read_measures(run_ngspice(tmp_path / "ramp.sp"), {"rise", "fall"}).values())


@pytest.fixture(scope="module")
def extracted_delay(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delay")
    header = folder / "header.sp"
    header.write_text(kit_header("tt", 27, 1.2))
    return bench.delay_run(header, extracted(), 1.2, folder / "delay")


def test_d_to_q_agrees_with_a_straight_ramp(tmp_path, extracted_delay):
    delay = extracted_delay
    # The inverter's edge is curved where the ramp is straight; on the extracted latches of 34 and 35 sites
    # the two agreed within 3 %. A tolerance of 5 % keeps that difference and fails a delay that is half or
    # twice the ramp's.
    assert delay.greater == pytest.approx(ramp_delay(tmp_path, (delay.slew_rise, delay.slew_fall)), rel=0.05)


def test_d_to_q_agrees_with_the_liberty(extracted_delay):
    delay = extracted_delay
    kit_compare = load_bench("kit_compare")
    library = kit_compare.read_library(LIBERTY)
    cell = kit_compare.find_cell(library, bench.CELL)
    area = kit_compare.number(cell, "area")
    drawn = slice_width(parameters(bench.CELL).PARAMETERS["sites"]) * slice_template().slice_height
    # a Liberty of another layout is stale, and its D to Q is not that of the extracted netlist
    assert area == pytest.approx(drawn, abs=1e-3)
    arcs = [group for group in kit_compare.find_pin(cell, "Q").get_groups("timing")
            if kit_compare.name(group.get_attribute("related_pin")) == "D"]
    figures = []
    for edge, slew in (("rise", delay.slew_rise), ("fall", delay.slew_fall)):
        point = {"input_net_transition": slew * 1e9, "total_output_net_capacitance": bench.Q_LOAD_FF * 1e-3}
        figures += kit_compare.tables(library, arcs, "D to Q", f"cell_{edge}", point)
    # The characteriser drives D with a straight ramp of the table's slew and the bench with an inverter,
    # whose edge is curved; on the latches of 23 and 35 sites the two agreed within 3 %. A tolerance of 5 %
    # keeps that difference and fails a delay that is half or twice the Liberty's.
    assert delay.greater == pytest.approx(max(figures) * 1e-9, rel=0.05)
