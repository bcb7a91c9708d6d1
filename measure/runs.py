"""Figures of the sesvat testbenches, each from the files one run writes."""

import numpy as np

from . import loopgain, rf, tone, waveform
from .wrdata import MeasureError, read_blocks, vector

RF_FREQUENCY = 1e9
WINDOW = 20e-9  # 20 periods of the 1 GHz tone


STILL_GAP = 0.1e-6  # a gated reading is read again this much earlier in the same gate
STILL_DB = 0.01


def _att_at(block, start, stop):
    time = vector(block, "time")
    out = tone.amplitude(time, vector(block, "v(rf_out)"), RF_FREQUENCY, start, stop)
    source = tone.amplitude(time, vector(block, "v(src)"), RF_FREQUENCY, start, stop)
    if out <= 0.0 or source <= 1e-6:
        raise MeasureError(f"no 1 GHz tone from {start:.4g} to {stop:.4g} s")
    return float(rf.attenuation_db(out, source))


def _source_amplitude(block, start, stop):
    # The source is a pure tone wherever it is fully on, so its own points
    # give its amplitude exactly. Resampling would lower it by up to 1 % where
    # the solver's steps are long, and by a different share in each window.
    return tone.amplitude(vector(block, "time"), vector(block, "v(src)"), RF_FREQUENCY, start, stop,
                          resample=False)


def still_att(block, stop, what):
    """Attenuation over the window that ends at stop, checked against the same
    reading STILL_GAP earlier.

    The testbenches switch the tone on only some time before each reading, so
    a reading counts only where the tone is fully on in both windows and the
    two agree within STILL_DB.
    """
    late = _att_at(block, stop - WINDOW, stop)
    early = _att_at(block, stop - STILL_GAP - WINDOW, stop - STILL_GAP)
    sources = [_source_amplitude(block, stop - WINDOW, stop),
               _source_amplitude(block, stop - STILL_GAP - WINDOW, stop - STILL_GAP)]
    if abs(sources[0] - sources[1]) > 1e-3 * max(sources):
        raise MeasureError(f"{what}: the tone is not fully on over both windows before {stop:.4g} s")
    if abs(late - early) > STILL_DB:
        raise MeasureError(f"{what}: the attenuation still moves {abs(late - early):.4f} dB over the "
                           f"{STILL_GAP * 1e6:g} us before {stop:.4g} s")
    return late, abs(late - early)


def envelope(time, out, source, window=WINDOW, step=None, start=None, stop=None, frequency=RF_FREQUENCY):
    """Attenuation of the tone over sliding windows: (window centres, dB)."""
    time = np.asarray(time, dtype=float)
    step = window / 2 if step is None else step
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    edges = np.arange(start, stop - window + 1e-15, step)
    if len(edges) == 0:
        raise MeasureError(f"no {window:.3g} s window fits from {start:.4g} to {stop:.4g} s")
    att = []
    for edge in edges:
        out_amplitude = tone.amplitude(time, out, frequency, edge, edge + window)
        source_amplitude = tone.amplitude(time, source, frequency, edge, edge + window)
        if out_amplitude <= 0.0 or source_amplitude <= 0.0:
            raise MeasureError(f"no {frequency:.4g} Hz tone at {edge:.4g} s")
        att.append(float(rf.attenuation_db(out_amplitude, source_amplitude)))
    return edges + window / 2, np.array(att)


def single(path):
    blocks = read_blocks(path)
    if len(blocks) != 1:
        raise MeasureError(f"{path} holds {len(blocks)} runs, one expected")
    return blocks[0]


def main(path):
    """Worst distance from the law at the end of every control plateau."""
    block = single(path)
    levels = waveform.plateaus(vector(block, "time"), vector(block, "v(vc_dac)"))
    figures, worst, moving = {}, 0.0, 0.0
    for start, stop, level in levels:
        if stop - start < STILL_GAP + 2 * WINDOW:
            raise MeasureError(f"the plateau at {level:.3f} V is too short to read")
        att, drift = still_att(block, stop, f"the plateau at {level:.3f} V")
        error = abs(att - float(rf.law_db(level)))
        figures[f"att_{tag(level)}_db"] = att
        worst, moving = max(worst, error), max(moving, drift)
    figures["att_err_db"] = worst
    figures["still_db"] = moving
    return figures


