import re

import pytest

from ogslice.see.injector import STANDARD, Strike
from ogslice.spice import NUMBER, SimulationError, run_ngspice

FAST = Strike(2.0e-3, 60e-12, 600e-12, 0)
SLOW = Strike(2.0e-3, 120e-12, 600e-12, 1e-9)


def measured(log, name):
    found = re.search(rf"^{name}\s*=\s*({NUMBER})", log, re.M)
    assert found, f"no .meas result {name} in the ngspice log"
    return float(found.group(1))


def test_standard_strike():
    assert STANDARD.charge == pytest.approx(1.0e-12, rel=1e-6, abs=0)
    assert STANDARD.alpha == pytest.approx(1 / 6)


@pytest.mark.parametrize("alpha, fraction", [(0.1, 0.70), (0.2, 0.54)])
def test_peak_closed_form(alpha, fraction):
    strike = Strike(1e-3, alpha * 500e-12, 500e-12, 0.2e-9)
    assert strike.peak / strike.i0 == pytest.approx(fraction, rel=0.01)
    step = 0.05e-12
    samples = [strike.current(index * step) for index in range(60000)]
    assert strike.peak == pytest.approx(max(samples), rel=0.001)
    assert strike.current(strike.peak_time) == pytest.approx(strike.peak, rel=1e-9)
    assert strike.current(0.1e-9) == 0


def test_ngspice_pulse_matches_closed_form(tmp_path):
    deck = tmp_path / "pulse.sp"
    deck.write_text(f"""* strike currents into 1 kohm resistors
vground VSS 0 0
{FAST.source_line("i_fast", "fast", "n")}
vmeter_fast VSS fast_meter 0
r_fast fast_meter fast 1k
{SLOW.source_line("i_slow", "slow", "n")}
vmeter_slow VSS slow_meter 0
r_slow slow_meter slow 1k
.options reltol=1e-4
.tran 1p 10n 0 1p
.meas tran peak_fast max i(vmeter_fast)
.meas tran charge_fast integ i(vmeter_fast) from=0 to=10n
.meas tran peak_slow max i(vmeter_slow)
.meas tran charge_slow integ i(vmeter_slow) from=0 to=10n
.end
""")
    log = run_ngspice(deck)
    for label, strike in (("fast", FAST), ("slow", SLOW)):
        assert measured(log, f"peak_{label}") == pytest.approx(strike.peak, rel=0.01)
        assert measured(log, f"charge_{label}") == pytest.approx(strike.charge, rel=0.01, abs=0)


def test_polarity_pulls_the_node_toward_the_junction_bulk(tmp_path):
    strike = Strike(2.0e-3, 100e-12, 600e-12, 1e-9)
    deck = tmp_path / "polarity.sp"
    deck.write_text(f"""* n strike on a node held high, p strike on a node held low
vsupply VDD 0 1.2
vground VSS 0 0
r_high VDD high 1k
{strike.source_line("i_high", "high", "n")}
r_low low VSS 1k
{strike.source_line("i_low", "low", "p")}
.tran 1p 4n 0 5p
.meas tran high_before find v(high) at=0.5n
.meas tran high_lowest min v(high)
.meas tran low_before find v(low) at=0.5n
.meas tran low_highest max v(low)
.end
""")
    log = run_ngspice(deck)
    assert measured(log, "high_before") == pytest.approx(1.2, abs=1e-3)
    assert measured(log, "high_lowest") == pytest.approx(1.2 - strike.peak * 1e3, abs=0.01)
    assert measured(log, "low_before") == pytest.approx(0, abs=1e-3)
    assert measured(log, "low_highest") == pytest.approx(strike.peak * 1e3, abs=0.01)


@pytest.mark.parametrize("arguments, parameter", [
    ((2e-3, 600e-12, 600e-12, 0), "tau_r"),
    ((2e-3, 700e-12, 600e-12, 0), "tau_r"),
    ((-2e-3, 100e-12, 600e-12, 0), "i0"),
    ((0, 100e-12, 600e-12, 0), "i0"),
    ((2e-3, -100e-12, 600e-12, 0), "tau_r"),
    ((2e-3, 100e-12, 600e-12, -1e-9), "delay"),
])
def test_bad_strike_is_refused(arguments, parameter):
    with pytest.raises(ValueError, match=parameter):
        Strike(*arguments)


def test_unknown_polarity_is_refused():
    with pytest.raises(ValueError, match="polarity"):
        STANDARD.source_line("i_strike", "node", "x")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    deck = tmp_path / "pulse.sp"
    deck.write_text(f"* strike\nvground VSS 0 0\n{STANDARD.source_line('i_strike', 'node', 'n')}\n"
                    "r_load node VSS 1k\n.tran 1p 1n\n.end\n")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SimulationError):
        run_ngspice(deck)
