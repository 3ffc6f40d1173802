import math

import numpy as np
import pytest

from anaphix import chain, model
from synthetic import pulse_train, timebase, toggling

NS = 1e-9
VDD = 1.2
VT = 0.7
EN = chain.EN_RISE


@pytest.mark.parametrize("gap_code, ratio", [(0, 2), (2, 2), (6, 8), (7, 16)])
def test_smallest_ratio_of_a_gap_code(gap_code, ratio):
    assert chain.smallest_ratio(gap_code) == ratio


def write_table(folder, corner="tt", mhz=lambda code, ratio: 1150 / 1.025 ** code / ratio):
    columns = ["code", "ratio", "frequency_mhz", *(f"gap{gap}_ps" for gap in range(8)), "jitter_ps"]
    lines = ["# generated for a test", ",".join(columns)]
    for code in range(64):
        for ratio in (2, 4, 8, 16):
            lines.append(",".join(str(value) for value in [code, ratio, mhz(code, ratio), *[100.0] * 8, 0.3]))
    (folder / f"{corner}.csv").write_text("\n".join(lines) + "\n")


def nearest(fout, smallest):
    """The smallest ratio that reaches fout, and its slowest code at or above fout."""
    for ratio in (ratio for ratio in (2, 4, 8, 16) if ratio >= smallest):
        options = {code: 1150e6 / 1.025 ** code / ratio for code in range(64)}
        if min(options.values()) <= fout <= max(options.values()):
            return max(code for code in options if options[code] >= fout), ratio


# At 100 MHz code 43 (99.5 MHz) is nearer on a log scale, but below the target, so code 42 (102 MHz) is taken.
@pytest.mark.parametrize("fout, code, ratio", [(30e6, 35, 16), (60e6, 35, 8), (100e6, 42, 4), (350e6, 20, 2)])
def test_setting_is_the_nearest_at_or_above_in_the_table(tmp_path, fout, code, ratio):
    write_table(tmp_path)
    found = chain.setting(fout, "tt", 2, tmp_path)
    assert found[:2] == (code, ratio) == nearest(fout, 2)
    assert found[2] == pytest.approx(1150e6 / 1.025 ** code / ratio, rel=1e-9)


def test_setting_keeps_the_long_gap_legal(tmp_path):
    write_table(tmp_path)
    code, ratio, _ = chain.setting(60e6, "tt", chain.smallest_ratio(chain.LONG_GAP), tmp_path)
    assert ratio == 8
    assert (code, ratio) == nearest(60e6, 8)


def test_setting_outside_the_table_fails(tmp_path):
    write_table(tmp_path)
    with pytest.raises(model.ModelError):
        chain.setting(1e9, "tt", 2, tmp_path)


def test_setting_of_a_missing_corner_fails(tmp_path):
    write_table(tmp_path)
    with pytest.raises(model.ModelError):
        chain.setting(60e6, "slow", 2, tmp_path)


def test_ring_runs_take_their_length_and_step_from_earlier_runs(monkeypatch):
    periods = {0: 1.1e-9, 63: 6.6e-9, 30: 3.7e-9}
    calls = []

    def ring_period(code, guess, vdd, divider=False, step=None):
        calls.append((code, guess, step))
        return periods[code]

    monkeypatch.setattr(chain.frequency, "ring_period", ring_period)
    ring = chain.ring_runs(1.08)
    assert [ring(code) for code in (0, 63, 30)] == pytest.approx([1e-6 / periods[code] for code in (0, 63, 30)])
    assert calls[0] == (0, chain.frequency.FIRST_GUESS, chain.frequency.FIRST_STEP)
    step = 1.1e-9 / chain.frequency.STEPS_PER_PERIOD
    assert calls[1] == (63, pytest.approx(1.1e-9 * chain.frequency.SPAN_GUESS), pytest.approx(step))
    assert calls[2] == (30, pytest.approx(1.1e-9 + 5.5e-9 * 30 / 63), pytest.approx(step))


def ring_and_taps(wrong=None):
    """A 1 GHz ring from 0.5 ns after en and taps that toggle 30 ps after every ratio/2-th rising edge."""
    time = timebase(EN + 54 * NS)
    rises = [EN + 0.5 * NS + k * NS for k in range(54)]
    ring = toggling(time, sorted(rises + [rise + 0.5 * NS for rise in rises]), VDD)
    columns = {"time": time, "ring": ring}
    for name, ratio in chain.TAPS.items():
        step = ratio // 2 + (1 if name == wrong else 0)
        columns[name] = toggling(time, [rise + 30e-12 for rise in rises[::step]], VDD)
    return time, columns


def test_taps_of_a_good_divider():
    time, columns = ring_and_taps()
    assert chain.tap_errors(time, columns, VDD, EN) == 0


@pytest.mark.parametrize("wrong", ["q2", "q16"])
def test_a_tap_with_the_wrong_ratio_is_an_error(wrong):
    time, columns = ring_and_taps(wrong)
    assert chain.tap_errors(time, columns, VDD, EN) > 0


def test_a_stopped_tap_is_an_error():
    time, columns = ring_and_taps()
    columns["q8"] = np.zeros_like(time)
    assert chain.tap_errors(time, columns, VDD, EN) == 1


def powered(time, start, stop):
    """0 before start, 1 after stop, linear in between."""
    return np.clip((time - start) / (stop - start), 0, 1)


