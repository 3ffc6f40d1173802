"""Frequency bench: the ring at every code, loaded by the divider, the output frequency plan it gives, and the model
fitted from a few of those codes, with its gap and jitter parts."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import characterise, codes, model, ngspice, waveform

START = 100e-12          # en rises here
FIRST_STEP = 5e-12       # largest time step at code 0, before its period is known
# At the other codes the largest time step is the code 0 period over STEPS_PER_PERIOD. Against 2 ps, 110 steps read
# every period about 0.15 % long at code 0 and 0.08 % at code 63, at every corner. 70 steps read code 63 a further
# 0.18 % long at typical, and code 0 the same, in a third fewer time points.
STEPS_PER_PERIOD = 70
FIRST_GUESS = 1.0e-9     # code 0 period guess, before anything is measured
SPAN_GUESS = 6.5         # code 63 period over code 0 period, before code 63 is measured
LEAD = 0.3e-9            # from en to the first falling edge of ring, with room
MARGIN = 1.05            # a run lasts this many estimated periods after the lead
TRIES = 3                # longer runs for a code whose edges were not all seen
LOW_BAND, HIGH_BAND = 30.0, 350.0
FIT_CODES = (0, 1, 2, 3, 4, 60, 61, 62, 63)
# Once the model is fitted it predicts every other period to well under 1 %, so those runs end 2 % past the
# predicted second falling edge, and a third past the first edge's delay from en at code 0.
FITTED_MARGIN = 1.02
LEAD_MARGIN = 1.3
SESSIONS_PER_WORKER = 2
JITTER_AT = 350e6


# The codes run one session at a time, so that the sign-off's own count of parallel runs sets the load on the
# machine.
WORKERS = 1


def period_measures(half, divider=False, suffix=""):
    """Control lines that print period, from the first to the second falling crossing of ring, and with divider
    q2period, from the first to the second rising crossing of tap2. suffix goes on every name, so that the runs
    of a session keep their own."""
    lines = [f"meas tran first{suffix} when v(ring)={half} fall=1",
             f"meas tran second{suffix} when v(ring)={half} fall=2",
             f"let period{suffix} = second{suffix} - first{suffix}",
             f"print period{suffix}"]
    if divider:
        lines += [f"meas tran q2first when v(tap2)={half} rise=1",
                  f"meas tran q2second when v(tap2)={half} rise=2",
                  "let q2period = q2second - q2first",
                  "print q2period"]
    return "\n".join(lines)


def ring_circuit(code):
    """The ring at one code, loaded by the divider's first stage, with en rising at START."""
    return f"""
vdd vdd 0 {{vdd}}
ven en_src 0 pulse 0 {{vdd}} {START} 50p 50p 1 2
ren en_src en 100
{codes.sources(codes.ring_levels(code))}
xring en {' '.join(f'sel{k}' for k in range(1, 16))} trim1 trim2 trim3 ring vdd 0 ring_oscillator
* the divider's first stage as in its own netlist: reset inverter, toggle stage and tap inverter
xenb en enb vdd 0 inv wn=1u wp=2u
xfirst ring enb out2 vdd 0 divider_toggle wn=0.6u wp=0.9u
xtap out2 tap2 vdd 0 inv wn=0.6u wp=1.2u
xwire tap2 0 cparasitic c=2f
* Source stepping finds the same operating point in far fewer iterations than gmin stepping (302 against 1736
* at code 63, fast).
.option gminsteps=0
"""


def ring_deck(code, stop, vdd, divider=False, step=FIRST_STEP):
    """The ring at one code from en to stop with time steps of at most step. With divider, the period of the
    divider stage's output is measured too."""
    body = f"""{ring_circuit(code)}
.control
save v(ring) v(tap2)
tran {step:.4g} {stop:.4g}
{period_measures(f"{vdd / 2:.4g}", divider)}
.endc
"""
    return ngspice.deck(f"ring oscillator at code {code}", body, ngspice.first_stage())


