import pytest

from anaphix import reference


def test_budget_scales_with_the_reference_deck():
    assert reference.budget(reference.REFERENCE_SECONDS) == pytest.approx(188)
    assert reference.budget(28.5) == pytest.approx(94)
    assert reference.budget(38.0) > reference.budget(35.0)


def test_deck_runs_the_first_cut_at_code_63_and_slow():
    text = reference.deck(reference.kit())
    assert "mos_ss" in text and "res_wcs" in text and ".temp 85" in text and ".param vdd=1.08" in text
    # code 63 sets every sel and trim input high
    assert text.count("_src 0 {vdd}") == 15 + 3
    assert "tran 5p 1.75e-08" in text


def test_a_failing_run_raises(tmp_path):
    (tmp_path / "reference.sp").write_text("* nothing to simulate\n.end\n")
    with pytest.raises(reference.ReferenceError):
        reference.run(tmp_path)
