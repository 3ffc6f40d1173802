"""Frequency bench: the ring at every code, loaded by the divider, and the output frequency plan it gives."""

import os
import sys

from . import codes, ngspice

START = 100e-12          # en rises here
STEP = "5p"              # print step, which also bounds the time step: 20p read 1.3 % slow
FIRST_GUESS = 1.0e-9     # code 0 period guess, before anything is measured
TRIES = 3                # longer runs for a code whose edges were not all seen
LOW_BAND, HIGH_BAND = 30.0, 350.0


def ring_deck(code, stop, vdd, divider=False):
    """The ring at one code, loaded by the divider's first stage, from en to stop. With divider, the period of
    that stage's output is measured too."""
    levels = codes.ring_levels(code)
    half = f"{vdd / 2:.4g}"
    q2 = f"""meas tran q2first when v(tap2)={half} rise=1
meas tran q2second when v(tap2)={half} rise=2
let q2period = q2second - q2first
print q2period""" if divider else ""
    body = f"""
vdd vdd 0 {{vdd}}
ven en_src 0 pulse 0 {{vdd}} {START} 50p 50p 1 2
ren en_src en 100
{codes.sources(levels)}
xring en {' '.join(f'sel{k}' for k in range(1, 16))} trim1 trim2 trim3 ring vdd 0 ring_oscillator
* the divider's first stage as in its own netlist: reset inverter, toggle stage and tap inverter
xenb en enb vdd 0 inv wn=1u wp=2u
xfirst ring enb out2 vdd 0 divider_toggle wn=0.6u wp=0.9u
xtap out2 tap2 vdd 0 inv wn=0.6u wp=1.2u
xwire tap2 0 cparasitic c=2f
.control
save v(ring) v(tap2)
tran {STEP} {stop:.4g}
meas tran first when v(ring)={half} rise=1
meas tran second when v(ring)={half} rise=2
let period = second - first
print period
{q2}
.endc
"""
    return ngspice.deck(f"ring oscillator at code {code}", body)


def ring_period(code, guess, vdd, divider=False):
    """Period from the first to the second rising edge after en, and with divider the period of the first
    divider stage the same way. The first lap after en already has the steady period, because every node
    starts from a rail. A run too short for the edges is repeated longer."""
    stop = START + 0.3e-9 + (3.5 if divider else 1.8) * guess
    names = ["period", "q2period"] if divider else ["period"]
    for attempt in range(TRIES):
        try:
            log = ngspice.run(ring_deck(code, stop, vdd, divider), f"ring_code{code:02d}")
            found = ngspice.values(log, names)
            return (found["period"], found["q2period"]) if divider else found["period"]
        except ngspice.SimulationError as error:
            if "meas" not in str(error) or attempt == TRIES - 1:
                raise
            stop = START + 2 * (stop - START)
    raise AssertionError("unreachable")


def largest_step(outputs, low=LOW_BAND, high=HIGH_BAND):
    """Largest step in percent between neighbouring outputs from low to high, with the pairs that straddle either
    end. nan where fewer than two outputs take part."""
    outputs = sorted(outputs)
    band = [f for f in outputs if low <= f <= high]
    covered = [f for f in outputs if f < low][-1:] + band + [f for f in outputs if f > high][:1]
    steps = [100 * (upper / lower - 1) for lower, upper in zip(covered, covered[1:])]
    return max(steps) if steps else float("nan")


def output_plan(ring_mhz):
    """Figures of the ring and of every code at every ratio. ring_mhz is indexed by code."""
    outputs = sorted(f / ratio for f in ring_mhz for ratio in codes.RATIOS)
    ring_steps = [100 * (faster / slower - 1) for faster, slower in zip(ring_mhz, ring_mhz[1:])]
    return {
        "fmax_mhz": max(ring_mhz),
        "fmin_mhz": min(ring_mhz),
        "out_fmax_mhz": outputs[-1],
        "out_fmin_mhz": outputs[0],
        "step_max_pct": largest_step(outputs),
        "ring_step_max_pct": max(ring_steps),
        "reversals": sum(slower >= faster for faster, slower in zip(ring_mhz, ring_mhz[1:])),
    }


def divider_errors(ring, q2):
    """1 where q2 is not half the ring frequency (to 1 % of its period), else 0."""
    return int(not abs(q2 / ring - 2) <= 0.02)


def sweep(vdd):
    """Ring frequency in MHz at every code, fastest code first, and the divider's errors at code 0."""
    found, guess, errors = [], FIRST_GUESS, 0
    for code in codes.CODES:
        if code == 0:
            period, q2 = ring_period(code, guess, vdd, divider=True)
            errors = divider_errors(period, q2)
        else:
            period = ring_period(code, guess, vdd)
        found.append(1e-6 / period)
        guess = period * 1.3
    return found, errors


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, _, folder = ngspice.signoff_files()
    ring_mhz, errors = sweep(vdd)
    with open(folder / "codes.csv", "w") as table:
        table.write("code,ring_mhz\n" + "".join(f"{code},{f:.4f}\n" for code, f in enumerate(ring_mhz)))
    for name, value in (output_plan(ring_mhz) | {"divider_errors": errors}).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, KeyError) as error:
        print(f"frequency: {error!r}", file=sys.stderr)
        sys.exit(1)
