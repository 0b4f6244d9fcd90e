import math
from pathlib import Path

import pytest

from ogslice import writes as shared
from ogslice.spice import kit_header, settled
from scripts import load_bench

ROOT = Path(__file__).parents[1]
bench = load_bench("dice_latch_write")

SCHEMATIC = ROOT / "cells" / "ogslice_dice_latch_1.spice"
VDD = 1.08


def all_measures(writes, volts_of):
    """Measurements of settled writes, with `volts_of(write, node, kind)` overriding where it returns a number."""
    measures = {}
    for write in writes:
        for node in shared.PROBES:
            for kind in ("min", "max"):
                volts = volts_of(write, node, kind)
                measures[shared.measure_name(write, node, kind)] = (
                    volts if volts is not None else VDD * write.level(node))
    return measures


def log_of(measures):
    return "".join(f"{name:<20}=  {volts:e} at=  1.0e-09\n" for name, volts in measures.items())


@pytest.mark.parametrize("fraction, level, expected", [
    (0.89, True, False), (0.91, True, True), (0.11, False, False), (0.09, False, True)])
def test_settle_judge_near_the_limit(fraction, level, expected):
    assert settled([fraction * VDD], level, VDD) is expected
    assert settled([fraction * VDD, VDD * level], level, VDD) is expected
    assert settled([VDD * level, fraction * VDD], level, VDD) is expected


def test_settle_judge_fails_a_waveform_that_never_settles():
    ramp = [VDD * (0.3 + 0.08 * step) for step in range(11)]
    ringing = [VDD * (1 - 0.3 * math.exp(-step / 8) * math.cos(step)) for step in range(20)]
    assert not settled(ramp, True, VDD)
    assert not settled(ringing, True, VDD)
    assert settled(ringing[12:], True, VDD)


@pytest.mark.parametrize("volts", [[], [math.nan], [VDD, math.inf]], ids=["empty", "nan", "inf"])
def test_settle_judge_refuses_no_number(volts):
    with pytest.raises(shared.BenchError):
        settled(volts, True, VDD)


def test_failure_count_of_written_results():
    assert shared.count_failures({"w1": {}, "w0": {}}) == 0
    assert shared.count_failures({"w1": {"X0": 0.2}, "w0": {}}) == 1
    assert shared.count_failures({"w1": {}, "w0": {"X1": 0.9, "Q": 0.7}}) == 1
    assert shared.count_failures({"w1": {"Q": 0.5}, "w0": {"X3 before": 0.4}}) == 2


def test_outcome_judges_each_write_and_its_start():
    writes, _, _, _ = bench.schedule()
    judged = {write.name: {} for write in writes if write.judged}
    assert len(judged) == 6
    assert shared.outcome(writes, all_measures(writes, lambda write, node, kind: None), VDD) == judged

    def short_write_of_1(write, node, kind):
        if write.name == "w1" and node == "X1" and kind == "max":
            return 0.6
    assert shared.outcome(writes, all_measures(writes, short_write_of_1), VDD) == {**judged, "w1": {"X1": 0.6}}

    def lost_restore(write, node, kind):
        if write.name == "r1_blate50" and node == "X0" and kind == "min":
            return 0.3
    assert shared.outcome(writes, all_measures(writes, lost_restore), VDD) == {
        **judged, "w0_blate50": {"X0 before": 0.3}}


def test_schedule_keeps_setup_and_hold():
    writes, data_edges, (a_edges, b_edges), stop = bench.schedule(200)
    assert [(write.name, write.value, write.width_ps, write.skew_ps) for write in writes] == [
        ("w1", True, 200, 0), ("r1", True, bench.RESTORE_PULSE_PS, 0), ("w0", False, 200, 0),
        ("w1_bearly50", True, 200, -50), ("r1_bearly50", True, bench.RESTORE_PULSE_PS, 0),
        ("w0_bearly50", False, 200, -50),
        ("w1_blate50", True, 200, 50), ("r1_blate50", True, bench.RESTORE_PULSE_PS, 0), ("w0_blate50", False, 200, 50)]
    assert len(a_edges) == len(b_edges) == 2 * len(writes)
    for write, a_rise, a_fall, b_rise, b_fall in zip(writes, a_edges[::2], a_edges[1::2], b_edges[::2],
                                                     b_edges[1::2]):
        assert a_rise == (write.start_ps + max(0, -write.skew_ps), True)
        assert b_rise[0] - a_rise[0] == write.skew_ps
        assert a_fall[0] - a_rise[0] == b_fall[0] - b_rise[0] == write.width_ps
        assert min(a_rise[0], b_rise[0]) == write.start_ps
        assert max(a_fall[0], b_fall[0]) == write.end_ps
        before = [time for time, _ in data_edges if time <= write.start_ps]
        after = [time for time, _ in data_edges if time > write.start_ps]
        assert write.start_ps - before[-1] >= bench.SETUP_PS
        assert after[0] - write.end_ps == bench.HOLD_PS
        assert after[0] < write.settle_from_ps
    assert stop > writes[-1].settle_to_ps
    with pytest.raises(shared.BenchError):
        bench.schedule(shared.EDGE_PS - 1)
    # a skew as long as the pulse leaves the two pins no time high together
    with pytest.raises(shared.BenchError, match="no overlap"):
        bench.schedule(50, (0, -50))


