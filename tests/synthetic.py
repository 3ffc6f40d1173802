"""Piecewise-linear test signals with known edges."""

import numpy as np

STEP = 1e-12


def timebase(stop):
    return np.arange(0.0, stop, STEP)


def pulse_train(time, starts, width, level, rise=100e-12, fall=100e-12):
    """Trapezoids that begin to rise at each start, stay flat for width and then fall."""
    volts = np.zeros_like(time)
    for start in starts:
        corners = [start, start + rise, start + rise + width, start + rise + width + fall]
        volts = np.maximum(volts, np.interp(time, corners, [0, level, level, 0], left=0, right=0))
    return volts


def toggling(time, toggles, level, edge=20e-12):
    """A logic wave that starts low and changes level at each toggle, with linear edges."""
    points, values, state = [time[0]], [0.0], 0.0
    for moment in toggles:
        points += [moment, moment + edge]
        values += [state, level - state]
        state = level - state
    return np.interp(time, points + [time[-1]], values + [state])
