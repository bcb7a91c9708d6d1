import numpy as np
import pytest

from measure import loopgain, rf, runs, tone, waveform
from measure.wrdata import MeasureError, read_blocks
from wrfile import write

STEP = 25e-12


# FILE READER

def test_complex_columns_are_joined(tmp_path):
    path = write(tmp_path / "a.txt", [{"frequency": np.array([1.0, 2.0]), "v(x)": np.array([1 + 2j, 3 - 4j])}])
    block = read_blocks(path)[0]
    assert block["v(x)"][1] == 3 - 4j


def test_appended_runs_are_separate_blocks(tmp_path):
    path = write(tmp_path / "a.txt", [{"time": np.arange(3.0)}, {"time": np.arange(4.0)}])
    assert [len(block["time"]) for block in read_blocks(path)] == [3, 4]


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" time v(x)\n 0 1\n 1 2 3\n")
    with pytest.raises(MeasureError):
        read_blocks(path)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_blocks(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError):
        read_blocks(tmp_path / "empty.txt")


def test_nan_fails(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(" time v(x)\n 0 nan\n")
    with pytest.raises(MeasureError):
        read_blocks(path)


# TONES

def test_tone_amplitude_and_phase():
    time = np.arange(0, 100e-9, STEP)
    signal = 0.3 * np.cos(2 * np.pi * 1e9 * time + 0.5) + 0.02 * np.cos(2 * np.pi * 3e9 * time) + 0.1
    value = tone.phasors(time, signal, [1e9], 10e-9, 90e-9)[0]
    assert abs(value) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(value) == pytest.approx(0.5, abs=1e-6)


def test_tone_ratio_from_uneven_steps():
    even = np.arange(0, 100e-9, 1e-12)
    phase = 2 * np.pi * 1e9 * even
    # points crowded where the second harmonic bends, as a solver with step control puts them
    crowded = even[np.abs(np.sin(2 * phase)) > 0.7][::5]
    sparse = even[np.abs(np.sin(2 * phase)) <= 0.7][::40]
    time = np.sort(np.concatenate([crowded, sparse]))
    source = 0.11 * np.sin(2 * np.pi * 1e9 * time)
    out = 0.3 * np.sin(2 * np.pi * 1e9 * time + 0.7) + 0.1 * np.cos(4 * np.pi * 1e9 * time + 0.3)
    ratio = tone.amplitude(time, out, 1e9, 10e-9, 90e-9) / tone.amplitude(time, source, 1e9, 10e-9, 90e-9)
    assert rf.db(ratio / (0.3 / 0.11)) == pytest.approx(0.0, abs=5e-4)


def test_tone_window_outside_the_run_fails():
    time = np.arange(0, 50e-9, STEP)
    with pytest.raises(MeasureError):
        tone.amplitude(time, np.cos(2e9 * np.pi * time), 1e9, 40e-9, 80e-9)


def test_coarse_sampling_fails():
    time = np.arange(0, 100e-9, 0.4e-9)
    with pytest.raises(MeasureError):
        tone.amplitude(time, np.cos(2e9 * np.pi * time), 1e9, 0, 90e-9)


# ATTENUATION LAW

def test_law_end_points():
    assert rf.law_db(0.1) == pytest.approx(20 * np.log10(1.45))
    assert rf.law_db(1.0) == pytest.approx(20 * np.log10(5.5))


def test_emf_of_minus_15_dbm():
    assert rf.dbm_to_emf(-15.0) == pytest.approx(0.11247, rel=1e-4)


# CONTROL PLATEAUS

def _control(time, levels, times, edge=10e-9):
    points_t, points_v = [0.0], [levels[0]]
    for when, level in zip(times, levels[1:]):
        points_t += [when, when + edge]
        points_v += [points_v[-1], level]
    return np.interp(time, points_t, points_v)


def test_plateaus_found_in_order():
    time = np.arange(0, 3e-6, 1e-9)
    control = _control(time, [0.19, 0.55, 0.91], [1e-6, 2e-6])
    found = waveform.plateaus(time, control)
    assert [round(level, 3) for _, _, level in found] == [0.19, 0.55, 0.91]
    assert found[0][1] == pytest.approx(1e-6, abs=2e-9)


def test_flat_control_has_no_step():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        waveform.step_time(time, np.full_like(time, 0.5))


# WHOLE-CIRCUIT RUN

def _tone_run(tmp_path, name, levels, times, att_of_level, stop, gate=None):
    time = np.arange(0, stop, STEP)
    control = _control(time, levels, times)
    emf = rf.dbm_to_emf(-15.0)
    source = emf * np.sin(2 * np.pi * 1e9 * time)
    if gate is not None:
        source = source * np.interp(time, *gate)
    gain = 10 ** (-np.vectorize(att_of_level)(time, control) / 20) / 2
    return write(tmp_path / name, [{"time": time, "v(vc_dac)": control, "v(src)": source, "v(rf_out)": gain * source}])


def test_main_error_from_known_attenuation(tmp_path):
    offsets = {0.19: 0.3, 0.55: -0.7, 0.91: 0.1}
    path = _tone_run(tmp_path, "main.txt", [0.19, 0.55, 0.91], [0.3e-6, 0.6e-6],
                     lambda t, vc: rf.law_db(vc) + offsets.get(round(vc, 2), 0.0), 0.9e-6)
    figures = runs.main(path)
    assert figures["att_err_db"] == pytest.approx(0.7, abs=1e-3)
    assert figures["att_vc055_db"] == pytest.approx(rf.law_db(0.55) - 0.7, abs=1e-3)


# tone on 0.2 us before the end of each plateau of the main run below, off elsewhere
MAIN_GATE = ([0, 0.1e-6, 0.102e-6, 0.3e-6, 0.302e-6, 0.4e-6, 0.402e-6, 0.6e-6, 0.602e-6, 0.7e-6, 0.702e-6],
             [0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1])


def test_main_reads_a_gated_tone(tmp_path):
    offsets = {0.19: -0.2, 0.55: 0.4, 0.91: 0.1}
    path = _tone_run(tmp_path, "main.txt", [0.19, 0.55, 0.91], [0.3e-6, 0.6e-6],
                     lambda t, vc: rf.law_db(vc) + offsets.get(round(vc, 2), 0.0), 0.9e-6, gate=MAIN_GATE)
    figures = runs.main(path)
    assert figures["att_err_db"] == pytest.approx(0.4, abs=1e-3)
    assert figures["att_vc019_db"] == pytest.approx(rf.law_db(0.19) - 0.2, abs=1e-3)
    assert figures["still_db"] < 1e-3


def test_main_reading_still_moving_fails(tmp_path):
    def drifting(t, vc):
        return rf.law_db(vc) + (0.15 * t / 1e-6 if round(vc, 2) == 0.55 else 0.0)

    path = _tone_run(tmp_path, "main.txt", [0.19, 0.55, 0.91], [0.3e-6, 0.6e-6], drifting, 0.9e-6)
    with pytest.raises(MeasureError, match="still moves"):
        runs.main(path)


def test_main_reading_barely_moving_passes(tmp_path):
    def drifting(t, vc):
        return rf.law_db(vc) + (0.05 * t / 1e-6 if round(vc, 2) == 0.55 else 0.0)

    figures = runs.main(_tone_run(tmp_path, "main.txt", [0.19, 0.55, 0.91], [0.3e-6, 0.6e-6], drifting, 0.9e-6))
    assert figures["still_db"] == pytest.approx(0.005, abs=5e-4)


def test_main_tone_on_too_late_fails(tmp_path):
    late = ([0, 0.25e-6, 0.252e-6, 0.9e-6], [0, 0, 1, 1])
    path = _tone_run(tmp_path, "main.txt", [0.19, 0.55, 0.91], [0.3e-6, 0.6e-6],
                     lambda t, vc: rf.law_db(vc), 0.9e-6, gate=late)
    with pytest.raises(MeasureError):
        runs.main(path)


def _still_block(gate, coarse_from=0.9e-6):
    """A steady 10 dB through-path, the solver's steps 20 ps early and 60 or 130 ps from coarse_from on."""
    coarse = coarse_from + np.cumsum(np.tile([60e-12, 130e-12], int((1.0e-6 - coarse_from) / 190e-12)))
    time = np.concatenate([np.arange(0, coarse_from, 20e-12), coarse[coarse < 1.0e-6 - 1e-12], [1.0e-6]])
    source = rf.dbm_to_emf(-15.0) * np.sin(2 * np.pi * 1e9 * time) * np.interp(time, *gate)
    return {"time": time, "v(src)": source, "v(rf_out)": 10 ** (-10 / 20) / 2 * source}


def test_still_reading_with_uneven_steps():
    att, moving = runs.still_att(_still_block(([0, 0.5e-6, 0.502e-6], [0, 0, 1])), 1.0e-6, "test")
    assert att == pytest.approx(10.0, abs=2e-3)
    assert moving < 1e-3


def test_still_reading_on_a_gate_edge_fails():
    with pytest.raises(MeasureError, match="not fully on"):
        runs.still_att(_still_block(([0, 0.89e-6, 0.91e-6], [0, 0, 1])), 1.0e-6, "test")


def test_main_without_control_node_fails(tmp_path):
    time = np.arange(0, 1e-7, STEP)
    path = write(tmp_path / "main.txt", [{"time": time, "v(src)": np.sin(time), "v(rf_out)": np.sin(time)}])
    with pytest.raises(MeasureError):
        runs.main(path)


# SETTLING

def _step_run(tmp_path, first, last, error_at_1us):
    """Attenuation moves from first to last dB with a time constant that leaves error_at_1us dB at 1 us."""
    step = 0.5e-6
    tau = 1e-6 / np.log(abs(last - first) / abs(error_at_1us))

    def att(t, vc):
        if t < step:
            return first
        return last + (first - last) * np.exp(-(t - step) / tau)

    return _tone_run(tmp_path, "step.txt", [0.1, 1.0], [step], att, 4.5e-6)


def test_settle_known_error_both_directions(tmp_path):
    up = runs.settle(_step_run(tmp_path, 3.2, 14.8, 0.15))
    assert up["settle_db"] == pytest.approx(0.15, abs=0.01)
    down = runs.settle(_step_run(tmp_path, 14.8, 3.2, 0.4))
    assert down["settle_db"] == pytest.approx(0.4, abs=0.02)


def test_settle_still_moving_at_the_end_fails(tmp_path):
    with pytest.raises(MeasureError):
        runs.settle(_step_run(tmp_path, 3.2, 14.8, 5.0))


def test_settle_without_step_fails(tmp_path):
    path = _tone_run(tmp_path, "step.txt", [0.5, 0.5000001], [1e-6], lambda t, vc: 5.0, 3e-6)
    with pytest.raises(MeasureError):
        runs.settle(path)


# ENABLE

def _enable_block(level, bumps, powerup=False, stop=2.0e-6, mute_until=0.6e-6, drift=0.0):
    """One enable run: muted until mute_until, then at the law but for (start, stop, dB hotter) bumps."""
    time = np.arange(0, stop, STEP)
    supply = 1.8
    if powerup:
        vdd = np.minimum(time / 1e-6, 1.0) * supply
        en = vdd.copy()
    else:
        vdd = np.full_like(time, supply)
        en = np.interp(time, [0, 50e-9, 60e-9], [0, 0, supply])
    att = np.where(time < mute_until, 60.0, rf.law_db(level)) - drift * time / stop
    for begin, end, hotter in bumps:
        att = np.where((time >= begin) & (time < end), att - hotter, att)
    source = rf.dbm_to_emf(-15.0) * np.sin(2 * np.pi * 1e9 * time)
    return {"time": time, "v(vdd)": vdd, "v(en)": en, "v(vc_dac)": np.full_like(time, level),
            "v(src)": source, "v(rf_out)": 10 ** (-att / 20) / 2 * source}


def test_enable_known_time_and_excess(tmp_path):
    path = write(tmp_path / "enable.txt", [_enable_block(0.55, [(1.0e-6, 1.2e-6, 3.0)])])
    figures = runs.enable(path)
    assert figures["en_vc055_excess_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["excess_db"] == pytest.approx(3.0, abs=0.01)
    assert figures["enable_time_us"] == pytest.approx(1.2 - 0.055, abs=0.025)


def test_enable_colder_output_is_no_excess(tmp_path):
    path = write(tmp_path / "enable.txt", [_enable_block(1.0, [(1.0e-6, 1.2e-6, -3.0)])])
    figures = runs.enable(path)
    assert figures["excess_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["enable_time_us"] == pytest.approx(1.2 - 0.055, abs=0.025)


def test_enable_power_up_counts_from_90_percent(tmp_path):
    path = write(tmp_path / "enable.txt", [_enable_block(1.0, [(1.5e-6, 1.6e-6, 1.0)], powerup=True, stop=2.5e-6)])
    figures = runs.enable(path)
    assert figures["powerup_vc100_excess_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["enable_time_us"] == pytest.approx(1.6 - 0.9, abs=0.025)


def test_enable_worst_in_either_order(tmp_path):
    small = _enable_block(0.1, [(0.8e-6, 0.9e-6, 0.4)], mute_until=0.7e-6)
    large = _enable_block(1.0, [(1.3e-6, 1.4e-6, 2.0)], mute_until=0.7e-6)
    first = runs.enable(write(tmp_path / "a.txt", [small, large]))
    second = runs.enable(write(tmp_path / "b.txt", [large, small]))
    for figures in (first, second):
        assert figures["excess_db"] == pytest.approx(2.0, abs=0.01)
        assert figures["enable_time_us"] == pytest.approx(1.4 - 0.055, abs=0.025)
        assert figures["en_vc010_excess_db"] == pytest.approx(0.4, abs=0.01)


def test_enable_still_moving_at_the_end_fails(tmp_path):
    path = write(tmp_path / "enable.txt", [_enable_block(0.55, [], drift=0.5)])
    with pytest.raises(MeasureError):
        runs.enable(path)


def test_enable_stuck_in_mute_fails(tmp_path):
    path = write(tmp_path / "enable.txt", [_enable_block(0.55, [], mute_until=3e-6)])
    with pytest.raises(MeasureError):
        runs.enable(path)


def test_enable_without_en_edge_fails(tmp_path):
    block = _enable_block(0.55, [])
    block["v(en)"] = np.zeros_like(block["time"])
    with pytest.raises(MeasureError):
        runs.enable(write(tmp_path / "enable.txt", [block]))


def test_enable_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        runs.enable(tmp_path / "absent.txt")
    garbled = tmp_path / "enable.txt"
    garbled.write_text(" time v(vdd) v(en)\n 0 1.8\n")
    with pytest.raises(MeasureError):
        runs.enable(garbled)


# TWO-TONE IIP3

def _two_tone(tmp_path, fundamental, lower, upper):
    time = np.arange(0, 300e-9, 10e-12)
    f1, f2 = 995e6, 1005e6
    out = (fundamental * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
           + lower * np.cos(2 * np.pi * (2 * f1 - f2) * time) + upper * np.cos(2 * np.pi * (2 * f2 - f1) * time))
    return write(tmp_path / "iip3.txt", [{"time": time, "v(rf_out)": out}])


def test_iip3_of_a_cubic():
    """y = x - a x^3 with two tones of amplitude A: IM3 = 3/4 a A^3 beside a compressed fundamental."""
    a, amplitude = 4.0, 0.05
    time = np.arange(0, 300e-9, 10e-12)
    x = amplitude * (np.cos(2 * np.pi * 995e6 * time) + np.cos(2 * np.pi * 1005e6 * time))
    y = x - a * x ** 3
    fundamental = amplitude - 9 / 4 * a * amplitude ** 3
    product = 3 / 4 * a * amplitude ** 3
    expected = -15.0 + 20 * np.log10(fundamental / product) / 2

    import tempfile, pathlib
    with tempfile.TemporaryDirectory() as folder:
        path = write(pathlib.Path(folder) / "iip3.txt", [{"time": time, "v(rf_out)": y}])
        assert runs.iip3(path)["iip3_dbm"] == pytest.approx(expected, abs=0.01)


def test_iip3_takes_the_worse_side_in_either_order(tmp_path):
    worse_low = runs.iip3(_two_tone(tmp_path, 0.05, 1e-4, 1e-5))
    worse_high = runs.iip3(_two_tone(tmp_path, 0.05, 1e-5, 1e-4))
    expected = -15.0 + 20 * np.log10(0.05 / 1e-4) / 2
    assert worse_low["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert worse_high["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert worse_low["iip3_high_dbm"] == pytest.approx(expected + 10.0, abs=0.01)


def test_iip3_short_run_fails(tmp_path):
    time = np.arange(0, 100e-9, 10e-12)
    path = write(tmp_path / "iip3.txt", [{"time": time, "v(rf_out)": np.cos(2e9 * np.pi * time)}])
    with pytest.raises(MeasureError):
        runs.iip3(path)


# POWER

def test_power_worst_plateau_either_order(tmp_path):
    for currents in ([300e-6, 450e-6, 350e-6], [450e-6, 300e-6, 350e-6]):
        time = np.arange(0, 1.5e-6, 1e-9)
        control = _control(time, [0.1, 0.55, 1.0], [0.5e-6, 1e-6])
        current = np.select([time < 0.505e-6, time < 1.005e-6], currents[:2], currents[2])
        path = write(tmp_path / "power.txt", [{"time": time, "v(vc_dac)": control, "v(vdd)": np.full_like(time, 1.8), "i(vvdd)": -current}])
        assert runs.power(path)["power_mw"] == pytest.approx(0.45e-3 * 1.8 * 1e3, rel=1e-6)


# S-PARAMETERS

def _bridged_t(frequency, control, extra_db=0.0, reflection=0.0):
    """An ideal matched bridged-T: S21 = 1/(1 + R1/50), S11 as given; extra_db loss on top."""
    s21 = 1 / (1 + 225 * control / 50) * 10 ** (-extra_db / 20)
    v_in = np.full(len(frequency), (1 + reflection) / 2, dtype=complex)
    return {"frequency": frequency, "vc_set": np.full(len(frequency), control),
            "v(rf_in)": v_in, "v(rf_out)": np.full(len(frequency), s21 / 2, dtype=complex),
            "v(src)": np.ones(len(frequency), dtype=complex)}


def _sweep(tmp_path, extra=lambda vc: 0.0, reflection=lambda vc: 0.0, skip=()):
    frequency = np.logspace(np.log10(50e6), np.log10(3e9), 60)
    levels = sorted(set(runs.LAW_POINTS + runs.S11_POINTS) - set(skip))
    return write(tmp_path / "sparam.txt", [_bridged_t(frequency, vc, extra(vc), reflection(vc)) for vc in levels])


def test_sparam_of_an_ideal_attenuator(tmp_path):
    figures = runs.sparam(_sweep(tmp_path, reflection=lambda vc: 0.1))
    assert figures["att_vc010_db"] == pytest.approx(rf.law_db(0.1), abs=1e-6)
    assert figures["att_vc100_db"] == pytest.approx(rf.law_db(1.0), abs=1e-6)
    assert figures["law_err_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["s11_db"] == pytest.approx(-20.0, abs=1e-6)


def test_sparam_law_error_and_worst_s11_picked(tmp_path):
    figures = runs.sparam(_sweep(tmp_path, extra=lambda vc: 0.6 if vc == 0.43 else -0.2,
                                 reflection=lambda vc: 0.3 if vc == 0.9 else 0.05))
    assert figures["law_err_db"] == pytest.approx(0.6, abs=1e-6)
    assert figures["s11_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-6)


def test_sparam_missing_point_fails(tmp_path):
    with pytest.raises(MeasureError):
        runs.sparam(_sweep(tmp_path, skip=[0.51]))


def test_mismatch_figures(tmp_path):
    frequency = np.logspace(8, 9.5, 20)
    path = write(tmp_path / "mismatch.txt", [_bridged_t(frequency, 0.55, 0.25), _bridged_t(frequency, 0.1)])
    figures = runs.mismatch(path)
    assert figures["att_db"] == pytest.approx(rf.law_db(0.55) + 0.25, abs=1e-6)
    assert figures["att_vc010_db"] == pytest.approx(rf.law_db(0.1), abs=1e-6)


# LOOP GAIN

def _probe(frequency, loop, driver_impedance, load_impedance):
    """What the two injections read when an amplifier of output impedance Zo drives a load Zl
    and the loop returns -H v(load) to its input, so that the true loop gain is loop(f)."""
    zo, zl = driver_impedance, load_impedance
    open_gain = loop * (zl + zo) / zl          # A*H such that T = A H Zl / (Zl + Zo)
    # voltage injection: the driver is a source -A H v_load behind Zo, and the load current
    # v_load / Zl flows through it, so v_drive = -A H v_load - Zo v_load / Zl = v_load - 1
    v_load = 1.0 / (1.0 + open_gain + zo / zl)
    v_drive = v_load - 1.0
    # current injection: 1 A into drive, probe shorted, v = v_drive = v_load.
    # (-AH v - v) / Zo + 1 = v / Zl
    v = 1.0 / ((1.0 + open_gain) / zo + 1.0 / zl)
    into_load = v / zl
    return v_drive, v_load, -into_load


def test_tian_recovers_the_loop_gain():
    frequency = np.logspace(3, 10, 200)
    s = 2j * np.pi * frequency
    loop = 1e3 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 3e8)))
    v_drive, v_load, i_probe = _probe(frequency, loop, 2e3 / (1 + s * 1e-9), 1 / (s * 50e-15) + 5e3)
    assert np.allclose(loopgain.tian(v_drive, v_load, i_probe), loop, rtol=1e-9)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 11, 4000)
    s = 2j * np.pi * frequency
    loop = 1e4 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e8)))
    margin, crossover = loopgain.phase_margin(frequency, loop)
    exact_crossover = 1e8 * np.sqrt((np.sqrt(1 + 4 * (1e4 * 1e4 / 1e8) ** 2) - 1) / 2)
    assert crossover == pytest.approx(exact_crossover, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(exact_crossover / 1e8)), abs=0.2)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 9, 100)
    with pytest.raises(MeasureError):
        loopgain.phase_margin(frequency, -1e3 / (1 + 1j * frequency / 1e5))


