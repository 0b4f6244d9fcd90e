import json
import stat
from pathlib import Path

import klayout.db as db
import pytest

from ogslice.see import qcrit
from ogslice.see.qcrit import (FLOOR, LIMIT, Item, Outcome, ParallelBench, QcritError, Search, least,
                               node_items, pair_items, point_of, schematic_names)
from ogslice.see.strikes import Holding, StrikeError, Target
from ogslice.spice import kit_header

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "qcrit"
CAPACITOR_LATCH = CASES / "capacitor_latch.spice"
HOLD_ONE = Holding("q1", {}, {"N": True, "OUT": True}, "OUT")
HOLD_ZERO = Holding("q0", {}, {"N": False, "OUT": False}, "OUT")


def searched(threshold, **kwargs):
    """A search against a cell that upsets at `threshold` coulombs and above."""
    search = Search(**kwargs)
    while not search.done:
        charge = search.next()
        search.record(charge, charge >= threshold)
    return search


@pytest.mark.parametrize("threshold", [50e-15, 123e-15, 0.99e-12])
def test_search_closes_to_two_percent(threshold):
    search = searched(threshold)
    assert threshold <= search.result() <= threshold * 1.02
    assert len(search.tried) == 9


def test_search_just_past_the_limit_takes_one_run():
    search = searched(1.01 * LIMIT)
    assert search.result() is None
    assert search.tried == [(LIMIT, False)]


def test_search_at_the_limit_is_a_number():
    assert searched(LIMIT).result() == LIMIT


def test_search_that_never_brackets_fails():
    search = searched(FLOOR / 2)
    assert search.done and search.held is None
    with pytest.raises(QcritError, match="never bracketed"):
        search.result()


def test_search_refuses_an_unasked_charge_and_a_run_after_the_end():
    search = Search()
    with pytest.raises(QcritError, match="asked for"):
        search.record(LIMIT / 2, True)
    search.record(LIMIT, False)
    with pytest.raises(QcritError, match="done"):
        search.record(LIMIT, False)
    with pytest.raises(QcritError, match="not done"):
        Search().result()


def outcome(net, charge):
    return Outcome(Item(HOLD_ONE, (Target(net, "n"),)), charge, 1)


def test_least_in_both_orders():
    low, high = outcome("A", 40e-15), outcome("B", 41e-15)
    assert least([low, high]) is low
    assert least([high, low]) is low
    assert least([outcome("C", None), high, outcome("D", None)]) is high


def test_least_of_cells_that_all_held_is_none_and_of_nothing_fails():
    assert least([outcome("A", None), outcome("B", None)]) is None
    with pytest.raises(QcritError, match="no outcome"):
        least([])


def test_point_of_magic_names():
    assert point_of("net_2_605_0_65") == (2.605, 0.65)
    assert point_of("NET_9_49_6_61") == (9.49, 6.61)
    assert point_of("x1_sa1") is None
    assert point_of("net_2_605_0") is None


def diffusion(**boxes):
    return {name: {"n+": db.Region(db.Box(*box)), "p+": db.Region()} for name, box in boxes.items()}


def test_schematic_names_by_point():
    found = diffusion(X1=(0, 0, 500, 500), X1_SA1=(1000, 0, 1500, 500))
    assert schematic_names(["x1", "net_1_2_0_25"], found, 0.001) == {"X1": "X1", "NET_1_2_0_25": "X1_SA1"}


def test_schematic_names_refuse_doubt():
    found = diffusion(X1=(0, 0, 500, 500), X1_SA1=(1000, 0, 1500, 500), X1_SA2=(1000, 0, 1600, 500))
    with pytest.raises(QcritError, match="2 schematic nets"):
        schematic_names(["net_1_2_0_25"], found, 0.001)
    with pytest.raises(QcritError, match="0 schematic nets"):
        schematic_names(["net_3_0_0_25"], found, 0.001)
    with pytest.raises(QcritError, match="neither"):
        schematic_names(["a_83_65#"], found, 0.001)
    with pytest.raises(QcritError, match="both take"):
        schematic_names(["x1", "net_0_2_0_25"], found, 0.001)


class LevelledBench(ParallelBench):
    """A bench whose levels are given, so that items are made without ngspice."""

    def __init__(self, levels, folder):
        header = folder / "header.sp"
        header.write_text("* no models\n")
        super().__init__(header, CAPACITOR_LATCH, "capacitor_latch", 1.2, folder)
        self.given = levels

    def levels(self, holding, nets):
        return {net: self.given[net] for net in nets}


