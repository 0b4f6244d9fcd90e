import random
import subprocess
import sys

import pytest

from ogslice.cells import build_cell
from ogslice.checks.guard_contacts import GuardError, bar_counts, least_ratios, main
from ogslice.draw import Canvas, new_layout
from ogslice.slices import draw_frame
from ogslice.tech import technology
from ogslice.template import slice_template

BARS = {name: (band, outer) for name, kind, band, outer in slice_template().guard_bars()}
OUTER = [name for name, (band, outer) in BARS.items() if outer]
INNER = [name for name, (band, outer) in BARS.items() if not outer]


def frame(sites=4, name="slice", **options):
    layout = new_layout()
    cell = layout.create_cell(name)
    draw_frame(Canvas(layout, cell), sites, **options)
    return layout, cell


def remove_contacts(layout, cell, bar, how_many):
    """Erase `how_many` Cont shapes whose centre lies in the y band of guard bar `bar`."""
    band, outer = BARS[bar]
    shapes = cell.shapes(layout.layer(*technology().layer("Cont")))
    on_bar = [shape for shape in shapes.each()
              if band.low < shape.bbox().center().y * layout.dbu < band.high]
    assert len(on_bar) >= how_many
    for shape in on_bar[:how_many]:
        shapes.erase(shape)


def write(layout, path):
    layout.write(str(path))
    return path


def run(capsys, *paths):
    code = main([str(path) for path in paths])
    out, err = capsys.readouterr()
    return code, out, err


def test_hand_count_four_sites():
    layout, cell = frame(4)
    expected = [(name, 4 if outer else 5, 4 if outer else 5) for name, (band, outer) in BARS.items()]
    assert bar_counts(layout, cell) == expected


def test_full_frame_is_exactly_one(tmp_path, capsys):
    path = write(frame(4)[0], tmp_path / "slice.gds")
    assert least_ratios([path]) == {"slice": 1.0}
    code, out, err = run(capsys, path)
    assert code == 0
    assert out == "slice = 1.000\n"
    assert err == ""


@pytest.mark.parametrize("bar", OUTER + INNER)
def test_one_contact_short(tmp_path, capsys, bar):
    layout, cell = frame(4)
    remove_contacts(layout, cell, bar, 1)
    minimum = 4 if BARS[bar][1] else 5
    path = write(layout, tmp_path / "slice.gds")
    assert least_ratios([path]) == {"slice": (minimum - 1) / minimum}
    code, out, err = run(capsys, path)
    assert code == 0
    assert out == f"slice = {(minimum - 1) / minimum:.3f}\n"
    assert f"slice: bar {bar} holds {minimum - 1} contacts, minimum {minimum}" in err
    assert sum(other in err for other in BARS) == 1


@pytest.mark.parametrize("bar", ["vss_low", "inner_p_0", "vdd", "vss_high"])
def test_one_site_slice_without_its_contact(tmp_path, capsys, bar):
    layout, cell = frame(1)
    assert dict((name, count) for name, count, minimum in bar_counts(layout, cell))[bar] == 1
    remove_contacts(layout, cell, bar, 1)
    path = write(layout, tmp_path / "slice.gds")
    assert least_ratios([path]) == {"slice": 0.0}
    code, out, err = run(capsys, path)
    assert code == 0
    assert out == "slice = 0.000\n"
    assert f"bar {bar} holds 0 contacts, minimum 1" in err


def test_two_cells_each_keeps_its_own_least(tmp_path, capsys):
    first, cell = frame(4, "first")
    remove_contacts(first, cell, "vss_low", 1)  # 3 / 4
    second, cell = frame(4, "second")
    remove_contacts(second, cell, "inner_n_1", 2)  # 3 / 5
    a = write(first, tmp_path / "a.gds")
    b = write(second, tmp_path / "b.gds")
    expected = {"first": 0.75, "second": 0.6}
    for paths in ([a, b], [b, a]):
        ratios = least_ratios(paths)
        assert ratios == expected
        assert min(ratios, key=ratios.get) == "second"
        code, out, err = run(capsys, *paths)
        assert code == 0
        assert sorted(out.splitlines()) == ["first = 0.750", "second = 0.600"]
        assert "first: bar vss_low holds 3 contacts, minimum 4" in err
        assert "second: bar inner_n_1 holds 3 contacts, minimum 5" in err
    assert least_ratios([tmp_path]) == expected


