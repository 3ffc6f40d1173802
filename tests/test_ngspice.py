import pytest

from anaphix import frequency, ngspice


@pytest.fixture
def folder(tmp_path, monkeypatch):
    for name in ("HEADER", "NETLIST"):
        (tmp_path / name.lower()).write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def pulse_deck(title, high, stop, measures):
    """A 1 V pulse every 1 ns from 0.1 ns, high for high seconds, run to stop, with the given control lines."""
    return ngspice.deck(title, f"""
v1 a 0 pulse 0 1 0.1n 10p 10p {high} 1n
r1 a 0 1k
.control
tran 10p {stop}
{measures}
.endc""")


def test_a_measure_out_of_the_run_names_its_line(folder):
    deck = pulse_deck("measure past the end", "0.2n", "2n", "meas tran late when v(a)=0.5 rise=5")
    with pytest.raises(ngspice.SimulationError, match="meas"):
        ngspice.run(deck, "late")


def test_values_of_a_clean_run(folder):
    deck = pulse_deck("two rising edges", "0.49n", "2.5n", """meas tran first when v(a)=0.5 rise=1
meas tran second when v(a)=0.5 rise=2
let period = second - first
print period""")
    log = ngspice.run(deck, "clean")
    assert ngspice.values(log, ["period"])["period"] == pytest.approx(1e-9, rel=1e-3)
    with pytest.raises(ngspice.SimulationError):
        ngspice.values(log, ["frequency"])


def test_a_missing_signoff_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.deck("no header", "")


def test_a_failed_measure_is_named_and_retried_longer(folder, monkeypatch):
    runs = []

    def fake_run(text, name):
        runs.append(text)
        if len(runs) < 3:
            raise ngspice.SimulationError(f"{name}: meas tran second when v(ring)=0.54 rise=2 failed!")
        return "first = 2.5e-10\nperiod = 1.25e-09\n"

    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr(frequency, "ring_deck", lambda code, stop, vdd, divider=False, step=None: f"stop {stop:.4g}")
    assert frequency.ring_period(0, 1e-9, 1.08) == pytest.approx(1.25e-9)
    stops = [float(text.split()[1]) for text in runs]
    assert stops[1] - frequency.START == pytest.approx(2 * (stops[0] - frequency.START))
    assert stops[2] - frequency.START == pytest.approx(4 * (stops[0] - frequency.START))


RING = "pwl(0 1 0.29n 1 0.31n 0 0.79n 0 0.81n 1 1.29n 1 1.31n 0 1.99n 0 2.01n 1 2.49n 1 2.51n 0)"
TAP2 = "pwl(0 0 0.49n 0 0.51n 1 1.19n 1 1.21n 0 2.49n 0 2.51n 1 2.99n 1 3.01n 0)"


def ring_measure_deck(stop, divider):
    """ring falls through 0.5 V at 0.3, 1.3 and 2.5 ns and rises at 0.8 and 2.0 ns; tap2 rises at 0.5 and 2.5 ns
    and falls at 1.2 and 3.0 ns."""
    return ngspice.deck("ring period measures", f"""
vring ring 0 {RING}
rring ring 0 1k
vtap tap2 0 {TAP2}
rtap tap2 0 1k
.control
tran 10p {stop}
{frequency.period_measures("0.5", divider)}
.endc""")


def test_ring_period_is_taken_between_falling_edges(folder):
    log = ngspice.run(ring_measure_deck("3.5n", divider=True), "measures")
    found = ngspice.values(log, ["period", "q2period"])
    assert found["period"] == pytest.approx(1.0e-9, rel=1e-4)
    assert found["q2period"] == pytest.approx(2.0e-9, rel=1e-4)
    log = ngspice.run(ring_measure_deck("1.5n", divider=False), "ring_only")
    assert ngspice.values(log, ["period"])["period"] == pytest.approx(1.0e-9, rel=1e-4)
    with pytest.raises(ngspice.SimulationError):
        ngspice.values(log, ["q2period"])


def test_a_run_that_stops_before_the_second_fall_fails(folder):
    with pytest.raises(ngspice.SimulationError, match="meas"):
        ngspice.run(ring_measure_deck("1.2n", divider=False), "short")


def test_a_session_keeps_each_runs_own_measures(folder):
    deck = ngspice.deck("two runs in one session", f"""
vring ring 0 {RING}
rring ring 0 1k
.control
tran 10p 1.5n
{frequency.period_measures("0.5", suffix=1)}
destroy all
tran 10p 1.2n
{frequency.period_measures("0.5", suffix=2)}
.endc""")
    with pytest.raises(ngspice.SimulationError, match="meas") as failed:
        ngspice.run(deck, "session")
    assert ngspice.values(failed.value.log, ["period1"])["period1"] == pytest.approx(1.0e-9, rel=1e-4)
    with pytest.raises(ngspice.SimulationError):
        ngspice.values(failed.value.log, ["period2"])
