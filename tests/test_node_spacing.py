import math
import subprocess
import sys

import klayout.db as db
import pytest

from ogslice.cells import ROOT, build_cell, column_cell
from ogslice.checks import node_spacing
from ogslice.checks.node_spacing import (CROSS_KIND, Measure, NodeSpacingError, Spacing, adjacent_pairs,
                                         distance, least, read_devices, sensitive_pairs, storage_ring, under_rule)
from ogslice.draw import new_layout
from ogslice.template import slice_template

LATCH = "ogslice_dice_latch_1"
SCHEMATIC = ROOT / "cells" / f"{LATCH}.spice"
CDL = ROOT / "cdl" / f"{LATCH}.cdl"
CASE = ROOT / "tests" / "cases" / "spacing_pair.cdl"
LANDED = ROOT / "tests" / "cases" / "landed_latch"
SR_LATCH = "ogslice_dice_srlatch_1"


def box_region(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def test_latch_driving_sets_and_pairs():
    devices = read_devices(SCHEMATIC, LATCH)
    following = storage_ring(devices)
    assert following == {"X0": "X1", "X1": "X2", "X2": "X3", "X3": "X0"}
    ring, diffused = set(following), node_spacing.diffusion_nets(devices)
    sets = {node: node_spacing.driving_set(node, devices, ring, diffused) for node in following}
    assert sets == {"X0": {"X0", "W0P", "W0N", "W0P2", "W0N2", "W0N3", "GATE_BA", "DB0"},
                    "X1": {"X1", "W1P", "W1N", "W1P2", "W1N2", "W1N3", "GATE_BA"},
                    "X2": {"X2", "W2P", "W2N", "W2P2", "W2N2", "W2N3", "GATE_BB", "DB2"},
                    "X3": {"X3", "W3P", "W3N", "W3P2", "W3N2", "W3N3", "GATE_BB"}}
    pairs = sensitive_pairs(devices)
    assert len(pairs) == 112
    # the pairs of the later review, which no hand list held, and the split clock phase of case R4
    for pair in (("W2P", "X0"), ("W0N", "W2N"), ("W1N", "W3N"), ("X0", "X2"), ("X1", "X3"), ("GATE_BA", "GATE_BB"),
                 ("W0N2", "W2N"), ("W1P2", "W3P2")):
        assert pair in pairs
    assert ("X0", "X1") not in pairs and ("D", "X1") not in pairs


def test_write_kinds_follow_the_direction_that_writes():
    devices = read_devices(SCHEMATIC, LATCH)
    ring, diffused = set(storage_ring(devices)), node_spacing.diffusion_nets(devices)
    kinds = node_spacing.write_kinds("X0", devices, ring, diffused)
    # the node by its level, series nodes by their stack, gate nets by the stacks they open
    assert kinds == {"X0": {True: {"n+"}, False: {"p+"}}, "W0N": {True: {"n+"}}, "W0N2": {True: {"n+"}},
                     "W0N3": {True: {"n+"}},
                     "W0P": {False: {"p+"}}, "W0P2": {False: {"p+"}}, "DB0": {True: {"p+"}, False: {"n+"}},
                     "GATE_BA": {False: {"n+"}}}


def test_probes_measure_the_clock_phase_by_its_n_plus():
    devices = read_devices(LANDED / f"{LATCH}.spice", LATCH)
    probes = node_spacing.adjacent_probes(devices)
    # pulling GATE_BB down opens X2's pmos write half while X3 is struck down: both n+
    assert ("GATE_BB", "X3", "n+", "n+") in probes and ("GATE_BA", "X1", "n+", "n+") in probes
    # pulling GATE_BB up closes the pmos it drives, so its p+ writes nothing
    assert ("GATE_BB", "X3", "p+", "n+") not in probes
    assert len(probes) == 68 and len(node_spacing.sensitive_probes(devices)) == 37
    same = node_spacing.sensitive_probes(devices)
    assert ("X0", "X2", "n+", "n+") in same and ("X0", "X2", "p+", "p+") in same
    assert ("X0", "X2", "n+", "p+") not in same and ("X0", "X2", "p+", "n+") not in same


def test_test_structure_pairs():
    assert sensitive_pairs(read_devices(CASE, "spacing_pair")) == [("X0", "X2"), ("X1", "X3")]
    assert adjacent_pairs(read_devices(CASE, "spacing_pair")) == [("X0", "X1"), ("X0", "X3"), ("X1", "X0"),
                                                                  ("X1", "X2"), ("X2", "X1"), ("X2", "X3"),
                                                                  ("X3", "X0"), ("X3", "X2")]


def test_latch_adjacent_pairs():
    devices = read_devices(SCHEMATIC, LATCH)
    pairs = adjacent_pairs(devices)
    for node, following in storage_ring(devices).items():
        assert (node, following) in pairs and (following, node) in pairs
    # X1 is high against its neighbours X0 and X2, so the low side is every net of their driving sets
    assert {low for low, high in pairs if high == "X1"} == {"X0", "W0P", "W0N", "W0P2", "W0N2", "W0N3", "GATE_BA",
                                                            "DB0", "X2", "W2P", "W2N", "W2P2", "W2N2", "W2N3",
                                                            "GATE_BB", "DB2"}
    assert ("W0P", "X1") in pairs and ("GATE_BA", "GATE_BB") in pairs and ("GATE_BB", "GATE_BA") in pairs
    assert ("X0", "X2") not in pairs and ("X1", "X3") not in pairs and ("GATE_BA", "GATE_BA") not in pairs
    assert len(pairs) == 442


@pytest.mark.parametrize("change, message", [
    (("MNS3 X3 X0 VSS", "MNS3 X3 X0 X9"), "no DICE ring"),
    (("MPS0 X0 X3 VDD VDD sg13_lv_pmos", "RPS0 X0 X3 1k"), "not a MOS device"),
    (("MNS0 X0 X1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1",
      "MNS0 X0 X1 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1\nMNS9 X0 X3 VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u"),
     "1 pull-up and 2 pull-down gates"),
])
def test_schematic_without_a_clean_ring_fails(tmp_path, change, message):
    path = tmp_path / "case.cdl"
    text = CASE.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(NodeSpacingError, match=message):
        sensitive_pairs(read_devices(path, "spacing_pair"))


@pytest.mark.parametrize("gap, under", [(1.99, True), (2.01, False)])
def test_rule_just_either_side(gap, under):
    first, second = box_region(0, 0, 0.34, 0.44), box_region(0.34 + gap, 0, 0.68 + gap, 0.44)
    measured = Measure("X0", "X2", "p+", distance(first, second) * 0.001)
    assert measured.distance == pytest.approx(gap, abs=1e-9)
    assert under_rule(measured) is under


@pytest.mark.parametrize("gap, under", [(1.99, True), (2.01, False)])
def test_cross_kind_rule_just_either_side(gap, under):
    diffusion = {"X0": {"p+": box_region(0, 0, 0.34, 0.44), "n+": db.Region()},
                 "W1N": {"p+": db.Region(), "n+": box_region(0.34 + gap, 0, 0.68 + gap, 0.30)}}
    measures = node_spacing.measure([("X0", "W1N"), ("W1N", "X0")], diffusion, 0.001, CROSS_KIND)
    assert len(measures) == 1
    assert measures[0].distance == pytest.approx(gap, abs=1e-9)
    assert under_rule(measures[0]) is under
    assert measures[0].describe() == f"X0 (p+) W1N (n+) at {gap:.3f} um, no guard bar between"


def test_diagonal_distance_is_corner_to_corner():
    first, second = box_region(0, 0, 0.34, 0.44), box_region(1.0, 1.74, 1.34, 2.18)
    assert distance(first, second) * 0.001 == pytest.approx(math.hypot(0.66, 1.30))
    assert distance(second, first) * 0.001 == pytest.approx(math.hypot(0.66, 1.30))
    assert distance(first, box_region(0.34, 0, 0.68, 0.44)) == 0
    assert distance(first, box_region(0.2, 0.2, 0.68, 0.64)) == 0
    with pytest.raises(NodeSpacingError):
        distance(first, db.Region())


def test_least_in_both_orders():
    near, far = Measure("X1", "X3", "p+", 1.30), Measure("X0", "X2", "p+", 1.47)
    assert least([near, far]) == near
    assert least([far, near]) == near
    assert least([Measure("X0", "X2", "n+", 5.7), far]) == far
    with pytest.raises(NodeSpacingError):
        least([])


def test_least_adjacent_in_both_orders():
    near = Measure("X0", "W1N", "p+", 1.812, "n+", ("inner_p_0", "inner_n_0"))
    far = Measure("X1", "X0", "p+", 3.258, "n+", ("inner_p_0", "inner_n_0"))
    assert least([near, far]) == near
    assert least([far, near]) == near
    assert least([far, Measure("X0", "X2", "p+", 2.36)]).distance == 2.36
    with pytest.raises(NodeSpacingError, match="no adjacent pair"):
        least([], "adjacent pair")


@pytest.mark.parametrize("pmos_row, nmos_row, bars", [
    (0, 0, ("inner_p_0", "inner_n_0")),
    (0, 1, ("vdd", "inner_n_1", "inner_p_1")),
    (1, 0, ("inner_p_0", "inner_n_0", "vdd")),
])
def test_guard_bars_between(pmos_row, nmos_row, bars):
    t = slice_template()
    pmos = t.pmos_band if pmos_row == 0 else t.row1(t.pmos_band)
    nmos = t.nmos_band if nmos_row == 0 else t.row1(t.nmos_band)
    diffusion = {"X0": {"p+": box_region(0, pmos.low, 0.34, pmos.high), "n+": db.Region()},
                 "X1": {"p+": db.Region(), "n+": box_region(1.0, nmos.low, 1.34, nmos.high)}}
    measured, = node_spacing.measure([("X0", "X1")], diffusion, 0.001, CROSS_KIND)
    assert measured.between == bars
    assert measured.describe().endswith(f"guard bars between: {', '.join(bars)}")


def test_missing_or_garbled_schematic_fails(tmp_path):
    with pytest.raises(NodeSpacingError, match="no netlist"):
        adjacent_pairs(read_devices(tmp_path / "none.spice", LATCH))
    line = "XNS1 X1 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1"
    text = SCHEMATIC.read_text()
    assert line in text
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace(line, line.replace("l=0.13u", "l 0.13u")))
    with pytest.raises(NodeSpacingError, match="cannot read"):
        adjacent_pairs(read_devices(garbled, LATCH))


