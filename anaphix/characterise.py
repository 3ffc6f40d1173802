"""Short block runs for the model: the gap taps with the output stage, and the noise of a ring stage and its buffers."""

import math
import warnings
from dataclasses import dataclass

import numpy as np

from . import codes, model, ngspice, waveform

# gap run
TYPICAL_RING = 0.79e-9            # code 0 ring period at typical (frequency bench), the time unit of the schedule
NOMINAL_TAPS = (0.26e-9, 0.35e-9, 0.5e-9, 0.7e-9, 1.0e-9, 1.4e-9)
EN_AT = 0.5e-9
EDGE = 50e-12
# The output stage eats less of the gap at low vt, so the gap at the loads is longest at the bottom of the vt
# range. The model and the legality table take it there.
GAP_VT = 0.7
LOADS = {"pt": "load_t", "pd": "load_d"}


@dataclass(frozen=True)
class Gap:
    """One measured gap: the phase that falls at the clk edge at moment, and the gap code that sets the delay."""

    code: int
    moment: float
    window: float
    falling: str
    rising: str


@dataclass(frozen=True)
class Schedule:
    clk: tuple                  # (moment, level) corners of the clk waveform before its edges are ramped
    changes: tuple              # (moment, gap code) from which the gap inputs carry that code
    gaps: tuple
    stop: float


def gap_schedule(scale):
    """Clock and gap code waveforms that measure gap codes 0 to 5 once each, alternating between the two delay
    paths, and the moments of the gaps. scale is the corner's code 0 ring period over the typical one.

    The first clk cycle starts the generator, and PhiT starts on the second rising edge. Each code then has a clk
    period of its own, both halves one and a half times its nominal gap plus 0.6 ns, scaled, because the two gaps
    of a period use the same code. Even codes are measured as PhiT ends and odd ones as PhiD ends. The next code
    changes halfway through the PhiD of the period before, because the generator takes a new code only at the
    end of a PhiD."""
    if not (math.isfinite(scale) and scale > 0):
        raise ValueError(f"the schedule's scale is {scale}")
    first_rise = EN_AT + 0.5e-9 * scale
    edges = [first_rise, first_rise + 1.25e-9 * scale, first_rise + 2.5e-9 * scale]
    halves = [1.5 * tap * scale + 0.6e-9 * scale for tap in NOMINAL_TAPS]
    gaps, changes = [], [(0.0, 0)]
    for code, half in zip(model.TAP_GAPS, halves):
        fall = edges[-1] + half
        if code % 2 == 0:
            gaps.append(Gap(code, fall, half, "pt", "pd"))
        else:
            gaps.append(Gap(code, fall + half, half, "pd", "pt"))
        if code + 1 in model.TAP_GAPS:
            changes.append((fall + (NOMINAL_TAPS[code] * scale + half) / 2, code + 1))
        edges += [fall, fall + half]
    stop = gaps[-1].moment + gaps[-1].window
    clk = tuple((moment, 1 - index % 2) for index, moment in enumerate(edges))
    return Schedule(clk, tuple(changes), tuple(gaps), stop)


def _pwl(steps, vdd, edge=EDGE):
    """A pwl source from low, stepping at each (moment, level) with a ramp of edge."""
    points, level = ["0 0"], 0
    for moment, new in steps:
        points += [f"{moment:.5g} {level * vdd:.4g}", f"{moment + edge:.5g} {new * vdd:.4g}"]
        level = new
    return f"pwl({' '.join(points)})"


