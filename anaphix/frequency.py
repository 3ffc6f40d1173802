"""Frequency bench: the ring at every code, loaded by the divider, and the output frequency plan it gives."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import codes, ngspice

START = 100e-12          # en rises here
FIRST_STEP = 5e-12       # largest time step at code 0, before its period is known
# At the other codes the largest time step is the code 0 period over STEPS_PER_PERIOD. Against 2 ps, that reads
# every period about 0.15 % long at code 0 and 0.08 % at code 63, at every corner.
STEPS_PER_PERIOD = 110
FIRST_GUESS = 1.0e-9     # code 0 period guess, before anything is measured
SPAN_GUESS = 6.5         # code 63 period over code 0 period, before code 63 is measured
LEAD = 0.3e-9            # from en to the first falling edge of ring, with room
MARGIN = 1.05            # a run lasts this many estimated periods after the lead
TRIES = 3                # longer runs for a code whose edges were not all seen
LOW_BAND, HIGH_BAND = 30.0, 350.0


def _cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


WORKERS = min(4, _cores())


def period_measures(half, divider=False):
    """Control lines that print period, from the first to the second falling crossing of ring, and with divider
    q2period, from the first to the second rising crossing of tap2."""
    lines = [f"meas tran first when v(ring)={half} fall=1",
             f"meas tran second when v(ring)={half} fall=2",
             "let period = second - first",
             "print period"]
    if divider:
        lines += [f"meas tran q2first when v(tap2)={half} rise=1",
                  f"meas tran q2second when v(tap2)={half} rise=2",
                  "let q2period = q2second - q2first",
                  "print q2period"]
    return "\n".join(lines)


def ring_deck(code, stop, vdd, divider=False, step=FIRST_STEP):
    """The ring at one code, loaded by the divider's first stage, from en to stop with time steps of at most step.
    With divider, the period of that stage's output is measured too."""
    levels = codes.ring_levels(code)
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
* Source stepping finds the same operating point in far fewer iterations than gmin stepping (302 against 1736
* at code 63, fast).
.option gminsteps=0
.control
save v(ring) v(tap2)
tran {step:.4g} {stop:.4g}
{period_measures(f"{vdd / 2:.4g}", divider)}
.endc
"""
    return ngspice.deck(f"ring oscillator at code {code}", body)


def ring_period(code, guess, vdd, divider=False, step=FIRST_STEP):
    """Period from the first to the second falling edge of ring, and with divider the period of the first divider
    stage from its first to its second rising edge. The first lap after en already has the steady period, because
    every node starts from a rail. guess is the expected ring period, and a run too short for the edges is
    repeated longer."""
    stop = START + LEAD + (3.5 if divider else MARGIN) * guess
    names = ["period", "q2period"] if divider else ["period"]
    for attempt in range(TRIES):
        try:
            log = ngspice.run(ring_deck(code, stop, vdd, divider, step), f"ring_code{code:02d}")
            found = ngspice.values(log, names)
            return (found["period"], found["q2period"]) if divider else found["period"]
        except ngspice.SimulationError as error:
            if "meas" not in str(error) or attempt == TRIES - 1:
                raise
            stop = START + 2 * (stop - START)
    raise AssertionError("unreachable")


def time_step(known):
    """Largest time step for a ring run, from the code 0 period where known holds it. The period error grows with
    the square of the step over the gate delay, and the code 0 period follows the gate delay at every corner."""
    first = codes.CODES[0]
    return known[first] / STEPS_PER_PERIOD if first in known else FIRST_STEP


def estimate(code, known):
    """Expected period of code from the measured periods in known (by code): linear between the nearest codes on
    either side, else scaled from the nearest one as if the period grew by SPAN_GUESS over the code range."""
    if code in known:
        return known[code]
    below = [other for other in known if other < code]
    above = [other for other in known if other > code]
    if below and above:
        low, high = max(below), min(above)
        return known[low] + (known[high] - known[low]) * (code - low) / (high - low)

    def growth(other):
        return 1 + (SPAN_GUESS - 1) * other / codes.CODES[-1]

    nearest = max(below) if below else min(above) if above else None
    base = known[nearest] / growth(nearest) if nearest is not None else FIRST_GUESS
    return base * growth(code)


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


def sweep(vdd, workers=WORKERS):
    """Ring frequency in MHz at every code, fastest code first, and the divider's errors at code 0.
    Codes 0 and 63 run first, then the others in parallel, each as long as an estimate between those two."""
    first, last = codes.CODES[0], codes.CODES[-1]
    periods = {}
    periods[first], q2 = ring_period(first, FIRST_GUESS, vdd, divider=True)
    errors = divider_errors(periods[first], q2)
    step = time_step(periods)
    periods[last] = ring_period(last, estimate(last, periods), vdd, step=step)

    # longest runs first, so no worker is left with one at the end
    rest = sorted((code for code in codes.CODES if code not in periods), key=lambda code: (-estimate(code, periods), code))
    guesses = {code: estimate(code, periods) for code in rest}
    pool = ThreadPoolExecutor(max(1, workers))
    try:
        periods |= dict(zip(rest, pool.map(lambda code: ring_period(code, guesses[code], vdd, step=step), rest)))
    finally:
        pool.shutdown(cancel_futures=True)
    return [1e-6 / periods[code] for code in codes.CODES], errors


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