def test_no_adjacent_measure_fails(monkeypatch, capsys):
    spacing = Spacing([("X0", "X2")], [Measure("X0", "X2", "p+", 2.36, "p+")], [("X0", "X1")], [],
                      {"X0": {"n+"}, "X1": {"p+"}, "X2": {"p+"}})
    monkeypatch.setattr(node_spacing, "run", lambda *arguments: spacing)
    arguments = ["--gds", "none.gds", "--cell", LATCH, "--schematic", str(SCHEMATIC), "--rule"]
    assert node_spacing.main(arguments) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "no adjacent pair has the diffusion that its measure needs" in err


def test_measure_skips_kinds_that_one_net_lacks():
    diffusion = {"W0N": {"n+": box_region(0, 0, 1, 1), "p+": db.Region()},
                 "W2P": {"n+": db.Region(), "p+": box_region(0, 3, 1, 4)},
                 "X2": {"n+": box_region(0, 5, 1, 6), "p+": box_region(3, 3, 4, 4)}}
    measures = node_spacing.measure([("W0N", "W2P"), ("W0N", "X2"), ("W2P", "X2")], diffusion, 0.001)
    assert [(item.first, item.second, item.kind) for item in measures] == [("W0N", "X2", "n+"), ("W2P", "X2", "p+")]
    assert [round(item.distance, 6) for item in measures] == [4.0, 2.0]