def test_items_strike_each_net_away_from_its_level(tmp_path):
    bench = LevelledBench({"A": 1.19, "B": 0.01, "C": 0.7}, tmp_path)
    assert [item.label for item in node_items(bench, [HOLD_ONE], ["A", "B", "C"])] == ["A(n)", "B(p)", "C(n)"]
    assert [item.label for item in pair_items(bench, [HOLD_ONE], [("A", "B"), ("B", "C")])] == [
        "A(n)+B(p)", "B(p)+C(n)"]


def test_budget_is_a_count(tmp_path):
    bench = LevelledBench({"N": 1.2}, tmp_path)
    bench.budget = 1
    items = node_items(bench, [HOLD_ONE, HOLD_ZERO], ["N"])
    with pytest.raises(QcritError, match="count of 1"):
        bench.upsets([(item, LIMIT) for item in items], "over")
    assert bench.runs == 0


def fake_ngspice(folder, text):
    """An executable that writes `text` as the waveform file, or nothing when it is None."""
    script = folder / "fake_ngspice"
    body = "" if text is None else f"cat > waves.txt <<'END'\n{text}END\n"
    script.write_text(f"#!/bin/sh\n{body}exit 0\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(script)


@pytest.mark.parametrize("text, message", [
    (None, "no waveforms"),
    ("time v(xdut0.n) v(out_0)\n0 1.2\n", "cannot read"),
    ("time v(xdut0.n) v(out_0)\n0 1.2 abc\n1e-9 1.2 1.2\n", "cannot read"),
    ("time v(out_0)\n0 1.2\n1e-9 1.2\n", "columns")])
def test_missing_or_garbled_output_fails(tmp_path, text, message):
    bench = LevelledBench({"N": 1.2}, tmp_path)
    bench.executable = fake_ngspice(tmp_path, text)
    items = node_items(bench, [HOLD_ONE], ["N"])
    with pytest.raises(StrikeError, match=message):
        bench.upsets([(items[0], LIMIT)], "garbled")


def test_critical_charge_of_a_known_capacitor(tmp_path):
    """200 fF held at a rail and flipped once it crosses VDD/2: the critical charge is C VDD/2 = 120 fC, which
    the bisection must reach within its 2 % from above, in both polarities."""
    header = tmp_path / "header.sp"
    header.write_text(kit_header("tt", 27, 1.2))
    bench = ParallelBench(header, CAPACITOR_LATCH, "capacitor_latch", 1.2, tmp_path)
    outcomes = bench.search(node_items(bench, [HOLD_ONE, HOLD_ZERO], ["N"]))
    assert [item.label for item in (outcome.item for outcome in outcomes)] == ["N(n)", "N(p)"]
    for found in outcomes:
        assert 120e-15 <= found.charge <= 120e-15 * 1.025
        assert found.runs == 9
    assert bench.strikes == 18


@pytest.fixture
def command(tmp_path, monkeypatch):
    """qcrit.main on the capacitor latch held at 1, with its naming, nets and holding states given."""
    monkeypatch.setattr(qcrit, "naming", lambda nets, *rest: ({"N": "N"}, []))
    monkeypatch.setattr(qcrit, "diffusion_nets", lambda netlist, cell: ["N"])
    monkeypatch.setattr(qcrit, "load_holdings", lambda path: [HOLD_ONE])
    header = tmp_path / "header.sp"
    header.write_text(kit_header("tt", 27, 1.2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")

    def run(*options):
        return qcrit.main(["--cell-of", str(CAPACITOR_LATCH), "--holdings", "unused", "--gds", "unused",
                           "--schematic", "unused", "--netlist", "unused", *options])
    return run


def test_bench_records_schematic_names(tmp_path, command):
    """The command prints upsets and the least charge, and records each outcome under its schematic name."""
    record = tmp_path / "record.json"
    assert command("--budget", "9", "--record", str(record)) == 0
    written = json.loads(record.read_text())
    assert written["cell"] == "capacitor_latch"
    assert written["records"][0]["nets"] == ["N"] and written["records"][0]["polarities"] == ["n"]
    assert 120e-15 <= written["records"][0]["charge"] <= 123e-15


def test_bench_over_its_count_fails(command, capsys):
    assert command("--budget", "8") == 1
    assert "count of 8" in capsys.readouterr().err
