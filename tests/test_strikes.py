import math
import re
from pathlib import Path

import pytest

from ogslice.see import strikes
from ogslice.see.strikes import (FLIPPED, HELD, UNSETTLED, Bench, Result, StrikeError, Target,
                                 count_upsets, verdict, widest_excursion, widest_glitch, worst)
from ogslice.spice import NUMBER, kit_header, kit_inverter, run_ngspice
from scripts import load_bench

ROOT = Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "ogslice_dice_latch_1.spice"
SCHEMATIC = ROOT / "cells" / "ogslice_dice_latch_1.spice"
PORTS = "D GATE_A GATE_B Q VDD VSS"
VDD = 1.08
bench = load_bench("dice_latch_strike")


def extracted():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make extract writes it"
    return EXTRACTED


@pytest.mark.parametrize("fraction, level, expected", [
    (0.89, True, UNSETTLED), (0.91, True, HELD), (0.11, False, UNSETTLED), (0.09, False, HELD),
    (0.09, True, FLIPPED), (0.91, False, FLIPPED)])
def test_verdict_near_the_limit(fraction, level, expected):
    assert verdict([fraction * VDD], level, VDD) == expected
    assert verdict([VDD * level, fraction * VDD], level, VDD) == (
        expected if expected != FLIPPED else UNSETTLED)


def test_verdict_of_a_node_that_never_settles():
    ramp = [VDD * (0.3 + 0.06 * step) for step in range(11)]
    ringing = [VDD * (1 - 0.3 * math.exp(-step / 8) * math.cos(step)) for step in range(20)]
    assert verdict(ramp, True, VDD) == UNSETTLED
    assert verdict(ramp, False, VDD) == UNSETTLED
    assert verdict(ringing, True, VDD) == UNSETTLED
    assert verdict(ringing[12:], True, VDD) == HELD


@pytest.mark.parametrize("volts", [[], [math.nan], [VDD, math.inf]], ids=["empty", "nan", "inf"])
def test_verdict_refuses_no_number(volts):
    with pytest.raises(strikes.SimulationError):
        verdict(volts, True, VDD)


@pytest.mark.parametrize("verdicts, expected", [
    ([HELD, FLIPPED], FLIPPED), ([FLIPPED, HELD], FLIPPED), ([FLIPPED, UNSETTLED], UNSETTLED),
    ([UNSETTLED, FLIPPED], UNSETTLED), ([HELD, HELD], HELD)])
def test_worst_verdict_in_both_orders(verdicts, expected):
    assert worst(verdicts) == expected


def test_worst_verdict_refuses_nothing_or_an_unknown_word():
    with pytest.raises(StrikeError):
        worst([])
    with pytest.raises(StrikeError):
        worst([HELD, "lost"])


def result(net, kind, glitch=0.0):
    return Result("q1_d0", Target(net, "n"), kind, {}, glitch)


def test_upset_count_with_one_flip_in_both_orders():
    cases = [result("X0", HELD), result("X1", FLIPPED), result("X2", HELD)]
    assert count_upsets(cases) == 1
    assert count_upsets(list(reversed(cases))) == 1
    assert count_upsets(cases + [result("X3", UNSETTLED)]) == 2
    assert count_upsets([]) == 0


def test_widest_glitch_counts_held_strikes_in_both_orders():
    cases = [result("X0", HELD, 20e-12), result("X1", HELD, 90e-12), result("X2", FLIPPED, 6e-9)]
    assert widest_glitch(cases) == 90e-12
    assert widest_glitch(list(reversed(cases))) == 90e-12
    assert widest_glitch([result("X2", FLIPPED, 6e-9)]) is None


def dips(widths):
    """A node held high that dips to 0 once for each flat width in ns, with 0.1 ns linear edges, 2 ns apart.
    Each dip lies below VDD/2 for its flat width plus 0.1 ns."""
    times, volts, start = [0.0], [VDD], 1.0
    for width in widths:
        times += [start, start + 0.1, start + 0.1 + width, start + 0.2 + width]
        volts += [VDD, 0.0, 0.0, VDD]
        start += 2.0
    times.append(start)
    volts.append(VDD)
    return [t * 1e-9 for t in times], volts


@pytest.mark.parametrize("widths", [(0.2, 0.5), (0.5, 0.2)])
def test_widest_excursion_of_written_dips(widths):
    times, volts = dips(widths)
    assert widest_excursion(times, volts, True, VDD, 0, 5e-9) == pytest.approx(0.6e-9, rel=1e-6, abs=0)
    assert widest_excursion(times, volts, True, VDD, 0, 3e-9) == pytest.approx((widths[0] + 0.1) * 1e-9, rel=1e-6, abs=0)
    assert widest_excursion(times, volts, True, VDD, 3e-9, 5e-9) == pytest.approx((widths[1] + 0.1) * 1e-9, rel=1e-6, abs=0)
    # on a node held low the same waveform is wrong from the start until the first dip
    assert widest_excursion(times, volts, False, VDD, 0, 1.5e-9) == pytest.approx(1.05e-9, rel=1e-6, abs=0)
    with pytest.raises(StrikeError):
        widest_excursion(times, volts, True, VDD, 6e-9, 7e-9)


