import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.wrdata import MeasureError
from wrfile import write

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "sesvat.sv"]

KNOWN = {"R_ARM": 55.0, "DIV_RATIO": 1 / 40, "LOOP_OFFSET": 0.1e-3, "REP_FLOOR": 1.5e-3,
         "REP_CEILING": 40e-3, "REP_RATIO": 2.0, "I_REP": 50e-6, "R1_OFFSET": 1.5,
         "MATCH": 0.95, "R1_SERIES": 3.0, "R2_SERIES": 0.5,
         "C_PORT": 90e-15, "C_BRIDGE": 40e-15, "C_MID": 150e-15}
LEVELS = [round(0.1 + 0.05 * k, 2) for k in range(19)]
PIN_SHARE = 0.9975  # the control pin sits behind the harness's 1 kohm


# ICARUS

def _icarus(tmp_path, top, *options):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's tests")
    binary = tmp_path / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary), *map(str, SOURCES),
                             str(ROOT / "model" / f"{top}.sv")], capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr, result.stderr
    return binary


def _sweep(tmp_path, params, points):
    flags = [f"-Psesvat_sweep.{name}={value:.9g}" for name, value in params.items()]
    binary = _icarus(tmp_path, "sesvat_sweep", *flags)
    listing = tmp_path / "points.txt"
    listing.write_text("".join(f"{vc} {frequency}\n" for vc, frequency in points))
    result = subprocess.run(["vvp", "-n", str(binary), f"+points={listing}"],
                            capture_output=True, text=True, check=True)
    output = tmp_path / "model.txt"
    output.write_text(result.stdout)
    return result.stdout, model.read_model(output)


def test_model_gives_the_closed_form_values(tmp_path):
    binary = _icarus(tmp_path, "sesvat_tb")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sesvat_tb: PASS" in result.stdout


def test_model_agrees_with_the_nodal_solution(tmp_path):
    points = [(0.1, 1e9), (0.55, 1e9), (1.0, 1e9), (0.3, 2.5e9), (0.9, 50e6)]
    _, rows = _sweep(tmp_path, KNOWN, points)
    assert len(rows) == len(points)
    for (vc, frequency), (control, hertz, att, s11, flag) in zip(points, rows):
        s11_nodal, s21_nodal = model.sparams(KNOWN, vc, frequency)
        assert (control, hertz, flag) == pytest.approx((vc, frequency, 0))
        assert att == pytest.approx(-20 * np.log10(abs(s21_nodal[0])), abs=1e-4)
        assert s11 == pytest.approx(20 * np.log10(abs(s11_nodal[0])), abs=1e-3)


def test_model_flags_points_out_of_range(tmp_path):
    text, rows = _sweep(tmp_path, KNOWN, [(1.3, 1e9), (0.5, 5e9), (0.5, 1e9)])
    assert [row[4] for row in rows] == [1, 1, 0]
    assert text.count("WARNING") == 2


# SYNTHETIC RUNS

def _two_port_block(level, frequency, params):
    s11, s21 = model.sparams(params, level * PIN_SHARE, frequency)
    return {"frequency": frequency, "vc_set": np.full(frequency.shape, level),
            "v(src)": np.ones(frequency.shape, complex), "v(rf_in)": (1 + s11) / 2, "v(rf_out)": s21 / 2}


def _runs(folder, params=KNOWN):
    dc = []
    for level in [0.0, 0.05] + LEVELS + [1.1, 1.2]:
        pin = level * PIN_SHARE
        d_ref = params["DIV_RATIO"] * pin
        drop = np.clip(d_ref + params["LOOP_OFFSET"], params["REP_FLOOR"], params["REP_CEILING"])
        dc.append({"vc_set": np.array([level]), model.VC: np.array([pin]),
                   model.D_REF: np.array([d_ref]), model.REP: np.array([drop])})
    write(folder / "dc.txt", dc)
    write(folder / "arms.txt", [{"v(rf_in)": np.array([2 * params["R_ARM"] * model.ARM_CURRENT])}])
    write(folder / "low.txt", [_two_port_block(level, np.array([10e6, 20e6]), params) for level in LEVELS])
    write(folder / "high.txt", [_two_port_block(level, np.linspace(1.5e9, 3e9, 7), params) for level in LEVELS])
    write(folder / "check.txt", [_two_port_block(level, np.array([1e9, 1.1e9]), params) for level in LEVELS])
    return folder


def _fit(folder):
    return model.fit(folder / "dc.txt", folder / "arms.txt", folder / "low.txt", folder / "high.txt")


