import math
import os
import subprocess
from pathlib import Path

import pytest

from ogslice.cells import CELLS
from ogslice.see.injector import STANDARD
from ogslice.see.qcrit import Outcome
from ogslice.spice import spiceinit
from scripts import load_bench

drive_balance = load_bench("drive_balance")

KIT_NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
CASES = Path(__file__).parent / "cases" / "estimates"
LATCH_RATIO = 0.44 / 0.30


def operating_point(folder):
    """I_n and I_p at Wp = 0.44 um from an .op deck with a 0 V ammeter in each drain."""
    folder.mkdir()
    spiceinit(folder, {})
    (folder / "op.sp").write_text(f"""* drain currents at one operating point
.lib {KIT_NGSPICE}/models/cornerMOSlv.lib mos_tt
.temp 27
vdd vdd 0 1.2
vin_high in_high 0 1.2
vout_high out_high 0 1.2
vmeter_n out_high drain_n 0
xmn drain_n in_high 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xmpn out_high in_high vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
vin_low in_low 0 0
vout_low out_low 0 0
vmeter_p drain_p out_low 0
xmp drain_p in_low vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
xmnp out_low in_low 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.control
set num_threads=1
op
echo "nmos_current $&i(vmeter_n)"
echo "pmos_current $&i(vmeter_p)"
quit
.endc
.end
""")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT_NGSPICE.parents[2]))
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(line.split() for line in done.stdout.splitlines()
                  if line.startswith(("nmos_current ", "pmos_current ")))
    return float(values["nmos_current"]), float(values["pmos_current"])


def test_currents_match_an_operating_point_deck(tmp_path):
    [(current_n, current_p)] = drive_balance.currents(tmp_path / "bench", [(0.44, 0.30)])
    op_n, op_p = operating_point(tmp_path / "op")
    assert current_n == pytest.approx(op_n, rel=0.01)
    assert current_p == pytest.approx(op_p, rel=0.01)
    assert 10e-6 < current_p < current_n < 1e-3


def test_crossing_of_a_written_table():
    table = [(0.3, 100e-6, 60e-6), (0.4, 100e-6, 80e-6), (0.6, 100e-6, 130e-6), (0.8, 100e-6, 170e-6)]
    # between 0.4 and 0.6 the excess goes from +20 to -30 uA, so it is zero 2/5 of the way
    assert drive_balance.balance(table) == pytest.approx(0.48)
    assert drive_balance.balance(table[::-1]) == pytest.approx(0.48)


def test_crossing_on_a_table_point():
    table = [(0.3, 100e-6, 60e-6), (0.5, 100e-6, 100e-6), (0.7, 100e-6, 140e-6)]
    assert drive_balance.balance(table) == pytest.approx(0.5)
    assert drive_balance.balance(table[::-1]) == pytest.approx(0.5)


@pytest.mark.parametrize("table", [
    [(0.3, 100e-6, 60e-6), (0.6, 100e-6, 90e-6)],
    [(0.3, 100e-6, 110e-6), (0.6, 100e-6, 190e-6)],
    [(0.3, 100e-6, 60e-6)],
    [(0.3, 100e-6, 60e-6), (0.4, 100e-6, 120e-6), (0.5, 100e-6, 80e-6)],
    [(0.3, 100e-6, 60e-6), (0.3, 100e-6, 120e-6)],
    [(0.3, 100e-6, math.nan), (0.6, 100e-6, 120e-6)],
], ids=["below", "above", "one point", "two crossings", "width twice", "nan"])
def test_table_without_one_crossing_fails(table):
    with pytest.raises(drive_balance.BalanceError):
        drive_balance.balance(table)


