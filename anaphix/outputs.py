"""Figures of the outputs bench, from the load waveforms that its deck writes (post script of signoff)."""

import math
import os
import sys
from pathlib import Path

from . import waveform

LOADS = ("lt", "ltb", "ld", "ldb")
PAIRS = (("lt", "ltb"), ("ld", "ldb"))
LOW_RANGE_BELOW = 100e6


def window_periods(fout):
    """Periods that the measurement judges, the last of the run. In the low range the stage settles within its
    first period, so one is judged there, and two in the high range."""
    return 1 if fout < LOW_RANGE_BELOW else 2


def _worst(pick, values, scale):
    return pick(values) * scale if values else math.nan


def measure(columns, vt, fout, periods=None):
    """Worst gap, level error, edge and skew over the last periods of the run, and the pulses counted there.
    A figure that the waveforms do not allow (an edge that turns back before 90 %, say) is nan, and the others
    are still measured."""
    time = columns["time"]
    periods = periods or window_periods(fout)
    window = (time[-1] - periods / fout, time[-1])
    low, high = 0.1 * vt, 0.5 * vt

    def gaps():
        found = waveform.gaps(time, columns["ld"], columns["lt"], low, high, window)
        return _worst(min, found + waveform.gaps(time, columns["lt"], columns["ld"], low, high, window), 1e12)

    def high_error():
        levels = [level for name in LOADS for level in waveform.high_levels(time, columns[name], vt, window)]
        return _worst(max, [abs(level - vt) for level in levels], 1e3)

    def edge():
        return _worst(max, [edge for name in LOADS for edge in waveform.edges(time, columns[name], vt, window)], 1e12)

    def skew():
        found = [skew for true, complement in PAIRS for skew in waveform.skews(time, columns[true], columns[complement], vt, window)]
        return _worst(max, found, 1e12)

    def overlap():
        return waveform.overlap(time, columns["lt"], columns["ld"], low, window) * 1e12

    def pulse_errors():
        counted = [sum(window[0] <= pulse.start < window[1] for pulse in waveform.pulses(time, columns[name], low, high))
                   for name in ("lt", "ld")]
        return sum(abs(count - periods) for count in counted)

    found = {}
    for name, figure in (("gap_min_ps", gaps), ("high_error_mv", high_error), ("edge_max_ps", edge),
                         ("skew_max_ps", skew), ("overlap_ps", overlap), ("pulse_errors", pulse_errors)):
        try:
            found[name] = figure()
        except waveform.MeasurementError as error:
            print(f"outputs: {name} not measured: {error}", file=sys.stderr)
            found[name] = math.nan
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vt, fout = float(os.environ["SIGNOFF_VT"]), float(os.environ["SIGNOFF_FOUT"])
        columns = waveform.read(folder / "outputs.txt", ("time", *LOADS))
        if columns["time"][-1] - columns["time"][0] < window_periods(fout) / fout:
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
