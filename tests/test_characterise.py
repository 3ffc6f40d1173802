import re

import numpy as np
import pytest

from anaphix import characterise, codes, model, waveform
from synthetic import timebase, toggling

VDD = 1.2
TAPS = [300e-12, 350e-12, 480e-12, 690e-12, 1010e-12, 1380e-12]


def test_schedule_alternates_the_paths_and_fits_each_gap():
    schedule = characterise.gap_schedule(1.0)
    assert [gap.code for gap in schedule.gaps] == list(model.TAP_GAPS)
    assert [gap.falling for gap in schedule.gaps] == ["pt", "pd"] * 3
    assert [gap.rising for gap in schedule.gaps] == ["pd", "pt"] * 3
    for gap, nominal in zip(schedule.gaps, characterise.NOMINAL_TAPS):
        assert gap.window >= 1.5 * nominal + 0.5e-9
    # each code has a clk period of its own, so an even code's gap comes a half period into it, an odd one's at its end
    for before, after in zip(schedule.gaps, schedule.gaps[1:]):
        assert after.moment - before.moment == pytest.approx(
            before.window + 2 * after.window if before.code % 2 == 0 else after.window)
    assert schedule.stop == pytest.approx(schedule.gaps[-1].moment + schedule.gaps[-1].window)


def falling_edge(gap):
    """The clk falling edge inside the period of gap's code."""
    return gap.moment if gap.code % 2 == 0 else gap.moment - gap.window


def test_schedule_changes_the_code_inside_the_phid_before_its_period():
    schedule = characterise.gap_schedule(1.0)
    assert schedule.changes[0] == (0.0, 0)
    for (moment, code), before in zip(schedule.changes[1:], schedule.gaps):
        assert code == before.code + 1
        fall = falling_edge(before)
        assert fall + characterise.NOMINAL_TAPS[before.code] < moment < fall + before.window


def test_schedule_clock_ends_each_phase_at_its_gap():
    schedule = characterise.gap_schedule(1.0)
    levels = dict(schedule.clk)
    assert [level for _, level in schedule.clk] == [1 - index % 2 for index in range(len(schedule.clk))]
    for gap in schedule.gaps:
        assert levels[gap.moment] == (0 if gap.falling == "pt" else 1)


def test_schedule_scales_with_the_ring():
    one, two = characterise.gap_schedule(1.0), characterise.gap_schedule(2.0)
    assert two.stop - characterise.EN_AT == pytest.approx(2 * (one.stop - characterise.EN_AT))
    assert [gap.window for gap in two.gaps] == pytest.approx([2 * gap.window for gap in one.gaps])
    with pytest.raises(ValueError):
        characterise.gap_schedule(float("nan"))


def level_at(source, moment):
    """Value of an ngspice pwl(...) source at moment."""
    values = [float(word) for word in re.search(r"pwl\((.*)\)", source)[1].split()]
    return float(np.interp(moment, values[0::2], values[1::2]))


def test_gap_inputs_carry_the_scheduled_codes(monkeypatch):
    monkeypatch.setattr(characterise.ngspice, "deck", lambda title, body, includes=(): body)
    schedule = characterise.gap_schedule(1.3)
    deck = characterise.gap_deck(schedule, VDD, 0.7)
    sources = {name: re.search(rf"^v{name} .*$", deck, re.MULTILINE)[0] for name in ("gap0", "gap1", "gap2", "clk", "en")}
    moments = [moment for moment, _ in schedule.changes] + [schedule.stop]
    for (start, code), end in zip(schedule.changes, moments[1:]):
        middle = (start + end) / 2
        bits = [round(level_at(sources[name], middle) / VDD) for name in ("gap2", "gap1", "gap0")]
        assert tuple(bits) == codes.gap_bits(code)
    for gap in schedule.gaps:
        assert level_at(sources["clk"], gap.moment + 0.2e-9) == pytest.approx(0 if gap.falling == "pt" else VDD)
    assert level_at(sources["en"], characterise.EN_AT - 1e-12) == 0
    assert level_at(sources["en"], characterise.EN_AT + 0.1e-9) == VDD
    assert "vvt vt 0 0.7" in deck


def phases(schedule, taps, shift_fall=0.0, shift_rise=0.0):
    """pt and pd toggle moments: PhiT starts after the second clk rise, and in each code's clk period PhiT ends at
    the falling edge and PhiD at the next rising one, each starting the other phase that code's tap later. The
    shifts move every fall and rise."""
    toggles = {"pt": [schedule.clk[2][0] + 0.1e-9 + shift_rise], "pd": []}
    for gap in schedule.gaps:
        fall = falling_edge(gap)
        for ending, starting, moment in (("pt", "pd", fall), ("pd", "pt", fall + gap.window)):
            toggles[ending].append(moment + shift_fall)
            toggles[starting].append(moment + taps[gap.code] + shift_rise)
    return toggles


def waveforms(schedule, taps, vt):
    time = timebase(schedule.stop)
    columns = {"time": time}
    for name, moments in phases(schedule, taps).items():
        columns[name] = toggling(time, moments, VDD)
    for name, moments in phases(schedule, taps, 200e-12, 30e-12).items():
        columns[characterise.LOADS[name]] = toggling(time, moments, vt, edge=100e-12)
    return columns


