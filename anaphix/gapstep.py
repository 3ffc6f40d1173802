"""Gap step bench: the gap code stepped between legal codes while the outputs run, its bits skewed across the
sequencer's output window after q16 rises, with the divider, the code register, the non-overlap generator and the
output stage."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import chain, codes, ngspice, waveform

FOUT = 150e6
RATIO = 4
START_CODE = 3
# The routed sequencer moves its outputs 0.4 to 2.3 ns after q16 rises, and its constraints allow 4 ns.
WINDOW = 4e-9
RING_START = 0.5e-9
LOADS = ("lt", "ltb", "ld", "ldb")
SAVED = ("clk", "q16", "gap0", "gap1", "gap2", *LOADS)
STEP_CAP = 40e-12
TAIL_PERIODS = 2.5       # output periods after the last step reaches both delay paths


@dataclass(frozen=True)
class Step:
    """A change of the gap code at a q16 rising edge, counted from the first after en, with the moment after that
    edge at which each bit moves (gap0, gap1, gap2)."""
    q16_edge: int
    code: int
    moments: tuple


# 3 (011) and 4 (100) differ in every bit, so a bit that moves early shows 7, 0, 2 or 5 in transit. The first bit
# moves early, in the middle or late in the window, and the skew shrinks from most of the window to a third of it.
STEPS = (
    Step(0, 4, (3.9e-9, 3.9e-9, 0.5e-9)),
    Step(1, 3, (1.6e-9, 1.6e-9, 3.9e-9)),
    Step(2, 4, (2.7e-9, 3.3e-9, 3.9e-9)),
)


class SetupError(Exception):
    """The run does not show what the bench means to test."""


def schedule(delay, steps=STEPS, ring_period=1 / (RATIO * FOUT)):
    """Moments of en and of every bit change (bit, time, level), from the ring's stand-in and the divider's delay
    from its edge to q16 rising. en rises a quarter of a ring period after a rising edge, so the divider leaves
    reset before the next one and q16 first rises there."""
    enable = RING_START + ring_period / 4
    first_q16 = RING_START + ring_period + delay
    q16_period = 16 * ring_period
    changes, code = [], START_CODE
    for step in steps:
        edge = first_q16 + step.q16_edge * q16_period
        for bit, (old, new) in enumerate(zip(_bits(code), _bits(step.code))):
            if old != new:
                changes.append((bit, edge + step.moments[bit], new))
        code = step.code
    return enable, changes


def _bits(code):
    return tuple(reversed(codes.gap_bits(code)))


def stop_time(delay, steps=STEPS, ring_period=1 / (RATIO * FOUT)):
    """The end of the run: the last step is taken when q16 falls, reaches PhiD's path a clk period later, and
    TAIL_PERIODS follow."""
    _, changes = schedule(delay, steps, ring_period)
    last_edge = max(moment for _, moment, _ in changes) - WINDOW
    return last_edge + 8 * ring_period + (1 + TAIL_PERIODS) * RATIO * ring_period


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {level:.4g}" for moment, level in points) + ")"


def bit_source(bit, changes, vdd, edge=30e-12):
    level = _bits(START_CODE)[bit] * vdd
    points = [(0.0, level)]
    for changed, moment, new in sorted(changes, key=lambda change: change[1]):
        if changed == bit:
            points += [(moment, level), (moment + edge, new * vdd)]
            level = new * vdd
    return pwl(points)


def stand_in(vdd, ring_period):
    """The ring's stand-in: a source through two inverters, the second as the ring's output buffer, and en. The
    source is a sine from 0 V that crosses vdd/2 rising at RING_START + 15 ps and every ring period after, as a
    pulse with 30 ps edges did. Every corner of a pulse is a breakpoint, after which ngspice cuts its step to a
    tenth of the edge: with the pulse the run took 17 % more time points at tt. The inverters square the sine."""
    enable = RING_START + ring_period / 4
    delay = RING_START + 15e-12 - ring_period / 4
    return f"""vring ring_src 0 sin({vdd / 2:.6g} {vdd / 2:.6g} {1 / ring_period:.6g} {delay:.6g} 0 -90)
xring1 ring_src ringb vdd 0 inv wn=0.72u wp=1.12u
xring2 ringb ring vdd 0 inv wn=1.44u wp=2.24u
venable en_src 0 pwl(0 0 {enable:.6g} 0 {enable + 50e-12:.6g} {vdd})
renable en_src en 100"""


def delay_deck(vdd):
    """The divider alone behind the stand-in, up to its first q16 rising edge. run is en, as the non-overlap
    generator makes it within a few gate delays."""
    ring_period = 1 / (RATIO * FOUT)
    div1, div0 = codes.divide_bits(RATIO)
    body = f"""
