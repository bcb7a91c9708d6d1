"""Control steps and tone windows in transient runs."""

import numpy as np

from .wrdata import MeasureError

LEVEL_TOLERANCE = 1e-6  # V, a PWL plateau is flat to the solver's precision


def plateaus(time, control, shortest=50e-9):
    """(start, stop, level) of every stretch where the control input holds still."""
    time, control = np.asarray(time, dtype=float), np.asarray(control, dtype=float)
    if len(time) < 2 or len(time) != len(control):
        raise MeasureError("the control waveform is missing or has no length")
    steady = np.abs(np.diff(control)) <= LEVEL_TOLERANCE
    found, begin = [], None
    for index, flat in enumerate(steady):
        if flat and begin is None:
            begin = index
        if (not flat or index == len(steady) - 1) and begin is not None:
            end = index if not flat else index + 1
            if time[end] - time[begin] >= shortest:
                found.append((time[begin], time[end], float(np.mean(control[begin:end + 1]))))
            begin = None
    if not found:
        raise MeasureError("the control input never holds still")
    return found


def step_time(time, control):
    """Time at which the control input leaves its first level."""
    first = plateaus(time, control)[0]
    if first[1] >= time[-1]:
        raise MeasureError("the control input never steps")
    return first[1]
