import math

import numpy as np
import pytest

from anaphix import chain
from synthetic import pulse_train, timebase, toggling

NS = 1e-9
VDD = 1.2
VT = 0.7
EN = chain.EN_RISE


@pytest.mark.parametrize("fout, ratio", [(350, 2), (60, 4), (30, 8), (200, 2), (100, 4), (500, 2), (700, 2), (10, 16)])
def test_choose_ratio(fout, ratio):
    assert chain.choose_ratio(fout, 1150, 240) == ratio


def test_choose_ratio_prefers_the_smallest_that_fits():
    assert chain.choose_ratio(60, 730, 150) == 4
    assert chain.choose_ratio(100, 1660, 350) == 4
    assert chain.choose_ratio(350, 1660, 350) == 2


@pytest.mark.parametrize("fout, smallest, ratio", [(60, 8, 8), (30, 8, 8), (200, 8, 8), (200, 16, 16), (10, 8, 16),
                                                   (100, 8, 8), (350, 4, 4), (120, 16, 16)])
def test_choose_ratio_from_the_smallest_allowed(fout, smallest, ratio):
    assert chain.choose_ratio(fout, 1150, 240, smallest) == ratio


@pytest.mark.parametrize("gap_code, ratio", [(0, 2), (2, 2), (6, 8), (7, 16)])
def test_smallest_ratio_of_a_gap_code(gap_code, ratio):
    assert chain.smallest_ratio(gap_code) == ratio


def test_search_keeps_the_long_gap_legal():
    ring, asked = counted(TABLES["linear period"])
    code, ratio, ring_mhz = chain.search(60e6, ring, chain.smallest_ratio(chain.LONG_GAP))
    assert ratio == 8
    assert code == nearest(TABLES["linear period"], 480)


def nearest(table, target):
    return min(range(64), key=lambda code: abs(math.log(table[code] / target)))


def counted(table):
    asked = []

    def ring(code):
        asked.append(code)
        return table[code]

    return ring, asked


TABLES = {
    "geometric": [1150 / 1.025 ** code for code in range(64)],
    "linear period": [1e3 / (0.87 + 0.09 * code) for code in range(64)],
    "uneven": [1e3 / (0.87 + 0.09 * code + (0.3 if code >= 32 else 0) + 0.02 * (code % 4)) for code in range(64)],
}


@pytest.mark.parametrize("shape", TABLES)
@pytest.mark.parametrize("fout", [30e6, 45e6, 60e6, 72e6, 100e6, 150e6, 210e6, 350e6, 415e6])
def test_search_finds_the_nearest_code(shape, fout):
    table = TABLES[shape]
    ring, asked = counted(table)
    code, ratio, ring_mhz = chain.search(fout, ring)
    assert ratio == chain.choose_ratio(fout / 1e6, table[0], table[63])
    assert code == nearest(table, fout / 1e6 * ratio)
    assert ring_mhz == table[code]
    assert len(asked) == len(set(asked))


def test_search_of_a_near_linear_period_takes_few_runs():
    table = TABLES["linear period"]
    for fout in (30e6, 60e6, 100e6, 150e6, 350e6):
        ring, asked = counted(table)
        chain.search(fout, ring)
        assert asked[:2] == [0, 63]
        assert len(asked) <= 4


def test_search_of_a_geometric_table_takes_few_runs():
    ring, asked = counted(TABLES["geometric"])
    chain.search(60e6, ring)
    assert len(asked) <= 6


@pytest.mark.parametrize("fout, code", [(700e6, 0), (580e6, 0), (5e6, 63)])
def test_search_outside_the_range_takes_the_nearest_end(fout, code):
    ring, asked = counted(TABLES["geometric"])
    assert chain.search(fout, ring)[0] == code
    assert sorted(asked) == [0, 63]


def test_search_of_a_missing_run_fails():
    def ring(code):
        raise chain.ngspice.SimulationError(f"ring_code{code:02d}: meas tran second failed")

    with pytest.raises(chain.ngspice.SimulationError):
        chain.search(60e6, ring)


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
    assert calls[1] == (63, pytest.approx(1.1e-9 * chain.frequency.SPAN_GUESS), pytest.approx(10e-12))
    assert calls[2] == (30, pytest.approx(1.1e-9 + 5.5e-9 * 30 / 63), pytest.approx(10e-12))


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