def test_measures_missing_or_garbled_fail():
    writes, _, _, _ = bench.schedule()
    measures = all_measures(writes, lambda write, node, kind: None)
    names = set(measures)
    assert shared.read_measures(log_of(measures), names) == measures
    with pytest.raises(shared.BenchError, match="printed no"):
        shared.read_measures(log_of({name: measures[name] for name in sorted(names)[1:]}), names)
    with pytest.raises(shared.BenchError, match="printed no"):
        shared.read_measures("\x00\x17 garbled\nw1_x0_mi = 1.0\n", names)
    with pytest.raises(shared.BenchError, match="not a number"):
        shared.read_measures(log_of(measures).replace("1.080000e+00", "1.08e+0q", 1), names)
    with pytest.raises(shared.BenchError, match="twice"):
        shared.read_measures(log_of(measures) * 2, names)


def fake_ngspice(folder, body):
    program = folder / "fake_ngspice"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return str(program)


def test_garbled_or_failed_ngspice_run_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(kit_header("tt", 27, 1.2))
    garbled = fake_ngspice(tmp_path, "printf 'w1_x0_min = \\001\\002\\n'")
    with pytest.raises(shared.BenchError, match="not a number|printed no"):
        bench.run(header, SCHEMATIC, 1.2, tmp_path / "garbled", executable=garbled)
    aborted = fake_ngspice(tmp_path, "echo 'doAnalyses: TRAN:  Timestep too small'; echo 'tran simulation(s) aborted'")
    with pytest.raises(shared.BenchError, match="ngspice failed"):
        bench.run(header, SCHEMATIC, 1.2, tmp_path / "aborted", executable=aborted)
    crashed = fake_ngspice(tmp_path, "exit 3")
    with pytest.raises(shared.BenchError, match="code 3"):
        bench.run(header, SCHEMATIC, 1.2, tmp_path / "crashed", executable=crashed)
    with pytest.raises(shared.BenchError, match="not on the PATH"):
        bench.run(header, SCHEMATIC, 1.2, tmp_path / "none", executable="nokit-ngspice")


def signoff_environment(monkeypatch, tmp_path, header, netlist, vdd="1.2"):
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "run",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": vdd,
                        "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}.items():
        monkeypatch.setenv(name, str(value))


@pytest.mark.parametrize("missing", ["header", "netlist", "cell", "ports"])
def test_missing_input_exits_with_a_message(tmp_path, monkeypatch, capsys, missing):
    header = tmp_path / "header.spice"
    header.write_text(kit_header("tt", 27, 1.2))
    netlist = tmp_path / "cell.spice"
    netlist.write_text({"header": SCHEMATIC.read_text(), "netlist": "",
                        "cell": ".subckt ogslice_other D GATE_A GATE_B Q VDD VSS\n.ends\n",
                        "ports": ".subckt ogslice_dice_latch_1 D GATE Q VDD VSS\n.ends\n"}[missing])
    if missing == "header":
        header.unlink()
    signoff_environment(monkeypatch, tmp_path, header, netlist)
    assert bench.main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("dice_latch_write: ")


def test_writes_on_the_schematic_at_tt_27(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(kit_header("tt", 27, 1.2))
    signoff_environment(monkeypatch, tmp_path, header, SCHEMATIC)
    assert bench.main([]) == 0
    out, err = capsys.readouterr()
    assert out == "write_failures = 0\nngspice_runs = 1\n"
    assert err == ""