FINAL_SPAN = 0.5e-6  # the final value must hold still over this span
FINAL_DRIFT_DB = 0.05


def settle(path, delay=1e-6):
    """Distance of the attenuation from its final value, delay after the control step,
    and the settled attenuation at the control level on each side of the step.

    The final value is read at the end of the run, and the run must be long
    enough for it to hold within FINAL_DRIFT_DB over the last FINAL_SPAN;
    otherwise a slow tail would pass for settled. The level before the step
    and the final value must also each hold within STILL_DB over STILL_GAP.
    """
    block = single(path)
    time = vector(block, "time")
    levels = waveform.plateaus(time, vector(block, "v(vc_dac)"))
    start = waveform.step_time(time, vector(block, "v(vc_dac)"))
    first, last = levels[0][2], levels[-1][2]
    if levels[-1][1] < time[-1] or tag(first) == tag(last):
        raise MeasureError("the control input does not end on a second level")
    if start - time[0] < STILL_GAP + 2 * WINDOW:
        raise MeasureError("the run holds too short a time before the step to read its level")
    if time[-1] < start + delay + FINAL_SPAN + WINDOW:
        raise MeasureError("the run ends too soon after the step to give a final value")
    before, still_before = still_att(block, start, "the level before the step")
    after = _att_at(block, start + delay - WINDOW, start + delay)
    final, still_final = still_att(block, time[-1], "the final value")
    earlier = _att_at(block, time[-1] - FINAL_SPAN - WINDOW, time[-1] - FINAL_SPAN)
    if abs(final - before) < 1.0:
        raise MeasureError(f"the attenuation moved only {abs(final - before):.3f} dB over the step")
    if abs(final - earlier) > FINAL_DRIFT_DB:
        raise MeasureError(f"no final value: the attenuation still moves {abs(final - earlier):.3f} dB "
                           f"over the last {FINAL_SPAN * 1e6:g} us")
    return {"att_before_db": before, "att_after_db": after, "att_final_db": final,
            "drift_db": abs(final - earlier), "settle_db": abs(after - final),
            "still_db": max(still_before, still_final),
            f"att_{tag(first)}_db": before, f"att_{tag(last)}_db": final}


SETTLED_DB = 0.2  # the enable time ends where the output stays this close to final
LAW_REACH_DB = 2.0  # a final value further from the law than this is no final value


def _event(time, supply, enable):
    """Kind and time of the event that starts one enable run.

    A run whose supply starts below 90 % of its final value is a power-up and
    starts where the supply reaches 90 %; any other run starts where en
    crosses half the supply on its way up.
    """
    final = float(supply[-1])
    if final <= 0.0:
        raise MeasureError("the supply is not up at the end of the run")
    if supply[0] < 0.9 * final:
        above = np.nonzero(supply >= 0.9 * final)[0]
        return "powerup", float(time[above[0]])
    if enable[0] > 0.5 * final:
        raise MeasureError("en is already high when the run starts")
    above = np.nonzero(enable > 0.5 * final)[0]
    if len(above) == 0:
        raise MeasureError("en never rises")
    return "en", float(time[above[0]])


