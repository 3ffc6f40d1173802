import math
import re

import pytest

from anaphix import frequency, model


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
    assert frequency.time_step({0: 1.12e-9, 63: 7.4e-9}) == pytest.approx(1.12e-9 / frequency.STEPS_PER_PERIOD)
    assert frequency.time_step({0: 0.55e-9}) == pytest.approx(0.55e-9 / frequency.STEPS_PER_PERIOD)


def test_estimate_beyond_measured_codes():
    span = frequency.SPAN_GUESS
    assert frequency.estimate(63, {0: 1.2e-9}) == pytest.approx(1.2e-9 * span)
    assert frequency.estimate(0, {63: 7e-9}) == pytest.approx(7e-9 / span)
    assert frequency.estimate(0, {}) == frequency.FIRST_GUESS
    assert frequency.estimate(63, {}) == pytest.approx(frequency.FIRST_GUESS * span)


PERIODS = [1.2e-9 + 0.3e-9 * (code // 4) + 0.07e-9 * (code % 4) for code in range(64)]
FIRST = 0.15e-9


def fake_ring(monkeypatch, q2_ratio=2.0, fails=None):
    """ring_run and session from PERIODS, recording their calls."""
    calls = []

    def ring_run(code, stop, vdd, divider=False, step=frequency.FIRST_STEP):
        calls.append(("run", [(code, stop)], divider, step))
        if code == fails:
            raise frequency.ngspice.SimulationError(f"ring_code{code:02d}: timestep too small")
        found = {"first": frequency.START + FIRST, "period": PERIODS[code]}
        return found | ({"q2period": q2_ratio * PERIODS[code]} if divider else {})

    def session(runs, vdd, step, name):
        calls.append((name, runs, False, step))
        if fails in [code for code, _ in runs]:
            raise frequency.ngspice.SimulationError(f"ring_code{fails:02d}: timestep too small")
        return {code: PERIODS[code] for code, _ in runs}

    monkeypatch.setattr(frequency, "ring_run", ring_run)
    monkeypatch.setattr(frequency, "session", session)
    return calls


@pytest.mark.parametrize("workers", [1, 4])
def test_sweep_runs_code_0_then_the_fit_then_the_rest(monkeypatch, workers):
    calls = fake_ring(monkeypatch)
    seen = []
    periods, errors, beside = frequency.sweep(1.08, workers, beside=(lambda period: seen.append(period) or "gaps",))
    assert periods == {code: PERIODS[code] for code in range(64)}
    assert errors == 0
    assert beside == ["gaps"] and seen == [PERIODS[0]]

    kind, runs, divider, step = calls[0]
    assert (kind, runs[0][0], divider, step) == ("run", 0, True, frequency.FIRST_STEP)
    step = PERIODS[0] / frequency.STEPS_PER_PERIOD
    lead = frequency.LEAD_MARGIN * FIRST
    fit = [call for call in calls if call[0].startswith("ring_fit")]
    rest = [call for call in calls if call[0].startswith("ring_rest")]
    assert len(fit) == workers and len(rest) == frequency.SESSIONS_PER_WORKER * workers
    assert sorted(code for _, runs, _, _ in fit for code, _ in runs) == list(frequency.FIT_CODES[1:])
    assert sorted(code for _, runs, _, _ in rest for code, _ in runs) == [code for code in range(64) if code not in frequency.FIT_CODES]
    for _, runs, _, used in fit + rest:
        assert used == pytest.approx(step)
    for _, runs, _, _ in fit:
        for code, stop in runs:
            assert stop == pytest.approx(frequency.START + lead + frequency.MARGIN * frequency.estimate(code, {0: PERIODS[0]}))
    for _, runs, _, _ in rest:
        for code, stop in runs:
            assert stop == pytest.approx(frequency.START + lead + frequency.FITTED_MARGIN * PERIODS[code])


@pytest.mark.parametrize("q2_ratio, errors", [(2.0, 0), (1.0, 1), (4.0, 1)])
def test_sweep_checks_the_divider_at_code_0(monkeypatch, q2_ratio, errors):
    fake_ring(monkeypatch, q2_ratio)
    assert frequency.sweep(1.08, 2)[1] == errors


@pytest.mark.parametrize("fails", [0, 63, 30])
def test_a_failed_code_fails_the_sweep(monkeypatch, fails):
    fake_ring(monkeypatch, fails=fails)
    with pytest.raises(frequency.ngspice.SimulationError, match=f"ring_code{fails:02d}"):
        frequency.sweep(1.08, 4)


def test_a_failed_beside_job_fails_the_sweep(monkeypatch):
    fake_ring(monkeypatch)

    def broken(period):
        raise frequency.waveform.MeasurementError("gap code 3: 0 phases")

    with pytest.raises(frequency.waveform.MeasurementError):
        frequency.sweep(1.08, 4, beside=(broken,))


@pytest.mark.parametrize("count", [1, 3, 8])
def test_sessions_share_the_runs_out_evenly(count):
    runs = [(code, 1e-9 * (1 + code / 10)) for code in range(20)]
    groups = frequency.sessions(runs, count)
    assert len(groups) == count
    assert sorted(run for group in groups for run in group) == runs
    totals = [sum(stop for _, stop in group) for group in groups]
    assert totals == sorted(totals, reverse=True)
    assert max(totals) - min(totals) <= max(stop for _, stop in runs)


def test_sessions_never_hold_an_empty_group():
    assert frequency.sessions([(5, 1e-9)], 4) == [[(5, 1e-9)]]


def test_session_deck_alters_only_what_changes(monkeypatch):
    monkeypatch.setattr(frequency.ngspice, "deck", lambda title, body, includes=(): body)
    deck = frequency.session_deck([(3, 2e-9), (4, 2.5e-9), (63, 7e-9)], 1.2, 5e-12)
    control = deck[deck.index(".control"):]
    assert re.findall(r"^tran (\S+) (\S+)$", control, re.MULTILINE) == [("5e-12", "2e-09"), ("5e-12", "2.5e-09"), ("5e-12", "7e-09")]
    # code 3 to 4 raises sel1 and drops the three trim bits, 4 to 63 raises sel2..sel15 and all trim bits
    before, after_three, after_four, _ = re.split(r"^tran .*$", control, flags=re.MULTILINE)
    assert "alter" not in before
    assert sorted(re.findall(r"^alter (v\w+) dc = (\S+)$", after_three, re.MULTILINE)) == sorted(
        [("vsel1", "1.2"), ("vtrim1", "0"), ("vtrim2", "0"), ("vtrim3", "0")])
    assert sorted(re.findall(r"^alter (v\w+) dc = (\S+)$", after_four, re.MULTILINE)) == sorted(
        [(f"vsel{k}", "1.2") for k in range(2, 16)] + [(f"vtrim{k}", "1.2") for k in (1, 2, 3)])
    assert "vsel1 sel1_src 0 {0*vdd}" in deck and "vtrim3 trim3_src 0 {1*vdd}" in deck
    for code in (3, 4, 63):
        assert f"print period{code}" in control


def test_session_reruns_a_code_that_it_missed(monkeypatch):
    def fake_run(text, name):
        raise frequency.ngspice.SimulationError(f"{name}: meas tran second4 failed", "period3 = 1.3e-09\nperiod63 = 7.1e-09\n")

    reruns = []

    def ring_run(code, stop, vdd, divider=False, step=frequency.FIRST_STEP):
        reruns.append((code, stop, step))
        return {"first": 0.2e-9, "period": 1.4e-9}

    monkeypatch.setattr(frequency.ngspice, "run", fake_run)
    monkeypatch.setattr(frequency, "session_deck", lambda runs, vdd, step: "")
    monkeypatch.setattr(frequency, "ring_run", ring_run)
    found = frequency.session([(3, 2e-9), (4, 2.5e-9), (63, 7e-9)], 1.2, 5e-12, "ring_rest0")
    assert found == {3: 1.3e-9, 4: 1.4e-9, 63: 7.1e-9}
    assert reruns == [(4, pytest.approx(frequency.START + 2 * (2.5e-9 - frequency.START)), 5e-12)]


def test_session_without_a_log_fails(monkeypatch):
    def fake_run(text, name):
        raise frequency.ngspice.SimulationError("SIGNOFF_DIR is not set")

    monkeypatch.setattr(frequency.ngspice, "run", fake_run)
    monkeypatch.setattr(frequency, "session_deck", lambda runs, vdd, step: "")
    with pytest.raises(frequency.ngspice.SimulationError, match="SIGNOFF_DIR"):
        frequency.session([(3, 2e-9)], 1.2, 5e-12, "ring_rest0")


def example_model(ring):
    taps = tuple(1e-9 * value for value in (0.26, 0.31, 0.51, 0.73, 1.04, 1.42))
    return model.Model("tt", 1.2, 1.2, 27, ring, model.Gaps(taps, -0.12e-9), model.Stage(5e-4, 1.5e10, 1.3e10),
                       (model.Stage(7e-4, 2.2e10, 2.8e10),))


def test_model_figures_against_the_transistors():
    ring = model.Ring(1.2e-9, 0.3e-9, (0.0, 0.07e-9, 0.14e-9, 0.21e-9))
    periods = {code: ring.period(code) for code in range(64)}
    periods[17] *= 1.03
    periods[40] /= 1.02
    figures, setting, found = frequency.model_figures(example_model(ring), periods)
    assert figures["model_error_pct"] == pytest.approx(3.0)
    # 350 MHz is nearest code 3 at /2 (1.41 ns against 1.429 ns)
    assert setting == (3, 2)
    assert found == pytest.approx(1 / (2 * periods[3]))
    assert figures["period_jitter_ps"] == pytest.approx(example_model(ring).jitter(3, 2) * 1e12)


def test_model_figures_need_every_code():
    ring = model.Ring(1.2e-9, 0.3e-9, (0.0, 0.07e-9, 0.14e-9, 0.21e-9))
    periods = {code: ring.period(code) for code in range(63)}
    with pytest.raises(KeyError):
        frequency.model_figures(example_model(ring), periods)
