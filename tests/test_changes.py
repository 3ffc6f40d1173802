import numpy as np
import pytest

from anaphix import changes, codes, cosim, waveform
from synthetic import pulse_train, timebase, toggling

NS = 1e-9
VT = 0.7
VDD = 1.2
EN = 2 * NS
LOADS_AT = (20 * NS, 40 * NS)      # busy rises as each running word is loaded
END = 100 * NS
RING_MHZ = {31: 400.0, 32: 390.0}


def levels(code, ratio, gap_code):
    sel, trim = codes.thermometer(code)
    div1, div0 = codes.divide_bits(ratio)
    gap2, gap1, gap0 = codes.gap_bits(gap_code)
    values = {f"sel{k}": sel[k - 1] for k in range(1, 16)} | {f"trim{k}": trim[k - 1] for k in range(1, 4)}
    return values | {"div0": div0, "div1": div1, "rgap0": gap0, "rgap1": gap1, "rgap2": gap2}


def run(targets=None, periods=None, extra=()):
    """Columns of a run whose codes step at 25 and 45 ns and whose PhiT has the given period in each window."""
    time = timebase(END)
    targets = targets or changes.targets()
    periods = periods or [2 * 1e-6 / RING_MHZ[code] * ratio / 2 for code, ratio, _ in targets]
    steps = [0.0, 25 * NS, 45 * NS, END]
    columns = {"time": time}
    for name in levels(*targets[0]):
        values = np.zeros_like(time)
        for (start, stop), target in zip(zip(steps, steps[1:]), targets):
            values[(time >= start) & (time < stop)] = levels(*target)[name] * VDD
        columns[f"xdut.{name}" if name.startswith(("sel", "trim", "rgap")) else name] = values
    starts = []
    for (start, stop), period in zip(zip(steps, steps[1:]), periods):
        starts += list(np.arange(max(start, EN) + 0.5 * NS, stop - period, period))
    half = [period / 2 - 0.3 * NS for period in periods]
    columns["load_t"] = pulse_train(time, starts, min(half), VT)
    columns["load_d"] = pulse_train(time, [start + min(periods) / 2 for start in starts], min(half), VT)
    columns["load_tb"] = VT - columns["load_t"]
    columns["load_db"] = VT - columns["load_d"]
    columns["load_d"] += pulse_train(time, list(extra), 0, 0.5 * VT)
    columns["en"] = toggling(time, [EN], VDD)
    columns["busy"] = toggling(time, [LOADS_AT[0], LOADS_AT[0] + 3 * NS, LOADS_AT[1], LOADS_AT[1] + 3 * NS], VDD)
    columns["refused"] = np.zeros_like(time)
    return columns


def test_schedule_steps_up_then_back_with_a_longer_ratio_and_gap():
    words = changes.words(40 * NS)
    assert [(word.code, word.ratio, word.gap_code) for word in words] == changes.targets()
    assert words[1].offset == pytest.approx(10 * NS) and words[2].offset == pytest.approx(28 * NS)
    assert words[0].bits() == 1 << 11 | 31 << 5


def test_a_clean_run_has_no_errors():
    found = changes.measure(run(), VT, VDD, RING_MHZ.__getitem__)
    assert found["change_code_errors"] == 0
    assert found["change_runts"] == 0
    assert found["change_overlap_ps"] == 0
    assert found["change_refused"] == 0
    assert found["change_frequency_error_pct"] < 1


def test_a_word_that_never_arrives_counts():
    stuck = [changes.targets()[0]] * 2 + [changes.targets()[2]]
    found = changes.measure(run(targets=stuck), VT, VDD, RING_MHZ.__getitem__)
    assert found["change_code_errors"] == 1


def test_frequency_error_reads_the_worst_window_in_either_order():
    right = [2e-6 / RING_MHZ[code] * ratio / 2 for code, ratio, _ in changes.targets()]
    for index in (0, 2):
        periods = list(right)
        periods[index] *= 1.25
        found = changes.measure(run(periods=periods), VT, VDD, RING_MHZ.__getitem__)
        assert found["change_frequency_error_pct"] == pytest.approx(20, abs=1)


def test_a_runt_counts():
    found = changes.measure(run(extra=[53 * NS]), VT, VDD, RING_MHZ.__getitem__)
    assert found["change_runts"] == 1


def test_a_run_without_en_fails():
    columns = run()
    columns["en"] = np.zeros_like(columns["time"])
    with pytest.raises(waveform.MeasurementError):
        changes.measure(columns, VT, VDD, RING_MHZ.__getitem__)


def test_a_missing_control_fails():
    columns = run()
    del columns["xdut.sel8"]
    with pytest.raises(KeyError):
        changes.measure(columns, VT, VDD, RING_MHZ.__getitem__)


def test_host_loads_each_word_when_the_sequencer_is_free():
    text = cosim.host(changes.words(40 * NS), 22 * NS)
    assert text.count("while (busy) wait_tick;") == 3
    assert "#21.9500 rst_n = 1'b1;" in text
    assert text.count("send(12'h") == 3
    assert "send(12'h" + format(changes.words(40 * NS)[1].bits(), "03x") in text


def test_host_times_the_first_load_edge():
    # reset at 3 ns, two edges and twelve bits at 1 ns, so the shift starts 4.5 ns later for a load edge at 22 ns
    text = cosim.host(changes.words(40 * NS), 3 * NS, 22 * NS)
    assert text.index("#4.5000;") < text.index("send(12'h")
    with pytest.raises(ValueError):
        cosim.host(changes.words(40 * NS), 3 * NS, 10 * NS)
