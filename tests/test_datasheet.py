import numpy as np
import pytest

from measure import datasheet, rf, runs
from measure.wrdata import MeasureError
from wrfile import write

STEP = 25e-12


def sweep(level, s21, s11, extra=None, low=50e6, high=2e9, points=40):
    """An AC block whose S21 and S11 are the given constants."""
    frequency = np.linspace(low, high, points)
    source = np.ones(points, dtype=complex)
    block = {"frequency": frequency, "vc_set": np.full(points, level)}
    block.update(extra or {})
    block.update({"v(src)": source, "v(rf_in)": (1 + s11) / 2 * source, "v(rf_out)": s21 / 2 * source})
    return block


def loss(db):
    return 10 ** (-db / 20)


def tone_block(level, amplitude, att_db, length=300e-9, drift_db=0.0):
    time = np.arange(0, length, STEP)
    gain = loss(att_db + drift_db * time / length) / 2
    source = amplitude * np.sin(2 * np.pi * 1e9 * time)
    return {"time": time, "vc_set": np.full(len(time), level), "v(src)": source, "v(rf_out)": gain * source}


# MUTE AND RANGE

def test_mute_takes_the_least_isolation_and_the_worst_match(tmp_path):
    path = write(tmp_path / "mute.txt", [sweep(0.1, loss(40), 10 ** (-15 / 20)), sweep(1.0, loss(30), 10 ** (-25 / 20))])
    figures = datasheet.mute(path)
    assert figures["isolation_db"] == pytest.approx(30, abs=1e-6)
    assert figures["s11_db"] == pytest.approx(-15, abs=1e-6)
    swapped = write(tmp_path / "swapped.txt", [sweep(0.1, loss(30), 10 ** (-25 / 20)), sweep(1.0, loss(40), 10 ** (-15 / 20))])
    assert datasheet.mute(swapped)["isolation_db"] == pytest.approx(30, abs=1e-6)
    assert datasheet.mute(swapped)["s11_db"] == pytest.approx(-15, abs=1e-6)