def test_loop_below_unity_fails():
    frequency = np.logspace(3, 9, 100)
    with pytest.raises(MeasureError):
        loopgain.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))


def test_loop_takes_worst_setting_in_either_order(tmp_path):
    frequency = np.logspace(3, 10, 400)
    s = 2j * np.pi * frequency

    def runs_for(second_poles):
        voltage, current = [], []
        for control, pole in second_poles:
            loop = 1e3 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * pole)))
            v_drive, v_load, i_probe = _probe(frequency, loop, 1e3, 1 / (s * 100e-15))
            level = np.full(len(frequency), control)
            voltage.append({"frequency": frequency, "vc_set": level, "drive": v_drive, "load": v_load,
                            "inp": np.full(len(frequency), 1e-4 + 0j), "inn": np.zeros(len(frequency), dtype=complex)})
            current.append({"frequency": frequency, "vc_set": level, "probe": i_probe})
        return (write(tmp_path / "loop_v.txt", voltage), write(tmp_path / "loop_i.txt", current))

    slow = runs.loop(*runs_for([(0.1, 1e9), (1.0, 1e8)]))
    fast = runs.loop(*runs_for([(0.1, 1e8), (1.0, 1e9)]))
    assert slow["pm_deg"] == pytest.approx(fast["pm_deg"], abs=1e-9)
    assert slow["pm_deg"] == pytest.approx(slow["pm_vc100_deg"], abs=1e-9)
    assert slow["pm_deg"] < slow["pm_vc010_deg"] - 20


def test_loop_with_unequal_injections_fails(tmp_path):
    frequency = np.logspace(3, 9, 10)
    block = {"frequency": frequency, "vc_set": np.full(10, 0.1), "drive": np.ones(10, dtype=complex),
             "load": np.ones(10, dtype=complex), "inp": np.ones(10, dtype=complex), "inn": np.zeros(10, dtype=complex)}
    voltage = write(tmp_path / "v.txt", [block, block])
    current = write(tmp_path / "i.txt", [{"frequency": frequency, "vc_set": np.full(10, 0.1), "probe": np.ones(10, dtype=complex)}])
    with pytest.raises(MeasureError):
        runs.loop(voltage, current)
