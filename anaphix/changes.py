"""Running changes: the whole circuit with the sequencer in Icarus, stepping the ring code, divide and gap while
it runs."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import chain, codes, cosim, frequency, ngspice, restart, waveform

CODE = 31                 # the coarse step 31 to 32 moves every decoded bit
FIRST_RATIO = 2
SECOND_RATIO = 4
SECOND_GAP = 2
# The first change is loaded a quarter of a q16 period after a q16 rising edge, the second at 0.7 of one.
OFFSETS = (0.25, 0.7)
Q16_EDGES_BEFORE_RETURN = 1   # after busy falls, once the first change is at the blocks
RUN_Q16 = 18                  # q16 periods from en to the end: both walks, four steps and a judged stretch
JUDGED_PERIODS = 2            # output periods before each window's end whose frequency is judged
FREQUENCY_ERROR = chain.FREQUENCY_ERROR
# The sequencer's latest output after q16 rises in the routed flow (flow/timing.tcl, outputs.rpt, 5 % derate): gap1
# at both corners. d_cosim takes one delay for every output, so each corner takes its latest, and tt takes the
# slow one, the flow having no typical corner.
SEQUENCER_DELAY = {"slow": 2.326e-9, "tt": 2.326e-9, "fast": 0.994e-9}


def words(q16_period):
    """The host's schedule: the first word while en is low, the coarse step up, then back down together with a
    longer divide ratio and a longer gap, which the sequencer applies in its own order."""
    return [cosim.Word(1, CODE, FIRST_RATIO, 0),
            cosim.Word(1, CODE + 1, FIRST_RATIO, 0, q16_edges=1, offset=OFFSETS[0] * q16_period),
            cosim.Word(1, CODE, SECOND_RATIO, SECOND_GAP, q16_edges=Q16_EDGES_BEFORE_RETURN,
                       offset=OFFSETS[1] * q16_period)]


def targets():
    """Ring code, ratio and gap code that each window must end with."""
    return [(CODE, FIRST_RATIO, 0), (CODE + 1, FIRST_RATIO, 0), (CODE, SECOND_RATIO, SECOND_GAP)]


CONTROLS = [*(f"sel{k}" for k in range(1, 16)), "trim1", "trim2", "trim3"]
# the gap code as the code register hands it to the non-overlap generator
RETIMED_GAP = ["rgap0", "rgap1", "rgap2"]


def changes_deck(stop, vt, vdd, top, delay):
    saved = " ".join(["v(q16)", "v(en)", "v(vdd)", "v(busy)", "v(refused)", "v(div0)", "v(div1)",
                      *(f"v(xdut.{name})" for name in [*CONTROLS, *RETIMED_GAP]),
                      *(f"v(load_{name[1:]})" for name in chain.LOADS)])
    body = f"""{chain.circuit(CODE, FIRST_RATIO, 0, vt, vdd, delay=delay)}
* time step and trtol as in the chain bench
.control
save {saved}
set xtrtol=7
tran {chain.STEP_CAP:.3g} {stop:.4g}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata changes.txt {saved}
.endc
"""
    return ngspice.deck(f"whole circuit with running changes from ring code {CODE}", body, [top])


def ring_code(columns, moment, vdd):
    """The ring code that the ring's control inputs hold at moment."""
    level = {name: np.interp(moment, columns["time"], columns[name]) > vdd / 2 for name in CONTROLS}
    coarse = sum(level[f"sel{k}"] for k in range(1, 16))
    fine = sum(level[f"trim{k}"] for k in range(1, 4))
    return 4 * coarse + fine


def ratio_and_gap(columns, moment, vdd):
    high = {name: np.interp(moment, columns["time"], columns[name]) > vdd / 2
            for name in ("div0", "div1", *RETIMED_GAP)}
    ratio = codes.RATIOS[2 * high["div1"] + high["div0"]]
    return ratio, 4 * high["rgap2"] + 2 * high["rgap1"] + high["rgap0"]


def window_ends(columns, vdd, end):
    """The end of each word's window: just before the next word is loaded (busy rising after en) and the run's
    end."""
    time = columns["time"]
    enabled = waveform.crossings(time, columns["en"], vdd / 2, "rise")
    if not enabled.size:
        raise waveform.MeasurementError("en never rose")
    loads = waveform.crossings(time, columns["busy"], vdd / 2, "rise")
    loads = loads[loads > enabled[0]]
    return enabled[0], [*loads, end]


def measure(columns, vt, vdd, ring_mhz):
    """Runts, overlap, codes and frequencies of the run. ring_mhz maps a ring code to the ring alone's
    frequency."""
    columns = {name.removeprefix("xdut."): values for name, values in chain.short_names(columns).items()}
    time = columns["time"]
    enabled, ends = window_ends(columns, vdd, time[-1])
    found = {}
    after = time > enabled
    found["change_runts"] = restart.runts(time[after], {name: columns[name][after] for name in chain.LOADS}, vt)
    found["change_overlap_ps"] = restart.overlap(time, columns, vt, enabled) * 1e12
    found["change_refused"] = waveform.crossings(time, columns["refused"], vdd / 2, "rise").size

    expected = targets()
    code_errors = abs(len(ends) - len(expected))
    worst = 0.0
    rises = waveform.crossings(time, columns["lt"], 0.5 * vt, "rise")
    for (code, ratio, gap_code), begin, end in zip(expected, [enabled, *ends], ends):
        moment = end - 0.2e-9
        code_errors += int(ring_code(columns, moment, vdd) != code)
        code_errors += int(ratio_and_gap(columns, moment, vdd) != (ratio, gap_code))
        last = rises[(rises > begin) & (rises < end)][-(JUDGED_PERIODS + 1):]
        if last.size < JUDGED_PERIODS + 1:
            code_errors += 1
            continue
        measured = JUDGED_PERIODS / (last[-1] - last[0]) / 1e6
        worst = max(worst, abs(measured / (ring_mhz(code) / ratio) - 1) * 100)
    found["change_code_errors"] = code_errors
    found["change_frequency_error_pct"] = worst
    return found


def main():
    vdd, vt = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VT"))
    top = Path.cwd() / "spice" / "anaphix.spice"
    if not top.is_file():
        raise ngspice.SimulationError(f"{top} is missing")

    ring_mhz_at = chain.ring_runs(vdd)
    for code in (CODE, CODE + 1):
        print(f"ring_mhz_code{code} = {ring_mhz_at(code):.6g}")
    q16_period = 16e-6 / ring_mhz_at(CODE + 1)
    stop = chain.enable_expected() + RUN_Q16 * q16_period

    _, _, folder = ngspice.signoff_files()
    cosim.compile_host(words(q16_period), folder, chain.RESET_RELEASE, chain.FIRST_LOAD)
    delay = SEQUENCER_DELAY[os.environ["SIGNOFF_CORNER"]]
    print(f"sequencer_delay_ns = {delay * 1e9:.4g}")
    ngspice.run(changes_deck(stop, vt, vdd, top, delay), "changes")
    chain.report(measure(waveform.read(folder / "changes.txt"), vt, vdd, ring_mhz_at))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, waveform.MeasurementError, KeyError, ValueError) as error:
        print(f"changes: {error!r}", file=sys.stderr)
        sys.exit(1)