def whole_run(first_high=VT, overlap=False, parked=(3.0 * NS, 3.4 * NS)):
    """Taps as above, vdd from 1.5 to 2.5 ns, and outputs at 250 MHz (4 ns): lt from 2 ns after en, ld 2 ns later,
    1.6 ns flat tops; the complement loads come up in 200 ps from the moments in parked; 1 mA from vdd and 2 mA
    from vt."""
    time, columns = ring_and_taps()
    starts = [EN + 2 * NS + k * 4 * NS for k in range(13)]
    lt = pulse_train(time, starts, 1.6 * NS, VT)
    ld = pulse_train(time, [start + 2 * NS for start in starts], 1.6 * NS, VT)
    ld = np.where(time < EN + 6.5 * NS, ld * first_high / VT, ld)
    if overlap:
        ld = np.maximum(ld, pulse_train(time, [EN + 3.55 * NS], 0.1 * NS, VT))
    ltb = (VT - lt) * powered(time, parked[0], parked[0] + 0.2 * NS)
    ldb = (VT - ld) * powered(time, parked[1], parked[1] + 0.2 * NS)
    named = {f"xdut.{name}": values for name, values in columns.items() if name != "time"}
    return {"time": time, **named, "vdd": VDD * powered(time, 1.5 * NS, 2.5 * NS), "load_t": lt, "load_tb": ltb,
            "load_d": ld, "load_db": ldb, "i(vvdd)": np.full_like(time, -1e-3), "i(vvt)": np.full_like(time, -2e-3)}


def test_measure_a_clean_run():
    found = chain.measure(whole_run(), VT, VDD, 250e6)
    assert found["errors"] == 0
    assert found["settle_cycles"] == 1
    assert found["startup_overlap_ps"] == 0
    assert found["fout_mhz"] == pytest.approx(250, rel=1e-4)
    assert found["power_mw"] == pytest.approx(1.2 + 1.4, rel=1e-6)


def test_a_low_first_pulse_delays_settling():
    found = chain.measure(whole_run(first_high=VT - 0.05), VT, VDD, 250e6)
    assert found["settle_cycles"] == 2
    assert found["errors"] == 0


def test_a_startup_overlap_is_measured():
    found = chain.measure(whole_run(overlap=True), VT, VDD, 250e6)
    # the bump on ld is above 70 mV from 0.01 ns after it starts, and lt falls through 70 mV at 0.24 ns
    assert found["startup_overlap_ps"] == pytest.approx(230, abs=0.5)


def truncated(columns, stop):
    inside = columns["time"] <= stop
    return {name: values[inside] for name, values in columns.items()}


def test_the_judged_window_follows_the_measured_period():
    # Judged at 240 MHz, the 250 MHz run is 4.2 % fast, within the 10 % allowed. It ends 0.15 ns after a PhiD
    # starts at en + 52 ns, so two periods at 240 MHz (8.33 ns) before the end reach back to the PhiD at en + 44 ns
    # as well. The judged window is two measured periods from a quarter period before the PhiT at en + 42 ns.
    columns = truncated(whole_run(), EN + 52.15 * NS)
    found = chain.measure(columns, VT, VDD, 240e6)
    assert found["fout_mhz"] == pytest.approx(250, rel=1e-4)
    assert found["errors"] == 0
    assert found["power_mw"] == pytest.approx(1.2 + 1.4, rel=1e-6)


def test_a_missing_pulse_in_the_judged_window_is_an_error():
    columns = truncated(whole_run(), EN + 52.15 * NS)
    time = columns["time"]
    # the PhiD of en + 48 ns is left out
    columns["load_d"] = np.where((time > EN + 47.9 * NS) & (time < EN + 50 * NS), 0.0, columns["load_d"])
    assert chain.measure(columns, VT, VDD, 240e6)["errors"] >= 1


def test_a_wrong_frequency_is_an_error():
    found = chain.measure(whole_run(), VT, VDD, 350e6)
    assert found["errors"] >= 1


@pytest.mark.parametrize("parked", [(3.0 * NS, 3.4 * NS), (3.4 * NS, 3.0 * NS)])
def test_park_is_timed_from_vdd_to_the_later_load(parked):
    # vdd passes 90 % at 2.4 ns, and the later load passes 90 % of vt 180 ps after it starts at 3.4 ns
    found = chain.measure(whole_run(parked=parked), VT, VDD, 250e6)
    assert found["park_ns"] == pytest.approx(3.58 - 2.4, abs=1e-3)


def test_loads_parked_before_vdd_have_no_park_time():
    found = chain.measure(whole_run(parked=(1.0 * NS, 1.2 * NS)), VT, VDD, 250e6)
    assert found["park_ns"] == 0


def test_a_dip_before_en_restarts_the_park_time():
    columns = whole_run()
    time = columns["time"]
    columns["load_tb"] = columns["load_tb"] - np.interp(time, [6 * NS, 6.1 * NS, 6.2 * NS], [0, 0.2, 0], left=0, right=0)
    # the dip is back above 0.63 V at 6.2 - 0.07 * 0.1 / 0.2 ns
    assert chain.measure(columns, VT, VDD, 250e6)["park_ns"] == pytest.approx(6.165 - 2.4, abs=1e-3)


def test_a_load_that_is_not_parked_at_en_has_no_park_time():
    columns = whole_run(parked=(3.0 * NS, EN + 0.1 * NS))
    assert math.isnan(chain.measure(columns, VT, VDD, 250e6)["park_ns"])
    columns = whole_run()
    columns["load_db"] = np.where(columns["time"] < EN + 1 * NS, 0.6, columns["load_db"])
    assert math.isnan(chain.measure(columns, VT, VDD, 250e6)["park_ns"])


def test_park_without_vdd_fails():
    columns = whole_run()
    columns["vdd"] = np.zeros_like(columns["time"])
    assert math.isnan(chain.measure(columns, VT, VDD, 250e6)["park_ns"])
    del columns["vdd"]
    with pytest.raises(KeyError):
        chain.measure(columns, VT, VDD, 250e6)
