import json
import math
from pathlib import Path

import numpy as np
import pytest

from anaphix import codes, model

RING = model.Ring(0.79e-9, 0.246e-9, (0.0, 0.054e-9, 0.110e-9, 0.179e-9))
FIT = (0, 1, 2, 3, 4, 60, 61, 62, 63)


def test_ring_period_and_frequency():
    assert RING.period(0) == pytest.approx(0.79e-9)
    assert RING.period(7) == pytest.approx(0.79e-9 + 0.246e-9 + 0.179e-9)
    assert RING.period(63) == pytest.approx(0.79e-9 + 15 * 0.246e-9 + 0.179e-9)
    assert RING.frequency(5, 4) == pytest.approx(1 / (4 * (0.79e-9 + 0.246e-9 + 0.054e-9)))
    with pytest.raises(model.ModelError):
        RING.period(64)
    with pytest.raises(model.ModelError):
        RING.frequency(0, 3)


def test_steps_are_fractions_of_an_element():
    assert RING.steps() == pytest.approx([0.054 / 0.246, 0.056 / 0.246, 0.069 / 0.246, 0.067 / 0.246])


def test_fit_recovers_the_parameters():
    fitted = model.fit_ring({code: RING.period(code) for code in FIT})
    assert fitted.fixed == pytest.approx(RING.fixed, rel=1e-9)
    assert fitted.element == pytest.approx(RING.element, rel=1e-9)
    assert fitted.trim == pytest.approx(RING.trim, abs=1e-21)


def test_fit_of_codes_0_to_4_is_exact():
    periods = {code: RING.period(code) for code in range(5)}
    periods[3] += 20e-12
    fitted = model.fit_ring(periods)
    assert fitted.trim[3] == pytest.approx(0.199e-9)
    assert fitted.element == pytest.approx(0.246e-9)


def test_fit_takes_the_least_squares_element():
    periods = {code: RING.period(code) for code in FIT}
    periods[60] += 15e-12
    periods[61] += 15e-12
    periods[62] += 15e-12
    periods[63] += 15e-12
    assert model.fit_ring(periods).element == pytest.approx(0.246e-9 + 1e-12)


@pytest.mark.parametrize("chosen", [(0, 1, 2, 4, 8), (0, 1, 2, 3), (1, 2, 3, 5, 6, 7), ()])
def test_codes_that_do_not_fix_the_model_fail(chosen):
    with pytest.raises(model.ModelError):
        model.fit_ring({code: RING.period(code) for code in chosen})


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -1e-9, "garbled"])
def test_a_bad_period_fails(bad):
    periods = {code: RING.period(code) for code in FIT}
    periods[2] = bad
    with pytest.raises((model.ModelError, ValueError)):
        model.fit_ring(periods)


def test_a_code_out_of_range_fails():
    periods = {code: RING.period(code) for code in FIT}
    periods[64] = 5e-9
    with pytest.raises(model.ModelError):
        model.fit_ring(periods)


@pytest.mark.parametrize("first, second, worst", [(1.02, 0.97, 3.0), (0.97, 1.02, 3.0), (1.05, 1.0, 5.0)])
def test_worst_error_in_both_orders(first, second, worst):
    measured = {(0, 2): 1e9, (1, 2): 2e9, (2, 4): 3e8}
    predicted = {(0, 2): first * 1e9, (1, 2): second * 2e9, (2, 4): 3e8}
    assert model.worst_error(predicted, measured) == pytest.approx(worst)


def test_worst_error_is_relative_to_the_transistors():
    assert model.worst_error({1: 1.0}, {1: 1.05}) == pytest.approx(100 * (1 - 1 / 1.05))
    assert model.worst_error({1: 2.0}, {1: 1.0}) == pytest.approx(100)


@pytest.mark.parametrize("predicted, measured", [({1: 1.0}, {1: 1.0, 2: 1.0}), ({1: 1.0, 3: 1.0}, {1: 1.0, 2: 1.0}),
                                                 ({1: float("nan")}, {1: 1.0}), ({1: 1.0}, {1: 0.0}), ({}, {})])
def test_worst_error_of_mismatched_or_bad_values_fails(predicted, measured):
    with pytest.raises(model.ModelError):
        model.worst_error(predicted, measured)


CORE = {0: 260e-12, 1: 307e-12, 2: 506e-12, 3: 728e-12, 4: 1042e-12, 5: 1417e-12}


