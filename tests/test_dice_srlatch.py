import re
from pathlib import Path

import pytest

from ogslice import writes
from ogslice.spice import NUMBER, kit_header, run_ngspice
from scripts import load_bench

ROOT = Path(__file__).parents[1]
CELL = "ogslice_dice_srlatch_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.spice"
VDD = 1.2


write = load_bench("dice_srlatch_write")
hold = load_bench("dice_srlatch_hold")
strike = load_bench("dice_srlatch_strike")


def environment(monkeypatch, tmp_path, netlist, process="tt", temp=27, vdd=VDD):
    header = tmp_path / "header.spice"
    header.write_text(kit_header(process, temp, vdd))
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "run",
                        "SIGNOFF_VDD": vdd}.items():
        monkeypatch.setenv(name, str(value))
    return header


def single_pin_set(tmp_path):
    """The schematic with SB dropped from X1's set stacks, as the fault patch does."""
    netlist = tmp_path / "single_pin_set.spice"
    text, count = re.subn(r"^(XNB[123]X1 X1_SA[123]) SB ", r"\1 RESET_BA ", SCHEMATIC.read_text(), flags=re.M)
    assert count == 3
    netlist.write_text(text)
    return netlist


def test_set_and_reset_pulses_move_both_pins_of_a_pair():
    made, set_edges, reset_edges, stop = write.schedule(300)
    assert [(item.name, item.value, item.width_ps, item.judged) for item in made] == [
        ("w1", True, 300, True), ("r1", True, write.RESTORE_PULSE_PS, False), ("w0", False, 300, True)]
    assert set_edges == [(made[0].start_ps, True), (made[0].start_ps + 300, False),
                         (made[1].start_ps, True), (made[1].start_ps + write.RESTORE_PULSE_PS, False)]
    assert reset_edges == [(made[2].start_ps, False), (made[2].start_ps + 300, True)]
    assert stop > made[2].settle_to_ps
    text, _ = write.deck(Path("header.spice"), SCHEMATIC, VDD, 300)
    assert re.search(rf"^xdut set set reset_b reset_b q vdd 0 {CELL}$", text, re.M)


@pytest.mark.parametrize("width", [writes.EDGE_PS - 1, write.RESTORE_PULSE_PS + 1])
def test_pulse_outside_the_schedule_fails(width):
    with pytest.raises(writes.BenchError, match="outside"):
        write.schedule(width)


def test_writes_on_the_schematic_at_tt_27_and_the_write_time_against_ngspice(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, SCHEMATIC)
    assert write.main([]) == 0
    out = capsys.readouterr().out
    assert re.fullmatch(r"write_failures = 0\nwrite_time_ps = [\d.]+\nngspice_runs = 1\n", out)
    figure = float(re.search(r"write_time_ps = ([\d.]+)", out).group(1))
    # ngspice's own measure of each crossing of VDD/2 in the deck that the bench ran
    made, _, _, _ = write.schedule()
    deck = (tmp_path / "run" / "dice_srlatch_write.sp").read_text()
    measures = []
    for item in made:
        if item.judged:
            for node in write.DRIVEN:
                sense = "rise" if item.level(node) else "fall"
                measures.append((f"{item.name}_{node.lower()}_cross", item.start_ps,
                                 f"meas tran {item.name}_{node.lower()}_cross when v(xdut.{node.lower()})={VDD / 2} "
                                 f"{sense}=1 from={item.start_ps:g}p"))
    check = tmp_path / "check"
    check.mkdir()
    (check / "check.sp").write_text(deck.replace("quit\n", "\n".join(line for _, _, line in measures) + "\nquit\n"))
    log = run_ngspice(check / "check.sp")
    slowest = max(float(re.search(rf"^{name}\s*=\s*({NUMBER})", log, re.M).group(1)) * 1e12 - start
                  for name, start, _ in measures)
    assert figure == pytest.approx(slowest, rel=0.01)


def test_a_pulse_too_short_to_write_fails_both_writes(tmp_path, monkeypatch, capsys):
    # 60 ps moves no storage node past its trip point: the short set leaves the cell at 0, the long set
    # between them writes 1, and the short reset leaves it at 1
    environment(monkeypatch, tmp_path, SCHEMATIC)
    assert write.main(["--width-ps", "60"]) == 0
    out, err = capsys.readouterr()
    # neither driven node crosses, so the write time is the end of the judging window
    assert out == f"write_failures = 2\nwrite_time_ps = {60 + writes.SETTLE_TO_PS:.1f}\nngspice_runs = 1\n"
    assert "w1 failed, X0 at 0.000 V" in err and "w0 failed, X0 at 1.200 V" in err and "before" not in err


