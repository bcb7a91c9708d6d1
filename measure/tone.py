"""Amplitude of known tones in a sampled waveform."""

import numpy as np

from .wrdata import MeasureError


def phasors(time, signal, frequencies, start, stop, resample=True):
    """Complex amplitudes of the given tones over [start, stop), by least squares.

    A constant term is fitted too, so an offset does not leak into the tones.
    The window should hold a whole number of periods of every tone's spacing.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    count = int(np.count_nonzero(inside))
    if stop <= start or count < 4 * len(frequencies) + 2:
        raise MeasureError(f"too few samples ({count}) from {start:.4g} s to {stop:.4g} s")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the waveform from {time[0]:.4g} s to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")

    t, y = time[inside], signal[inside]
    fastest = max(frequencies)
    steps = np.diff(t)
    if np.max(steps) > 0.25 / fastest:
        raise MeasureError(f"sampling step {np.max(steps):.3g} s is too coarse for {fastest:.4g} Hz")

    # A solver with step control crowds its points where the waveform bends,
    # and a least-squares fit over such points weighs those stretches more, so
    # harmonics leak into the tones. Resample onto an even grid first.
    if resample and np.ptp(steps) > 1e-3 * np.median(steps):
        count = int(np.ceil((stop - start) / min(np.median(steps), 0.02 / fastest)))
        t = start + (stop - start) * np.arange(count) / count
        y = np.interp(t, time, signal)
    columns = [np.ones_like(t)]
    for frequency in frequencies:
        angle = 2.0 * np.pi * frequency * t
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), y, rcond=None)
    return np.array([complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k in range(len(frequencies))])


def amplitude(time, signal, frequency, start, stop, resample=True):
    """Peak amplitude of one tone over [start, stop]."""
    return float(abs(phasors(time, signal, [frequency], start, stop, resample)[0]))