@pytest.fixture(scope="module")
def spacing_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spacing_pair")
    gds = folder / "spacing_pair.gds"
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "spacing_pair.py"), str(gds)], check=True)
    report, log, _ = node_spacing.run_kit_lvs(gds, "spacing_pair", CASE, folder / "lvs")
    return gds, report, log


def built_report(folder, cell):
    """The cell's GDS as the generator draws it, and the kit's LVS report on it against its CDL view."""
    layout = new_layout()
    build_cell(layout, cell)
    gds = folder / f"{cell}.gds"
    layout.write(str(gds))
    report, _, _ = node_spacing.run_kit_lvs(gds, cell, ROOT / "cdl" / f"{cell}.cdl", folder / "lvs")
    return gds, report


@pytest.fixture(scope="module")
def latch_report(tmp_path_factory):
    return built_report(tmp_path_factory.mktemp("latch"), LATCH)


def test_case_distance_against_the_generators_coordinates(spacing_case, case):
    _, report, _ = spacing_case
    diffusion, dbu = node_spacing.layout_diffusion(report, "spacing_pair", ["X0", "X2"])
    measured = distance(diffusion["X0"]["p+"], diffusion["X2"]["p+"]) * dbu
    # X0's drain is the right diffusion of S0, the first column of row 0, and X2's that of S2, the last of row 1.
    # X0's runs from its gate's edge to the end of its Activ, X2's starts at its gate's edge, and the two pmos
    # bands face each other across VDD.
    parameters = case("spacing_pair").PARAMETERS
    assert parameters["rows"][0][0] == "S0" and parameters["rows"][1][-1] == "S2"
    layout = column_cell.planned("spacing_pair", **parameters)
    t = slice_template()
    x0_right = layout.rows[0].islands["pmos"][0].right
    x2_left = layout.rows[1].positions[-1] + 0.13 / 2
    gap_y = 2 * t.row_height - 2 * t.pmos_band.high
    assert measured == pytest.approx(math.hypot(x2_left - x0_right, gap_y), abs=0.001)