def test_gaps_from_taps_and_the_output_offset():
    loads = {code: value - 120e-12 + (4e-12 if code % 2 else -4e-12) for code, value in CORE.items()}
    gaps = model.fit_gaps(CORE, loads)
    assert gaps.offset == pytest.approx(-120e-12)
    assert gaps.gap(0, 1e-9) == pytest.approx(140e-12)
    assert gaps.gap(5, 1e-9) == pytest.approx(1297e-12)
    assert gaps.gap(6, 1.4e-9) == pytest.approx(2.8e-9 - 120e-12)
    assert gaps.gap(7, 1.4e-9) == pytest.approx(5.6e-9 - 120e-12)
    with pytest.raises(model.ModelError):
        gaps.gap(8, 1e-9)


@pytest.mark.parametrize("core, loads", [({k: v for k, v in CORE.items() if k != 3}, CORE), (CORE, {}),
                                         (CORE | {2: -1e-12}, CORE), (CORE, CORE | {4: float("nan")})])
def test_missing_or_bad_gaps_fail(core, loads):
    with pytest.raises(model.ModelError):
        model.fit_gaps(core, loads)


FREQUENCY = np.logspace(7, 12, 101)


def test_band_noise_of_a_flat_density():
    assert model.band_noise(FREQUENCY, np.full(FREQUENCY.size, 1e-8), 1e9, 1e10) == pytest.approx(1e-8 * math.sqrt(9e9), rel=1e-9)


def test_band_noise_of_a_falling_density():
    level = 1e-8 * 1e9
    found = model.band_noise(FREQUENCY, level / FREQUENCY, 2e9, 2e10)
    assert found == pytest.approx(level * math.sqrt(1 / 2e9 - 1 / 2e10), rel=1e-9)


@pytest.mark.parametrize("low, high", [(1e6, 1e9), (1e9, 1e13), (1e10, 1e9), (0, 1e9)])
def test_a_band_outside_the_sweep_fails(low, high):
    with pytest.raises(model.ModelError):
        model.band_noise(FREQUENCY, np.full(FREQUENCY.size, 1e-8), low, high)


@pytest.mark.parametrize("frequency, density", [(FREQUENCY[::-1], np.full(101, 1e-8)), (FREQUENCY, np.full(100, 1e-8)),
                                                (FREQUENCY, np.where(FREQUENCY > 1e10, np.nan, 1e-8)), ([1e9], [1e-8])])
def test_a_garbled_spectrum_fails(frequency, density):
    with pytest.raises(model.ModelError):
        model.band_noise(frequency, density, 1e9, 1e10)


def test_edge_band_starts_at_the_edge_rate():
    low, high = model.edge_band(1e10, 3e10, 1.2)
    assert low == pytest.approx(2e10 / (2 * math.pi * 1.2))
    assert high == pytest.approx(10 * low)
    with pytest.raises(model.ModelError):
        model.edge_band(1e10, -3e10, 1.2)


def test_stage_variance_counts_one_edge_each_way():
    assert model.Stage(1e-3, 1e10, 2e10).variance() == pytest.approx(1e-6 * (1e-20 + 0.25e-20))


def test_period_jitter_sums_the_edges_of_one_output_period():
    stage, buffer = model.Stage(1e-3, 1e10, 1e10), model.Stage(2e-3, 2e10, 2e10)
    assert model.ring_stages(0) == 9
    assert model.ring_stages(9) == 13
    assert model.ring_stages(63) == 39
    expected = math.sqrt(4 * 13 * 2e-26 + 2 * 2e-26)
    assert model.period_jitter(stage, (buffer, buffer), 9, 4) == pytest.approx(expected)
    assert model.period_jitter(stage, (), 0, 2) == pytest.approx(math.sqrt(2 * 9 * 2e-26))


def test_nearest_setting_on_a_log_scale():
    frequencies = {(10, 2): 360e6, (11, 2): 342e6, (28, 4): 351e6}
    assert model.nearest_setting(350e6, frequencies) == (28, 4)
    assert model.nearest_setting(345e6, frequencies) == (11, 2)


def test_nearest_setting_prefers_the_smaller_ratio():
    assert model.nearest_setting(100e6, {(30, 4): 100e6, (5, 8): 100e6}) == (30, 4)
    assert model.nearest_setting(100e6, {(5, 8): 100e6, (30, 4): 100e6}) == (30, 4)


@pytest.mark.parametrize("target", [2e9, 5e6, float("nan"), -1.0])
def test_a_frequency_out_of_reach_fails(target):
    with pytest.raises(model.ModelError):
        model.nearest_setting(target, {(0, 2): 600e6, (63, 16): 13e6})