def gap_deck(schedule, vdd, vt):
    # every gap input starts low, at code 0
    bits = {name: [(moment, codes.gap_bits(code)[index]) for moment, code in schedule.changes[1:]]
            for index, name in enumerate(("gap2", "gap1", "gap0"))}
    gap_sources = "\n".join(f"v{name} {name}_src 0 {_pwl(steps, vdd)}\nr{name} {name}_src {name} 100" for name, steps in bits.items())
    body = f"""
vdd vdd 0 {vdd}
vvt vt 0 {vt}
ven en_src 0 {_pwl([(EN_AT, 1)], vdd)}
ren en_src en 100
vclk clk_src 0 {_pwl(schedule.clk, vdd)}
rclk clk_src clk 100
* q2 is clk at /2
vq2 q2_src 0 {_pwl(schedule.clk, vdd)}
rq2 q2_src q2 100
{gap_sources}
xnov clk q2 en gap0 gap1 gap2 pt pd run vdd 0 nonoverlap
xpark en run release pgfree park keepoff vdd vt 0 output_park
xout pt pd release pgfree park keepoff phit phitb phid phidb vdd vt 0 output_stage
* wires of the top level, and run's other loads: the ring's enable NAND and the divider's en inverter
xwpt pt 0 cparasitic c=4f
xwpd pd 0 cparasitic c=4f
xwclk clk 0 cparasitic c=3f
xwq2 q2 0 cparasitic c=3f
xwrun run 0 cparasitic c=5f
xrunring vdd run run_ring vdd 0 nand2
xrundivider run run_divider vdd 0 inv wn=1u wp=2u
{chr(10).join(f"l{name} {name} {name}_series 1n{chr(10)}r{name} {name}_series load_{name[3:]} 0.6{chr(10)}c{name} load_{name[3:]} 0 1p"
              for name in ("phit", "phitb", "phid", "phidb"))}
.option method=gear gminsteps=0
.control
save v(pt) v(pd) v(load_t) v(load_d)
tran 10p {schedule.stop:.5g} 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gaps.txt v(pt) v(pd) v(load_t) v(load_d)
.endc
"""
    return ngspice.deck("gap codes 0 to 5 with the output stage", body, ngspice.first_stage())


def measure_gaps(columns, schedule, vdd, vt):
    """Gaps at pt and pd (50 % of vdd) and at the loads (10 % of vt), by gap code. Each scheduled gap must show
    exactly one rising phase in its half period, at both places."""
    time = columns["time"]
    core, loads = {}, {}
    for gap in schedule.gaps:
        window = (gap.moment, gap.moment + gap.window)
        at_core = waveform.gaps(time, columns[gap.falling], columns[gap.rising], vdd / 2, vdd / 2, window)
        at_loads = waveform.gaps(time, columns[LOADS[gap.falling]], columns[LOADS[gap.rising]], 0.1 * vt, 0.5 * vt, window)
        if len(at_core) != 1 or len(at_loads) != 1:
            raise waveform.MeasurementError(f"gap code {gap.code}: {len(at_core)} phases at pt, pd and {len(at_loads)} at the loads "
                                            f"start between {window[0]:.4g} and {window[1]:.4g} s, not one")
        core[gap.code], loads[gap.code] = at_core[0], at_loads[0]
    return core, loads


def gap_run(vdd, vt, ring_period):
    """Tap delays and load gaps at codes 0 to 5, from one run scaled by the corner's code 0 ring period."""
    schedule = gap_schedule(ring_period / TYPICAL_RING)
    ngspice.run(gap_deck(schedule, vdd, vt), "gaps")
    _, _, folder = ngspice.signoff_files()
    columns = waveform.read(folder / "gaps.txt", ("time", "pt", "pd", "load_t", "load_d"))
    return measure_gaps(columns, schedule, vdd, vt)


# noise run
NOISE_SWEEP = (1e7, 1e12)
STAGES = ("ring", "tap", "buffer")


