import numpy as np
import pytest

from anaphix import gapstep, waveform
from synthetic import pulse_train, timebase, toggling

NS = 1e-9
VT = 0.7
VDD = 1.2
PERIOD = 10 * NS


def outputs(stop=60 * NS, dropped=()):
    """clk with rising edges every 10 ns from 5 ns, PhiT a gap after each rise and PhiD a gap after each fall,
    with the PhiD pulses of the periods in dropped left out."""
    time = timebase(stop)
    rises = np.arange(5 * NS, stop, PERIOD)
    clk = toggling(time, sorted([*rises, *(rises + PERIOD / 2)]), VDD)
    phit = pulse_train(time, rises + 0.5 * NS, 3.5 * NS, VT)
    phid = pulse_train(time, [rise + PERIOD / 2 + 0.5 * NS for index, rise in enumerate(rises) if index not in dropped],
                       3.5 * NS, VT)
    return time, {"time": time, "clk": clk, "lt": phit, "ld": phid}


def test_every_period_with_one_pulse_per_phase_passes():
    time, columns = outputs()
    assert gapstep.pulse_errors(time, columns, VT, VDD, 6 * NS) == 0


def test_a_lost_pulse_counts_once_and_the_open_last_period_is_left_out():
    time, columns = outputs(dropped=(2,))
    assert gapstep.pulse_errors(time, columns, VT, VDD, 6 * NS) == 1
    time, columns = outputs(stop=57 * NS, dropped=(2, 5))
    assert gapstep.pulse_errors(time, columns, VT, VDD, 6 * NS) == 1


def test_an_extra_pulse_counts():
    time, columns = outputs()
    columns["lt"] = np.maximum(columns["lt"], pulse_train(time, [31 * NS], 0.5 * NS, VT))
    assert gapstep.pulse_errors(time, columns, VT, VDD, 6 * NS) == 1


def test_too_few_clk_edges_fail():
    time, columns = outputs(stop=20 * NS)
    with pytest.raises(waveform.MeasurementError):
        gapstep.pulse_errors(time, columns, VT, VDD, 16 * NS)


def test_schedule_moves_each_changing_bit_once_per_step():
    enable, changes = gapstep.schedule(0.8 * NS)
    first = gapstep.STEPS[0]
    assert enable < gapstep.RING_START + 1 / (gapstep.RATIO * gapstep.FOUT)
    # 3 to 4 to 3 to 4 changes all three bits at every step
    assert len(changes) == 3 * len(gapstep.STEPS)
    early = min(changes[:3], key=lambda change: change[1])
    assert early[0] == 2 and early[2] == 1
    assert early[1] - max(moment for _, moment, _ in changes[:3]) == pytest.approx(first.moments[2] - first.moments[0])


def test_moments_are_measured_from_the_last_q16_rise_and_must_lie_in_the_window():
    time = timebase(40 * NS)
    columns = {"q16": toggling(time, [10 * NS, 20 * NS], VDD)}
    found = gapstep.step_moments(time, columns, VDD, [(0, 12 * NS, 1), (2, 13.5 * NS, 0)])
    assert [bit for bit, _ in found] == [0, 2]
    assert [delay for _, delay in found] == pytest.approx([2 * NS, 3.5 * NS], abs=0.05 * NS)
    with pytest.raises(gapstep.SetupError):
        gapstep.step_moments(time, columns, VDD, [(1, 15 * NS, 1)])
    with pytest.raises(gapstep.SetupError):
        gapstep.step_moments(time, columns, VDD, [(1, 5 * NS, 1)])


def test_a_missing_waveform_fails(tmp_path):
    (tmp_path / "gapstep.txt").write_text("time v(clk)\n0 0\n1e-9 1.2\n")
    with pytest.raises(waveform.MeasurementError):
        waveform.read(tmp_path / "gapstep.txt", ("time", *gapstep.SAVED))
