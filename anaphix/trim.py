"""Trim bench: ring codes 0 to 4, and the model's steps between them as fractions of one coarse element."""

import os
import sys

from . import frequency, model, ngspice

CODES = range(5)
FIRST_GUESS = 1.5e-9     # code 0 period, above the slow corner's


def figures(periods):
    """Largest and smallest step from code 0 to code 4 as a fraction of one element, from the model fitted to
    exactly those codes, and the element and trim delays in ps."""
    ring = model.fit_ring(periods)
    steps = ring.steps()
    found = {"trim_step_max": max(steps), "trim_step_min": min(steps), "element_ps": ring.element * 1e12}
    found |= {f"trim{fine}_ps": ring.trim[fine] * 1e12 for fine in (1, 2, 3)}
    return found


def sweep(vdd):
    """Periods of codes 0 to 4: code 0 alone for the time step and the first edge's delay, then the others in one
    session."""
    zero = frequency.ring_run(0, frequency.START + frequency.LEAD + frequency.MARGIN * FIRST_GUESS, vdd)
    periods = {0: zero["period"]}
    step = frequency.time_step(periods)
    lead = frequency.LEAD_MARGIN * (zero["first"] - frequency.START)
    runs = [(code, frequency.START + lead + frequency.MARGIN * frequency.estimate(code, periods)) for code in CODES[1:]]
    return periods | frequency.session(runs, vdd, step, "ring_trim")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    ngspice.signoff_files()
    for name, value in figures(sweep(vdd)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, model.ModelError, KeyError) as error:
        print(f"trim: {error!r}", file=sys.stderr)
        sys.exit(1)
