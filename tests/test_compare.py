import pytest

from measure import compare
from measure.wrdata import MeasureError


def _run(folder, text):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_change_has_its_sign(tmp_path):
    _run(tmp_path / "spec/main/tt", "att_db = 13.700\nerr_db = 0.3\n")
    _run(tmp_path / "spec/main/tt.tenth", "att_db = 13.890\nerr_db = 0.1\n")
    text = compare.table(tmp_path, "tenth")
    assert "| main | tt | att_db | 13.7000 | 13.8900 | +0.1900 |" in text
    assert "| main | tt | err_db | 0.3000 | 0.1000 | -0.2000 |" in text


def test_runs_without_rerun_are_left_out_and_none_at_all_fails(tmp_path):
    _run(tmp_path / "spec/main/tt", "att_db = 1\n")
    _run(tmp_path / "spec/main/ss_hot", "att_db = 1\n")
    _run(tmp_path / "spec/main/ss_hot.throughout", "att_db = 2\n")
    assert compare.table(tmp_path, "throughout").count("| main |") == 1
    with pytest.raises(MeasureError):
        compare.table(tmp_path, "tenth")


def test_missing_figure_fails(tmp_path):
    _run(tmp_path / "spec/main/tt", "att_db = 1\nerr_db = 2\n")
    _run(tmp_path / "spec/main/tt.tenth", "att_db = 1\n")
    with pytest.raises(MeasureError):
        compare.table(tmp_path, "tenth")


def test_garbled_or_empty_figures_fail(tmp_path):
    (tmp_path / "a.log").write_text("att_db = 1\nsomething else\n")
    with pytest.raises(MeasureError):
        compare.read_figures(tmp_path / "a.log")
    (tmp_path / "b.log").write_text("att_db = nan\n")
    with pytest.raises(MeasureError):
        compare.read_figures(tmp_path / "b.log")
    (tmp_path / "c.log").write_text("")
    with pytest.raises(MeasureError):
        compare.read_figures(tmp_path / "c.log")
    with pytest.raises(MeasureError):
        compare.read_figures(tmp_path / "absent.log")
