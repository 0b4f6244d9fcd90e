import re
from pathlib import Path

import pytest

from ogslice import writes
from ogslice.spice import kit_header
from scripts import load_bench

ROOT = Path(__file__).parents[1]
CELL = "ogslice_dice_latch_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
VDD = 1.2
SETTINGS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
# where the schematic leaves the opposed node at tt 27 C
OPPOSED_VOLTS = 0.87


hold = load_bench("dice_latch_hold")


def environment(monkeypatch, tmp_path, netlist, process="tt", temp=27, vdd=VDD):
    header = tmp_path / "header.spice"
    header.write_text(kit_header(process, temp, vdd))
    for name, value in zip(SETTINGS, (header, netlist, tmp_path / "run", vdd)):
        monkeypatch.setenv(name, str(value))
    return header


def gate_a_on_x2(tmp_path):
    """The schematic with X2's nmos clock device on GATE_A, so that GATE_A alone opens the nmos write halves
    of X0, X1 and X2, and D reaches X0 and X2 in the same sense."""
    netlist = tmp_path / "gate_a_on_x2.spice"
    text, count = re.subn(r"^(XNW2B X2) GATE_B ", r"\1 GATE_A ", SCHEMATIC.read_text(), flags=re.M)
    assert count == 1
    netlist.write_text(text)
    return netlist


def fake_ngspice(tmp_path, lines):
    """A stand-in for ngspice that prints `lines` as its log and exits 0."""
    log = tmp_path / "fake.log"
    log.write_text("".join(f"{line}\n" for line in lines))
    executable = tmp_path / "fake_ngspice"
    executable.write_text(f"#!/bin/sh\ncat '{log}'\n")
    executable.chmod(0o755)
    return executable


def on_rails(case):
    """Measurements of both windows of `case` with every node on its rail."""
    return {writes.measure_name(window, node, kind): VDD * case.level(node)
            for window in hold.windows([case]) for node in writes.PROBES for kind in ("min", "max")}


def away(case, node, fraction):
    """The voltage `fraction` of VDD from the rail of `node` in `case`, towards the other rail."""
    return (1 - fraction if case.level(node) else fraction) * VDD


def place(measures, case, label, node, volts):
    """Set the reading of `node` in one window of `case` that lies towards the other rail: the min of a high
    node, the max of a low one."""
    kind = "min" if case.level(node) else "max"
    measures[writes.measure_name(hold.Window(case, label), node, kind)] = volts


def test_cases_hold_each_gate_pin_alone_high_with_each_value_and_d_opposite():
    made = hold.cases()
    assert sorted((case.pin, case.value, case.data) for case in made) == [
        ("GATE_A", False, True), ("GATE_A", True, False), ("GATE_B", False, True), ("GATE_B", True, False)]
    text, _ = hold.deck(Path("header.spice"), SCHEMATIC, VDD, 2)
    for index, case in enumerate(made):
        other = "gate_b" if case.pin == "GATE_A" else "gate_a"
        pin = case.pin.lower()
        # the pin rises at 1 ns and falls at the end of the hold
        assert re.search(rf"^v{pin}{index} {pin}{index} 0 pwl\(0 0 1n 0 1050p {VDD} 2000n {VDD} 2000050p 0\)$",
                         text, re.M)
        assert re.search(rf"^v{other}{index} {other}{index} 0 0$", text, re.M)
        assert re.search(rf"^vd{index} d{index} 0 {VDD if case.data else 0}$", text, re.M)
        assert re.search(rf"^x{index} d{index} gate_a{index} gate_b{index} q{index} vdd 0 {CELL}$", text, re.M)
        stored = " ".join(f"v\\(x{index}\\.x{k}\\)={VDD if case.level(f'X{k}') else 0}" for k in range(4))
        assert re.search(rf"^\.ic .*{stored}", text, re.M)
    # the last microsecond with the pin high, and a microsecond from 1 us after it falls
    assert re.search(r"^tran 1n 4000n ", text, re.M)
    windows = re.findall(r"^meas tran \w+_(held|released)_\w+ (?:min|max) \S+ from=(\S+) to=(\S+)$", text, re.M)
    assert len(windows) == 2 * 2 * len(writes.PROBES) * len(made)
    assert set(windows) == {("held", "1000n", "2000n"), ("released", "3000n", "4000n")}


def test_each_pin_writes_the_nodes_whose_nmos_clock_device_it_drives():
    clocked = re.findall(r"^XNW(\d)B X\1 (GATE_[AB]) ", SCHEMATIC.read_text(), re.M)
    assert sorted((pin, f"X{k}") for k, pin in clocked) == sorted(
        (pin, node) for pin, nodes in hold.WRITTEN.items() for node in nodes)
    # the nmos write half pulls down, so D opposes the high one of the pin's two nodes
    assert sorted((case.pin, case.value, case.opposed) for case in hold.cases()) == [
        ("GATE_A", False, "X1"), ("GATE_A", True, "X0"), ("GATE_B", False, "X3"), ("GATE_B", True, "X2")]


@pytest.mark.parametrize("case", hold.cases(), ids=lambda case: case.name)
@pytest.mark.parametrize("fraction, failed", [(0.49, True), (0.51, False)])
def test_held_opposed_node_alone_may_stand_off_its_rail_on_its_side(case, fraction, failed):
    measures = on_rails(case)
    volts = fraction * VDD
    place(measures, case, "held", case.opposed, volts)
    expected = {f"with {case.pin} high": {case.opposed: volts}} if failed else {}
    assert hold.outcome([case], measures, VDD) == {case.name: expected}