def test_case_passes_the_rule(spacing_case, capsys):
    gds, _, _ = spacing_case
    arguments = ["--gds", str(gds), "--cell", "spacing_pair", "--schematic", str(CASE),
                 "--run-dir", str(gds.parent / "main"), "--rule"]
    assert node_spacing.main(arguments) == 0
    out, err = capsys.readouterr()
    assert out == "spacing_pair = 2.019\nspacing_pair_adjacent = 2.327\n"
    assert "2 sensitive pairs, least X0 X2 (p+) at 2.019 um" in err
    assert "8 adjacent pairs, least X0 (n+) X1 (p+) at 2.327 um, guard bars between: inner_p_0, inner_n_0" in err
    assert "X0 (p+) X1 (n+) at 2.327 um, guard bars between: inner_p_0, inner_n_0" in err
    assert "X0 (p+) X3 (n+) at 3.480 um, guard bars between: vdd, inner_n_1, inner_p_1" in err


def test_latch_figure_and_worst_pair(latch_report, capsys):
    gds, _ = latch_report
    arguments = ["--gds", str(gds), "--cell", LATCH, "--schematic", str(SCHEMATIC), "--netlist", str(CDL),
                 "--run-dir", str(gds.parent / "main")]
    assert node_spacing.main(arguments + ["--rule"]) == 0
    out, err = capsys.readouterr()
    assert out == f"{LATCH} = 2.019\n{LATCH}_adjacent = 2.073\n"
    assert "X1 X3 (n+) at 5.867 um" in err and "GATE_BA X2 (n+) at 8.470 um" in err
    assert "112 sensitive pairs, least X1 X3 (p+) at 2.019 um" in err
    assert "442 adjacent pairs, least DB2 W3P (p+) at 2.073 um" in err
    assert "GATE_BB X3 (n+) at 2.580 um" in err and "GATE_BA X1 (n+) at 3.090 um" in err


@pytest.fixture(scope="module")
def landed_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("landed_latch")
    gds = folder / f"{LATCH}.gds"
    subprocess.run([sys.executable, str(LANDED / "build.py"), str(gds)], check=True)
    return gds


def test_landed_latch_shows_the_clock_phase_pairs(landed_case, capsys):
    arguments = ["--gds", str(landed_case), "--cell", LATCH, "--schematic", str(LANDED / f"{LATCH}.spice"),
                 "--netlist", str(LANDED / f"{LATCH}.cdl"), "--run-dir", str(landed_case.parent / "main"), "--rule"]
    assert node_spacing.main(arguments) == 1
    out, err = capsys.readouterr()
    assert "GATE_BB X3 (n+) at 1.655 um" in err and "GATE_BA X1 (n+) at 1.960 um" in err
    assert out == f"{LATCH} = 2.449\n{LATCH}_adjacent = 1.341\n"
    assert "under the 2.0 um rule: DB2 X3 (p+) at 1.341 um" in err


def test_net_that_the_layout_lacks_fails(latch_report):
    _, report = latch_report
    with pytest.raises(NodeSpacingError, match="no layout net for X9"):
        node_spacing.layout_diffusion(report, LATCH, ["X0", "X9"])


