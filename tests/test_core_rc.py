import pytest

from measure import core_rc
from measure.wrdata import MeasureError
from wrfile import write

I_REP = 55.556e-6
I_M = 62.5e-6
ARMS = 100.0


def row(level, r1, replica, excess=0.0, matching=1.0):
    """One control setting of a resistor network: the bridge R1 in parallel
    with the arms, a replica of `replica` ohm, and a bridged-T input `matching`
    times the replica's."""
    drop = I_REP * replica
    drop_c = I_REP * (replica - 2 * excess)
    return {
        "vc_set": [level],
        "v(rep_s)": [drop + 2e-4],
        "v(rep_g)": [2e-4],
        "i_rep": [I_REP],
        "v(rep_s_c)": [drop_c],
        "v(rep_g_c)": [0.0],
        "i_br": [drop / r1 + drop / ARMS],
        "i_arm": [drop / ARMS],
        "i_br_c": [drop / (r1 - excess) + drop / ARMS],
        "i_arm_c": [drop / ARMS],
        "v(mrep)": [0.025 * matching],
        "v(mat_in)": [0.025],
    }


def network(tmp_path, errors, matching=(1.0, 1.0, 1.0)):
    blocks = []
    for level, error, match in zip(core_rc.LEVELS, errors, matching):
        r1 = 225.0 * level
        blocks.append(row(level, r1, 2 * r1 * (1 + error / 100.0), excess=5.0, matching=match))
    return write(tmp_path / "core_rc.txt", blocks)


def test_known_network(tmp_path):
    values = core_rc.figures(network(tmp_path, [0.5, -1.5, 1.0], matching=[1.01, 0.98, 1.0]))
    assert values["lin_err_pct_vc010"] == pytest.approx(0.5, abs=1e-6)
    assert values["lin_err_pct_vc055"] == pytest.approx(-1.5, abs=1e-6)
    assert values["lin_ratio_err_pct"] == pytest.approx(1.5, abs=1e-6)
    assert values["mat_err_pct_vc010"] == pytest.approx(1.0, abs=1e-6)
    assert values["mat_ratio_err_pct"] == pytest.approx(2.0, abs=1e-6)
    assert values["r1_ohm_vc100"] == pytest.approx(225.0, rel=1e-9)
    assert values["bridge_excess_ohm_vc055"] == pytest.approx(5.0, rel=1e-6)
    assert values["replica_excess_ohm_vc055"] == pytest.approx(10.0, rel=1e-6)


def test_exact_copy_reads_zero(tmp_path):
    values = core_rc.figures(network(tmp_path, [0.0, 0.0, 0.0]))
    assert values["lin_ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["mat_ratio_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_worst_in_either_order(tmp_path):
    first = core_rc.figures(network(tmp_path, [-3.0, 1.0, 2.0]))
    second = core_rc.figures(network(tmp_path, [2.0, 1.0, -3.0]))
    assert first["lin_ratio_err_pct"] == pytest.approx(3.0, abs=1e-6)
    assert second["lin_ratio_err_pct"] == pytest.approx(3.0, abs=1e-6)


def test_swapped_resistances_change_sign(tmp_path):
    # A replica at N R1 (1 + e) read against a bridge of R1 (1 + e), the
    # two resistances swapped, must give the opposite sign.
    level = 0.1
    r1 = 22.5
    straight = write(tmp_path / "a.txt", [row(lv, r1, 2 * r1 * 1.04) for lv in core_rc.LEVELS])
    swapped = write(tmp_path / "b.txt", [row(lv, r1 * 1.04, 2 * r1) for lv in core_rc.LEVELS])
    assert core_rc.figures(straight)[f"lin_err_pct_{core_rc.tag(level)}"] == pytest.approx(4.0, abs=1e-6)
    assert core_rc.figures(swapped)[f"lin_err_pct_{core_rc.tag(level)}"] == pytest.approx(100 / 1.04 - 100, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        core_rc.figures(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "core_rc.txt"
    path.write_text(" vc_set v(rep_s)\n 0.1 2.5e-3 7\n")
    with pytest.raises(MeasureError):
        core_rc.figures(path)


def test_missing_setting_fails(tmp_path):
    blocks = [row(level, 225.0 * level, 450.0 * level) for level in core_rc.LEVELS[:2]]
    with pytest.raises(MeasureError):
        core_rc.figures(write(tmp_path / "core_rc.txt", blocks))


def test_missing_vector_fails(tmp_path):
    blocks = [row(level, 225.0 * level, 450.0 * level) for level in core_rc.LEVELS]
    del blocks[1]["i_arm"]
    with pytest.raises(MeasureError):
        core_rc.figures(write(tmp_path / "core_rc.txt", blocks))


def test_bridge_that_conducts_nothing_fails(tmp_path):
    blocks = [row(level, 225.0 * level, 450.0 * level) for level in core_rc.LEVELS]
    blocks[2]["i_br"] = blocks[2]["i_arm"]
    with pytest.raises(MeasureError):
        core_rc.figures(write(tmp_path / "core_rc.txt", blocks))