@pytest.mark.parametrize("missing", ["header", "netlist", "cell", "ports"])
def test_write_without_its_inputs_exits_with_a_message(tmp_path, monkeypatch, capsys, missing):
    netlist = tmp_path / "cell.spice"
    netlist.write_text({"header": SCHEMATIC.read_text(), "netlist": "",
                        "cell": ".subckt ogslice_other SA SB RESET_BA RESET_BB Q VDD VSS\n.ends\n",
                        "ports": f".subckt {CELL} S RESET_B Q VDD VSS\n.ends\n"}[missing])
    header = environment(monkeypatch, tmp_path, netlist)
    if missing == "header":
        header.unlink()
    assert write.main([]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("dice_srlatch_write: ")


def test_hold_cases_assert_each_pin_alone_with_each_value():
    made = hold.cases()
    assert sorted((case.pin, case.value) for case in made) == sorted(
        (pin, value) for pin in ("SA", "SB", "RESET_BA", "RESET_BB") for value in (True, False))
    text, _ = hold.deck(Path("header.spice"), SCHEMATIC, VDD)
    index = next(k for k, case in enumerate(made) if case.pin == "RESET_BB")
    # the asserted pin turns from its idle level, every other pin stays idle
    assert re.search(rf"^vreset_bb{index} reset_bb{index} 0 pwl\(0 {VDD} 1n {VDD} 1050p 0\)$", text, re.M)
    assert re.search(rf"^vreset_ba{index} reset_ba{index} 0 {VDD}$", text, re.M)
    assert re.search(rf"^vsa{index} sa{index} 0 0$", text, re.M)


@pytest.mark.parametrize("fraction, value, failed", [(0.89, True, True), (0.91, True, False),
                                                      (0.11, False, True), (0.09, False, False)])
def test_hold_judge_just_either_side_of_the_limit(fraction, value, failed):
    made = [hold.Case("SA", value)]
    measures = {writes.measure_name(case, node, kind): VDD * case.level(node)
                for case in made for node in writes.PROBES for kind in ("min", "max")}
    # the worst reading sits in the min or the max, whichever lies towards the other rail
    measures[writes.measure_name(made[0], "X0", "min" if value else "max")] = fraction * VDD
    wrong = hold.outcome(made, measures, VDD)[made[0].name]
    assert ("X0" in wrong) is failed


def test_hold_judge_counts_nodes_of_either_level(tmp_path):
    made = [hold.Case("SB", True), hold.Case("SB", False)]
    measures = {writes.measure_name(case, node, kind): VDD * case.level(node)
                for case in made for node in writes.PROBES for kind in ("min", "max")}
    measures[writes.measure_name(made[0], "X1", "max")] = 0.5 * VDD
    measures[writes.measure_name(made[1], "Q", "max")] = 0.3 * VDD
    results = hold.outcome(made, measures, VDD)
    assert results == {"sb_q1": {"X1": 0.5 * VDD}, "sb_q0": {"Q": 0.3 * VDD}}


def test_hold_on_the_schematic_and_on_a_single_pin_set(tmp_path, monkeypatch, capsys):
    # Reasoned count: with SB dropped from X1's stacks, only SA alone while the cell holds 0 pulls X1
    # (then high) down; holding 1, X1 is already low, and neither SB nor a reset pin alone opens a stack.
    environment(monkeypatch, tmp_path, SCHEMATIC)
    assert hold.main(["--hold-us", "2"]) == 0
    assert capsys.readouterr().out == "hold_failures = 0\nngspice_runs = 1\n"
    environment(monkeypatch, tmp_path, single_pin_set(tmp_path))
    assert hold.main(["--hold-us", "2"]) == 0
    out, err = capsys.readouterr()
    assert out == "hold_failures = 1\nngspice_runs = 1\n"
    assert "sa_q0 lost its state, X1" in err


def test_hold_with_missing_or_garbled_measures_fails():
    made = hold.cases()
    names = {writes.measure_name(case, node, kind)
             for case in made for node in writes.PROBES for kind in ("min", "max")}
    log = "".join(f"{name} = 1.2\n" for name in sorted(names)[1:])
    with pytest.raises(writes.BenchError, match="printed no"):
        writes.read_measures(log, names)
    with pytest.raises(writes.BenchError, match="not a number"):
        writes.read_measures(log + f"{sorted(names)[0]} = 1.2q\n", names)


@pytest.mark.parametrize("arguments", [[], ["--hold-us", "1"]])
def test_hold_without_its_inputs_or_window_fails(tmp_path, monkeypatch, capsys, arguments):
    environment(monkeypatch, tmp_path, tmp_path / "none.spice")
    assert hold.main(arguments) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("dice_srlatch_hold: ")


def test_strike_holdings_keep_every_pin_idle():
    made = strike.holdings()
    assert sorted(holding.nodes["Q"] for holding in made) == [False, True]
    for holding in made:
        value = holding.nodes["Q"]
        assert holding.nodes == {"X0": value, "X1": not value, "X2": value, "X3": not value, "Q": value}
        assert holding.inputs == {"SA": False, "SB": False, "RESET_BA": True, "RESET_BB": True}


@pytest.mark.parametrize("level, volts, expected", [
    (True, [0.0, 0.0, VDD, VDD], 1.5e-9),
    (False, [VDD, VDD, 0.0, 0.0], 1.5e-9),
    (True, [VDD, VDD, VDD, VDD], 0.0),
    (True, [0.0, 0.2, 0.4, 0.5], None),
])
def test_crossing_by_hand(level, volts, expected):
    times = [0.0, 1e-9, 2e-9, 3e-9]
    found = writes.crossing(times, volts, level, VDD, 0.0, 3e-9)
    assert found == expected if expected is None else found == pytest.approx(expected, rel=1e-6, abs=0)


def test_crossing_needs_two_samples():
    with pytest.raises(writes.BenchError, match="fewer than two samples"):
        writes.crossing([0.0, 1e-9], [0.0, VDD], True, VDD, 0.5e-9, 0.9e-9)


@pytest.mark.parametrize("slow", ["X1", "X3"])
def test_write_time_is_the_slower_node_of_either_write(slow):
    made, _, _, _ = write.schedule(300)
    times = [k * 1e-12 for k in range(0, int(made[-1].settle_to_ps) + 10, 10)]
    waves = {}
    for node in write.DRIVEN:
        delay = 400 if node == slow else 100
        volts = []
        for time in times:
            # the node takes its level `delay` ps after the start of each judged pulse, and holds the restore's
            level = next((item.level(node) for item in reversed(made) if time * 1e12 >= item.start_ps + delay),
                         not made[0].level(node))
            volts.append(VDD if level else 0.0)
        waves[f"v(xdut.{node.lower()})"] = volts
    assert write.write_time(made, times, waves, VDD) == pytest.approx(400, abs=10)
