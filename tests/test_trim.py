import pytest

from anaphix import frequency, model, trim

RING = model.Ring(0.79e-9, 0.246e-9, (0.0, 0.054e-9, 0.110e-9, 0.179e-9))


def test_figures_of_an_even_trim():
    found = trim.figures({code: RING.period(code) for code in range(5)})
    assert found["trim_step_max"] == pytest.approx(0.069 / 0.246)
    assert found["trim_step_min"] == pytest.approx(0.054 / 0.246)
    assert found["element_ps"] == pytest.approx(246)
    assert (found["trim1_ps"], found["trim2_ps"], found["trim3_ps"]) == pytest.approx((54, 110, 179))


def test_a_wide_third_load_shows_in_both_steps():
    periods = {code: RING.period(code) for code in range(5)}
    periods[3] += 0.06e-9
    found = trim.figures(periods)
    assert found["trim_step_max"] == pytest.approx(0.129 / 0.246)
    assert found["trim_step_min"] == pytest.approx(0.007 / 0.246)


@pytest.mark.parametrize("periods", [{code: RING.period(code) for code in range(4)},
                                     {code: RING.period(code) for code in range(5)} | {2: float("nan")}])
def test_missing_or_bad_codes_fail(periods):
    with pytest.raises(model.ModelError):
        trim.figures(periods)


def test_sweep_runs_code_0_then_one_session(monkeypatch):
    calls = []

    def ring_run(code, stop, vdd, divider=False, step=frequency.FIRST_STEP):
        calls.append((code, stop, divider, step))
        return {"first": frequency.START + 0.2e-9, "period": RING.period(code)}

    def session(runs, vdd, step, name):
        calls.append((runs, step, name))
        return {code: RING.period(code) for code, _ in runs}

    monkeypatch.setattr(frequency, "ring_run", ring_run)
    monkeypatch.setattr(frequency, "session", session)
    assert trim.sweep(1.2) == {code: RING.period(code) for code in range(5)}
    assert calls[0] == (0, pytest.approx(frequency.START + frequency.LEAD + frequency.MARGIN * trim.FIRST_GUESS), False, frequency.FIRST_STEP)
    runs, step, name = calls[1]
    assert [code for code, _ in runs] == [1, 2, 3, 4]
    assert step == pytest.approx(0.79e-9 / frequency.STEPS_PER_PERIOD)
    for code, stop in runs:
        expected = frequency.START + frequency.LEAD_MARGIN * 0.2e-9 + frequency.MARGIN * frequency.estimate(code, {0: 0.79e-9})
        assert stop == pytest.approx(expected)