def enable(path):
    """Enable time and the worst excess of the output over its final value, for every run.

    The output is read as attenuation in windows of WINDOW, half a window
    apart, from the event to the end. The final value is the last window, and
    it must hold within FINAL_DRIFT_DB over the last FINAL_SPAN.
    """
    figures, worst_time, worst_excess = {}, None, None
    for block in read_blocks(path):
        time = vector(block, "time")
        kind, start = _event(time, vector(block, "v(vdd)"), vector(block, "v(en)"))
        control = vector(block, "v(vc_dac)")
        if np.ptp(control) > waveform.LEVEL_TOLERANCE:
            raise MeasureError("the control input moves during an enable run")
        level = float(np.mean(control))
        stop = time[-1]
        if stop < start + FINAL_SPAN + 2 * WINDOW:
            raise MeasureError("the run ends too soon after the event to give a final value")

        final, _ = still_att(block, stop, f"the final value of the {kind} run")
        earlier = _att_at(block, stop - FINAL_SPAN - WINDOW, stop - FINAL_SPAN)
        if abs(final - earlier) > FINAL_DRIFT_DB:
            raise MeasureError(f"no final value: the attenuation still moves {abs(final - earlier):.3f} dB "
                               f"over the last {FINAL_SPAN * 1e6:g} us")
        if abs(final - float(rf.law_db(level))) > LAW_REACH_DB:
            raise MeasureError(f"the output ends at {final:.2f} dB, far from the law at Vc = {level:.2f} V")

        centres, att = envelope(time, vector(block, "v(rf_out)"), vector(block, "v(src)"), start=start, stop=stop)
        ends = centres + WINDOW / 2
        excess = float(max(0.0, np.max(final - att)))
        away = np.nonzero(np.abs(att - final) > SETTLED_DB)[0]
        settled = ends[away[-1]] if len(away) else start
        event = f"{kind}_{tag(level)}"
        if f"{event}_time_us" in figures:
            raise MeasureError(f"two runs of the same event ({event})")
        figures[f"{event}_time_us"] = (settled - start) * 1e6
        figures[f"{event}_excess_db"] = excess
        worst_time = figures[f"{event}_time_us"] if worst_time is None else max(worst_time, figures[f"{event}_time_us"])
        worst_excess = excess if worst_excess is None else max(worst_excess, excess)
    figures["enable_time_us"] = worst_time
    figures["excess_db"] = worst_excess
    return figures


def iip3(path, tone_dbm=-15.0, low=995e6, high=1005e6, window=200e-9):
    """Two-tone IIP3 from the last window of the run, the worse of the two sides."""
    block = single(path)
    time, out = vector(block, "time"), vector(block, "v(rf_out)")
    spacing = high - low
    lower_product, upper_product = low - spacing, high + spacing
    amplitudes = np.abs(tone.phasors(time, out, [lower_product, low, high, upper_product], time[-1] - window, time[-1]))
    if np.any(amplitudes <= 0.0):
        raise MeasureError("a tone or product has no amplitude")
    sides = [tone_dbm + float(rf.db(amplitudes[1] / amplitudes[0])) / 2.0,
             tone_dbm + float(rf.db(amplitudes[2] / amplitudes[3])) / 2.0]
    return {"iip3_low_dbm": sides[0], "iip3_high_dbm": sides[1], "iip3_dbm": min(sides)}