def example():
    gaps = model.fit_gaps(CORE, {code: value - 120e-12 for code, value in CORE.items()})
    return model.Model("tt", 1.2, 1.2, 27, RING, gaps, model.Stage(5e-4, 1.5e10, 1.3e10),
                       (model.Stage(7e-4, 2.2e10, 2.8e10), model.Stage(7e-4, 2.5e10, 3e10)))


def test_model_round_trip(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"model": example().to_dict()}))
    assert model.load(path) == example()


@pytest.mark.parametrize("text", ["{}", "not json", json.dumps({"model": {"corner": "tt"}}), "[1, 2]"])
def test_a_garbled_model_fails(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.load(path)


def test_table_round_trip(tmp_path):
    path = tmp_path / "tt.csv"
    model.write_table(example(), path, "run/model.json")
    assert path.read_text().startswith("# generated by python3 -m anaphix.model table from run/model.json")
    rows = model.read_table(path)
    assert len(rows) == 64 * 4
    row = next(row for row in rows if row["code"] == 9 and row["ratio"] == 4)
    assert row["frequency_mhz"] == pytest.approx(1e-6 / (4 * RING.period(9)), rel=1e-6)
    assert row["gap0_ps"] == pytest.approx(140.0)
    assert row["gap6_ps"] == pytest.approx(2 * RING.period(9) * 1e12 - 120, abs=0.1)
    assert row["jitter_ps"] == pytest.approx(example().jitter(9, 4) * 1e12, abs=1e-3)


@pytest.mark.parametrize("damage", [lambda lines: lines[1:], lambda lines: lines[:-1],
                                    lambda lines: lines[:5] + [lines[5].replace(",", ",x", 1)] + lines[6:],
                                    lambda lines: [lines[0], lines[1].replace("jitter_ps", "jitter")] + lines[2:]])
def test_a_damaged_table_fails(tmp_path, damage):
    path = tmp_path / "tt.csv"
    model.write_table(example(), path, "run/model.json")
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(model.ModelError):
        model.read_table(path)


def test_pick_prints_the_code_and_ratio(tmp_path, capsys):
    model.write_table(example(), tmp_path / "tt.csv", "run/model.json")
    assert model.main(["pick", "--corner", "tt", "--frequency", "350e6", "--tables", str(tmp_path)]) == 0
    rows = {(code, ratio): 1 / (ratio * RING.period(code)) for code in codes.CODES for ratio in codes.RATIOS}
    code, ratio = model.nearest_setting(350e6, rows)
    assert capsys.readouterr().out.startswith(f"ring code {code}, /{ratio}:")


@pytest.mark.parametrize("arguments", [["--frequency", "2e9"], ["--frequency", "1e6"], ["--corner", "slow", "--frequency", "350e6"]])
def test_pick_out_of_reach_or_without_a_table_fails(tmp_path, capsys, arguments):
    model.write_table(example(), tmp_path / "tt.csv", "run/model.json")
    assert model.main(["pick", "--tables", str(tmp_path), *arguments]) == 1
    assert capsys.readouterr().err.startswith("model: ")


def test_table_needs_every_corner(tmp_path, capsys):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"model": example().to_dict()}))
    assert model.main(["table", str(tmp_path / "out"), str(path)]) == 1
    assert "slow, fast" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_table_writes_each_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    paths = []
    for corner in model.CORNERS:
        paths.append(tmp_path / f"{corner}.json")
        paths[-1].write_text(json.dumps({"model": example().to_dict() | {"corner": corner}}))
    assert model.main(["table", str(tmp_path / "out"), *map(str, paths)]) == 0
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["fast.csv", "slow.csv", "tt.csv"]


def test_table_names_its_run_inside_the_project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    paths = []
    for corner in model.CORNERS:
        path = tmp_path / "clone" / "build" / "signoff" / corner / "model.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"model": example().to_dict() | {"corner": corner}}))
        paths.append(str(path))
    assert model.main(["table", "out", *paths, "--label", "CI run of commit abc1234"]) == 0
    first = (tmp_path / "out" / "tt.csv").read_text().splitlines()[0]
    assert "from clone/build/signoff/tt/model.json of the CI run of commit abc1234;" in first
    assert str(tmp_path) not in first


def test_a_run_outside_the_project_and_any_build_folder_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert model.project_path(tmp_path / "build" / "a.json") == "build/a.json"
    assert model.project_path(tmp_path.parent / "clone" / "build" / "a.json") == "build/a.json"
    with pytest.raises(model.ModelError):
        model.project_path(Path("/nowhere") / "run" / "model.json")