def session_deck(runs, vdd, step):
    """Several codes in one ngspice session, each a full transient from en to its own stop. runs holds (code,
    stop) pairs. Between runs the control sources are altered, so the kit and the netlist load once."""
    lines, levels = [], codes.ring_levels(runs[0][0])
    for code, stop in runs:
        wanted = codes.ring_levels(code)
        lines += [f"alter v{node} dc = {level * vdd:.6g}" for node, level in wanted.items() if level != levels[node]]
        levels = wanted
        lines += [f"tran {step:.4g} {stop:.4g}", period_measures(f"{vdd / 2:.4g}", suffix=code), "destroy all"]
    body = f"""{ring_circuit(runs[0][0])}
.control
save v(ring)
{chr(10).join(lines)}
.endc
"""
    return ngspice.deck(f"ring oscillator at codes {', '.join(str(code) for code, _ in runs)}", body, ngspice.first_stage())


def ring_run(code, stop, vdd, divider=False, step=FIRST_STEP):
    """first, the first falling edge of ring after en, and period, from there to the second one, from a run that
    ends at stop, and with divider q2period, the period of the divider stage. A run too short for the edges is
    repeated longer."""
    names = ["first", "period", "q2period"] if divider else ["first", "period"]
    for attempt in range(TRIES):
        try:
            log = ngspice.run(ring_deck(code, stop, vdd, divider, step), f"ring_code{code:02d}")
            return ngspice.values(log, names)
        except ngspice.SimulationError as error:
            if "meas" not in str(error) or attempt == TRIES - 1:
                raise
            stop = START + 2 * (stop - START)
    raise AssertionError("unreachable")


def ring_period(code, guess, vdd, divider=False, step=FIRST_STEP):
    """Period from the first to the second falling edge of ring, and with divider the period of the first divider
    stage from its first to its second rising edge. The first lap after en already has the steady period, because
    every node starts from a rail. guess is the expected ring period."""
    found = ring_run(code, START + LEAD + (3.5 if divider else MARGIN) * guess, vdd, divider, step)
    return (found["period"], found["q2period"]) if divider else found["period"]


def session(runs, vdd, step, name):
    """Periods by code of a session of (code, stop) runs. A code that the session did not measure, where a run was
    too short say, runs again alone from twice its length."""
    try:
        log = ngspice.run(session_deck(runs, vdd, step), name)
    except ngspice.SimulationError as error:
        if error.log is None:
            raise
        log = error.log
    found = {}
    for code, stop in runs:
        try:
            found[code] = ngspice.values(log, [f"period{code}"])[f"period{code}"]
        except ngspice.SimulationError:
            found[code] = ring_run(code, START + 2 * (stop - START), vdd, step=step)["period"]
    return found


def sessions(runs, count):
    """runs (code, stop) shared out into at most count sessions of about equal simulated time, longest first."""
    groups = [[] for _ in range(max(1, min(count, len(runs))))]
    for run in sorted(runs, key=lambda run: (-run[1], run[0])):
        min(groups, key=lambda group: sum(stop for _, stop in group)).append(run)
    return sorted(groups, key=lambda group: -sum(stop for _, stop in group))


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


