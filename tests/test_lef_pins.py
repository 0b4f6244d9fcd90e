from pathlib import Path

import pytest

from ogslice.views.lef import LefError, main, pad_faults, read_pins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
CELL_LEFS = sorted(path for path in (ROOT / "lef").glob("ogslice_*.lef") if path.name != "ogslice_site.lef")


@pytest.mark.parametrize("path", CELL_LEFS, ids=lambda path: path.stem)
def test_committed_signal_pins_are_pads(path):
    assert pad_faults(path) == []


def test_every_cell_has_a_committed_lef():
    cells = sorted(path.stem for path in (ROOT / "cells").glob("ogslice_*.py"))
    assert [path.stem for path in CELL_LEFS] == cells


def test_pad_pins_pass():
    pins = read_pins(CASES / "pad_pins.lef")["pad_cell"]
    assert pins["A"] == ("SIGNAL", {"Metal1", "Metal2"})
    assert pins["VDD"] == ("POWER", {"Metal1", "Metal4"})
    assert pad_faults(CASES / "pad_pins.lef") == []


@pytest.mark.parametrize("case, fault", [
    ("gatpoly_port", "pad_cell/A: PORT on GatPoly"),
    ("metal3_port", "pad_cell/A: PORT on Metal3"),
    ("no_port", "pad_cell/A: no PORT geometry"),
])
def test_signal_port_off_the_pad_fails(case, fault):
    assert pad_faults(CASES / f"{case}.lef") == [fault]


@pytest.mark.parametrize("case", ["truncated", "garbled", "missing"])
def test_unreadable_lef_fails(case):
    with pytest.raises(LefError):
        pad_faults(CASES / f"{case}.lef")


def test_command_fails_on_a_bad_port(capsys):
    assert main([str(CASES / "pad_pins.lef")]) == 0
    assert main([str(CASES / "pad_pins.lef"), str(CASES / "metal3_port.lef")]) == 1
    assert "PORT on Metal3" in capsys.readouterr().err
