"""Figures of the outputs bench, from the load waveforms that its deck writes (post script of signoff)."""

import math
import os
import sys
from pathlib import Path

from . import waveform

LOADS = ("lt", "ltb", "ld", "ldb")
PAIRS = (("lt", "ltb"), ("ld", "ldb"))
PERIODS = 2


def measure(columns, vt, fout, periods=PERIODS):
    """Worst gap, level error, edge and skew over the last periods of the run, and the pulses counted there."""
    time = columns["time"]
    window = (time[-1] - periods / fout, time[-1])
    low, high = 0.1 * vt, 0.5 * vt
    found = {}

    gaps = waveform.gaps(time, columns["ld"], columns["lt"], low, high, window)
    gaps += waveform.gaps(time, columns["lt"], columns["ld"], low, high, window)
    found["gap_min_ps"] = min(gaps) * 1e12 if gaps else math.nan

    levels = [level for name in LOADS for level in waveform.high_levels(time, columns[name], vt, window)]
    found["high_error_mv"] = max(abs(level - vt) for level in levels) * 1e3 if levels else math.nan

    edges = [edge for name in LOADS for edge in waveform.edges(time, columns[name], vt, window)]
    found["edge_max_ps"] = max(edges) * 1e12 if edges else math.nan

    skews = [skew for true, complement in PAIRS for skew in waveform.skews(time, columns[true], columns[complement], vt, window)]
    found["skew_max_ps"] = max(skews) * 1e12 if skews else math.nan

    found["overlap_ps"] = waveform.overlap(time, columns["lt"], columns["ld"], low, window) * 1e12
    counted = [sum(window[0] <= pulse.start < window[1] for pulse in waveform.pulses(time, columns[name], low, high)) for name in ("lt", "ld")]
    found["pulse_errors"] = sum(abs(count - periods) for count in counted)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vt, fout = float(os.environ["SIGNOFF_VT"]), float(os.environ["SIGNOFF_FOUT"])
        columns = waveform.read(folder / "outputs.txt", ("time", *LOADS))
        if columns["time"][-1] - columns["time"][0] < PERIODS / fout:
            raise waveform.MeasurementError("the run is shorter than the measured window")
        found = measure(columns, vt, fout)
    except (KeyError, ValueError, waveform.MeasurementError) as error:
        print(f"outputs: cannot measure: {error!r}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