def write_waves(path, header, rows):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:e}" for value in row) + "\n" for row in rows))


def test_waveform_file_missing_or_garbled_fails(tmp_path):
    names = ["v(q)", "v(xdut.x0)"]
    path = tmp_path / "waves.txt"
    with pytest.raises(StrikeError, match="no waveforms"):
        strikes.read_waveforms(path, names)
    write_waves(path, "time v(q) v(xdut.x0)", [(0, 1.2, 1.2), (1e-9, 1.2, 1.2)])
    times, waves = strikes.read_waveforms(path, names)
    assert times == [0, 1e-9] and waves["v(q)"] == [1.2, 1.2]
    write_waves(path, "time v(q)", [(0, 1.2), (1e-9, 1.2)])
    with pytest.raises(StrikeError, match="columns"):
        strikes.read_waveforms(path, names)
    path.write_text("time v(q) v(xdut.x0)\n0 1.2 1.2\n1e-9 1.2 \x01\x02\n")
    with pytest.raises(StrikeError, match="cannot read"):
        strikes.read_waveforms(path, names)
    path.write_text("time v(q) v(xdut.x0)\n0 1.2 1.2\n1e-9 1.2\n")
    with pytest.raises(StrikeError, match="cannot read"):
        strikes.read_waveforms(path, names)
    write_waves(path, "time v(q) v(xdut.x0)", [(1e-9, 1.2, 1.2), (0, 1.2, 1.2)])
    with pytest.raises(StrikeError, match="backwards"):
        strikes.read_waveforms(path, names)


def fake_ngspice(folder, body):
    program = folder / "fake_ngspice"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return str(program)


def small_bench(tmp_path, executable="ngspice", judge_from=strikes.JUDGE_FROM, netlist=None):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(kit_header("ss", 125, VDD))
    return Bench(header, netlist or extracted(), bench.CELL, VDD, tmp_path / "run", judge_from=judge_from,
                 executable=executable)


def test_failed_or_silent_ngspice_fails(tmp_path):
    holding = bench.holdings()[0]
    silent = small_bench(tmp_path, fake_ngspice(tmp_path, "exit 0"), netlist=SCHEMATIC)
    with pytest.raises(StrikeError, match="no waveforms"):
        silent.run(holding, [Target("X0", "n")])
    aborted = small_bench(tmp_path, fake_ngspice(tmp_path, "echo 'tran simulation(s) aborted'"), netlist=SCHEMATIC)
    with pytest.raises(strikes.SimulationError, match="ngspice failed"):
        aborted.run(holding, [Target("X0", "n")])
    missing = small_bench(tmp_path, "nokit-ngspice", netlist=SCHEMATIC)
    with pytest.raises(strikes.SimulationError, match="not on the PATH"):
        missing.run(holding, [Target("X0", "n")])


@pytest.mark.parametrize("text, message", [
    ("", "no netlist"), (f".subckt ogslice_other {PORTS}\n.ends\n", "no .subckt"),
    (f".subckt ogslice_dice_latch_1 {PORTS}\nX0 q\n.ends\n", "cannot read"),
    (f".subckt ogslice_dice_latch_1 {PORTS}\nX0 q d VDD VDD sg13_lv_pmos w=1u\n", "no .ends")])
def test_missing_or_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    with pytest.raises(StrikeError, match=message):
        small_bench(tmp_path, netlist=netlist)


class ScriptedBench(Bench):
    """A bench whose runs are written here: every node keeps its level, but the strikes named in
    `flips` leave the cell flipped from 1 ns after they land."""

    def __init__(self, tmp_path, flips):
        super().__init__(*self.files(tmp_path), bench.CELL, VDD, tmp_path / "run")
        self.flips = flips
        self.started = []

    @staticmethod
    def files(tmp_path):
        header, netlist = tmp_path / "header.spice", tmp_path / "cell.spice"
        header.write_text("* models\n")
        netlist.write_text(f".subckt ogslice_dice_latch_1 {PORTS}\n.ends\n")
        return header, netlist

    def simulate(self, holding, targets, stop, probes, label):
        self.runs += 1
        self.started.append([target.net for target in targets])
        times = [index * 0.1e-9 for index in range(round(stop / 0.1e-9) + 1)]
        flipped_from = min((strikes.FIRST_STRIKE + index * strikes.STRIKE_SPACING + 1e-9
                            for index, target in enumerate(targets) if target.net in self.flips), default=math.inf)
        waves = {}
        for net in probes:
            level = holding.nodes[net]
            waves[f"v({self.probe(net)})"] = [VDD * (level != (t >= flipped_from)) for t in times]
        return times, waves


