"""Chain bench: the whole circuit from power-up through the park state and en to five output cycles."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import codes, cosim, frequency, model, ngspice, waveform

VT_RISE = (0.0, 1e-9)            # vt comes up first
VDD_RISE = (1.5e-9, 21.5e-9)     # then vdd, with en low: parked, at the fastest ramp that the datasheet allows
RESET_RELEASE = 3e-9
FIRST_LOAD = 22e-9               # the host shifts its first word in while vdd rises and loads it once vdd is up
EN_RISE = 23e-9                  # en through a source, where the sequencer is not in the run
CYCLES = 5
CHECKED = 2                      # last cycles that the error count judges
LEVEL_ERROR = 25e-3              # V, the specification's high-level limit, used for lows too
FREQUENCY_ERROR = 0.10           # half the specification's 20 % step
LONG_GAP_BELOW = 100e6           # the low range uses a long gap tap
LONG_GAP = 6                     # long tap timed by q2, two ring periods less the divider's delay from q2 to clk
PARKED = 0.9                     # share of vt that the complement loads hold while parked
TAPS = {"q2": 2, "q4": 4, "q8": 8, "q16": 16}
MODEL_TABLES = "doc/model"        # the model's code tables, as a user picks a code
STEP_CAP = 20e-12
# The low range's rows judge counts, levels and the frequency within 10 %, not the power, and at 60 MHz a 30 ps cap
# read the output 1.1 % slower than a 20 ps one (typical, vt 0.7 V) in 31 % fewer time points.
LOW_RANGE_STEP_CAP = 30e-12
LOADS = ("lt", "ltb", "ld", "ldb")


def idle_state(generator, gap_code, stage):
    """Node levels that hold the non-overlap generator instance generator (xnov, say) idle at gap_code, and the
    output stage instance stage parked, while the operating point is found. The generator's stop latches hold
    either state in DC with clk low, the stage's coupled gates have no DC path but the park devices, and hints
    alone (.nodeset) left some runs without an operating point (see the outputs deck)."""
    bits = dict(zip((2, 1, 0), codes.gap_bits(gap_code)))
    held = " ".join(f"v({generator}.{name}{bit})={{{bits[bit]}*vdd}}" for name in ("held", "tsel", "dsel") for bit in range(3))
    stopped = " ".join(f"v({generator}.{name})=0" for name in ("et", "dgo", "e1", "e2", "e3"))
    parked = " ".join(f"v({stage}.{name})={{vt}}" for name in ("pgt", "pgtb", "pgd", "pgdb"))
    return f".ic v({generator}.idle)={{vdd}} v(run)=0 {stopped}\n.ic {held}\n.ic {parked}"


def smallest_ratio(gap_code):
    """The smallest divide ratio at which gap_code is legal, that is a gap of at most a quarter of the output
    period. The long gap codes 6 and 7 last at most 2 and 4 ring periods (less the divider's delay from q2 to clk).
    The short taps are taken as legal from /2, which holds for code 0."""
    return max(codes.RATIOS[0], 4 * {6: 2, 7: 4}.get(gap_code, 0))


def ring_runs(vdd):
    """ring_mhz_at for search: a ring run for each code, whose length and time step come from the codes run
    before it."""
    periods = {}

    def ring_mhz_at(code):
        guess, step = frequency.estimate(code, periods), frequency.time_step(periods)
        periods[code] = frequency.ring_period(code, guess, vdd, step=step)
        return 1e-6 / periods[code]

    return ring_mhz_at


def ramp(start, stop, level):
    return f"pwl(0 0 {start:.4g} 0 {stop:.4g} {level})" if start > 0 else f"pwl(0 0 {stop:.4g} {level})"


def circuit(code, ratio, gap_code, vt, vdd, enable=None, delay=10e-12, ramped=True):
    """Supplies, the top level with its loads, and its controls: the enable source (a pwl) and the codes from the
    vdd ramp on, or with enable None the sequencer in Icarus, which its host drives. With ramped False, the
    supplies and codes are up from the start and the run starts from an operating point, parked."""
    def rising(level, rise):
        return ramp(*rise, level) if ramped else f"{level:.6g}"

    if enable is None:
        controls = cosim.logic_lines(vdd, delay) + "\ncbusy busy 0 1f\ncrefused refused 0 1f"
    else:
        levels = codes.ring_levels(code)
        levels |= dict(zip(("div1", "div0"), codes.divide_bits(ratio)))
        levels |= dict(zip(("gap2", "gap1", "gap0"), codes.gap_bits(gap_code)))
        controls = "\n".join(f"v{node} {node}_src 0 {rising(level * vdd, VDD_RISE)}\nr{node} {node}_src {node} 100"
                             for node, level in levels.items())
        controls = f"ven en_src 0 {enable}\nren en_src en 100\n{controls}"
    ports = " ".join([*(f"sel{k}" for k in range(1, 16)), "trim1 trim2 trim3 div0 div1 gap0 gap1 gap2"])
    loads = "\n".join(f"l{name} {name[1:]}_pin {name}_l 1n\nr{name} {name}_l load_{name[1:]} 0.6\nc{name} load_{name[1:]} 0 1p"
                      for name in LOADS)
    return f"""
vvt vt 0 {rising(vt, VT_RISE)}
vvdd vdd 0 {rising(vdd, VDD_RISE)}
{controls}
xdut en {ports} t_pin tb_pin d_pin db_pin q16 run vdd vt 0 anaphix
* the sequencer's clock pin and its tree
cq16 q16 0 20f
{loads}
{"" if ramped else ".option gminsteps=0" + chr(10) + idle_state("xdut.xnonoverlap", gap_code, "xdut.xoutput")}"""


def enable_expected():
    """When the host's first word raises en: the edges after its load edge."""
    return FIRST_LOAD + cosim.EDGES_AFTER_LOAD * cosim.PORT_PERIOD


def chain_deck(code, ratio, gap_code, fout, vt, vdd, top):
    stop = enable_expected() + (CYCLES + 1.5) / fout + 2e-9
    cap = STEP_CAP if fout >= LONG_GAP_BELOW else LOW_RANGE_STEP_CAP
    saved = " ".join([*(f"v(xdut.{name})" for name in ("ring", "clk", "q2", "q4", "q8")), "v(q16)", "v(en)", "v(vdd)",
                      *(f"v(load_{name[1:]})" for name in LOADS), "i(vvdd)", "i(vvt)"])
    body = f"""{circuit(code, ratio, gap_code, vt, vdd)}
* ngspice tightens trtol from 7 to 1 in a deck with XSPICE devices, which took 1.5 to 1.8 times the time points
* here, so it is set back to 7 and the step capped. With the drawn ring extracted, at typical and vt 1.2 V, the
* 20 ps cap read 359.4 MHz and 3.728 mW at 350 MHz against 362.6 MHz and 3.747 mW with a 5 ps cap and trtol 1,
* and the 30 ps cap of the low range read 60.38 MHz at 60 MHz (vt 0.7 V) against 61.55 MHz with 10 ps.
.control
save {saved}
set xtrtol=7
tran {cap:.3g} {stop:.4g}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chain.txt {saved}
.endc
"""
    return ngspice.deck(f"whole circuit at {fout / 1e6:g} MHz, ring code {code}, /{ratio}, gap code {gap_code}", body, [top])


def short_names(columns):
    """Short names for the saved vectors: xdut.ring is ring, load_t is lt, i(vvdd) is ivdd."""
    found = {}
    for name, values in columns.items():
        short = name.removeprefix("xdut.")
        short = "l" + short[5:] if short.startswith("load_") else short
        short = "i" + short[3:-1] if short.startswith("i(v") else short
        found[short] = values
    return found


def tap_errors(time, columns, vdd, start):
    """Taps whose transitions are not exactly ratio/2 ring rising edges apart, counted after start."""
    rises = waveform.crossings(time, columns["ring"], vdd / 2, "rise")
    rises = rises[rises > start]
    errors = 0
    for name, ratio in TAPS.items():
        moments = np.sort(np.concatenate([waveform.crossings(time, columns[name], vdd / 2, edge) for edge in ("rise", "fall")]))
        moments = moments[moments > start]
        if moments.size < 2:
            errors += 1
            continue
        causes = np.searchsorted(rises, moments)
        errors += int(np.sum(np.diff(causes) != ratio // 2))
    return errors


def cycle_faults(time, columns, vt, window):
    """Level and gap faults of the pulses inside window."""
    faults = 0
    for name in LOADS:
        faults += sum(abs(level - vt) > LEVEL_ERROR for level in waveform.high_levels(time, columns[name], vt, window))
        faults += sum(abs(level) > LEVEL_ERROR for level in waveform.low_levels(time, columns[name], vt, window))
    for falling, rising in (("ld", "lt"), ("lt", "ld")):
        faults += sum(gap <= 0 for gap in waveform.gaps(time, columns[falling], columns[rising], 0.1 * vt, 0.5 * vt, window))
    return faults


def parked_from(time, loads, level, until):
    """The moment after which every waveform in loads stays above level up to until, or nan where one of them is
    not above level at until."""
    moment = time[0]
    for volts in loads:
        if not np.interp(until, time, volts) > level:
            return math.nan
        rises = waveform.crossings(time, volts, level, "rise")
        rises = rises[rises < until]
        if rises.size:
            moment = max(moment, rises[-1])
    return moment


def judged_window(time, columns, vt, enabled, measured, fout):
    """The last CHECKED output periods, as measured, that fit in the run, starting a quarter period before a PhiT
    starts, so that every PhiT and PhiD starts well inside it. The chain's code runs up to 7 % above fout, and a
    window of CHECKED periods at fout, ending with the run, took in a third PhiD that had just started as the run
    ended; a window of CHECKED measured periods ending there cut a PhiD start 3 ps outside it. Without a measured
    period or a PhiT start to hold on to, the window is the last CHECKED periods at fout."""
    end = time[-1]
    if math.isfinite(measured):
        period = 1 / measured
        starts = [pulse.start for pulse in waveform.pulses(time, columns["lt"], 0.1 * vt, 0.5 * vt)
                  if pulse.start > enabled and pulse.start + (CHECKED - 0.25) * period <= end]
        if starts:
            return starts[-1] - 0.25 * period, starts[-1] + (CHECKED - 0.25) * period
    return end - CHECKED / fout, end


def measure(columns, vt, vdd, fout):
    columns = short_names(columns)
    time = columns["time"]
    end = time[-1]
    found = {}
    enabled = EN_RISE
    if "en" in columns:
        rises = waveform.crossings(time, columns["en"], vdd / 2, "rise")
        if not rises.size:
            raise waveform.MeasurementError("en never rose")
        enabled = rises[0]

    powered = waveform.crossings(time, columns["vdd"], 0.9 * vdd, "rise")
    parked = parked_from(time, [columns["ltb"], columns["ldb"]], PARKED * vt, enabled)
    # nothing to wait for where both were parked before vdd was up
    found["park_ns"] = max(parked - powered[0], 0.0) * 1e9 if powered.size else math.nan

    starts = [pulse.start for pulse in waveform.pulses(time, columns["lt"], 0.1 * vt, 0.5 * vt) if pulse.start > enabled]
    bounds = list(zip(starts, starts[1:] + [end]))
    good = [cycle_faults(time, columns, vt, bound) == 0 for bound in bounds]
    settled = next((index for index in range(len(good)) if all(good[index:])), None)
    found["settle_cycles"] = settled + 1 if settled is not None else math.nan

    found["startup_overlap_ps"] = waveform.overlap(time, columns["lt"], columns["ld"], 0.1 * vt) * 1e12

    rises = waveform.crossings(time, columns["lt"], 0.5 * vt, "rise")
    rises = rises[rises > enabled][-4:]
    measured = (rises.size - 1) / (rises[-1] - rises[0]) if rises.size >= 2 else math.nan
    found["fout_mhz"] = measured / 1e6
    window = judged_window(time, columns, vt, enabled, measured, fout)
    errors = tap_errors(time, columns, vdd, enabled)
    errors += int(not abs(measured / fout - 1) <= FREQUENCY_ERROR)
    errors += cycle_faults(time, columns, vt, window)
    for name in ("lt", "ld"):
        count = sum(window[0] <= pulse.start < window[1] for pulse in waveform.pulses(time, columns[name], 0.1 * vt, 0.5 * vt))
        errors += abs(count - CHECKED)
    found["errors"] = errors

    inside = (time >= window[0]) & (time <= window[1])
    supplied = -(vdd * columns["ivdd"] + vt * columns["ivt"])
    found["power_mw"] = np.trapezoid(supplied[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3
    return found


def report(found):
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = none")


def setting(fout, corner, smallest, tables=MODEL_TABLES):
    """Ring code and ratio for fout from the model's table of the corner, and the model's output frequency there:
    the smallest ratio from smallest on whose codes reach fout, and its slowest code at or above fout, since the
    rows are judged at fout. The ring then runs as slowly as it can, which costs the least simulation."""
    rows = model.read_table(Path(tables) / f"{corner}.csv")
    for ratio in (ratio for ratio in codes.RATIOS if ratio >= smallest):
        frequencies = {(int(row["code"]), ratio): row["frequency_mhz"] * 1e6 for row in rows if row["ratio"] == ratio}
        if min(frequencies.values()) <= fout <= max(frequencies.values()):
            code, ratio = min((key for key, found in frequencies.items() if found >= fout), key=frequencies.get)
            return code, ratio, frequencies[code, ratio]
    raise model.ModelError(f"no code reaches {fout / 1e6:.4g} MHz at {corner} from /{smallest} on")


def main():
    vdd, vt, fout = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VT", "FOUT"))
    top = Path.cwd() / "spice" / "anaphix.spice"
    if not top.is_file():
        raise ngspice.SimulationError(f"{top} is missing")

    gap_code = LONG_GAP if fout < LONG_GAP_BELOW else 0
    code, ratio, expected = setting(fout, os.environ["SIGNOFF_CORNER"], smallest_ratio(gap_code))
    print(f"ring_code = {code}\nratio = {ratio}\ngap_code = {gap_code}\nmodel_mhz = {expected / 1e6:.6g}")

    _, _, folder = ngspice.signoff_files()
    cosim.compile_host([cosim.Word(1, code, ratio, gap_code)], folder, RESET_RELEASE, FIRST_LOAD)
    ngspice.run(chain_deck(code, ratio, gap_code, fout, vt, vdd, top), "chain")
    report(measure(waveform.read(folder / "chain.txt"), vt, vdd, fout))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, waveform.MeasurementError, model.ModelError, KeyError, ValueError) as error:
        print(f"chain: {error!r}", file=sys.stderr)
        sys.exit(1)
