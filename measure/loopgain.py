"""Loop gain from double injection, and its phase margin."""

import numpy as np

from .wrdata import MeasureError


def tian(v_drive, v_load, i_probe):
    """Loop gain from two AC runs at one break point.

    The probe is a series voltage source from the driver side (drive) to the
    load side (load), V(load) - V(drive) = vinj, plus a current source that
    injects into the driver side. Run one has vinj = 1 and no current; it
    gives v_drive and v_load. Run two has vinj = 0 and 1 A injected; i_probe
    is ngspice's current through the series source there, from load to
    drive. Middlebrook's voltage and current ratios are combined as
    T = (Tv Ti - 1) / (Tv + Ti + 2), which holds for any impedances on the
    two sides of the break.
    """
    v_drive, v_load, i_probe = (np.asarray(x, dtype=complex) for x in (v_drive, v_load, i_probe))
    into_load = -i_probe
    from_driver = into_load - 1.0
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -v_drive / v_load
        current_ratio = -from_driver / into_load
        gain = (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is not finite at every frequency")
    return gain


def phase_margin(frequency, gain):
    """(worst phase margin in degrees, its crossover frequency) over every unity crossing downward."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(gain) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop gain sweep is missing or out of order")
    magnitude = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees: the feedback is positive or the probe is reversed")
    if magnitude[0] <= 0.0:
        raise MeasureError(f"the loop gain is {magnitude[0]:.1f} dB at the lowest frequency, so the loop does not regulate")
    crossings = np.nonzero((magnitude[:-1] > 0.0) & (magnitude[1:] <= 0.0))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls to unity within the sweep")
    worst = None
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
        margin = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(np.exp(log_f)))
    return worst
