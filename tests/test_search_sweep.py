import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT))

import search_sweep  # noqa: E402

LOG = """Note: Transient op started
Note: Transient op finished successfully
{more}Total analysis time (seconds) = {cpu}

Total elapsed time (seconds) = {wall} 
"""
POST = "decisions = {decisions}\nfinal_code = {code}\ncode_error_lsb = {error}\nfinal_error_mv = -3.3\nidd_ua = 143\n"


def write(folder, name, cpu, wall, code, decisions=7, error=0, more=""):
    case = folder / "spec" / "search" / name
    case.mkdir(parents=True)
    (case / "run.log").write_text(LOG.format(cpu=cpu, wall=wall, more=more))
    (case / "post.log").write_text(POST.format(code=code, decisions=decisions, error=error))
    return case


def test_times_and_operating_points():
    text = LOG.format(cpu=77.8, wall=79.4, more="Note: Transient op started\nNote: Transient op finished successfully\n")
    assert search_sweep.run_times(text) == {"cpu_s": 77.8, "wall_s": 79.4, "operating_points": 2}


def test_runs_table_and_spread(tmp_path):
    write(tmp_path, "tt_offset_mv_37.0", 80, 82, 11)
    write(tmp_path, "tt_offset_mv_-100.0", 100, 103, 28, decisions=14, error=1)
    write(tmp_path, "tt_offset_mv_0.0", 900, 950, 16, more="Note: Transient op started\n" * 2)
    found = search_sweep.runs(tmp_path)
    assert found[("tt", -100.0)]["final_code"] == 28 and found[("tt", 0.0)]["operating_points"] == 3
    median, longest, where = search_sweep.spread(found)
    assert (median, longest, where) == (100, 900, ("tt", 0.0))
    text = search_sweep.table(found, "run")
    assert "is 9.00 times the median" in text
    rows = [line for line in text.splitlines() if line.startswith("| tt ")]
    assert rows[1].startswith("| tt | 0 | 16 | 0 | 7 |")
    assert rows[0] == "| tt | -100 | 28 | 1 | 14 | -3.30 | 1 | 100 | 103 |"
    assert rows[2] == "| tt | +37 | 11 | 0 | 7 | -3.30 | 1 | 80 | 82 |"


def test_the_longest_is_found_in_either_order(tmp_path):
    write(tmp_path, "tt_offset_mv_-120.0", 300, 300, 31)
    write(tmp_path, "tt_offset_mv_120.0", 100, 100, 1)
    assert search_sweep.spread(search_sweep.runs(tmp_path))[2] == ("tt", -120.0)
    other = tmp_path / "other"
    write(other, "tt_offset_mv_-120.0", 100, 100, 31)
    write(other, "tt_offset_mv_120.0", 300, 300, 1)
    assert search_sweep.spread(search_sweep.runs(other))[2] == ("tt", 120.0)


def test_missing_pieces_fail(tmp_path):
    with pytest.raises(ValueError):
        search_sweep.runs(tmp_path)
    case = write(tmp_path / "a", "tt_offset_mv_37.0", 80, 82, 11)
    (case / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(ValueError, match="Total analysis time"):
        search_sweep.runs(tmp_path / "a")
    case = write(tmp_path / "b", "tt_offset_mv_37.0", 80, 82, 11)
    (case / "post.log").write_text("decisions = 7\n")
    with pytest.raises(ValueError, match="figure is missing"):
        search_sweep.runs(tmp_path / "b")
    case = write(tmp_path / "c", "tt_offset_mv_37.0", 80, 82, 11)
    (case / "run.log").write_text(LOG.format(cpu=1, wall=1, more="").replace("finished successfully", "failed"))
    with pytest.raises(ValueError, match="operating point"):
        search_sweep.runs(tmp_path / "c")
    case = write(tmp_path / "d", "tt_offset_mv_37.0", 80, 82, 11)
    (case / "post.log").unlink()
    with pytest.raises(OSError):
        search_sweep.runs(tmp_path / "d")
    write(tmp_path / "e", "tt_step_mv_6", 80, 82, 11)
    with pytest.raises(ValueError, match="names no corner"):
        search_sweep.runs(tmp_path / "e")
    case = write(tmp_path / "f", "tt_offset_mv_37.0", 80, 82, 11)
    (case / "run.log").write_text(LOG.format(cpu="x", wall=1, more=""))
    with pytest.raises(ValueError):
        search_sweep.runs(tmp_path / "f")