vvdd vdd 0 {vdd}
{stand_in(vdd, ring_period)}
vdiv0 div0 0 {div0 * vdd}
vdiv1 div1 0 {div1 * vdd}
xdivider ring en div0 div1 q2 q4 q8 q16 clk vdd 0 divider
cq16 q16 0 20f
cclk clk 0 10f
.control
save v(q16) v(ring_src)
tran {STEP_CAP:.3g} {RING_START + 3 * ring_period:.6g}
meas tran edge when v(ring_src)={vdd / 2:.4g} rise=2
meas tran rose when v(q16)={vdd / 2:.4g} rise=1
let delay = rose - edge
print delay
.endc
"""
    return ngspice.deck("divider delay to q16", body)


def deck(vdd, vt, delay):
    ring_period = 1 / (RATIO * FOUT)
    _, changes = schedule(delay)
    stop = stop_time(delay)
    div1, div0 = codes.divide_bits(RATIO)
    loads = "\n".join(f"l{name} {name[1:]}_pin {name}_l 1n\nr{name} {name}_l {name} 0.6\nc{name} {name} 0 1p"
                      for name in LOADS)
    register_in = " ".join(["code"] * 18)
    register_out = " ".join(f"sel{k}" for k in range(1, 16)) + " trim1 trim2 trim3"
    gap_sources = "\n".join(f"vdgap{bit} dgap{bit}_src 0 {bit_source(bit, changes, vdd)}\nrdgap{bit} dgap{bit}_src dgap{bit} 100"
                            for bit in range(3))
    saved = " ".join(f"v({name})" for name in SAVED)
    # lt is nutmeg's less-than operator, so the vectors are quoted where they are written
    written = " ".join(f'v("{name}")' for name in SAVED)
    body = f"""
vvdd vdd 0 {vdd}
vvt vt 0 {vt}
{stand_in(vdd, ring_period)}
vdiv0 div0_src 0 {div0 * vdd}
rdiv0 div0_src div0 100
vdiv1 div1_src 0 {div1 * vdd}
rdiv1 div1_src div1 100
vcode code 0 0
{gap_sources}
xdivider ring run div0 div1 q2 q4 q8 q16 clk vdd 0 divider
xcodes {register_in} dgap0 dgap1 dgap2 q16 run {register_out} gap0 gap1 gap2 vdd 0 code_register
xnov clk q2 en gap0 gap1 gap2 pt pd run vdd 0 nonoverlap
xpark en run release pgfree park keepoff vdd vt 0 output_park
xout pt pd release pgfree park keepoff t_pin tb_pin d_pin db_pin vdd vt 0 output_stage
* the sequencer's clock pin and its tree
cq16 q16 0 20f
{loads}
.option method=gear gminsteps=0
{chain.idle_state("xnov", START_CODE, "xout")}
.control
save {saved}
tran {STEP_CAP:.3g} {stop:.6g} 0 {STEP_CAP:.3g}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gapstep.txt {written}
.endc
"""
    return ngspice.deck(f"gap code steps at {FOUT / 1e6:g} MHz, /{RATIO}", body)


def step_moments(time, columns, vdd, changes):
    """Each bit change's delay after the last q16 rising edge before it. A change outside the sequencer's window
    raises SetupError: the run would not test what it means to."""
    rises = waveform.crossings(time, columns["q16"], vdd / 2, "rise")
    found = []
    for bit, moment, _ in changes:
        before = rises[rises <= moment + 1e-12]
        if not before.size or not 0 <= moment - before[-1] <= WINDOW:
            raise SetupError(f"gap{bit} moves at {moment * 1e9:.3f} ns, outside {WINDOW * 1e9:g} ns after q16 rises")
        found.append((bit, moment - before[-1]))
    return found


def pulse_errors(time, columns, vt, vdd, start):
    """clk periods from start on without exactly one PhiT and one PhiD pulse at the loads. A period runs from one
    rising edge of clk to the next, so the run's last, unfinished one is left out."""
    rises = waveform.crossings(time, columns["clk"], vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise waveform.MeasurementError("fewer than two rising clk edges to judge")
    bounds = list(zip(rises, rises[1:]))
    errors = 0
    for name in ("lt", "ld"):
        starts = np.array([pulse.start for pulse in waveform.pulses(time, columns[name], 0.1 * vt, 0.5 * vt)])
        for low, high in bounds:
            errors += int(np.sum((starts >= low) & (starts < high)) != 1)
    return errors


def measure(columns, vt, vdd, changes):
    time = columns["time"]
    moments = step_moments(time, columns, vdd, changes)
    first = waveform.pulses(time, columns["lt"], 0.1 * vt, 0.5 * vt)
    if not first:
        raise waveform.MeasurementError("PhiT never pulses")
    # the first PhiT starts on its clk edge with no gap before it, so judging starts at the next clk period
    found = {"pulse_errors": pulse_errors(time, columns, vt, vdd, first[0].start + 1e-12),
             "overlap_ps": waveform.overlap(time, columns["lt"], columns["ld"], 0.1 * vt) * 1e12}
    return found, moments


def main():
    vdd, vt = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VT"])
    _, _, folder = ngspice.signoff_files()
    # The bits must move inside the sequencer's window after q16 rises, so the divider's delay to q16 is taken from
    # a short run of its own first.
    delay = ngspice.values(ngspice.run(delay_deck(vdd), "delay"), ["delay"])["delay"]
    print(f"q16_delay_ns = {delay * 1e9:.4g}")
    ngspice.run(deck(vdd, vt, delay), "gapstep")
    _, changes = schedule(delay)
    found, moments = measure(waveform.read(folder / "gapstep.txt", ("time", *SAVED)), vt, vdd, changes)
    for bit, delay in moments:
        print(f"gap{bit} moved {delay * 1e9:.2f} ns after q16 rose")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, waveform.MeasurementError, SetupError, KeyError, ValueError) as error:
        print(f"gapstep: {error!r}", file=sys.stderr)
        sys.exit(1)
