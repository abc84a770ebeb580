import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT))

import steps  # noqa: E402


def write(folder, name, text):
    case = folder / "spec" / "decision" / name
    case.mkdir(parents=True)
    (case / "run.log").write_text(text)


def test_runs_and_table(tmp_path):
    write(tmp_path, "tt_step_mv_6", "wrong = 0\nmin_change_mv = 5.99\nmargin_mv = 3.8\n")
    write(tmp_path, "tt_step_mv_1", "wrong = 2\nmin_change_mv = 0.99\nmargin_mv = -0.7\n")
    write(tmp_path, "ff_hot_step_mv_6", "wrong = 0\nmin_change_mv = 5.99\nmargin_mv = 3.1\n")
    found = steps.runs(tmp_path)
    assert found["tt"][1.0]["margin_mv"] == -0.7 and found["ff_hot"][6.0]["wrong"] == 0
    text = steps.table(found, "run")
    assert "| corner | 1 mV | 6 mV |" in text
    assert "| ff_hot | not run | 3.10 (0) |" in text
    assert "| tt | -0.70 (2) | 3.80 (0) |" in text


def test_missing_figure_or_bad_name_fails(tmp_path):
    write(tmp_path, "tt_step_mv_6", "wrong = 0\nmargin_mv = 3.8\n")
    with pytest.raises(ValueError):
        steps.runs(tmp_path)
    with pytest.raises(ValueError):
        steps.runs(tmp_path / "empty")


def test_bad_folder_name_fails(tmp_path):
    write(tmp_path, "tt_sample_3", "wrong = 0\nmin_change_mv = 6\nmargin_mv = 3\n")
    with pytest.raises(ValueError):
        steps.runs(tmp_path)


def test_calibration_plot_reads_only_settled_codes():
    import numpy
    import plots
    vdd = 1.8
    # code 16 -> 15: bit 4 falls before bits 0 to 3 rise; the middle point is unsettled
    wave = {f"code{bit}": numpy.array([0.0, 0.9, vdd]) for bit in range(4)}
    wave["code4"] = numpy.array([vdd, 0.0, 0.0])
    mask, code = plots.settled_code(wave, vdd)
    assert list(mask) == [True, False, True]
    assert code[0] == 16 and code[2] == 15