def sweep(vdd, workers=WORKERS, beside=()):
    """Ring period at every code (seconds, by code), the divider's errors at code 0, and the results of the
    callables in beside, which get the code 0 period and run on the same workers.

    Code 0 runs first, with the divider, for the time step and the delay of the first edge. The other codes of the
    model fit follow in sessions, each run as long as an estimate from code 0, and then the remaining codes, each
    as long as the fitted model predicts."""
    pool = ThreadPoolExecutor(max(1, workers))
    try:
        zero = ring_run(codes.CODES[0], START + LEAD + 3.5 * FIRST_GUESS, vdd, divider=True)
        periods = {codes.CODES[0]: zero["period"]}
        errors = divider_errors(zero["period"], zero["q2period"])
        step = time_step(periods)
        lead = LEAD_MARGIN * (zero["first"] - START)

        fit = [(code, START + lead + MARGIN * estimate(code, periods)) for code in FIT_CODES if code not in periods]
        fit_jobs = _submit(pool, fit, vdd, step, workers, "fit")
        side = [pool.submit(job, zero["period"]) for job in beside]
        periods |= _collect(fit_jobs)

        ring = model.fit_ring({code: periods[code] for code in FIT_CODES})
        rest = [(code, START + lead + FITTED_MARGIN * ring.period(code)) for code in codes.CODES if code not in periods]
        periods |= _collect(_submit(pool, rest, vdd, step, SESSIONS_PER_WORKER * workers, "rest"))
        return periods, errors, [job.result() for job in side]
    finally:
        pool.shutdown(cancel_futures=True)


def _submit(pool, runs, vdd, step, count, name):
    return [pool.submit(session, group, vdd, step, f"ring_{name}{index}") for index, group in enumerate(sessions(runs, count))]


def _collect(jobs):
    found = {}
    for job in jobs:
        found |= job.result()
    return found


def model_figures(fitted, periods):
    """model_error_pct over every code and ratio against the periods (seconds, by code), and period_jitter_ps at
    the code and ratio nearest JITTER_AT, with that setting."""
    measured = {(code, ratio): 1 / (ratio * periods[code]) for code in codes.CODES for ratio in codes.RATIOS}
    setting = model.nearest_setting(JITTER_AT, measured)
    figures = {"model_error_pct": model.worst_error(fitted.frequencies(), measured),
               "period_jitter_ps": fitted.jitter(*setting) * 1e12}
    return figures, setting, measured[setting]


def main():
    vdd, temp, vt = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), characterise.GAP_VT
    corner = os.environ["SIGNOFF_CORNER"]
    _, _, folder = ngspice.signoff_files()
    periods, errors, (gaps, (stage, buffers)) = sweep(vdd, beside=(lambda period: characterise.gap_run(vdd, vt, period),
                                                                    lambda period: characterise.noise_run(vdd)))
    ring_mhz = [1e-6 / periods[code] for code in codes.CODES]
    with open(folder / "codes.csv", "w") as table:
        table.write("code,ring_mhz\n" + "".join(f"{code},{f:.4f}\n" for code, f in enumerate(ring_mhz)))

    fitted = model.Model(corner, vdd, vt, temp, model.fit_ring({code: periods[code] for code in FIT_CODES}),
                         model.fit_gaps(*gaps), stage, tuple(buffers))
    figures, (code, ratio), frequency = model_figures(fitted, periods)
    record = {"model": fitted.to_dict(), "fit_codes": list(FIT_CODES),
              "ring_period_s": {str(key): value for key, value in periods.items()},
              "gap_core_s": {str(key): value for key, value in gaps[0].items()},
              "gap_loads_s": {str(key): value for key, value in gaps[1].items()},
              "jitter_setting": {"code": code, "ratio": ratio, "frequency_hz": frequency}, "figures": figures}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    for name, value in (output_plan(ring_mhz) | {"divider_errors": errors} | figures).items():
        print(f"{name} = {value:.6g}")
    print(f"model: ring fitted at codes {', '.join(map(str, FIT_CODES))} and compared at every code and ratio; gap taps "
          f"and the output stage offset from one run of the non-overlap generator and the output stage at vt {vt:g} V")
    print(f"period jitter at ring code {code} and /{ratio} ({frequency / 1e6:.1f} MHz) is an estimate from .noise of one ring "
          "stage and the ring's output buffers, since ngspice has no periodic noise analysis and its devices are silent in transient")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, model.ModelError, waveform.MeasurementError, KeyError) as error:
        print(f"frequency: {error!r}", file=sys.stderr)
        sys.exit(1)
