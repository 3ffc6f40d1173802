import math

import pytest

from anaphix import frequency


def geometric(low, high, step=1.05):
    found = [low]
    while found[-1] * step <= high:
        found.append(found[-1] * step)
    return found


BAND = geometric(31, 340)


@pytest.mark.parametrize("outputs, worst", [
    ([29.5] + BAND + [400], 100 * (400 / BAND[-1] - 1)),                     # worst pair straddles 350
    ([24] + BAND + [BAND[-1] * 1.01], 100 * (31 / 24 - 1)),                  # worst pair straddles 30
    ([29.5] + BAND[:20] + BAND[24:] + [BAND[-1] * 1.01], 100 * (1.05 ** 5 - 1)),   # a hole inside the band
    (list(reversed([29.5] + BAND[:20] + BAND[24:] + [BAND[-1] * 1.01])), 100 * (1.05 ** 5 - 1)),
])
def test_largest_step_takes_straddling_pairs(outputs, worst):
    assert frequency.largest_step(outputs) == pytest.approx(worst)


def test_pairs_outside_the_band_do_not_count():
    assert frequency.largest_step([5, 10] + BAND + [360, 700]) == pytest.approx(100 * (31 / 10 - 1))
    assert frequency.largest_step([30.5] + BAND + [360, 700]) == pytest.approx(100 * (360 / BAND[-1] - 1))
    assert frequency.largest_step([300, 500, 1000]) == pytest.approx(100 * (500 / 300 - 1))
    assert math.isnan(frequency.largest_step([500, 1000]))


def test_output_plan_of_a_geometric_ring():
    ring = [1000 / 1.02 ** code for code in range(64)]
    plan = frequency.output_plan(ring)
    assert plan["fmax_mhz"] == pytest.approx(1000)
    assert plan["fmin_mhz"] == pytest.approx(1000 / 1.02 ** 63)
    assert plan["out_fmax_mhz"] == pytest.approx(500)
    assert plan["out_fmin_mhz"] == pytest.approx(1000 / 1.02 ** 63 / 16)
    assert plan["ring_step_max_pct"] == pytest.approx(2.0)
    assert plan["step_max_pct"] == pytest.approx(2.0)
    assert plan["reversals"] == 0


@pytest.mark.parametrize("swap", [5, 40])
def test_a_swapped_pair_of_codes_is_a_reversal(swap):
    ring = [1000 / 1.02 ** code for code in range(64)]
    ring[swap], ring[swap + 1] = ring[swap + 1], ring[swap]
    assert frequency.output_plan(ring)["reversals"] == 1


def test_a_flat_step_is_a_reversal():
    ring = [1000 / 1.02 ** code for code in range(64)]
    ring[10] = ring[9]
    assert frequency.output_plan(ring)["reversals"] == 1


@pytest.mark.parametrize("ring, q2, errors", [(1e-9, 2e-9, 0), (1e-9, 2.001e-9, 0), (1e-9, 1e-9, 1), (1e-9, 4e-9, 1),
                                              (1e-9, float("nan"), 1)])
def test_divider_errors(ring, q2, errors):
    assert frequency.divider_errors(ring, q2) == errors


def test_estimate_between_measured_codes():
    known = {0: 1.2e-9, 63: 7.5e-9}
    assert frequency.estimate(21, known) == pytest.approx(3.3e-9)
    assert frequency.estimate(0, known) == 1.2e-9
    assert frequency.estimate(63, known) == 7.5e-9
    assert frequency.estimate(42, {0: 1.2e-9, 40: 5e-9, 63: 7.5e-9}) == pytest.approx(5e-9 + 2.5e-9 * 2 / 23)


def test_time_step_follows_the_code_0_period():
    assert frequency.time_step({}) == frequency.FIRST_STEP
    assert frequency.time_step({63: 7.4e-9}) == frequency.FIRST_STEP
    assert frequency.time_step({0: 1.1e-9, 63: 7.4e-9}) == pytest.approx(10e-12)
    assert frequency.time_step({0: 0.55e-9}) == pytest.approx(5e-12)


def test_estimate_beyond_measured_codes():
    span = frequency.SPAN_GUESS
    assert frequency.estimate(63, {0: 1.2e-9}) == pytest.approx(1.2e-9 * span)
    assert frequency.estimate(0, {63: 7e-9}) == pytest.approx(7e-9 / span)
    assert frequency.estimate(0, {}) == frequency.FIRST_GUESS
    assert frequency.estimate(63, {}) == pytest.approx(frequency.FIRST_GUESS * span)


PERIODS = [1.2e-9 + 0.1e-9 * code + 0.01e-9 * (code % 4) for code in range(64)]


def fake_ring(monkeypatch, q2_ratio=2.0, fails=None):
    """ring_period from PERIODS, recording its calls."""
    calls = []

    def ring_period(code, guess, vdd, divider=False, step=frequency.FIRST_STEP):
        calls.append((code, guess, divider, step))
        if code == fails:
            raise frequency.ngspice.SimulationError(f"ring_code{code:02d}: timestep too small")
        return (PERIODS[code], q2_ratio * PERIODS[code]) if divider else PERIODS[code]

    monkeypatch.setattr(frequency, "ring_period", ring_period)
    return calls


@pytest.mark.parametrize("workers", [1, 4])
def test_sweep_runs_the_ends_first_and_keeps_the_code_order(monkeypatch, workers):
    calls = fake_ring(monkeypatch)
    ring_mhz, errors = frequency.sweep(1.08, workers)
    assert ring_mhz == pytest.approx([1e-6 / period for period in PERIODS])
    assert errors == 0
    assert calls[0] == (0, frequency.FIRST_GUESS, True, frequency.FIRST_STEP)
    assert calls[1] == (63, pytest.approx(PERIODS[0] * frequency.SPAN_GUESS), False, pytest.approx(PERIODS[0] / frequency.STEPS_PER_PERIOD))
    assert sorted(code for code, _, _, _ in calls) == list(range(64))
    for code, guess, divider, step in calls[2:]:
        assert not divider
        assert guess == pytest.approx(PERIODS[0] + (PERIODS[63] - PERIODS[0]) * code / 63)
        assert step == pytest.approx(PERIODS[0] / frequency.STEPS_PER_PERIOD)


@pytest.mark.parametrize("q2_ratio, errors", [(2.0, 0), (1.0, 1), (4.0, 1)])
def test_sweep_checks_the_divider_at_code_0(monkeypatch, q2_ratio, errors):
    fake_ring(monkeypatch, q2_ratio)
    assert frequency.sweep(1.08, 2)[1] == errors


@pytest.mark.parametrize("fails", [0, 63, 30])
def test_a_failed_code_fails_the_sweep(monkeypatch, fails):
    fake_ring(monkeypatch, fails=fails)
    with pytest.raises(frequency.ngspice.SimulationError, match=f"ring_code{fails:02d}"):
        frequency.sweep(1.08, 4)
