import pytest

from ogslice.checks.kit_drc import DrcError, read_report, run
from ogslice.draw import Canvas, new_layout
from ogslice.slices import draw_frame
from ogslice.template import slice_template


def test_row_stack_from_the_rules():
    t = slice_template()
    # VSS rail half width 0.15 + M1.b 0.18 = 0.33, one Via1 pad of 0.21
    assert (t.nmos_gate_pad.low, t.nmos_gate_pad.high) == (0.33, 0.54)
    # pad + M1.b 0.18 - Cnt.c 0.07
    assert t.nmos_band.low == 0.65
    # t = 0.95, pSD.j 0.30 + pSD.c1 0.03
    assert t.inner_p_bar.low == 1.28
    # bar top 1.58 + NW.f 0.24, then NW.e 0.24
    assert t.nwell_low == 1.82 and t.inner_n_bar.low == 2.06
    # n+ bar top 2.36 + pSD.d1 0.03 + pSD.i 0.30
    assert t.pmos_band.low == 2.69 and t.pmos_band.high == 3.13
    assert (t.pmos_gate_pad.low, t.pmos_gate_pad.high) == (3.24, 3.45)


def test_wider_pmos_does_not_close():
    with pytest.raises(ValueError, match="does not close"):
        slice_template(wp=0.48)


def test_least_contacts_per_bar():
    t = slice_template()
    assert [t.bar_contacts(0.48, True), t.bar_contacts(0.48, False)] == [1, 1]
    assert [t.bar_contacts(1.92, True), t.bar_contacts(1.92, False)] == [4, 5]
    assert [t.bar_contacts(1.44, True), t.bar_contacts(1.44, False)] == [3, 4]


def test_template_is_clean_in_kit_drc(case, tmp_path):
    """Design-review findings O1 and B3: contacted gates in both rows, every placement, one DRC run."""
    gds = tmp_path / "template.gds"
    top = case("template_slice").build(str(gds))
    t = slice_template()
    assert (t.wn, t.wp) == (0.30, 0.44)
    violations = run(gds, top, tmp_path / "drc")
    assert dict(violations) == {}


def test_kit_drc_reports_a_planted_spacing(tmp_path):
    layout = new_layout()
    cell = layout.create_cell("planted")
    canvas = Canvas(layout, cell)
    draw_frame(canvas, 4)
    # a Metal1 island 0.17 um above the VSS rail, 0.01 um short of M1.b
    canvas.box("Metal1", 0.8, 0.32, 1.3, 0.52)
    gds = tmp_path / "planted.gds"
    layout.write(str(gds))
    violations = run(gds, "planted", tmp_path / "drc")
    assert violations["M1.b"] >= 1


def test_missing_gds_fails(tmp_path):
    with pytest.raises(DrcError, match="no GDS"):
        run(tmp_path / "none.gds", "none", tmp_path / "drc")


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "bad_full.lyrdb"
    report.write_text("<report-database><garbled")
    with pytest.raises(DrcError):
        read_report(report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrcError, match="no DRC report"):
        read_report(tmp_path / "none.lyrdb")
