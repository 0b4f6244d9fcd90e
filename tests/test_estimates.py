import math
import re
from pathlib import Path

import pytest

from ogslice.checks.netlists import read_subckt
from ogslice.see.estimates import (EstimateError, charge_estimate, device_capacitance, extracted_capacitance,
                                   mos_devices, read_prints)
from ogslice.see.strikes import Holding
from ogslice.spice import kit_header, run_ngspice

CASES = Path(__file__).parent / "cases" / "estimates"
NODE = CASES / "node.spice"
INVERTER = CASES / "inverter.spice"
VDD = 1.2
FREQUENCY = 100e6
# A low, so Y is high, where the nmos written source first works with its source above its drain
HIGH = Holding("y_high", {"A": False}, {"Y": True}, "Y")


def test_extracted_capacitance_against_a_hand_sum():
    found = extracted_capacitance(NODE, "node", ["X", "y"])
    assert {net: farads * 1e15 for net, farads in found.items()} == pytest.approx({"X": 1.95, "y": 0.75})


@pytest.mark.parametrize("nets, message", [(["X", "W"], "no net W"), (["Z"], "no capacitor on Z"), ([], "no net")],
                         ids=["missing", "no capacitor", "none"])
def test_extracted_capacitance_of_a_missing_net_fails(nets, message):
    with pytest.raises(EstimateError, match=message):
        extracted_capacitance(NODE, "node", nets)


@pytest.mark.parametrize("value", ["onef", "1..5f", ""], ids=["word", "two points", "missing"])
def test_garbled_capacitor_value_fails(tmp_path, value):
    path = tmp_path / "garbled.spice"
    path.write_text(NODE.read_text().replace("Cw0 X VSS 1.5f", f"Cw0 X VSS {value}"))
    with pytest.raises(EstimateError):
        extracted_capacitance(path, "node", ["X"])


def test_missing_cell_fails():
    with pytest.raises(EstimateError, match="no .subckt nocell"):
        extracted_capacitance(NODE, "nocell", ["X"])


@pytest.mark.parametrize("old, new, message", [
    ("X3 Z Y VSS VSS", "X3 Z Y VSS Y", "bulk of X3"),
    ("X3 Z Y VSS VSS", "X3 Z Y Z VSS", "two terminals on one net"),
    ("X3 Z Y VSS VSS sg13_lv_nmos", "X3 Z Y VSS VSS sg13_hv_nmos", "not a kit MOS device"),
], ids=["bulk", "shorted", "model"])
def test_device_that_the_sum_cannot_take_fails(tmp_path, old, new, message):
    path = tmp_path / "node.spice"
    path.write_text(NODE.read_text().replace(old, new))
    with pytest.raises(EstimateError, match=message):
        mos_devices(read_subckt(path, "node"))


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("estimates")
    header = folder / "header.spice"
    header.write_text(kit_header("tt", 27, VDD))
    found = device_capacitance(header, INVERTER, "inverter", HIGH, VDD, folder / "bench")
    return header, found, (folder / "bench" / "y_high_capacitance" / "capacitance.log").read_text()


def small_signal(folder, header):
    """The capacitance of Y and of A from an AC run at the same operating point: Y fed by a current source,
    C = Im(I / V) / (2 pi f), and A driven by a voltage source with Y held, C = Im(I) / (2 pi f)."""
    folder.mkdir()
    deck = folder / "ac.sp"
    deck.write_text(f"""* inverter node capacitances from an AC run
.include "{header}"
.include "{INVERTER}"
vsupply vdd 0 {VDD}
va1 a1 0 0
iy1 0 y1 dc 0 ac 1
xdut1 a1 y1 vdd 0 inverter
va2 a2 0 dc 0 ac 1
vy2 y2 0 {VDD}
xdut2 a2 y2 vdd 0 inverter
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_y = imag(1 / v(y1)) / (2 * pi * {FREQUENCY:g})
let c_a = -imag(i(va2)) / (2 * pi * {FREQUENCY:g})
print c_y
print c_a
quit
.endc
.end
""")
    return read_prints(run_ngspice(deck), ["c_y", "c_a"])


def test_device_capacitance_against_an_ac_run(operating_point, tmp_path):
    header, found, _ = operating_point
    measured = small_signal(tmp_path / "ac", header)
    assert set(found) == {"A", "Y"}
    # pytest.approx passes anything within 1e-12 unless told otherwise, so farads are compared with abs=0;
    # the two differ by the gate-to-bulk overlap, which PSP103 does not report and which is under 0.2 %
    assert found["Y"] == pytest.approx(measured["c_y"], rel=0.01, abs=0)
    assert found["A"] == pytest.approx(measured["c_a"], rel=0.01, abs=0)
    assert 1e-15 < found["Y"] < 5e-15 and 1e-15 < found["A"] < 5e-15


def replay(tmp_path, text):
    """A stand-in for ngspice that prints `text`."""
    log = tmp_path / "printed.txt"
    log.write_text(text)
    executable = tmp_path / "ngspice"
    executable.write_text(f"#!/bin/sh\ncat '{log}'\n")
    executable.chmod(0o755)
    return str(executable)


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"(?m)^(@n\.xdut\.xn\.nsg13_lv_nmos\[cjd\] = )(\S+)", r"\1\2x", text),
    lambda text: re.sub(r"(?m)^(@n\.xdut\.xp\.nsg13_lv_pmos\[cjs\] = )\S+", r"\1nan", text),
    lambda text: re.sub(r"(?m)^@n\.xdut\.xn\.nsg13_lv_nmos\[cgg\] = .*\n", "", text),
    lambda text: text + re.search(r"(?m)^@n\.xdut\.xp\.nsg13_lv_pmos\[cdd\] = .*\n", text).group(0),
    lambda text: re.sub(r"(?m)^(v\(y\) = )\S+", r"\g<1>0.6", text),
], ids=["garbled", "nan", "missing", "twice", "off its rail"])
def test_garbled_or_missing_operating_point_fails(operating_point, tmp_path, edit):
    header, _, log = operating_point
    executable = replay(tmp_path, log)
    assert device_capacitance(header, INVERTER, "inverter", HIGH, VDD, tmp_path / "bench", executable)
    with pytest.raises(EstimateError):
        device_capacitance(header, INVERTER, "inverter", HIGH, VDD, tmp_path / "bench",
                           replay(tmp_path, edit(log)))


def test_state_that_the_cell_does_not_hold_fails(operating_point, tmp_path):
    header, _, _ = operating_point
    with pytest.raises(EstimateError, match="does not hold"):
        device_capacitance(header, INVERTER, "inverter", Holding("y_low", {"A": False}, {"Y": False}, "Y"), VDD,
                           tmp_path)


@pytest.mark.parametrize("text", ["", "a = 1e-15\n", "a = 1e-15\nb = inf\n", "a = 1.5e-1.5\nb = 1\n"],
                         ids=["empty", "missing", "inf", "garbled"])
def test_printed_values_that_cannot_be_read_fail(text):
    with pytest.raises(EstimateError):
        read_prints(text, ["a", "b"])


def test_charge_estimate():
    assert charge_estimate(2e-15, VDD) == pytest.approx(2.4e-15, abs=0)
    for capacitance, vdd in [(0.0, VDD), (-1e-15, VDD), (math.nan, VDD), (2e-15, 0.0)]:
        with pytest.raises(EstimateError):
            charge_estimate(capacitance, vdd)
