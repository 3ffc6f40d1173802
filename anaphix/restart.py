"""Restart bench: the whole circuit at 350 MHz with en falling at four moments of a period and rising again."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import chain, codes, model, ngspice, waveform

# The run starts parked from an operating point with vdd up, so the first start is like every later one.
EN_RISE = 1e-9
RUNNING = 3              # output periods from each en rise to its fall, before the moment's offset
MOMENTS = 4              # en falls at 0, 1/4, 1/2 and 3/4 of a period past that
OFF = 20e-9              # en low time
TAIL = 3                 # periods after the last rise
START_SPREAD = 0.1       # first PhiT after each en rise against the first start, in periods
LOADS = chain.LOADS


def schedule(fout):
    """(rise, fall) of en for each moment, and the last rise, with fall None."""
    period, moments, rise = 1 / fout, [], EN_RISE
    for moment in range(MOMENTS):
        fall = rise + (RUNNING + moment / MOMENTS) * period
        moments.append((rise, fall))
        rise = fall + OFF
    return moments + [(rise, None)]


def enable_source(moments, vdd, edge=50e-12):
    points = [(0.0, 0.0)]
    for rise, fall in moments:
        points += [(rise, 0.0), (rise + edge, vdd)]
        if fall is not None:
            points += [(fall, vdd), (fall + edge, 0.0)]
    return "pwl(" + " ".join(f"{moment:.6g} {level:.4g}" for moment, level in points) + ")"


def restart_deck(code, ratio, gap_code, fout, vt, vdd, top):
    moments = schedule(fout)
    stop = moments[-1][0] + TAIL / fout
    saved = " ".join(f"v(load_{name[1:]})" for name in LOADS)
    body = f"""{chain.circuit(code, ratio, gap_code, vt, vdd, enable_source(moments, vdd), ramped=False)}
* The time step as in the chain bench. A 200 ps cap, with the step left to the truncation error, would have
* spent far fewer time points while parked, but it read each start's first PhiT 0.5 to 0.9 ns later than a
* 20 ps cap, and those delays spread over 0.4 ns at tt and 1.7 ns at slow, past the start row's tenth of a period.
.control
save {saved}
tran 20p {stop:.6g}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata restart.txt {saved}
.endc
"""
    return ngspice.deck(f"whole circuit at {fout / 1e6:g} MHz, en falling at {MOMENTS} moments", body, [top])


def runts(time, columns, vt):
    """Excursions of any output from its resting level past 10 % of vt that turn back before 90 %."""
    found = 0
    for name in LOADS:
        volts = columns[name] if name in ("lt", "ld") else vt - columns[name]
        found += waveform.runts(time, volts, 0.1 * vt, 0.9 * vt)
    return found


def overlap(time, columns, vt, start):
    """Time in s after start during which PhiT and PhiD are both above 10 % of vt, plus the time during which
    PhiTB and PhiDB are both below half of vt."""
    window = (start, math.inf)
    true = waveform.overlap(time, columns["lt"], columns["ld"], 0.1 * vt, window)
    complements = waveform.overlap(time, vt - columns["ltb"], vt - columns["ldb"], 0.5 * vt, window)
    return true + complements


def park_time(time, columns, vt, fall, rise):
    """From en falling to the moment after which both complements stay above 90 % of vt until en rises again,
    nan if they are not both there before it. The moment is interpolated between time points."""
    inside = (time >= fall) & (time <= rise)
    lower = np.minimum(columns["ltb"], columns["ldb"])[inside]
    if not inside.any() or lower[-1] <= 0.9 * vt:
        return math.nan
    rises = waveform.crossings(time[inside], lower, 0.9 * vt, "rise")
    return float(rises[-1] - fall) if rises.size else 0.0


def start_faults(time, columns, vt, fout, moments):
    """Faults of every start: level and gap faults from each start's first PhiT to en falling, and a first PhiT
    that comes a tenth of a period later or earlier than after the first start. A stale state left by a stop
    would move it by half a ring period or more."""
    faults, delays = 0, []
    starts = [pulse.start for pulse in waveform.pulses(time, columns["lt"], 0.1 * vt, 0.5 * vt)]
    for rise, fall in moments:
        end = fall if fall is not None else time[-1]
        mine = [start for start in starts if rise < start < end]
        if not mine:
            faults += 1
            continue
        delays.append(mine[0] - rise)
        faults += chain.cycle_faults(time, columns, vt, (mine[0], end))
    faults += sum(abs(delay - delays[0]) > START_SPREAD / fout for delay in delays)
    return faults


def measure(columns, vt, fout):
    columns = chain.short_names(columns)
    time = columns["time"]
    moments = schedule(fout)
    parked = [park_time(time, columns, vt, fall, next_rise)
              for (_, fall), (next_rise, _) in zip(moments, moments[1:])]
    return {
        "overlap_ps": overlap(time, columns, vt, moments[0][0]) * 1e12,
        "runts": runts(time, columns, vt),
        "park_ns": max(parked) * 1e9 if all(map(math.isfinite, parked)) else math.nan,
        "start_faults": start_faults(time, columns, vt, fout, moments),
    }


def main():
    vdd, vt, fout = (float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VT", "FOUT"))
    top = Path.cwd() / "spice" / "anaphix.spice"
    if not top.is_file():
        raise ngspice.SimulationError(f"{top} is missing")

    code, ratio, expected = chain.setting(fout, os.environ["SIGNOFF_CORNER"], codes.RATIOS[0])
    print(f"ring_code = {code}\nratio = {ratio}\nmodel_mhz = {expected / 1e6:.6g}")

    ngspice.run(restart_deck(code, ratio, 0, fout, vt, vdd, top), "restart")
    _, _, folder = ngspice.signoff_files()
    chain.report(measure(waveform.read(folder / "restart.txt"), vt, fout))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, waveform.MeasurementError, model.ModelError, KeyError, ValueError) as error:
        print(f"restart: {error!r}", file=sys.stderr)
        sys.exit(1)