def noise_deck(vdd):
    """Each stage biased at its switching threshold with its load, for .noise, and a driven copy of each for its
    slews: a unit NAND of a coarse element driving a NAND input of either side and 2 fF, and the ring's output
    tap and buffer into the divider's first stage."""
    half = vdd / 2
    body = f"""
vdd vdd 0 {vdd}

* biased stages
vring_in ring_in 0 dc {half} ac 1
xring_stage ring_in vdd ring_out vdd 0 nand2
xring_load1 ring_out vdd ring_load1 vdd 0 nand2
xring_load2 vdd ring_out ring_load2 vdd 0 nand2
xring_wire ring_out 0 cparasitic c=2f
vtap_in tap_in 0 dc {half} ac 1
xtap_stage tap_in tap_out vdd 0 inv wn=0.72u wp=1.12u
xtap_load tap_out tap_load vdd 0 inv wn=1.44u wp=2.24u
vbuffer_in buffer_in 0 dc {half} ac 1
xbuffer_stage buffer_in buffer_out vdd 0 inv wn=1.44u wp=2.24u
xbuffer_wire buffer_out 0 cparasitic c=3f
xbuffer_load buffer_out 0 buffer_load vdd 0 divider_toggle wn=0.6u wp=0.9u

* driven copies
vsource source 0 pulse(0 {vdd} 100p 50p 50p 450p 1n)
rsource source drive 100
xdriver drive vdd edge_in vdd 0 nand2
xdriver_load vdd edge_in edge_dummy vdd 0 nand2
xedge_stage edge_in vdd edge_ring vdd 0 nand2
xedge_load1 edge_ring vdd edge_load1 vdd 0 nand2
xedge_load2 vdd edge_ring edge_load2 vdd 0 nand2
xedge_wire edge_ring 0 cparasitic c=2f
* the enable NAND drives start, which feeds lead1 and the tap
xstart drive vdd start vdd 0 nand2
xstart_lead start start_lead vdd 0 inv wn=0.5u wp=0.8u
xedge_tap start edge_tap vdd 0 inv wn=0.72u wp=1.12u
xedge_buffer edge_tap edge_buffer vdd 0 inv wn=1.44u wp=2.24u
xedge_buffer_wire edge_buffer 0 cparasitic c=3f
xedge_buffer_load edge_buffer 0 edge_buffer_out vdd 0 divider_toggle wn=0.6u wp=0.9u

.option gminsteps=0
.control
{_thresholds(half, vdd)}
{_spectra()}
save v(edge_ring) v(edge_tap) v(edge_buffer)
tran 2p 1.1n 0 2p
{_slews(vdd)}
.endc
"""
    return ngspice.deck("noise and slews of a ring stage and the ring's output buffers", body, ngspice.first_stage())


def _thresholds(half, vdd):
    lines = []
    for name in STAGES:
        lines += [f"dc v{name}_in {0.25 * vdd:.6g} {0.75 * vdd:.6g} 2m",
                  f"meas dc {name}_threshold when v({name}_out)={half:.6g}",
                  f"alter v{name}_in dc = {name}_threshold"]
    return "\n".join(lines)


def _spectra():
    lines = []
    for name in STAGES:
        lines += [f"noise v({name}_out) v{name}_in dec 20 {NOISE_SWEEP[0]:g} {NOISE_SWEEP[1]:g}",
                  "setplot previous",
                  f"wrdata {name}_noise.txt onoise_spectrum"]
    return "\n".join(lines)


def _slews(vdd):
    lines = []
    low, high = 0.4 * vdd, 0.6 * vdd
    for name, node in (("ring", "edge_ring"), ("tap", "edge_tap"), ("buffer", "edge_buffer")):
        for edge in ("rise", "fall"):
            lines += [f"meas tran {name}_{edge}_low when v({node})={low:.6g} {edge}=1",
                      f"meas tran {name}_{edge}_high when v({node})={high:.6g} {edge}=1",
                      f"let {name}_{edge}_slew = {0.2 * vdd:.6g} / abs({name}_{edge}_high - {name}_{edge}_low)",
                      f"print {name}_{edge}_slew"]
    return "\n".join(lines)


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file of onoise_spectrum."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise waveform.MeasurementError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise waveform.MeasurementError(f"{path}: not two columns of frequency and density")
    return data[:, 0], data[:, 1]


def stage_noise(frequency, density, slew_rise, slew_fall, vdd):
    low, high = model.edge_band(slew_rise, slew_fall, vdd)
    return model.Stage(model.band_noise(frequency, density, low, high), slew_rise, slew_fall)


def noise_run(vdd):
    """The ring stage's and the buffers' noise and slews."""
    log = ngspice.run(noise_deck(vdd), "noise")
    _, _, folder = ngspice.signoff_files()
    slews = ngspice.values(log, [f"{name}_{edge}_slew" for name in STAGES for edge in ("rise", "fall")])
    found = {}
    for name in STAGES:
        frequency, density = read_spectrum(folder / f"{name}_noise.txt")
        found[name] = stage_noise(frequency, density, slews[f"{name}_rise_slew"], slews[f"{name}_fall_slew"], vdd)
    return found["ring"], (found["tap"], found["buffer"])