def test_fit_recovers_known_parameters(tmp_path):
    params = _fit(_runs(tmp_path))
    for name in ["R_ARM", "DIV_RATIO", "I_REP", "R1_OFFSET", "MATCH", "C_PORT", "C_BRIDGE", "C_MID"]:
        assert params[name] == pytest.approx(KNOWN[name], rel=0.02), name
    assert params["LOOP_OFFSET"] == pytest.approx(KNOWN["LOOP_OFFSET"], abs=5e-6)
    assert params["REP_FLOOR"] == pytest.approx(KNOWN["REP_FLOOR"])
    assert params["R1_SERIES"] == pytest.approx(KNOWN["R1_SERIES"], abs=0.1)
    assert params["R2_SERIES"] == pytest.approx(KNOWN["R2_SERIES"], abs=0.05)
    assert model.figures(params)["r1_ohm_per_v"] == pytest.approx(250.0, rel=0.01)


def test_fit_follows_a_doubled_divider(tmp_path):
    doubled = dict(KNOWN, DIV_RATIO=1 / 20)
    params = _fit(_runs(tmp_path, doubled))
    assert model.figures(params)["r1_ohm_per_v"] == pytest.approx(500.0, rel=0.01)


def test_model_from_the_fit_matches_the_check_run(tmp_path):
    folder = _runs(tmp_path)
    params = _fit(folder)
    points = model.check_points(folder / "dc.txt", folder / "check.txt")
    _, rows = _sweep(tmp_path, params, points)
    figures = model.compare(tmp_path / "model.txt", folder / "check.txt", folder / "dc.txt")
    assert len(rows) == len(LEVELS)
    assert figures["att_err_db"] < 0.01


def test_missing_run_fails(tmp_path):
    folder = _runs(tmp_path)
    (folder / "high.txt").unlink()
    with pytest.raises(MeasureError):
        _fit(folder)
    assert model.run(["fit", str(folder)]) == 1


def test_garbled_run_fails(tmp_path):
    folder = _runs(tmp_path)
    (folder / "arms.txt").write_text(" v(rf_in)\n 0.11 0.2\n")
    with pytest.raises(MeasureError):
        _fit(folder)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_params.txt"
    model.write_params(path, KNOWN)
    assert model.read_params(path) == pytest.approx(KNOWN)
    path.write_text(path.read_text().replace("MATCH = ", "MATCH "))
    with pytest.raises(MeasureError):
        model.read_params(path)


def test_garbled_model_output_fails(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("point 0.1 1e9 20 120 3.1\n")
    with pytest.raises(MeasureError):
        model.read_model(path)
    path.write_text("WARNING: nothing else\n")
    with pytest.raises(MeasureError):
        model.read_model(path)


# WORST ERROR

def test_worst_error_either_order():
    transistors = {0.1: 3.2, 0.5: 10.0}
    assert model.worst_error({0.1: 3.0, 0.5: 10.3}, transistors)["att_err_db"] == pytest.approx(0.3)
    assert model.worst_error({0.1: 3.5, 0.5: 9.9}, transistors)["att_err_db"] == pytest.approx(0.3)
    assert model.worst_error({0.1: 3.5, 0.5: 9.9}, transistors)["att_err_vc"] == 0.1


def test_missing_model_point_fails():
    with pytest.raises(MeasureError):
        model.worst_error({0.1: 3.0}, {0.1: 3.2, 0.5: 10.0})


# SWEEP RECORD

def test_sweep_summary_picks_the_worst_either_order():
    rows = [(0.1, 1e9, 3.0, -20.0, 0), (0.5, 1.5e9, 10.0, -12.0, 0), (0.5, 2.5e9, 10.2, -11.0, 0),
            (1.2, 3e9, 15.0, -9.0, 0), (0.5, 10e6, 10.0, -5.0, 0)]
    for ordered in (rows, rows[::-1]):
        summary = model.sweep_summary(ordered)
        assert summary["s11_2g"] == (-12.0, 0.5)
        assert summary["s11_3g"] == (-11.0, 0.5)
        assert summary["s11_3g_all"] == (-9.0, 1.2)
        assert summary["att_db"] == {0.1: 3.0}


def test_sweep_records_a_failed_corner(tmp_path):
    good = tmp_path / "runs" / "tt"
    good.mkdir(parents=True)
    model.write_params(good / "model_params.txt", KNOWN)
    (good / "command.log").write_text("r1_ohm_per_v = 250\natt_err_db = 0.1\n")
    (tmp_path / "runs" / "ss_hot").mkdir()
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the model's tests")
    out = tmp_path / "sweep.md"
    assert model.sweep(tmp_path / "runs", out) == 1
    text = out.read_text()
    assert "| ss_hot | cannot read" in text
    _, s21 = model.sparams(KNOWN, 1.0, 1e9)
    assert f"| 1.0 | 14.81 | {-20 * np.log10(abs(s21[0])):.2f} |" in text
