"""Figures of the datasheet's own testbenches, and the curves its plots draw."""

import sys

import numpy as np

from . import cli, rf, tone
from .runs import RF_FREQUENCY, WINDOW, attenuation_at, envelope, plateau_power, setting, single, tag
from .wrdata import MeasureError, read_blocks, vector

BAND = (50e6, 2e9)


# SWEEPS

def by_setting(path, names=("vc_set",)):
    """The blocks of a file keyed by their settings, each key given once."""
    found = {}
    for block in read_blocks(path):
        key = tuple(setting(block, name) for name in names)
        key = key[0] if len(names) == 1 else key
        if key in found:
            raise MeasureError(f"{path} holds two sweeps at {key}")
        found[key] = block
    return found


def in_band(block, low=BAND[0], high=BAND[1]):
    sweep = np.real(vector(block, "frequency"))
    if sweep[0] > low * (1 + 1e-9) or sweep[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep does not cover {low:.4g} to {high:.4g} Hz")
    return (sweep >= low * (1 - 1e-9)) & (sweep <= high * (1 + 1e-9))


def s21_db(block):
    return rf.db(rf.s21(vector(block, "v(rf_out)"), vector(block, "v(src)")))


def s11_db(block):
    return rf.db(rf.s11(vector(block, "v(rf_in)"), vector(block, "v(src)")))


# MUTE AND CONTROL RANGE

def mute(path):
    """Isolation (least loss) and worst S11 over the band with en low, at every control setting."""
    figures, isolation, reflection = {}, [], []
    for level, block in sorted(by_setting(path).items()):
        band = in_band(block)
        least = -float(np.max(s21_db(block)[band]))
        worst = float(np.max(s11_db(block)[band]))
        figures[f"isolation_{tag(level)}_db"], figures[f"s11_{tag(level)}_db"] = least, worst
        isolation.append(least)
        reflection.append(worst)
    figures["isolation_db"], figures["s11_db"] = min(isolation), max(reflection)
    return figures


def control_range(path):
    """Attenuation at 1 GHz and worst S11 over the band at each control setting."""
    figures = {}
    for level, block in sorted(by_setting(path).items()):
        figures[f"att_{tag(level)}_db"] = attenuation_at(block)
        figures[f"s11_{tag(level)}_db"] = float(np.max(s11_db(block)[in_band(block)]))
    return figures


# REFERENCE CURRENT AND SUPPLY

def _grid(path, name, values):
    """Attenuation at 1 GHz keyed by (control, value of name), every pair present."""
    att = {key: attenuation_at(block) for key, block in by_setting(path, ("vc_set", name)).items()}
    levels = sorted({level for level, _ in att})
    for level in levels:
        for value in values:
            if (level, value) not in att:
                raise MeasureError(f"no sweep at Vc = {level} V, {name} = {value}")
    if len(att) != len(levels) * len(values):
        raise MeasureError(f"{path} holds a value of {name} other than {values}")
    return att, levels


def ibias(path):
    """Attenuation at 1 GHz with ibias 5 % low and high, and its shift from nominal."""
    att, levels = _grid(path, "ibias_scale", (0.95, 1.0, 1.05))
    figures = {}
    for level in levels:
        nominal = att[(level, 1.0)]
        figures[f"att_{tag(level)}_db"] = nominal
        figures[f"shift_{tag(level)}_low_db"] = att[(level, 0.95)] - nominal
        figures[f"shift_{tag(level)}_high_db"] = att[(level, 1.05)] - nominal
    return figures


def supply(path):
    """Attenuation change for 20 mV of supply change, read quasi-statically at 1 GHz."""
    att, levels = _grid(path, "vdd_shift", (-0.01, 0.01))
    figures = {}
    for level in levels:
        change = att[(level, 0.01)] - att[(level, -0.01)]
        figures[f"change_{tag(level)}_db"] = change
        figures[f"ripple_{tag(level)}_db"] = abs(change)
    figures["ripple_db"] = max(figures[f"ripple_{tag(level)}_db"] for level in levels)
    return figures


def transfer(path, frequencies=(1e5, 1e6)):
    """Magnitude in dB of every node of a supply AC sweep at the given frequencies, per control setting."""
    figures = {}
    for level, block in sorted(by_setting(path).items()):
        sweep = np.real(vector(block, "frequency"))
        if sweep[0] > min(frequencies) or sweep[-1] < max(frequencies):
            raise MeasureError(f"the sweep does not cover {min(frequencies):.4g} to {max(frequencies):.4g} Hz")
        nodes = [name for name in block if name not in ("frequency", "vc_set")]
        if not nodes:
            raise MeasureError("the sweep holds no node")
        for name in nodes:
            gain = rf.db(vector(block, name))
            for frequency in frequencies:
                value = float(np.interp(np.log(frequency), np.log(sweep), gain))
                figures[f"{name}_{tag(level)}_{frequency / 1e3:g}k_db"] = value
    return figures


# SUPPLY RIPPLE

def ripple_frequency(time, supply):
    """Frequency of the supply ripple, from its crossings of its own mean."""
    time, supply = np.asarray(time, dtype=float), np.asarray(supply, dtype=float)
    centred = supply - np.mean(supply)
    if np.ptp(supply) <= 0.0:
        raise MeasureError("the supply carries no ripple")
    rising = np.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    if len(rising) < 2:
        raise MeasureError("fewer than two ripple periods in the run")
    return (len(rising) - 1) / (time[rising[-1]] - time[rising[0]])


def sine_fit(time, signal, frequency):
    """Peak to peak and mean of the part of signal at frequency, by least squares."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    angle = 2 * np.pi * frequency * time
    matrix = np.column_stack([np.ones_like(time), np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(matrix, signal, rcond=None)
    return 2.0 * float(np.hypot(solution[1], solution[2])), float(solution[0])


def ripple(path, settle=0.2e-6):
    """Attenuation ripple under supply ripple, peak to peak, at each control setting.

    The tone is at 1 GHz unless the file carries rf_hz. Each window holds
    whole tone periods, at most 20, and spans at most a twentieth of the
    ripple period. The first settle seconds are left out, and the rest must
    hold a whole number of ripple periods to within a tenth of one.
    """
    figures, worst = {}, 0.0
    for level, block in sorted(by_setting(path).items()):
        time, supply_wave = vector(block, "time"), vector(block, "v(vdd)")
        carrier = setting(block, "rf_hz") if "rf_hz" in block else RF_FREQUENCY
        frequency = ripple_frequency(time, supply_wave)
        periods = (time[-1] - settle) * frequency
        if periods < 1 or abs(periods - round(periods)) > 0.1:
            raise MeasureError(f"{periods:.2f} ripple periods after {settle:.3g} s, a whole number expected")
        cycles = min(20, int(carrier / (20 * frequency)))
        if cycles < 2:
            raise MeasureError(f"a {carrier:.4g} Hz tone is too slow to read {frequency:.4g} Hz of ripple")
        centres, att = envelope(time, vector(block, "v(rf_out)"), vector(block, "v(src)"),
                                window=cycles / carrier, start=settle, frequency=carrier)
        kept = time >= settle
        supply_pp, _ = sine_fit(time[kept], supply_wave[kept], frequency)
        att_pp, att_mean = sine_fit(centres, att, frequency)
        figures[f"att_{tag(level)}_db"] = att_mean
        figures[f"ripple_{tag(level)}_db"] = att_pp
        figures["supply_pp_mv"] = supply_pp * 1e3
        figures["ripple_hz"] = frequency
        figures["rf_hz"] = carrier
        worst = max(worst, att_pp)
    figures["ripple_db"] = worst
    return figures


# LARGE SIGNAL

def dbm(amplitude):
    """Available power of a 50 ohm source of this peak open-circuit voltage."""
    return 10.0 * np.log10(amplitude ** 2 / (8.0 * rf.Z0) / 1e-3)


def level(path, drift_limit=0.02):
    """Attenuation at 1 GHz for the larger tone against the smaller one, at each control setting.

    Each run is read over its last window and over a window half way, which
    must agree within drift_limit dB, so that a slow shift is not missed.
    """
    runs = {}
    for block in read_blocks(path):
        control = setting(block)
        time, out, source = vector(block, "time"), vector(block, "v(rf_out)"), vector(block, "v(src)")
        amplitude = tone.amplitude(time, source, RF_FREQUENCY, time[-1] - WINDOW, time[-1])
        last = float(rf.attenuation_db(tone.amplitude(time, out, RF_FREQUENCY, time[-1] - WINDOW, time[-1]), amplitude))
        middle = time[-1] / 2
        half = float(rf.attenuation_db(tone.amplitude(time, out, RF_FREQUENCY, middle - WINDOW, middle),
                                       tone.amplitude(time, source, RF_FREQUENCY, middle - WINDOW, middle)))
        if abs(last - half) > drift_limit:
            raise MeasureError(f"attenuation at Vc = {control} V still moves {abs(last - half):.3f} dB")
        runs.setdefault(control, []).append((amplitude, last))
    figures = {}
    for control, pair in sorted(runs.items()):
        if len(pair) != 2:
            raise MeasureError(f"{len(pair)} tone levels at Vc = {control} V, two expected")
        (small, att_small), (large, att_large) = sorted(pair)
        if large < 2 * small:
            raise MeasureError(f"the two tones at Vc = {control} V are alike in level")
        figures[f"att_small_{tag(control)}_db"] = att_small
        figures[f"att_large_{tag(control)}_db"] = att_large
        figures[f"change_{tag(control)}_db"] = att_large - att_small
        figures["small_dbm"], figures["large_dbm"] = float(dbm(small)), float(dbm(large))
    return figures


# POWER

def power(path, window=100e-9):
    """Supply power at the end of every control plateau, enabled and muted."""
    block = single(path)
    time, supply_wave, enable = vector(block, "time"), vector(block, "v(vdd)"), vector(block, "v(en)")
    figures, muted = {}, None
    for control, inside, mean in plateau_power(block, window):
        high = enable[inside] > supply_wave[inside] / 2
        if np.all(high):
            figures[f"power_{tag(control)}_mw"] = mean * 1e3
        elif not np.any(high):
            muted = mean * 1e3 if muted is None else max(muted, mean * 1e3)
        else:
            raise MeasureError(f"en switches inside the window at {time[inside][-1]:.4g} s")
    enabled = list(figures.values())
    if not enabled or muted is None:
        raise MeasureError("the run needs plateaus both enabled and muted")
    figures["power_mw"] = max(enabled)
    figures["power_mute_uw"] = muted * 1e3
    return figures


# COMMAND LINE

FIGURES = {
    "mute": (mute, ["mute.txt"]),
    "range": (control_range, ["range.txt"]),
    "ibias": (ibias, ["ibias.txt"]),
    "supply": (supply, ["supply.txt"]),
    "ripple": (ripple, ["ripple.txt"]),
    "level": (level, ["level.txt"]),
    "power": (power, ["dspower.txt"]),
    "transfer": (transfer, ["psrr.txt"]),
}


def run(arguments):
    return cli.run("measure.datasheet", FIGURES, arguments)


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