def test_strikes_after_an_upset_start_again_from_the_held_state(tmp_path):
    holding = bench.holdings()[0]
    targets = [Target(net, "n") for net in ("X0", "X1", "X2", "X3")]
    scripted = ScriptedBench(tmp_path, {"X1"})
    results = scripted.run(holding, targets)
    assert [(result.target.net, result.verdict) for result in results] == [
        ("X0", HELD), ("X1", FLIPPED), ("X2", HELD), ("X3", HELD)]
    assert scripted.started == [["X0", "X1", "X2", "X3"], ["X2", "X3"]]
    assert scripted.runs == 2
    both = ScriptedBench(tmp_path, {"X0", "X3"})
    assert count_upsets(both.run(holding, targets)) == 2
    assert both.started == [["X0", "X1", "X2", "X3"], ["X1", "X2", "X3"]]


def test_holdings_cover_both_values_with_data_both_ways():
    made = bench.holdings()
    assert len({holding.name for holding in made}) == 4
    for holding in made:
        value = holding.nodes["Q"]
        assert holding.nodes == {"X0": value, "X1": not value, "X2": value, "X3": not value, "Q": value}
        assert set(holding.inputs) == {"GATE_A", "GATE_B", "D"}
        assert holding.inputs["GATE_A"] is False and holding.inputs["GATE_B"] is False
    assert sorted((h.nodes["Q"], h.inputs["D"]) for h in made) == [
        (False, False), (False, True), (True, False), (True, True)]


def test_deck_drives_both_gate_pins_low_through_kit_inverters(tmp_path):
    small = small_bench(tmp_path, netlist=SCHEMATIC)
    assert small.ports == PORTS.split()
    assert {"GATE_A", "GATE_B"} <= set(small.subckt.nets())
    for holding in bench.holdings():
        lines = small.deck(holding, [Target("GATE_A", "p"), Target("GATE_B", "p")], 17e-9, ["X0"],
                           "waves.txt").splitlines()
        # each pin comes from a kit inverter, so a gate pin held low has its inverter's input at VDD
        assert f"vgate_a_in gate_a_in 0 {VDD}" in lines and f"vgate_b_in gate_b_in 0 {VDD}" in lines
        assert f"vd_in d_in 0 {0 if holding.inputs['D'] else VDD}" in lines
        for net in ("gate_a", "gate_b", "d"):
            assert all(line in lines for line in kit_inverter(f"drive_{net}", net, f"{net}_in"))
        assert "xdut d gate_a gate_b q vdd 0 ogslice_dice_latch_1" in lines
        struck = [line.split()[1:3] for line in lines if line.startswith("istrike")]
        assert struck == [["vdd", "gate_a"], ["vdd", "gate_b"]]


def test_an_early_read_counts_a_strike_that_the_latch_recovers_from(tmp_path):
    # review finding O3: at ss 125 C a struck storage node is still off its rail 2 ns after the strike
    holding = next(holding for holding in bench.holdings() if holding.name == "q1_d0")
    early = small_bench(tmp_path / "early", judge_from=2e-9)
    [result] = early.run(holding, [Target("X0", "n")])
    assert result.verdict == UNSETTLED and "X0" in result.wrong
    settled = small_bench(tmp_path / "settled")
    [result] = settled.run(holding, [Target("X0", "n")])
    assert result.verdict == HELD and result.wrong == {}


def test_q_glitch_against_ngspice_measure(tmp_path):
    # a strike on QB, the output inverter's input, with the latch held at 1: the bench's glitch width
    # from the waveform, against ngspice's own measure of the time between Q's crossings of VDD/2
    holding = next(holding for holding in bench.holdings() if holding.name == "q1_d1")
    glitchy = small_bench(tmp_path)
    [result] = glitchy.run(holding, [Target("qb", "p")])
    assert result.verdict == HELD
    assert result.q_glitch > 100e-12
    deck = tmp_path / "run" / "q1_d1_0" / "strike.sp"
    text = deck.read_text().replace("quit", "meas tran width trig v(q) val=0.54 fall=1 targ v(q) val=0.54 rise=1\n"
                                    "meas tran struck trig v(xdut.qb) val=0.54 rise=1 targ v(xdut.qb) val=0.54 fall=1\n"
                                    "quit")
    deck.write_text(text)
    log = run_ngspice(deck)
    measured = {name: float(re.search(rf"^{name}\s*=\s*({NUMBER})", log, re.M).group(1))
                for name in ("width", "struck")}
    assert result.q_glitch == pytest.approx(measured["width"], rel=0.02, abs=0)
    assert result.struck_glitch == pytest.approx(measured["struck"], rel=0.02, abs=0)


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_bench_without_its_inputs_exits_with_a_message(tmp_path, monkeypatch, capsys, missing):
    header = tmp_path / "header.spice"
    header.write_text(kit_header("tt", 27, 1.2))
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "none.spice",
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": tmp_path / "run"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv(missing)
    assert strikes.main("dice_latch_strike", bench.CELL, bench.STORAGE, bench.holdings(), []) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("dice_latch_strike: ")
