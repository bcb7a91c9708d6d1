import numpy as np
import pytest

from measure import rf, runs
from measure.wrdata import MeasureError
from wrfile import write

STEP = 25e-12
STEP_AT = 0.5e-6


def _step_file(tmp_path, levels, first_db, last_db, tau=0.15e-6, early=None, stop=4.5e-6):
    """A -15 dBm tone through an attenuation that moves from first_db to last_db after the control step."""
    time = np.arange(0, stop, STEP)
    control = np.interp(time, [0.0, STEP_AT, STEP_AT + 10e-9], [levels[0], levels[0], levels[1]])
    att = np.where(time < STEP_AT, first_db, last_db + (first_db - last_db) * np.exp(-(time - STEP_AT) / tau))
    if early is not None:
        att = np.where(time < STEP_AT, first_db + early * (STEP_AT - time) / STEP_AT, att)
    source = rf.dbm_to_emf(-15.0) * np.sin(2 * np.pi * 1e9 * time)
    out = 10 ** (-att / 20) / 2 * source
    return write(tmp_path / "step.txt", [{"time": time, "v(vc_dac)": control, "v(src)": source, "v(rf_out)": out}])


# LEVELS AT BOTH ENDS

def test_step_up_reads_both_levels(tmp_path):
    figures = runs.settle(_step_file(tmp_path, [0.1, 1.0], 3.27, 14.13))
    assert figures["att_vc010_db"] == pytest.approx(3.27, abs=0.005)
    assert figures["att_vc100_db"] == pytest.approx(14.13, abs=0.005)


def test_step_down_reads_both_levels(tmp_path):
    figures = runs.settle(_step_file(tmp_path, [1.0, 0.1], 14.13, 3.27))
    assert figures["att_vc100_db"] == pytest.approx(14.13, abs=0.005)
    assert figures["att_vc010_db"] == pytest.approx(3.27, abs=0.005)


def test_levels_follow_the_control_not_the_attenuation(tmp_path):
    figures = runs.settle(_step_file(tmp_path, [0.1, 1.0], 14.5, 3.4))
    assert figures["att_vc010_db"] == pytest.approx(14.5, abs=0.005)
    assert figures["att_vc100_db"] == pytest.approx(3.4, abs=0.005)


def test_other_levels_get_their_own_names(tmp_path):
    figures = runs.settle(_step_file(tmp_path, [0.19, 0.55], 5.1, 10.0))
    assert figures["att_vc019_db"] == pytest.approx(5.1, abs=0.005)
    assert figures["att_vc055_db"] == pytest.approx(10.0, abs=0.005)
    assert "att_vc010_db" not in figures


# RUNS THAT GIVE NO LEVEL

def test_level_still_moving_before_the_step_fails(tmp_path):
    with pytest.raises(MeasureError):
        runs.settle(_step_file(tmp_path, [0.1, 1.0], 3.2, 14.8, early=1.0))


def test_level_creeping_before_the_step_fails(tmp_path):
    # 0.1 dB over the 0.5 us before the step: 0.02 dB over the last 0.1 us
    with pytest.raises(MeasureError, match="still moves"):
        runs.settle(_step_file(tmp_path, [0.1, 1.0], 3.2, 14.8, early=0.1))


def test_final_level_still_moving_fails(tmp_path):
    with pytest.raises(MeasureError):
        runs.settle(_step_file(tmp_path, [0.1, 1.0], 3.2, 14.8, tau=1.5e-6))


def test_step_too_early_fails(tmp_path):
    time = np.arange(0, 4.1e-6, STEP)
    control = np.interp(time, [0.0, 20e-9, 30e-9], [0.1, 0.1, 1.0])
    source = rf.dbm_to_emf(-15.0) * np.sin(2 * np.pi * 1e9 * time)
    path = write(tmp_path / "step.txt", [{"time": time, "v(vc_dac)": control, "v(src)": source, "v(rf_out)": source / 4}])
    with pytest.raises(MeasureError):
        runs.settle(path)


def test_missing_control_or_file_fails(tmp_path):
    time = np.arange(0, 4.1e-6, STEP)
    source = np.sin(2 * np.pi * 1e9 * time)
    path = write(tmp_path / "step.txt", [{"time": time, "v(src)": source, "v(rf_out)": source / 4}])
    with pytest.raises(MeasureError):
        runs.settle(path)
    with pytest.raises(MeasureError):
        runs.settle(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "step.txt"
    garbled.write_text(" time v(vc_dac) v(src) v(rf_out)\n 0 0.1 0\n 1e-9 0.1 x 0\n")
    with pytest.raises(MeasureError):
        runs.settle(garbled)
