import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from anaphix import divider, model, waveform
from synthetic import timebase, toggling

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.2
EN = 0.5 * NS
FIRST = 1.0 * NS          # first rising clk edge after en, then one every ns
EDGES = 68


def run(stage=0.3 * NS, buffer=0.1 * NS, mux=0.15 * NS, drop=None, late=0, q4_every=1, glitch=None):
    """Columns of an ideal divider on a 1 GHz clk. Each toggle stage changes stage after its clock's rise, so q16
    comes 1.3 ns after its clk edge. drop leaves out one edge of q2 (by clk edge number), late moves every switch of
    clkout one count later, q4_every = 2 halves q4's rate and glitch adds a 200 ps pulse to clkout at that time."""
    time = timebase(FIRST + EDGES * NS)
    rises = [(FIRST + index * NS, index + 1) for index in range(EDGES)]
    clk = VDD - toggling(time, sorted([moment - 0.5 * NS for moment, _ in rises] + [moment for moment, _ in rises]),
                         VDD)
    edges = {"clk": rises}
    for name, source, every in (("tap2", "clk", 1), ("q4", "tap2", q4_every), ("q8", "q4", 1), ("tap16", "q8", 1)):
        source_rises = edges[source] if source == "clk" else edges[source][::2]
        edges[name] = [(moment + stage, cause) for moment, cause in source_rises[::every]]
    edges["q2"] = [(moment + buffer, cause) for moment, cause in edges["tap2"] if cause != drop]
    edges["q16"] = [(moment + buffer, cause) for moment, cause in edges["tap16"]]

    clkout = []
    settings = [(ratio, first + (16 * late if first > 1 else 0)) for ratio, first in divider.SETTINGS]
    for (ratio, first), (_, following) in zip(settings, [*settings[1:], (None, 10 ** 6)]):
        tap = divider.MUX_INPUTS[ratio]
        clkout += [moment + mux for moment, cause in edges[tap] if first <= cause < following]
    columns = {"time": time, "clk": clk, "en": VDD * (time > EN)}
    for name in ("tap2", "q4", "q8", "tap16", "q2", "q16"):
        saved = "xdut." * (name in ("tap2", "tap16")) + name
        columns[saved] = toggling(time, [moment for moment, _ in edges[name]], VDD)
    columns["clkout"] = toggling(time, clkout, VDD)
    if glitch:
        pulse = np.interp(time, [glitch, glitch + 0.1 * NS, glitch + 0.2 * NS], [0, VDD, 0], left=0, right=0)
        columns["clkout"] = np.maximum(columns["clkout"], pulse)
    return columns


def test_expected_edges_of_a_setting_change():
    assert divider.expected_edges([(16, 1), (2, 17), (8, 19)], 29) == [1, 9, 17, 18, 19, 23, 27]


def test_a_good_divider_has_no_errors():
    found = divider.measure(run(), VDD)
    assert found["errors"] == 0
    assert found["clk_mhz"] == pytest.approx(1000, rel=1e-4)
    # q16 at 4 stages and its buffer, 1.3 ns, clkout at /16 4 stages and the mux, 1.35 ns
    assert found["delay_ps"] == pytest.approx(1350, abs=2)


@pytest.mark.parametrize("buffer, mux, longest", [(0.1, 0.15, 1350), (0.2, 0.05, 1400)])
def test_delay_is_the_longest_of_the_outputs(buffer, mux, longest):
    found = divider.measure(run(buffer=buffer * NS, mux=mux * NS), VDD)
    assert found["errors"] == 0
    assert found["delay_ps"] == pytest.approx(longest, abs=2)


def test_a_missed_edge_is_an_error():
    found = divider.measure(run(drop=20), VDD)
    assert found["q2_errors"] >= 1
    assert found["errors"] == found["q2_errors"]


def test_a_tap_at_twice_its_ratio_is_an_error():
    found = divider.measure(run(q4_every=2), VDD)
    assert found["q4_errors"] > 0
    assert found["q8_errors"] > 0


def test_a_late_switch_of_clkout_is_an_error():
    found = divider.measure(run(late=1), VDD)
    assert found["clkout_errors"] > 0
    assert found["errors"] == found["clkout_errors"]


def test_a_glitch_on_clkout_is_an_error():
    # clkout is low at /16 between its fall at 10.35 ns and the switch to /2 at 17.3 ns
    assert divider.measure(run(glitch=12.4 * NS), VDD)["clkout_errors"] >= 1


def test_a_missing_column_fails():
    columns = run()
    del columns["clkout"]
    with pytest.raises(waveform.MeasurementError):
        divider.measure(columns, VDD)


def test_en_that_never_rises_fails():
    columns = run()
    columns["en"] = np.zeros_like(columns["time"])
    with pytest.raises(waveform.MeasurementError):
        divider.measure(columns, VDD)


def test_a_garbled_waveform_fails():
    with pytest.raises(waveform.MeasurementError):
        divider.measure(waveform.read(CASES / "divider_garbled.txt"), VDD)


def test_ring_top_from_the_model_tables(tmp_path):
    columns = ["code", "ratio", "frequency_mhz", *(f"gap{gap}_ps" for gap in range(8)), "jitter_ps"]
    lines = ["# generated for a test", ",".join(columns)]
    lines += [",".join(str(value) for value in [code, ratio, 1900 / (1 + code / 10) / ratio, *[100.0] * 8, 0.3])
              for code in reversed(range(64)) for ratio in (16, 4, 8, 2)]
    (tmp_path / "fast.csv").write_text("\n".join(lines) + "\n")
    assert divider.ring_top_mhz("fast", tmp_path) == pytest.approx(1900)
    with pytest.raises(model.ModelError):
        divider.ring_top_mhz("nokit", tmp_path)


def test_bench_outside_signoff_fails():
    done = subprocess.run([sys.executable, "-m", "anaphix.divider"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"}, cwd=Path(__file__).parent.parent)
    assert done.returncode != 0
