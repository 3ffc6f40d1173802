"""Crossings, pulses and the output figures of Anaphix, from ngspice waveforms."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform that is missing, garbled or does not hold what is measured."""


def read(path, names=None):
    """Columns of an ngspice 'wrdata' file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: the first line is not a header that starts with time")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    columns = {_plain(name): data[:, index] for index, name in enumerate(header)}
    for name in names or ():
        if _plain(name) not in columns:
            raise MeasurementError(f"{path}: no column {name}")
    return columns


def _plain(name):
    """v(xout.lt) and lt name the same column."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def crossings(time, volts, level, edge):
    """Times at which volts crosses level, going up (edge 'rise') or down ('fall'), by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = volts > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1]] if edge == "rise" else index[~above[index + 1]]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass
class Pulse:
    """One high pulse: start and end at the low threshold, with the high threshold reached in between."""

    start: float
    end: float


def pulses(time, volts, low, high):
    """Pulses that rise through low and reach high. A bump that never reaches high extends the pulse before it,
    so end is the last fall through low before the next pulse (the last-crossing rule)."""
    ups, downs = crossings(time, volts, low, "rise"), crossings(time, volts, low, "fall")
    found = []
    edges = sorted([(t, 1) for t in ups] + [(t, -1) for t in downs])
    start = time[0] if volts[0] > low else None
    for moment, direction in edges:
        if direction > 0:
            start = moment
        elif start is not None:
            inside = (time >= start) & (time <= moment)
            if np.any(volts[inside] >= high):
                found.append(Pulse(start, moment))
            elif found:
                found[-1].end = moment
            start = None
    if start is not None and np.any(volts[time >= start] >= high):
        found.append(Pulse(start, math.inf))
    return found


def runts(time, volts, low, high):
    """Excursions above low that fall back through low without reaching high. One still above low when the run
    ends is left out."""
    ups, downs = crossings(time, volts, low, "rise"), crossings(time, volts, low, "fall")
    found = 0
    for start in ups:
        later = downs[downs > start]
        if not later.size:
            break
        inside = (time >= start) & (time <= later[0])
        found += int(not np.any(volts[inside] >= high))
    return found


def gaps(time, falling, rising, low, high, window):
    """For every pulse of rising that starts inside window, the time from the last fall of falling through low to
    that start. Where falling is still above low, the gap is negative: minus the time until it falls. A pulse with
    no fall of the other phase before it (the first after en) has no gap."""
    found = []
    downs = crossings(time, falling, low, "fall")
    for pulse in pulses(time, rising, low, high):
        if not window[0] <= pulse.start <= window[1]:
            continue
        level = np.interp(pulse.start, time, falling)
        if level > low:
            later = downs[downs > pulse.start]
            found.append(-(later[0] - pulse.start) if later.size else -math.inf)
        else:
            earlier = downs[downs <= pulse.start]
            if earlier.size:
                found.append(pulse.start - earlier[-1])
    return found


def _above(volts, level):
    """For each sample step, the fraction of it (start, end in 0..1) during which the line between samples is above level."""
    first, second = volts[:-1] - level, volts[1:] - level
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = np.where(first != second, first / (first - second), 0.0)
    start = np.where(first > 0, 0.0, np.where(second > 0, cross, 1.0))
    end = np.where(second > 0, 1.0, np.where(first > 0, cross, 0.0))
    return start, end


def overlap(time, first, second, level, window=(-math.inf, math.inf)):
    """Total time inside window during which both waveforms are above level, between samples by linear interpolation."""
    start_one, end_one = _above(first, level)
    start_two, end_two = _above(second, level)
    share = np.clip(np.minimum(end_one, end_two) - np.maximum(start_one, start_two), 0, None)
    inside = (time[:-1] >= window[0]) & (time[1:] <= window[1])
    return float(np.sum((share * np.diff(time))[inside]))


def high_levels(time, volts, swing, window, before=100e-12):
    """The level of each pulse that ends inside window, taken a time before ahead of its last fall through 90 % of
    swing. A pulse that never reaches 90 % gives its highest value."""
    found = []
    for pulse in pulses(time, volts, 0.5 * swing, 0.5 * swing):
        if not window[0] <= pulse.end <= window[1]:
            continue
        inside = (time >= pulse.start) & (time <= pulse.end)
        falls = crossings(time, volts, 0.9 * swing, "fall")
        falls = falls[(falls >= pulse.start) & (falls <= pulse.end)]
        found.append(float(np.interp(falls[-1] - before, time, volts)) if falls.size else float(np.max(volts[inside])))
    return found


def low_levels(time, volts, swing, window, before=100e-12):
    """As high_levels for the low time between pulses: the level before each rise through 10 % of swing."""
    found = []
    for moment in crossings(time, volts, 0.1 * swing, "rise"):
        if window[0] <= moment <= window[1]:
            found.append(float(np.interp(moment - before, time, volts)))
    return found


def edges(time, volts, swing, window):
    """10 to 90 % rise and 90 to 10 % fall times of every edge whose 50 % crossing lies inside window.
    A rise counts from the last crossing of 10 % before its first crossing of 90 %, and a fall the same way round.
    An edge that the end of the run cuts short, still moving its own way, is left out."""
    found = []
    for edge, first, last in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        starts = crossings(time, volts, first * swing, edge)
        ends = crossings(time, volts, last * swing, edge)
        for middle in crossings(time, volts, 0.5 * swing, edge):
            if not window[0] <= middle <= window[1]:
                continue
            begun, done = starts[starts <= middle], ends[ends >= middle]
            if not done.size and _still_moving(volts[time >= middle], edge, 0.05 * swing):
                continue
            if not begun.size or not done.size:
                raise MeasurementError(f"a {edge} at {middle:.4g} s has no crossing of {first:.0%} before or {last:.0%} after it")
            found.append(float(done[0] - begun[-1]))
    return found


def _still_moving(volts, edge, slack):
    """Whether volts never turns back by more than slack against the direction of edge."""
    if edge == "rise":
        return bool(np.all(volts >= np.maximum.accumulate(volts) - slack))
    return bool(np.all(volts <= np.minimum.accumulate(volts) + slack))


def skews(time, true, complement, swing, window):
    """For every 50 % crossing of true inside window, the distance to the nearest opposite crossing of complement."""
    found = []
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        theirs = crossings(time, complement, 0.5 * swing, other)
        for moment in crossings(time, true, 0.5 * swing, edge):
            if not window[0] <= moment <= window[1]:
                continue
            if not theirs.size:
                raise MeasurementError(f"the complement never makes a {other} edge")
            found.append(float(np.min(np.abs(theirs - moment))))
    return found


def period(time, volts, level, window):
    """Mean period between rising crossings of level inside window."""
    rises = crossings(time, volts, level, "rise")
    rises = rises[(rises >= window[0]) & (rises <= window[1])]
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges in the window")
    return float((rises[-1] - rises[0]) / (rises.size - 1))
