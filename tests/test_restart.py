import math

import numpy as np
import pytest

from anaphix import restart, waveform
from synthetic import pulse_train, timebase

NS = 1e-9
VT = 0.7
FOUT = 350e6
PERIOD = 1 / FOUT


def test_schedule_spreads_the_falls_over_one_period():
    moments = restart.schedule(FOUT)
    assert len(moments) == restart.MOMENTS + 1
    offsets = [(fall - rise) / PERIOD - restart.RUNNING for rise, fall in moments[:-1]]
    assert offsets == pytest.approx([0, 0.25, 0.5, 0.75])
    assert moments[1][0] - moments[0][1] == pytest.approx(restart.OFF)
    assert moments[-1][1] is None


def test_enable_source_rises_and_falls_in_order():
    text = restart.enable_source([(1e-9, 2e-9), (5e-9, None)], 1.2)
    numbers = [float(word) for word in text[4:-1].split()]
    moments, levels = numbers[0::2], numbers[1::2]
    assert moments == sorted(moments)
    assert levels == [0, 0, 1.2, 1.2, 0, 0, 1.2]


def test_runts_counts_only_pulses_that_turn_back():
    time = timebase(20 * NS)
    full = pulse_train(time, [1 * NS, 9 * NS], 2 * NS, VT)
    short = pulse_train(time, [5 * NS], 0, 0.5 * VT, rise=100e-12, fall=100e-12)
    assert waveform.runts(time, full, 0.1 * VT, 0.9 * VT) == 0
    assert waveform.runts(time, full + short, 0.1 * VT, 0.9 * VT) == 1


def test_runts_leaves_out_an_excursion_cut_by_the_end():
    time = timebase(10 * NS)
    rising = np.interp(time, [0, 9.9 * NS, 10 * NS], [0, 0, 0.5 * VT])
    assert waveform.runts(time, rising, 0.1 * VT, 0.9 * VT) == 0


def loads(time, t_starts, d_starts, width):
    columns = {"time": time}
    columns["lt"] = pulse_train(time, t_starts, width, VT)
    columns["ld"] = pulse_train(time, d_starts, width, VT)
    columns["ltb"] = VT - columns["lt"]
    columns["ldb"] = VT - columns["ld"]
    return columns


def test_complement_dip_without_its_phase_is_a_runt():
    time = timebase(12 * NS)
    columns = loads(time, [1 * NS], [6 * NS], 1 * NS)
    assert restart.runts(time, columns, VT) == 0
    columns["ldb"] = columns["ldb"] - pulse_train(time, [9 * NS], 0, 0.4 * VT)
    assert restart.runts(time, columns, VT) == 1


def test_overlap_of_phases_and_of_complements():
    time = timebase(12 * NS)
    apart = loads(time, [1 * NS], [4 * NS], 1 * NS)
    assert restart.overlap(time, apart, VT, 0) == 0
    touching = loads(time, [1 * NS], [2 * NS], 1 * NS)
    both = restart.overlap(time, touching, VT, 0)
    true_only = waveform.overlap(time, touching["lt"], touching["ld"], 0.1 * VT)
    assert true_only > 0
    assert both > true_only


def test_overlap_before_the_first_start_is_left_out():
    time = timebase(12 * NS)
    columns = loads(time, [5 * NS], [8 * NS], 1 * NS)
    columns["ltb"] = np.where(time < 2 * NS, 0.0, columns["ltb"])
    columns["ldb"] = np.where(time < 2 * NS, 0.0, columns["ldb"])
    assert restart.overlap(time, columns, VT, 0) > 1.5 * NS
    assert restart.overlap(time, columns, VT, 3 * NS) == 0


def test_park_time_from_a_falling_en():
    time = timebase(30 * NS)
    columns = loads(time, [1 * NS], [], 0)
    columns["ltb"] = np.interp(time, [0, 10 * NS, 13 * NS], [VT, VT, 0.5 * VT])
    columns["ltb"] = np.where(time > 13 * NS, np.interp(time, [13 * NS, 16 * NS], [0.5 * VT, VT]), columns["ltb"])
    parked = restart.park_time(time, columns, VT, 12 * NS, 28 * NS)
    expected = 13 * NS + 3 * NS * (0.9 - 0.5) / 0.5 - 12 * NS
    assert parked == pytest.approx(expected, abs=5e-12)


def test_park_time_between_long_time_points():
    # the waveform of the test above at 0.25 ns time points, as a run takes them once the stage is parked
    time = np.arange(0, 30 * NS, 0.25 * NS)
    columns = loads(time, [1 * NS], [], 0)
    columns["ltb"] = np.interp(time, [0, 10 * NS, 13 * NS, 16 * NS], [VT, VT, 0.5 * VT, VT])
    parked = restart.park_time(time, columns, VT, 12 * NS, 28 * NS)
    assert parked == pytest.approx(13 * NS + 3 * NS * (0.9 - 0.5) / 0.5 - 12 * NS, abs=1e-12)


def test_park_time_is_nan_when_a_complement_stays_low():
    time = timebase(30 * NS)
    columns = loads(time, [], [], 0)
    columns["ldb"] = np.where(time > 12 * NS, 0.3 * VT, VT)
    assert math.isnan(restart.park_time(time, columns, VT, 12 * NS, 28 * NS))


def test_a_late_start_is_a_fault():
    moments = [(1 * NS, 20 * NS), (30 * NS, None)]
    time = timebase(50 * NS)
    good = [1 * NS + 2 * NS + k * PERIOD for k in range(6)] + [30 * NS + 2 * NS + k * PERIOD for k in range(6)]
    late = good[:6] + [start + 0.3 * NS for start in good[6:]]
    assert 0.3 * NS > restart.START_SPREAD * PERIOD
    width = PERIOD / 2 - 0.6 * NS
    for starts, faults in ((good, 0), (late, 1)):
        columns = loads(time, starts, [start + PERIOD / 2 for start in starts], width)
        assert restart.start_faults(time, columns, VT, FOUT, moments) == faults
