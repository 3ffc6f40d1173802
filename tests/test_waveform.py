import math
from pathlib import Path

import numpy as np
import pytest

from anaphix import waveform
from synthetic import pulse_train, timebase

CASES = Path(__file__).parent / "cases"
VT = 0.7
NS = 1e-9


def two_phases(ld_offset):
    """lt rises at 1, 3, 5 ns and ld at 2 + ld_offset, ...; 600 ps flat tops, 100 ps edges."""
    time = timebase(8 * NS)
    lt = pulse_train(time, [1 * NS, 3 * NS, 5 * NS], 0.6 * NS, VT)
    ld = pulse_train(time, [(2 + ld_offset) * NS, (4 + ld_offset) * NS, (6 + ld_offset) * NS], 0.6 * NS, VT)
    return time, lt, ld


def test_crossings_of_a_ramp_by_direction():
    time = timebase(1 * NS)
    volts = np.interp(time, [0, 0.2 * NS, 0.6 * NS, 0.8 * NS], [0, 1.0, 1.0, 0])
    assert waveform.crossings(time, volts, 0.25, "rise") == pytest.approx([0.05 * NS], abs=1e-14)
    assert waveform.crossings(time, volts, 0.25, "fall") == pytest.approx([0.75 * NS], abs=1e-14)
    with pytest.raises(ValueError):
        waveform.crossings(time, volts, 0.25, "up")


@pytest.mark.parametrize("offset, t_to_d, d_to_t", [(0.05, 270, 170), (-0.05, 170, 270)])
def test_gaps_in_both_orders(offset, t_to_d, d_to_t):
    time, lt, ld = two_phases(offset)
    window = (0, 8 * NS)
    after_t = waveform.gaps(time, lt, ld, 0.1 * VT, 0.5 * VT, window)
    after_d = waveform.gaps(time, ld, lt, 0.1 * VT, 0.5 * VT, window)
    assert np.array(after_t) * 1e12 == pytest.approx([t_to_d] * 3, abs=0.5)
    assert np.array(after_d) * 1e12 == pytest.approx([d_to_t] * 2, abs=0.5)
    assert min(after_t + after_d) * 1e12 == pytest.approx(170, abs=0.5)


def test_an_overlap_gives_a_negative_gap_and_its_length():
    time, lt, ld = two_phases(-0.25)
    # ld starts to rise at 1.75 ns (10 % at 1.76 ns) while lt falls through 10 % at 1.79 ns
    gaps = waveform.gaps(time, lt, ld, 0.1 * VT, 0.5 * VT, (0, 2.5 * NS))
    assert gaps[0] * 1e12 == pytest.approx(-30, abs=0.5)
    assert waveform.overlap(time, lt, ld, 0.1 * VT, (0, 2.5 * NS)) * 1e12 == pytest.approx(30, abs=0.5)
    assert waveform.overlap(time, ld, lt, 0.1 * VT, (0, 2.5 * NS)) * 1e12 == pytest.approx(30, abs=0.5)


def test_a_rebound_above_ten_percent_ends_the_falling_phase_late():
    time, lt, ld = two_phases(0.05)
    bump = np.interp(time, [1.85 * NS, 1.9 * NS, 1.95 * NS], [0, 0.15, 0], left=0, right=0)
    gaps = waveform.gaps(time, lt + bump, ld, 0.1 * VT, 0.5 * VT, (1.5 * NS, 2.5 * NS))
    # the bump falls back through 70 mV at 1.9 + 0.05 * 8 / 15 ns; ld crosses at 2.06 ns
    assert gaps[0] * 1e12 == pytest.approx(2060 - (1900 + 50 * 8 / 15), abs=0.5)
    assert len(waveform.pulses(time, lt + bump, 0.1 * VT, 0.5 * VT)) == 3


def test_high_level_before_the_fall():
    time = timebase(4 * NS)
    volts = pulse_train(time, [1 * NS], 1.0 * NS, VT - 0.010)
    volts += np.interp(time, [0, 1.5 * NS, 2.1 * NS, 2.11 * NS], [0, 0, 0.004, 0], left=0, right=0)
    levels = waveform.high_levels(time, volts, VT, (0, 4 * NS))
    # the fall begins at 2.1 ns and passes 90 % at 2.1 + 0.1 * (0.07 / 0.69) ns; 100 ps before that the bump adds 3.3 mV
    assert len(levels) == 1
    assert (levels[0] - VT) * 1e3 == pytest.approx(-10 + 4 * (2.1 + 0.01014 - 0.1 - 1.5) / 0.6, abs=0.2)


def test_low_level_before_the_rise():
    time = timebase(4 * NS)
    volts = pulse_train(time, [2 * NS], 1.0 * NS, VT) + 0.02
    assert waveform.low_levels(time, volts, VT, (0, 4 * NS)) == pytest.approx([0.02], abs=1e-4)


@pytest.mark.parametrize("rise, fall", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_edges_report_ten_to_ninety(rise, fall):
    time = timebase(4 * NS)
    volts = pulse_train(time, [1 * NS], 1.0 * NS, VT, rise, fall)
    found = waveform.edges(time, volts, VT, (0, 4 * NS))
    assert sorted(np.array(found) * 1e12) == pytest.approx(sorted([0.8 * rise * 1e12, 0.8 * fall * 1e12]), abs=0.5)
    assert max(found) * 1e12 == pytest.approx(160, abs=0.5)


@pytest.mark.parametrize("late", [30e-12, -30e-12])
def test_skew_of_a_late_or_early_complement(late):
    time = timebase(4 * NS)
    true = pulse_train(time, [1 * NS], 1.0 * NS, VT)
    complement = VT - pulse_train(time, [1 * NS + late], 1.0 * NS, VT)
    assert np.array(waveform.skews(time, true, complement, VT, (0, 4 * NS))) * 1e12 == pytest.approx([30, 30], abs=0.5)


def test_period_from_rising_edges():
    time, lt, _ = two_phases(0)
    assert waveform.period(time, lt, 0.35, (0, 8 * NS)) == pytest.approx(2 * NS, abs=1e-14)
    with pytest.raises(waveform.MeasurementError):
        waveform.period(time, lt, 0.35, (0, 2 * NS))


def test_read_a_written_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time  v(lt)  i(vvdd)\n 0.0  0.1  -1e-3\n 1e-12  0.2  -2e-3\n")
    columns = waveform.read(path, ["time", "v(lt)"])
    assert list(columns) == ["time", "lt", "i(vvdd)"]
    assert columns["lt"] == pytest.approx([0.1, 0.2])


@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt", "headless.txt", "backwards.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(waveform.MeasurementError):
        waveform.read(CASES / name)


def test_a_missing_column_fails():
    with pytest.raises(waveform.MeasurementError):
        waveform.read(CASES / "garbled.txt".replace("garbled", "backwards"), ["v(ld)"])


def test_an_edge_cut_by_the_end_of_the_run_is_left_out():
    time = timebase(2.02 * NS)
    volts = pulse_train(time, [1 * NS, 1.95 * NS], 0.5 * NS, VT)
    # the second rise is past 50 % but short of 90 % when the run ends at 2.02 ns
    assert np.array(waveform.edges(time, volts, VT, (0, 2.02 * NS))) * 1e12 == pytest.approx([80, 80], abs=0.5)


def test_a_runt_that_turns_back_fails():
    time = timebase(3 * NS)
    volts = np.interp(time, [0, 1 * NS, 1.1 * NS, 1.2 * NS], [0, 0, 0.8 * VT, 0])
    with pytest.raises(waveform.MeasurementError):
        waveform.edges(time, volts, VT, (0, 3 * NS))
