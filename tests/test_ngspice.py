import pytest

from anaphix import ngspice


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
    from anaphix import frequency

    runs = []

    def fake_run(text, name):
        runs.append(text)
        if len(runs) < 3:
            raise ngspice.SimulationError(f"{name}: meas tran second when v(ring)=0.54 rise=2 failed!")
        return "period = 1.25e-09\n"

    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr(frequency, "ring_deck", lambda code, stop, vdd, divider=False: f"stop {stop:.4g}")
    assert frequency.ring_period(0, 1e-9, 1.08) == pytest.approx(1.25e-9)
    stops = [float(text.split()[1]) for text in runs]
    assert stops[1] - frequency.START == pytest.approx(2 * (stops[0] - frequency.START))
    assert stops[2] - frequency.START == pytest.approx(4 * (stops[0] - frequency.START))
