import numpy as np
import pytest

from measure import converge, rf
from measure.wrdata import MeasureError
from wrfile import write

STEP = 20e-12
START = 10e-9
RUN_DECK = """* run at tt
.include cells.spice
xdut vdd 0 en vc ibias rf_in rf_out sesvat
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vvc vc_dac 0 pwl(0 0.1 1u 0.1)
vsrc src 0 0
.control
tran 1n 4.5u 0 1n
.endc
.end
.param vdd=1.8
"""


def _tone_file(tmp_path, steady_db, early_db, stop=0.3e-6, step=STEP, name="tone.txt"):
    """A -15 dBm tone from START whose attenuation moves from early_db to steady_db at 150 ns."""
    time = np.arange(0.0, stop + step / 2, step)
    on = time >= START
    source = np.where(on, rf.dbm_to_emf(-15.0) * np.sin(2 * np.pi * 1e9 * (time - START)), 0.0)
    att = np.where(time < START + 150e-9, early_db, steady_db)
    out = 10 ** (-att / 20) / 2 * np.sin(2 * np.pi * 1e9 * (time - START) - 0.4) * rf.dbm_to_emf(-15.0) * on
    return write(tmp_path / name, [{"time": time, "v(src)": source, "v(rf_out)": out}])


# READINGS

def test_steady_and_early_levels(tmp_path):
    figures = converge.readings(_tone_file(tmp_path, 13.88, 13.60))
    assert figures["steady_db"] == pytest.approx(13.88, abs=1e-3)
    assert figures["early_70_db"] == pytest.approx(13.60, abs=1e-3)
    assert figures["early_90_db"] == pytest.approx(13.60, abs=1e-3)


def test_levels_are_not_swapped(tmp_path):
    figures = converge.readings(_tone_file(tmp_path, 3.1, 9.0))
    assert figures["steady_db"] == pytest.approx(3.1, abs=1e-3)
    assert figures["early_90_db"] == pytest.approx(9.0, abs=1e-3)


def test_uneven_time_points_read_alike(tmp_path):
    even = _tone_file(tmp_path, 6.0, 6.0, name="even.txt")
    time = np.cumsum(np.tile([7e-12, 23e-12, 31e-12, 11e-12], 5000))
    time = np.concatenate([[0.0], time[time < 0.3e-6]])
    source = np.where(time >= START, rf.dbm_to_emf(-15.0) * np.sin(2 * np.pi * 1e9 * (time - START)), 0.0)
    out = 10 ** (-6.0 / 20) / 2 * source
    uneven = write(tmp_path / "uneven.txt", [{"time": time, "v(src)": source, "v(rf_out)": out}])
    assert converge.readings(uneven, resample=5e-12)["steady_db"] == pytest.approx(
        converge.readings(even)["steady_db"], abs=0.01)


def test_node_phasor_mean_and_amplitude(tmp_path):
    time = np.arange(0.0, 100e-9, STEP)
    gate = 0.7 + 0.02 * np.cos(2 * np.pi * 1e9 * time)
    path = write(tmp_path / "nodes.txt", [{"time": time, f"v({converge.NODES['gate_b']})": gate}])
    mean, phasor = converge.node_phasors(path, 60e-9, 80e-9, ["gate_b"])["gate_b"]
    assert mean == pytest.approx(0.7, abs=1e-6)
    assert abs(phasor) == pytest.approx(0.02, rel=1e-3)


# MISSING OR GARBLED INPUT

def test_run_without_a_tone_fails(tmp_path):
    time = np.arange(0.0, 0.3e-6, STEP)
    path = write(tmp_path / "quiet.txt", [{"time": time, "v(src)": 0 * time, "v(rf_out)": 0 * time}])
    with pytest.raises(MeasureError):
        converge.readings(path)


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        converge.readings(_tone_file(tmp_path, 13.0, 13.0, stop=100e-9))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        converge.readings(tmp_path / "absent.txt")


# DECK

def test_header_drops_the_bench_and_keeps_the_circuit():
    circuit = converge.header(RUN_DECK)
    assert "xdut" in circuit and ".param vdd=1.8" in circuit
    assert "vsrc" not in circuit and ".control" not in circuit and "\n.end\n" not in circuit
    text = converge.deck(circuit, 0.91, -15.0, START, 0.61e-6, "reltol=1e-5", "20p STOP 0 1n")
    assert "sin(0 0.112468 1g 1e-08)" in text and "tran 20p 6.1e-07 0 1n" in text
    assert text.count(".end\n") == 1 and text.rstrip().endswith(".end")


def test_header_without_the_bench_sources_fails():
    with pytest.raises(MeasureError):
        converge.header(RUN_DECK.replace("vsrc src 0 0\n", ""))


# TWO-TONE DECKS

IIP3_DECK = """* two tones
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
tran 10p 300n 0 10p
linearize v(rf_out)
.endc
"""


def test_retune_replaces_options_and_step():
    text = converge.retune(IIP3_DECK, "reltol=1e-7 abstol=1e-16 vntol=1e-10", "5p 300n 0 5p")
    assert ".options reltol=1e-7 abstol=1e-16 vntol=1e-10" in text and "tran 5p 300n 0 5p" in text
    assert "reltol=1e-6" not in text and "10p" not in text


def test_retune_without_options_fails():
    with pytest.raises(MeasureError):
        converge.retune(IIP3_DECK.replace(".options reltol=1e-6 abstol=1e-15 vntol=1e-9\n", ""), "reltol=1e-7", "5p 300n 0 5p")
