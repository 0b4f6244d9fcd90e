import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from ogslice.cells import ROOT, build_cell
from ogslice.checks.kit_lvs import lvs_match, outputs
from ogslice.checks.kit_taps import KitTapsError, count_taps, main
from ogslice.draw import new_layout
from ogslice.tech import technology
from ogslice.template import slice_template

CELL = "ogslice_tapend"
SCHEMATIC = ROOT / "cells" / f"{CELL}.taps.cdl"
RINGS = 2


def layer(layout, name):
    return layout.layer(*technology().layer(name))


def write_tapend(path, label, rows=(0, 1)):
    """The tap/end slice written to `path`, without its TEXT labels `label` in `rows`."""
    layout = new_layout()
    cell = build_cell(layout, CELL)
    texts = cell.shapes(layer(layout, "TEXT"))
    row_height = slice_template().row_height / layout.dbu
    removed = [shape for shape in texts.each()
              if shape.text_string == label and int(shape.text.y >= row_height) in rows]
    assert removed
    for shape in removed:
        texts.erase(shape)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def check(gds, run_dir, netlist=SCHEMATIC, cell=CELL):
    """(exit code, figures by name, stdout, stderr) of the check run as a command."""
    finished = subprocess.run(
        [sys.executable, "-m", "ogslice.checks.kit_taps", "--gds", str(gds), "--cell", cell,
         "--netlist", str(netlist), "--run-dir", str(run_dir)],
        capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in finished.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return finished.returncode, figures, finished.stdout, finished.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_taps")
    gds = folder / f"{CELL}.gds"
    layout = new_layout()
    build_cell(layout, CELL)
    layout.write(str(gds))
    return folder, gds


@pytest.fixture(scope="module")
def tapend(built):
    folder, gds = built
    return gds, folder / "run", check(gds, folder / "run")


@pytest.fixture(scope="module")
def without(built):
    """Check results of the slice with labels removed, one kit LVS run per case."""
    folder = built[0]
    cases = {"sub": ("sub!", (0, 1)), "sub_row0": ("sub!", (0,)), "well": ("well", (0, 1))}
    results = {}
    for name, (label, rows) in cases.items():
        gds = write_tapend(folder / f"without_{name}" / f"{CELL}.gds", label, rows)
        results[name] = check(gds, gds.parent / "run")
    return results


def test_tapend_has_a_ptap1_per_ring_an_ntap1_and_matches(tapend):
    gds, run_dir, (code, figures, out, err) = tapend
    assert code == 0, err
    assert out == "ptap1 = 2\nntap1 = 1\nlvs_match = 1\n"
    assert figures["ptap1"] >= RINGS
    assert figures["ntap1"] >= 1
    assert err == ""
    assert count_taps(outputs(gds, run_dir)[2]) == {"ptap1": 2, "ntap1": 1}


def test_ptap1_count_equals_p_plus_regions_under_substrate(tapend):
    gds, run_dir, (code, figures, out, err) = tapend
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(CELL)

    def region(name):
        return db.Region(cell.begin_shapes_rec(layer(layout, name))).merged()

    p_plus = (region("Activ") & region("pSD")) - region("NWell")
    under_substrate = p_plus.interacting(region("Substrate"))
    assert under_substrate.count() == RINGS
    assert figures["ptap1"] == under_substrate.count()


def test_without_sub_labels_exits_zero_with_ptap1_zero(without):
    code, figures, out, err = without["sub"]
    assert code == 0
    assert figures == {"ptap1": 0, "ntap1": 1, "lvs_match": 0}
    assert figures["ptap1"] < RINGS
    assert "differ" in err


def test_one_ring_without_its_label_exits_zero_with_ptap1_zero(without):
    # The unlabelled ring is a plain tap that ties VSS to the substrate, so the labelled ring's
    # ptap1 has both terminals on one net and the kit's LVS leaves it out of the netlist.
    code, figures, out, err = without["sub_row0"]
    assert code == 0
    assert figures == {"ptap1": 0, "ntap1": 1, "lvs_match": 0}
    assert figures["ptap1"] < RINGS


def test_without_well_label_exits_zero_with_ntap1_zero(without):
    code, figures, out, err = without["well"]
    assert code == 0
    assert figures == {"ptap1": 2, "ntap1": 0, "lvs_match": 0}
    assert figures["ntap1"] < 1


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(KitTapsError, match="no extracted netlist"):
        count_taps(tmp_path / "absent_extracted.cir")


@pytest.mark.parametrize("text, message", [
    ("PK\x03\x04 not a netlist\n", "outside any .SUBCKT"),
    ("", "no .SUBCKT"),
    ("* only a title\n", "no .SUBCKT"),
    (".SUBCKT top VSS VDD\nR$1 VDD ntap1 A=1p P=4u\n.ENDS top\n", "ntap1 line with 1 nodes"),
    (".SUBCKT top VSS VDD\nR$1 VDD \\$4 ntap1 A=1p P=4u\n", "has no .ENDS"),
    (".SUBCKT top VSS VDD\nR$1 VDD \\$4 ntap1 A=1p oops P=4u\n.ENDS top\n", "unparsed line"),
    (".SUBCKT top VSS VDD\n%%% garbled %%%\n.ENDS top\n", "unparsed line"),
    (".SUBCKT top VSS VDD\nX1 VSS VDD missing\n.ENDS top\n", "does not define"),
])
def test_garbled_extracted_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled_extracted.cir"
    path.write_text(text)
    with pytest.raises(KitTapsError, match=message):
        count_taps(path)


def test_subcircuit_calls_are_counted_per_instance(tmp_path):
    path = tmp_path / "nested_extracted.cir"
    path.write_text(
        ".SUBCKT ring VSS\nR$1 VSS \\$1 ptap1 A=2.4912p\n+ P=6.34u\n.ENDS ring\n"
        ".SUBCKT top VSS VDD\nX$1 VSS ring\nX$2 VSS ring\nR$1 VDD \\$2 ntap1 A=4.9536p P=9.76u\n.ENDS top\n")
    assert count_taps(path) == {"ptap1": 2, "ntap1": 1}
    assert count_taps(path, "ring") == {"ptap1": 1, "ntap1": 0}


@pytest.mark.parametrize("text", [None, "LVS Total Run time 1.9 seconds\n",
                                  "INFO : Congratulations! Netlists match.\nERROR : Netlists don't match\n"])
def test_missing_or_unclear_lvs_log_fails(tmp_path, text):
    path = tmp_path / f"{CELL}.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(KitTapsError):
        lvs_match(path)


def test_missing_gds_fails_with_message(tmp_path, capsys):
    missing = tmp_path / "absent.gds"
    code = main(["--gds", str(missing), "--cell", CELL, "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code != 0
    assert out == ""
    assert f"{missing}: no such GDS file" in err


def test_missing_cell_and_netlist_fail(built, tmp_path, capsys):
    gds = built[1]
    code = main(["--gds", str(gds), "--cell", "nocell", "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert (code, out) == (1, "")
    assert "no cell nocell" in err
    missing = tmp_path / "absent.cdl"
    code = main(["--gds", str(gds), "--cell", CELL, "--netlist", str(missing), "--run-dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert (code, out) == (1, "")
    assert f"{missing}: no such netlist" in err


def test_missing_kit_runner_fails(built, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code = main(["--gds", str(built[1]), "--cell", CELL, "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert (code, out) == (1, "")
    assert "is not installed" in err


@pytest.mark.parametrize("status", [0, 3])
def test_failed_runner_never_reads_old_outputs(tapend, tmp_path, monkeypatch, capsys, status):
    gds, run_dir, result = tapend
    for path in outputs(gds, run_dir):
        shutil.copy(path, tmp_path)
    runner = tmp_path / "runner"
    runner.write_text(f"#!/bin/sh\nexit {status}\n")
    runner.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(runner))
    code = main(["--gds", str(gds), "--cell", CELL, "--netlist", str(SCHEMATIC), "--run-dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert (code, out) == (1, "")
    assert ("no extracted netlist" if status == 0 else f"exited with code {status}") in err