@pytest.mark.parametrize("shorts, least", [
    ({"vss_low": 1, "inner_n_0": 2}, 3 / 5),  # the inner bar is the worse
    ({"vss_low": 2, "inner_n_0": 1}, 2 / 4),  # the outer bar is the worse
    ({"inner_p_0": 3, "inner_p_1": 1}, 2 / 5),
    ({"inner_p_0": 1, "inner_p_1": 3}, 2 / 5),
])
def test_least_of_two_short_bars(tmp_path, capsys, shorts, least):
    layout, cell = frame(4)
    for bar, how_many in shorts.items():
        remove_contacts(layout, cell, bar, how_many)
    path = write(layout, tmp_path / "slice.gds")
    assert least_ratios([path]) == {"slice": least}
    code, out, err = run(capsys, path)
    assert code == 0
    assert out == f"slice = {least:.3f}\n"
    for bar in shorts:
        assert f"bar {bar} holds" in err


def test_tapend_slice_holds_its_minimum(tmp_path):
    layout = new_layout()
    cell = build_cell(layout, "ogslice_tapend")
    assert all(count >= minimum for name, count, minimum in bar_counts(layout, cell))
    path = write(layout, tmp_path / "ogslice_tapend.gds")
    assert least_ratios([path])["ogslice_tapend"] >= 1.0


def boundary_only(path):
    layout = new_layout()
    cell = layout.create_cell("empty_slice")
    Canvas(layout, cell).box("prBoundary.boundary", 0.0, 0.0, 1.92, slice_template().slice_height)
    return write(layout, path)


def garbled(path):
    path.write_bytes(random.Random(1).randbytes(4096))
    return path


def failing_inputs(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    two_tops = new_layout()
    two_tops.create_cell("one")
    two_tops.create_cell("two")
    return {
        "missing": (tmp_path / "missing.gds", "no such file"),
        "no bar": (boundary_only(tmp_path / "no_bar.gds"), "no bar vss_low"),
        "no boundary": (write(frame(4, boundary=False)[0], tmp_path / "no_boundary.gds"), "no prBoundary"),
        "garbled": (garbled(tmp_path / "garbled.gds"), "not a GDS"),
        "truncated": (tmp_path / "truncated.gds", "unreadable GDS"),
        "no cell": (write(new_layout(), tmp_path / "no_cell.gds"), "no cell"),
        "two top cells": (write(two_tops, tmp_path / "two_tops.gds"), "2 top cells"),
        "empty folder": (empty, "no *.gds"),
    }


@pytest.mark.parametrize("case", ["missing", "no bar", "no boundary", "garbled", "truncated", "no cell",
                                  "two top cells", "empty folder"])
def test_failures_exit_non_zero_with_a_message(tmp_path, capsys, case):
    whole = write(frame(4)[0], tmp_path / "whole.gds")
    (tmp_path / "truncated.gds").write_bytes(whole.read_bytes()[:300])
    path, message = failing_inputs(tmp_path)[case]
    with pytest.raises(GuardError, match=message.replace("*", r"\*")):
        least_ratios([whole, path])
    code, out, err = run(capsys, whole, path)
    assert code != 0
    assert out == ""
    assert message in err


def test_run_as_module(tmp_path):
    good = write(frame(4)[0], tmp_path / "good.gds")
    command = [sys.executable, "-m", "ogslice.checks.guard_contacts"]
    passed = subprocess.run(command + [str(good)], capture_output=True, text=True)
    assert passed.returncode == 0, passed.stderr
    assert passed.stdout == "slice = 1.000\n"
    failed = subprocess.run(command + [str(good), str(garbled(tmp_path / "bad.gds"))], capture_output=True, text=True)
    assert failed.returncode != 0
    assert failed.stdout == ""
    assert "bad.gds" in failed.stderr and "not a GDS" in failed.stderr