def test_gaps_at_pt_pd_and_at_the_loads():
    schedule = characterise.gap_schedule(1.0)
    core, loads = characterise.measure_gaps(waveforms(schedule, TAPS, 0.7), schedule, VDD, 0.7)
    assert [core[code] for code in model.TAP_GAPS] == pytest.approx(TAPS, abs=1e-12)
    # the rising load crosses 10 % 10 ps into its edge, the falling one 90 ps into its own
    assert [loads[code] for code in model.TAP_GAPS] == pytest.approx([tap + 30e-12 + 10e-12 - 200e-12 - 90e-12 for tap in TAPS], abs=1e-12)


def test_a_missing_phase_fails():
    schedule = characterise.gap_schedule(1.0)
    columns = waveforms(schedule, TAPS, 0.7)
    later = columns["time"] > schedule.gaps[2].moment
    columns["pd"] = np.where(later, 0.0, columns["pd"])
    with pytest.raises(waveform.MeasurementError, match="gap code 2"):
        characterise.measure_gaps(columns, schedule, VDD, 0.7)


def test_swapped_phases_fail():
    schedule = characterise.gap_schedule(1.0)
    columns = waveforms(schedule, TAPS, 0.7)
    columns["pt"], columns["pd"] = columns["pd"], columns["pt"]
    with pytest.raises(waveform.MeasurementError):
        characterise.measure_gaps(columns, schedule, VDD, 0.7)


def test_spectrum_file(tmp_path):
    path = tmp_path / "ring_noise.txt"
    path.write_text("".join(f" {f:.10e}  {1e-8:.10e} \n" for f in np.logspace(7, 12, 101)))
    frequency, density = characterise.read_spectrum(path)
    stage = characterise.stage_noise(frequency, density, 1.5e10, 1.3e10, VDD)
    low = 1.4e10 / (2 * np.pi * VDD)
    assert stage.sigma_v == pytest.approx(1e-8 * np.sqrt(9 * low), rel=1e-9)
    assert (stage.slew_rise, stage.slew_fall) == (1.5e10, 1.3e10)


@pytest.mark.parametrize("text", ["", " 1e7 1e-8\n", " 1e7 1e-8 3\n 1e8 1e-8 3\n", " 1e7 x\n 1e8 1e-8\n"])
def test_a_garbled_spectrum_file_fails(tmp_path, text):
    path = tmp_path / "ring_noise.txt"
    path.write_text(text)
    with pytest.raises(waveform.MeasurementError):
        characterise.read_spectrum(path)


def test_a_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(waveform.MeasurementError):
        characterise.read_spectrum(tmp_path / "none.txt")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    for name in ("HEADER", "NETLIST"):
        (tmp_path / name.lower()).write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_thresholds_spectra_and_slews_in_ngspice(folder):
    """Each stage is an ideal inverting gain into 1 kohm and 1 pF, whose output crosses 0.6 V at a known input, and
    whose noise is that of the resistor. The driven copies are ramps of known slope."""
    stages = {"ring": 0.4, "tap": 0.5, "buffer": 0.7}
    lines = []
    for name, threshold in stages.items():
        lines += [f"v{name}_in {name}_in 0 dc 0.6 ac 1",
                  f"b{name} {name}_gain 0 v = 0.6 - 1.5 * (v({name}_in) - {threshold})",
                  f"r{name} {name}_gain {name}_out 1k",
                  f"c{name} {name}_out 0 1p"]
    lines += ["vedge_ring edge_ring 0 pwl(0 0 200p 0 300p 1.2 600p 1.2 800p 0)",
              "vedge_tap edge_tap 0 pwl(0 1.2 200p 1.2 250p 0 600p 0 700p 1.2)",
              "vedge_buffer edge_buffer 0 pwl(0 0 100p 0 400p 1.2 500p 1.2 550p 0)"]
    body = "\n".join(lines) + f"""
.control
{characterise._thresholds(0.6, 1.2)}
op
print v(ring_out) v(tap_out) v(buffer_out)
{characterise._spectra()}
tran 1p 1n 0 1p
{characterise._slews(1.2)}
.endc"""
    log = characterise.ngspice.run(characterise.ngspice.deck("stages with known answers", body), "stages")
    found = characterise.ngspice.values(log, ["ring_threshold", "tap_threshold", "buffer_threshold"])
    assert [found[f"{name}_threshold"] for name in stages] == pytest.approx(list(stages.values()), abs=1e-4)
    slews = characterise.ngspice.values(log, [f"{name}_{edge}_slew" for name in stages for edge in ("rise", "fall")])
    assert slews == pytest.approx({"ring_rise_slew": 1.2e10, "ring_fall_slew": 6e9, "tap_rise_slew": 1.2e10,
                                   "tap_fall_slew": 2.4e10, "buffer_rise_slew": 4e9, "buffer_fall_slew": 2.4e10}, rel=1e-3)
    frequency, density = characterise.read_spectrum(folder / "ring_noise.txt")
    boltzmann, kelvin, pole = 1.380649e-23, 300.15, 1 / (2 * np.pi * 1e3 * 1e-12)
    expected = boltzmann * kelvin / 1e-12 * 2 / np.pi * (np.arctan(1e9 / pole) - np.arctan(1e8 / pole))
    assert model.band_noise(frequency, density, 1e8, 1e9) == pytest.approx(np.sqrt(expected), rel=2e-3)