def plateau_power(block, window=100e-9):
    """(control, samples read, mean supply power in W) over the last window of every control plateau."""
    time = vector(block, "time")
    drawn = -vector(block, "v(vdd)") * vector(block, "i(vvdd)")
    readings = []
    for start, stop, level in waveform.plateaus(time, vector(block, "v(vc_dac)")):
        inside = (time >= stop - window) & (time <= stop)
        if stop - start < 2 * window or np.count_nonzero(inside) < 2:
            raise MeasureError(f"the plateau at {level:.3f} V is too short to read")
        mean = float(np.trapezoid(drawn[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        readings.append((level, inside, mean))
    return readings


def power(path, window=100e-9):
    """Worst supply power over the control plateaus, from the end of each."""
    figures, worst = {}, None
    for level, _, mean in plateau_power(single(path), window):
        figures[f"power_{tag(level)}_mw"] = mean * 1e3
        worst = mean if worst is None else max(worst, mean)
    figures["power_mw"] = worst * 1e3
    return figures


def attenuation_at(block, frequency=RF_FREQUENCY):
    """Insertion loss of an AC sweep at one frequency, interpolated on a log axis."""
    sweep = np.real(vector(block, "frequency"))
    if not sweep[0] <= frequency <= sweep[-1]:
        raise MeasureError(f"the sweep does not reach {frequency:.4g} Hz")
    att = rf.attenuation_db(vector(block, "v(rf_out)"), vector(block, "v(src)"))
    return float(np.interp(np.log(frequency), np.log(sweep), att))


def setting(block, name="vc_set"):
    """The one value of a per-sweep constant such as the control setting."""
    values = np.real(vector(block, name))
    if np.ptp(values) > 0:
        raise MeasureError(f"one sweep holds more than one value of {name}")
    return round(float(values[0]), 6)


def tag(level):
    return f"vc{round(level * 100):03d}"


LAW_POINTS = [round(0.19 + 0.08 * k, 2) for k in range(10)]
S11_POINTS = [round(0.10 + 0.05 * k, 2) for k in range(19)]


def sparam(path):
    """Attenuation at 1 GHz, its distance from the law, and the worst S11, over the control sweep."""
    sweeps = {}
    for block in read_blocks(path):
        sweeps[setting(block)] = block
    missing = [level for level in sorted(set(LAW_POINTS + S11_POINTS)) if level not in sweeps]
    if missing:
        raise MeasureError(f"no sweep at Vc = {', '.join(f'{level:.2f}' for level in missing)} V")

    att = {level: attenuation_at(block) for level, block in sweeps.items()}
    law_error = max(abs(att[level] - float(rf.law_db(level))) for level in LAW_POINTS)

    def worst_s11(top):
        worst = -np.inf
        for level in S11_POINTS:
            block = sweeps[level]
            frequency = np.real(vector(block, "frequency"))
            band = (frequency >= 50e6 * (1 - 1e-9)) & (frequency <= top * (1 + 1e-9))
            if frequency[0] > 50e6 * (1 + 1e-9) or frequency[-1] < top * (1 - 1e-9):
                raise MeasureError(f"the sweep does not cover 50 MHz to {top / 1e9:g} GHz")
            reflection = rf.db(rf.s11(vector(block, "v(rf_in)")[band], vector(block, "v(src)")[band]))
            worst = max(worst, float(np.max(reflection)))
        return worst

    return {"att_vc010_db": att[0.1], "att_vc055_db": att[0.55], "att_vc100_db": att[1.0],
            "law_err_db": law_error, "s11_db": worst_s11(2e9), "s11_3g_db": worst_s11(3e9)}


def mismatch(path):
    """Attenuation at 1 GHz at Vc = 0.55 V (the row) and at 0.1 V (for the datasheet)."""
    sweeps = {setting(block): block for block in read_blocks(path)}
    for level in (0.55, 0.1):
        if level not in sweeps:
            raise MeasureError(f"no sweep at Vc = {level} V")
    return {"att_db": attenuation_at(sweeps[0.55]), "att_vc010_db": attenuation_at(sweeps[0.1])}


def loop(voltage_path, current_path):
    """Worst phase margin over the control settings, and the amplifier's lowest DC gain."""
    voltage_runs, current_runs = read_blocks(voltage_path), read_blocks(current_path)
    if len(voltage_runs) != len(current_runs):
        raise MeasureError(f"{len(voltage_runs)} voltage and {len(current_runs)} current injections")
    figures, margins, gains = {}, [], []
    for voltage, current in zip(voltage_runs, current_runs):
        level = setting(voltage)
        if setting(current) != level:
            raise MeasureError("the two injections were run at different control settings")
        frequency = np.real(vector(voltage, "frequency"))
        gain = loopgain.tian(vector(voltage, "drive"), vector(voltage, "load"), vector(current, "probe"))
        margin, crossover = loopgain.phase_margin(frequency, gain)
        amplifier = abs(vector(voltage, "drive")[0] / (vector(voltage, "inp")[0] - vector(voltage, "inn")[0]))
        name = tag(level)
        figures[f"pm_{name}_deg"], figures[f"fc_{name}_hz"] = margin, crossover
        margins.append(margin)
        gains.append(float(rf.db(amplifier)))
    figures["pm_deg"] = min(margins)
    figures["ota_gain_db"] = min(gains)
    return figures