@pytest.mark.parametrize("case", hold.cases(), ids=lambda case: case.name)
@pytest.mark.parametrize("fraction, failed", [(0.09, False), (0.11, True)])
def test_held_other_nodes_just_either_side_of_the_limit(case, fraction, failed):
    for node in writes.PROBES:
        if node == case.opposed:
            continue
        measures = on_rails(case)
        place(measures, case, "held", case.opposed, OPPOSED_VOLTS)
        volts = away(case, node, fraction)
        place(measures, case, "held", node, volts)
        expected = {f"with {case.pin} high": {case.opposed: OPPOSED_VOLTS, node: volts}} if failed else {}
        assert hold.outcome([case], measures, VDD) == {case.name: expected}, node


def test_held_two_storage_nodes_off_their_rails_fail():
    case = hold.Case("GATE_A", True)
    measures = on_rails(case)
    place(measures, case, "held", "X0", OPPOSED_VOLTS)
    place(measures, case, "held", "X2", OPPOSED_VOLTS)
    assert hold.outcome([case], measures, VDD) == {
        case.name: {"with GATE_A high": {"X0": OPPOSED_VOLTS, "X2": OPPOSED_VOLTS}}}


@pytest.mark.parametrize("node", list(writes.PROBES))
@pytest.mark.parametrize("case", hold.cases(), ids=lambda case: case.name)
@pytest.mark.parametrize("fraction, failed", [(0.09, False), (0.11, True)])
def test_released_every_node_just_either_side_of_the_limit(node, case, fraction, failed):
    measures = on_rails(case)
    volts = away(case, node, fraction)
    place(measures, case, "released", node, volts)
    expected = {f"after {case.pin} fell": {node: volts}} if failed else {}
    assert hold.outcome([case], measures, VDD) == {case.name: expected}


def test_a_case_fails_once_for_both_windows():
    case = hold.Case("GATE_B", False)
    measures = on_rails(case)
    place(measures, case, "held", "Q", 0.5 * VDD)
    place(measures, case, "released", "X1", 0.5 * VDD)
    results = hold.outcome([case], measures, VDD)
    assert results == {case.name: {"with GATE_B high": {"Q": 0.5 * VDD}, "after GATE_B fell": {"X1": 0.5 * VDD}}}
    assert writes.count_failures(results) == 1


@pytest.mark.parametrize("fault, message", [(None, None), ("missing", "printed no"), ("garbled", "not a number"),
                                            ("infinite", "not a number"), ("twice", "printed twice")])
def test_missing_or_garbled_measurement_fails(tmp_path, monkeypatch, fault, message):
    header = environment(monkeypatch, tmp_path, SCHEMATIC)
    made = hold.cases()
    lines = [f"{writes.measure_name(window, node, kind)} = {VDD * window.level(node)}"
             for window in hold.windows(made) for node in writes.PROBES for kind in ("min", "max")]
    if fault == "missing":
        lines.pop(-3)
    elif fault == "garbled":
        lines[-3] += "q"
    elif fault == "infinite":
        lines[-3] = lines[-3].split("=")[0] + "= nan"
    elif fault == "twice":
        lines.append(lines[-3])
    executable = fake_ngspice(tmp_path, lines)
    if message is None:
        assert hold.run(header, SCHEMATIC, VDD, tmp_path / "run", 2, executable) == (
            {case.name: {} for case in made}, 1)
    else:
        with pytest.raises(writes.BenchError, match=message):
            hold.run(header, SCHEMATIC, VDD, tmp_path / "run", 2, executable)


@pytest.mark.parametrize("missing, message", [
    ("header", "no header"), ("netlist", "no netlist"), ("cell", "no .subckt"), ("ports", "has ports"),
    ("SIGNOFF_HEADER", "not set"), ("SIGNOFF_NETLIST", "not set"), ("SIGNOFF_DIR", "not set"),
    ("SIGNOFF_VDD", "not set"), ("vdd", "float"), ("window", "judging window")])
def test_without_its_inputs_exits_with_a_message(tmp_path, monkeypatch, capsys, missing, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text({"netlist": "", "cell": ".subckt ogslice_other D GATE_A GATE_B Q VDD VSS\n.ends\n",
                        "ports": f".subckt {CELL} D GATE Q VDD VSS\n.ends\n"}.get(missing, SCHEMATIC.read_text()))
    header = environment(monkeypatch, tmp_path, netlist)
    if missing == "header":
        header.unlink()
    elif missing in SETTINGS:
        monkeypatch.delenv(missing)
    elif missing == "vdd":
        monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    assert hold.main(["--hold-us", "1" if missing == "window" else "2"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("dice_latch_hold: ") and message in err


def test_hold_on_the_schematic(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, SCHEMATIC)
    assert hold.main(["--hold-us", "2"]) == 0
    assert capsys.readouterr() == ("hold_failures = 0\nngspice_runs = 1\n", "")


def test_hold_with_x2_written_through_gate_a_fails(tmp_path, monkeypatch, capsys):
    # Reasoned outcome: GATE_A alone holding 1 with D at 0 pulls down X0 and X2, two nodes of one same-value
    # pair, which the schematic never lets one pin do. Holding 0 it pulls down X1 alone, and GATE_B alone
    # now opens only X3's nmos write half, so no other case fails.
    environment(monkeypatch, tmp_path, gate_a_on_x2(tmp_path))
    assert hold.main(["--hold-us", "2"]) == 0
    out, err = capsys.readouterr()
    assert out == "hold_failures = 1\nngspice_runs = 1\n"
    assert re.search(r"^dice_latch_hold: gate_a_q1 failed with GATE_A high, .*: X0 at \S+ V, X2 at \S+ V$",
                     err, re.M)
    assert "gate_a_q0" not in err and "gate_b" not in err