@pytest.mark.parametrize("text", [
    "",
    "i(vholdn0) = -1.1e-04\n",
    "i(vholdn0) = -1.1e-04\ni(vholdp0) = nan\n",
    "i(vholdn0) = -1.1e-04\ni(vholdp0) = 9.1e-0x5\n",
    "i(vholdn0) = -1.1e-04\ni(vholdp0) = 9.1e-05\ni(vholdp0) = 9.1e-05\n",
], ids=["empty", "missing", "nan", "garbled", "twice"])
def test_missing_or_garbled_currents_fail(text):
    with pytest.raises(drive_balance.BalanceError):
        drive_balance.read_currents(text, 1)


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(drive_balance.BalanceError, match="not on the PATH"):
        drive_balance.currents(tmp_path / "bench", [(0.44, 0.30)])
    assert drive_balance.main(["--run-dir", str(tmp_path / "main")]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "ngspice is not on the PATH" in err


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(drive_balance.BalanceError, match="not installed"):
        drive_balance.currents(tmp_path / "bench", [(0.44, 0.30)])


def test_study_prints_its_figures(tmp_path, capsys):
    assert drive_balance.main(["--run-dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["balance_ratio", "ratio_ogslice_dice_latch_1", "ratio_ogslice_dice_srlatch_1",
                             "inverter_in_ua", "inverter_ip_ua", "pair_upset_1_i0_ua", "pair_upset_1_peak_ua",
                             "pair_upset_0_i0_ua", "pair_upset_0_peak_ua", "ngspice_runs"]
    assert 1.0 < float(figures["balance_ratio"]) < 3.0
    assert figures["ratio_ogslice_dice_latch_1"] == figures["ratio_ogslice_dice_srlatch_1"] == "1.467"
    assert 100 < float(figures["inverter_ip_ua"]) < float(figures["inverter_in_ua"]) < 1000
    for value in "10":
        i0, peak = float(figures[f"pair_upset_{value}_i0_ua"]), float(figures[f"pair_upset_{value}_peak_ua"])
        assert peak == pytest.approx(0.5824 * i0, rel=1e-3)
    # the strike pulls a high node down against the pmos and a low node up against the nmos, so each peak lies
    # near the current of the device that holds the node
    assert 0.5 < float(figures["pair_upset_1_peak_ua"]) / float(figures["inverter_ip_ua"]) < 1.5
    assert 0.5 < float(figures["pair_upset_0_peak_ua"]) / float(figures["inverter_in_ua"]) < 1.5
    # one DC run, then one strike run at the limit and eight bisection steps shared by both stored values
    assert figures["ngspice_runs"] == "10"


def test_ratio_read_from_the_schematics():
    for cell in drive_balance.DICE_CELLS:
        assert drive_balance.ring_ratio(CELLS / f"{cell}.spice", cell) == pytest.approx(LATCH_RATIO)
    # split and reversed devices count, a write device on a node does not
    assert drive_balance.ring_ratio(CASES / "ring.spice", "ring") == pytest.approx(LATCH_RATIO)


@pytest.mark.parametrize("old, new", [
    ("XPS0A X0 X3 VDD VDD sg13_lv_pmos w=0.22u", "XPS0A X0 X3 VDD VDD sg13_lv_pmos w=0.23u"),
    ("XPS3 VDD X2 X3 VDD sg13_lv_pmos w=0.44u", "XPS3 VDD X2 X3 VDD sg13_lv_pmos w=0.43u"),
    ("XNS2 X2 X3 VSS VSS sg13_lv_nmos w=0.30u", "XNS2 X2 X3 VSS VSS sg13_lv_nmos w=0.31u"),
    ("XPS0B X0 X3 VDD VDD sg13_lv_pmos w=0.11u l=0.13u ng=1 m=2",
     "XPS0B X0 X3 VDD VDD sg13_lv_pmos w=0.11u l=0.13u ng=1 m=3"),
], ids=["first wider", "last narrower", "nmos", "multiplier"])
def test_ring_of_unequal_widths_fails(tmp_path, old, new):
    path = tmp_path / "ring.spice"
    text = (CASES / "ring.spice").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(drive_balance.BalanceError, match="widths of the storage ring differ"):
        drive_balance.ring_ratio(path, "ring")


@pytest.mark.parametrize("path, cell, message", [
    (CASES / "pair.spice", "pair", "no DICE ring"),
    (CASES / "ring.spice", "nocell", "no .subckt nocell"),
], ids=["no ring", "no cell"])
def test_schematic_without_a_ring_fails(path, cell, message):
    with pytest.raises(drive_balance.BalanceError, match=message):
        drive_balance.ring_ratio(path, cell)


def test_garbled_width_fails(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text((CASES / "ring.spice").read_text().replace("w=0.22u", "w=wide"))
    with pytest.raises(drive_balance.BalanceError, match="not a number"):
        drive_balance.ring_ratio(path, "ring")


@pytest.mark.parametrize("order", [1, -1], ids=["stored 1 first", "stored 0 first"])
def test_pair_upsets_from_a_stand_in_search(tmp_path, monkeypatch, capsys, order):
    charges = {True: 250e-15, False: None}
    asked = []

    def search(bench, items):
        asked.extend(items)
        return [Outcome(item, charges[item.holding.nodes["A"]], 1) for item in items][::order]

    monkeypatch.setattr(drive_balance.ParallelBench, "search", search)
    found, runs = drive_balance.pair_upsets(tmp_path)
    assert [(item.holding.nodes, [(target.net, target.polarity) for target in item.targets]) for item in asked] == [
        ({"A": True, "B": False}, [("A", "n")]), ({"A": False, "B": True}, [("A", "p")])]
    assert found == {True: pytest.approx(250e-15 / (STANDARD.tau_f - STANDARD.tau_r), abs=0), False: None}
    assert runs == 0
    assert drive_balance.main(["--run-dir", str(tmp_path / "main")]) == 0
    out, err = capsys.readouterr()
    assert "pair_upset_1_i0_ua = 500.0" in out
    assert "pair_upset_1_peak_ua = 291.2" in out
    assert "pair_upset_0" not in out
    assert "holding 0 takes no upset up to 1 pC" in err
