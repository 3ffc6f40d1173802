import numpy as np
import pytest

from anaphix import outputs
from synthetic import pulse_train, timebase

VT = 0.7
NS = 1e-9
FOUT = 500e6


def loads(swap):
    """Four outputs at 500 MHz. One phase (ld, or lt when swapped) sits 12 mV low, falls in 150 ps and starts 50 ps
    late, so its gap after the other phase is 270 ps and the gap after it 125 ps; ltb is 20 ps late."""
    time = timebase(8 * NS)
    first = pulse_train(time, [1 * NS, 3 * NS, 5 * NS, 7 * NS], 0.6 * NS, VT)
    first_complement = VT - pulse_train(time, [1.02 * NS, 3.02 * NS, 5.02 * NS, 7.02 * NS], 0.6 * NS, VT)
    second = pulse_train(time, [2.05 * NS, 4.05 * NS, 6.05 * NS], 0.6 * NS, VT - 0.012, fall=150e-12)
    columns = {"time": time, "lt": first, "ltb": first_complement, "ld": second, "ldb": VT - second}
    if swap:
        columns = {"time": time, "lt": second, "ltb": VT - second, "ld": first, "ldb": first_complement}
    return columns


@pytest.mark.parametrize("swap", [False, True])
def test_figures_of_known_waveforms(swap):
    found = outputs.measure(loads(swap), VT, FOUT)
    fall_to_ten = 2.75 + 0.15 * (1 - 0.07 / 0.688)
    assert found["gap_min_ps"] == pytest.approx((3.01 - fall_to_ten) * 1e3, abs=0.5)
    assert found["high_error_mv"] == pytest.approx(12, abs=0.1)
    assert found["edge_max_ps"] == pytest.approx(150 * 0.56 / 0.688, abs=0.5)
    assert found["skew_max_ps"] == pytest.approx(20, abs=0.5)
    assert found["overlap_ps"] == 0
    assert found["pulse_errors"] == 0


def test_a_missing_pulse_and_an_overlap_are_counted():
    columns = loads(False)
    time = columns["time"]
    columns["ld"] = pulse_train(time, [2.05 * NS, 5.95 * NS], 0.6 * NS, VT)
    found = outputs.measure(columns, VT, FOUT)
    assert found["pulse_errors"] == 1
    assert found["overlap_ps"] == 0
    # ld now rises through 70 mV at 5.76 ns, while lt falls through it at 5.79 ns
    columns["ld"] = pulse_train(time, [2.05 * NS, 4.05 * NS, 5.75 * NS], 0.6 * NS, VT)
    found = outputs.measure(columns, VT, FOUT)
    assert found["overlap_ps"] == pytest.approx(30, abs=0.5)
    assert found["gap_min_ps"] == pytest.approx(-30, abs=0.5)


def test_main_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VT", "0.7")
    monkeypatch.setenv("SIGNOFF_FOUT", "350e6")
    assert outputs.main() == 1
    (tmp_path / "outputs.txt").write_text(" time v(lt) v(ltb) v(ld)\n 0 0 0.7 0\n 1e-12 0 0.7 0\n")
    assert outputs.main() == 1
    assert "no column" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    columns = loads(False)
    names = ["time", "lt", "ltb", "ld", "ldb"]
    rows = np.column_stack([columns[name] for name in names])
    text = " time v(lt) v(ltb) v(ld) v(ldb)\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    (tmp_path / "outputs.txt").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VT", "0.7")
    monkeypatch.setenv("SIGNOFF_FOUT", "500e6")
    assert outputs.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert set(printed) == {"gap_min_ps", "high_error_mv", "edge_max_ps", "skew_max_ps", "overlap_ps", "pulse_errors"}
    assert float(printed["high_error_mv"]) == pytest.approx(12, abs=0.1)


def test_a_runt_voids_the_edge_figure_alone():
    columns = loads(False)
    time = columns["time"]
    columns["ld"] = np.maximum(columns["ld"], np.interp(time, [7.5 * NS, 7.6 * NS, 7.7 * NS], [0, 0.6 * VT, 0], left=0, right=0))
    found = outputs.measure(columns, VT, FOUT)
    assert np.isnan(found["edge_max_ps"])
    assert found["overlap_ps"] > 0
    assert found["high_error_mv"] == pytest.approx(280, abs=0.5)   # the runt peaks at 0.42 V
    assert found["skew_max_ps"] > 1000      # the runt has no complement edge near it



def test_one_period_is_judged_in_the_low_range():
    assert outputs.window_periods(30e6) == 1
    assert outputs.window_periods(350e6) == 2
    # 50 MHz, 45 ns: PhiD misses its pulse at 15 ns, in the period before the last
    time = timebase(45 * NS)
    lt = pulse_train(time, [5 * NS, 25 * NS], 8 * NS, VT)
    ld = pulse_train(time, [35 * NS], 8 * NS, VT)
    columns = {"time": time, "lt": lt, "ltb": VT - lt, "ld": ld, "ldb": VT - ld}
    assert outputs.measure(columns, VT, 50e6)["pulse_errors"] == 0
    assert outputs.measure(columns, VT, 50e6, periods=2)["pulse_errors"] == 1