def test_net_without_diffusion_fails(latch_report):
    _, report = latch_report
    with pytest.raises(NodeSpacingError, match="GATE_A has no source or drain diffusion"):
        node_spacing.layout_diffusion(report, LATCH, ["GATE_A"])


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(NodeSpacingError, match="no LVS report"):
        node_spacing.layout_diffusion(tmp_path / "none.lvsdb", LATCH, ["X0"])
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\x01\x02 garbled\n")
    with pytest.raises(NodeSpacingError, match="unreadable"):
        node_spacing.layout_diffusion(garbled, LATCH, ["X0"])


def test_report_without_cross_reference_fails(latch_report, tmp_path):
    _, report = latch_report
    text = report.read_text()
    assert "\nZ(" in text
    layout_only = tmp_path / "layout_only.lvsdb"
    layout_only.write_text(text[:text.index("\nZ(")] + "\n")
    with pytest.raises(NodeSpacingError, match="cross-reference"):
        node_spacing.layout_diffusion(layout_only, LATCH, ["X0"])


def test_mismatch_or_failed_kit_run_fails(spacing_case, tmp_path, monkeypatch, capsys):
    gds, _, _ = spacing_case
    wrong = tmp_path / "wrong.cdl"
    wrong.write_text(CASE.read_text().replace("MNS3 X3 X0 VSS VSS", "MNS3 X3 X1 VSS VSS"))
    arguments = ["--gds", str(gds), "--cell", "spacing_pair", "--schematic", str(CASE), "--netlist", str(wrong),
                 "--run-dir", str(tmp_path / "mismatch")]
    assert node_spacing.main(arguments) == 1
    assert "differ" in capsys.readouterr().err
    runner = tmp_path / "failing_python"
    runner.write_text("#!/bin/sh\nexit 4\n")
    runner.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(runner))
    arguments[arguments.index("--netlist") + 1] = str(CASE)
    assert node_spacing.main(arguments) == 1
    assert "exited with code 4" in capsys.readouterr().err


@pytest.fixture(scope="module")
def srlatch_report(tmp_path_factory):
    return built_report(tmp_path_factory.mktemp("srlatch"), SR_LATCH)


def test_sr_latch_pairs_span_both_stacks():
    pairs = sensitive_pairs(read_devices(ROOT / "cells" / f"{SR_LATCH}.spice", SR_LATCH))
    assert ("X0", "X2") in pairs and ("X1", "X3") in pairs
    assert ("X1_RA1", "X3_RB3") in pairs and ("X1_SB2", "X3_SA1") in pairs
    assert not any(net.startswith("X1") and other.startswith("X1") for net, other in pairs)


def test_parallel_stacks_matched_with_a_warning_are_measured(srlatch_report, capsys, monkeypatch):
    gds, report = srlatch_report
    database = db.LayoutVsSchematic()
    database.read(str(report))
    xref = database.xref()
    circuit = next(pair for pair in xref.each_circuit_pair() if pair.first() and pair.first().name == SR_LATCH)
    warned = {pair.second().name for pair in xref.each_net_pair(circuit)
              if pair.status() == db.NetlistCrossReference.MatchWithWarning}
    assert "X1_RA1" in warned
    arguments = ["--gds", str(gds), "--cell", SR_LATCH, "--schematic", str(ROOT / "cells" / f"{SR_LATCH}.spice"),
                 "--netlist", str(ROOT / "cdl" / f"{SR_LATCH}.cdl"), "--run-dir", str(gds.parent / "main"), "--rule"]
    judged = node_spacing.main(arguments)
    out, err = capsys.readouterr()
    assert out == f"{SR_LATCH} = 2.172\n{SR_LATCH}_adjacent = 1.893\n"
    # the same-value pairs keep the rule; the adjacent pair under it is a listed miss of the pending list
    assert judged == 1
    assert "under the 2.0 um rule: X0 (p+) X1 (n+) at 1.893 um" in err
    monkeypatch.setattr(node_spacing, "ACCEPTED", (db.NetlistCrossReference.Match,))
    with pytest.raises(NodeSpacingError, match="is not matched without doubt"):
        node_spacing.layout_diffusion(report, SR_LATCH, ["X1", "X3"])