def test_range_reads_attenuation_at_1ghz(tmp_path):
    path = write(tmp_path / "range.txt", [sweep(0.0, loss(2.5), 0.1), sweep(1.2, loss(16), 0.2)])
    figures = datasheet.control_range(path)
    assert figures["att_vc000_db"] == pytest.approx(2.5, abs=1e-6)
    assert figures["att_vc120_db"] == pytest.approx(16, abs=1e-6)
    assert figures["s11_vc120_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)


def test_a_band_that_stops_short_fails(tmp_path):
    path = write(tmp_path / "mute.txt", [sweep(0.1, loss(40), 0.1, high=1.5e9)])
    with pytest.raises(MeasureError):
        datasheet.mute(path)


def test_a_repeated_setting_fails(tmp_path):
    path = write(tmp_path / "range.txt", [sweep(0.0, loss(2.5), 0.1), sweep(0.0, loss(3), 0.1)])
    with pytest.raises(MeasureError):
        datasheet.control_range(path)


# REFERENCE AND SUPPLY

def test_ibias_shift_has_its_sign(tmp_path):
    blocks = []
    for scale, att in ((0.95, 11.0), (1.0, 10.0), (1.05, 9.5)):
        points = 40
        blocks.append(sweep(0.55, loss(att), 0.1, {"ibias_scale": np.full(points, scale)}))
    figures = datasheet.ibias(write(tmp_path / "ibias.txt", blocks))
    assert figures["shift_vc055_low_db"] == pytest.approx(1.0, abs=1e-6)
    assert figures["shift_vc055_high_db"] == pytest.approx(-0.5, abs=1e-6)


def test_ibias_without_its_nominal_run_fails(tmp_path):
    blocks = [sweep(0.55, loss(att), 0.1, {"ibias_scale": np.full(40, scale)}) for scale, att in ((0.95, 11.0), (1.05, 9.5))]
    with pytest.raises(MeasureError):
        datasheet.ibias(write(tmp_path / "ibias.txt", blocks))


def test_supply_change_is_the_distance_between_the_two_runs(tmp_path):
    blocks = [sweep(0.1, loss(3.30), 0.1, {"vdd_shift": np.full(40, -0.01)}),
              sweep(0.1, loss(3.20), 0.1, {"vdd_shift": np.full(40, 0.01)}),
              sweep(1.0, loss(14.0), 0.1, {"vdd_shift": np.full(40, -0.01)}),
              sweep(1.0, loss(14.02), 0.1, {"vdd_shift": np.full(40, 0.01)})]
    figures = datasheet.supply(write(tmp_path / "supply.txt", blocks))
    assert figures["ripple_vc010_db"] == pytest.approx(0.10, abs=1e-6)
    assert figures["ripple_db"] == pytest.approx(0.10, abs=1e-6)
    assert figures["change_vc100_db"] == pytest.approx(0.02, abs=1e-6)
    assert figures["change_vc010_db"] == pytest.approx(-0.10, abs=1e-6)


def test_transfer_reads_each_node_at_each_frequency(tmp_path):
    frequency = np.logspace(3, 8, 101)
    pole = 1 / (1 + 1j * frequency / 1e6)
    block = {"frequency": frequency, "vc_set": np.full(101, 0.1), "g_lin": 0.5 * pole, "g_sh": 0.1 * np.ones(101)}
    figures = datasheet.transfer(write(tmp_path / "psrr.txt", [block]))
    assert figures["g_lin_vc010_100k_db"] == pytest.approx(20 * np.log10(0.5 / np.sqrt(1.01)), abs=0.01)
    assert figures["g_lin_vc010_1000k_db"] == pytest.approx(20 * np.log10(0.5 / np.sqrt(2)), abs=0.01)
    assert figures["g_sh_vc010_1000k_db"] == pytest.approx(-20, abs=1e-6)


def test_transfer_that_stops_short_fails(tmp_path):
    frequency = np.logspace(3, 5.5, 20)
    block = {"frequency": frequency, "vc_set": np.full(20, 0.1), "g_lin": np.ones(20)}
    with pytest.raises(MeasureError):
        datasheet.transfer(write(tmp_path / "psrr.txt", [block]))


# ENVELOPES

def test_envelope_follows_a_step():
    time = np.arange(0, 200e-9, STEP)
    gain = np.where(time < 100e-9, loss(3.0), loss(14.0)) / 2
    source = 0.1 * np.sin(2 * np.pi * 1e9 * time)
    centres, att = runs.envelope(time, gain * source, source)
    assert att[0] == pytest.approx(3.0, abs=1e-6)
    assert att[-1] == pytest.approx(14.0, abs=1e-6)
    assert np.all(np.diff(att) >= -1e-9)


def test_sine_fit_reads_peak_to_peak():
    time = np.linspace(0, 2e-6, 401)
    amplitude, mean = datasheet.sine_fit(time, 0.5 + 0.03 * np.sin(2 * np.pi * 1e6 * time + 1.0), 1e6)
    assert amplitude == pytest.approx(0.06, rel=1e-6)
    assert mean == pytest.approx(0.5, rel=1e-6)


def test_ripple_of_a_modulated_tone(tmp_path):
    time = np.arange(0, 2.2e-6, STEP)
    supply = 1.8 + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    att = 10.0 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    source = 0.1 * np.sin(2 * np.pi * 1e9 * time)
    block = {"time": time, "vc_set": np.full(len(time), 0.55), "v(vdd)": supply,
             "v(src)": source, "v(rf_out)": loss(att) / 2 * source}
    figures = datasheet.ripple(write(tmp_path / "ripple.txt", [block]))
    assert figures["ripple_hz"] == pytest.approx(1e6, rel=1e-3)
    assert figures["supply_pp_mv"] == pytest.approx(20, rel=1e-3)
    assert figures["ripple_vc055_db"] == pytest.approx(0.10, rel=0.05)


def test_ripple_needs_whole_periods(tmp_path):
    time = np.arange(0, 1.5e-6, STEP)
    source = 0.1 * np.sin(2 * np.pi * 1e9 * time)
    block = {"time": time, "vc_set": np.full(len(time), 0.55), "v(vdd)": 1.8 + 0.01 * np.sin(2 * np.pi * 1e6 * time),
             "v(src)": source, "v(rf_out)": source / 4}
    with pytest.raises(MeasureError):
        datasheet.ripple(write(tmp_path / "ripple.txt", [block]))


def test_ripple_on_a_slower_tone(tmp_path):
    step = 200e-12
    time = np.arange(0, 10.2e-6 + step / 2, step)
    att = 3.0 + 0.02 * np.cos(2 * np.pi * 1e5 * time)
    source = 0.1 * np.sin(2 * np.pi * 1e8 * time)
    block = {"time": time, "vc_set": np.full(len(time), 0.1), "rf_hz": np.full(len(time), 1e8),
             "v(vdd)": 1.8 + 0.01 * np.sin(2 * np.pi * 1e5 * time), "v(src)": source, "v(rf_out)": loss(att) / 2 * source}
    figures = datasheet.ripple(write(tmp_path / "ripple.txt", [block]))
    assert figures["ripple_hz"] == pytest.approx(1e5, rel=1e-3)
    assert figures["ripple_vc010_db"] == pytest.approx(0.04, rel=0.02)


# LARGE SIGNAL

def test_level_change_has_its_sign_in_either_order(tmp_path):
    small, large = 0.011247, 0.63246
    path = write(tmp_path / "level.txt", [tone_block(0.55, large, 10.5), tone_block(0.55, small, 10.8)])
    figures = datasheet.level(path)
    assert figures["change_vc055_db"] == pytest.approx(-0.3, abs=1e-4)
    assert figures["large_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["small_dbm"] == pytest.approx(-35.0, abs=0.01)
    path = write(tmp_path / "level2.txt", [tone_block(0.55, small, 10.8), tone_block(0.55, large, 10.5)])
    assert datasheet.level(path)["change_vc055_db"] == pytest.approx(-0.3, abs=1e-4)


def test_level_that_still_drifts_fails(tmp_path):
    path = write(tmp_path / "level.txt", [tone_block(0.55, 0.011247, 10.8), tone_block(0.55, 0.63246, 10.5, drift_db=0.2)])
    with pytest.raises(MeasureError):
        datasheet.level(path)


# POWER

def test_power_splits_enabled_and_muted(tmp_path):
    time = np.arange(0, 4e-6, 2e-9)
    control = np.where(time < 1e-6, 0.1, np.where(time < 2e-6, 1.0, 0.55))
    enable = np.where(time < 3e-6, 1.8, 0.0)
    current = -np.where(time < 1e-6, 500e-6, np.where(time < 2e-6, 400e-6, np.where(time < 3e-6, 450e-6, 1e-6)))
    block = {"time": time, "v(vc_dac)": control, "v(en)": enable, "v(vdd)": np.full(len(time), 1.8), "i(vvdd)": current}
    figures = datasheet.power(write(tmp_path / "dspower.txt", [block]))
    assert figures["power_vc010_mw"] == pytest.approx(0.9, rel=1e-6)
    assert figures["power_vc100_mw"] == pytest.approx(0.72, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(0.9, rel=1e-6)
    assert figures["power_mute_uw"] == pytest.approx(1.8, rel=1e-6)


def test_power_without_a_muted_plateau_fails(tmp_path):
    time = np.arange(0, 2e-6, 2e-9)
    block = {"time": time, "v(vc_dac)": np.where(time < 1e-6, 0.1, 1.0), "v(en)": np.full(len(time), 1.8),
             "v(vdd)": np.full(len(time), 1.8), "i(vvdd)": np.full(len(time), -5e-4)}
    with pytest.raises(MeasureError):
        datasheet.power(write(tmp_path / "dspower.txt", [block]))


# COMMAND LINE

def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert datasheet.run(["mute", str(tmp_path / "absent.txt")]) == 1
    assert datasheet.run(["nothing"]) == 2
