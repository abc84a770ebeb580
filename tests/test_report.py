import os

import pytest

from nevtrim.report import (bench_seconds, read_table, read_values, replace_block, run_seconds,
                            log_figure, sample_logs, sample_statistics, split_row, write_block)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error \\|G - 1\\| | at most 10 | 4.96 | % | ff_hot | 1.41 | 4.96 | met on the schematic |
| Wrong decisions | at most 0 | 0 |  | tt step_mv=6 | 0 | 0 | met on the schematic |
"""


def test_table_rows_keep_escaped_bars():
    rows = read_table(TABLE)
    assert len(rows) == 2
    assert rows[0]["Row"] == "Gain error |G - 1|"
    assert rows[0]["Worst"] == "4.96" and rows[0]["Where"] == "ff_hot"
    assert rows[1]["Unit"] == "" and rows[1]["Status"] == "met on the schematic"


def test_garbled_tables_fail():
    with pytest.raises(ValueError):
        read_table("")
    with pytest.raises(ValueError):
        read_table(TABLE.replace("| Worst |", "| Value |"))
    with pytest.raises(ValueError):
        read_table(TABLE.replace("| 4.96 | % |", "| 4.96 |"))
    with pytest.raises(ValueError):
        read_table(TABLE.splitlines()[0] + "\n" + TABLE.splitlines()[1] + "\n")
    with pytest.raises(ValueError):
        split_row("| a | b")


def stamp(path, seconds):
    path.write_text("x")
    os.utime(path, (seconds, seconds))


def test_run_seconds_from_first_to_last_file(tmp_path):
    stamp(tmp_path / "run.sp", 1000.0)
    stamp(tmp_path / "run.log", 1042.5)
    stamp(tmp_path / "post.log", 1043.0)
    assert run_seconds(tmp_path) == pytest.approx(43.0)


def test_a_run_without_its_log_fails(tmp_path):
    stamp(tmp_path / "run.sp", 1000.0)
    with pytest.raises(ValueError):
        run_seconds(tmp_path)


def test_bench_seconds_totals_and_longest_in_either_order(tmp_path):
    for name, (start, end) in {"a_short": (0.0, 10.0), "b_long": (0.0, 90.0)}.items():
        for bench in ("first", "second"):
            folder = tmp_path / bench / name
            folder.mkdir(parents=True)
            stamp(folder / "run.sp", start)
            stamp(folder / "run.log", end)
    # the longer run listed second for one bench, first for the other
    os.rename(tmp_path / "second" / "a_short", tmp_path / "second" / "z_short")
    found = bench_seconds(tmp_path)
    assert found["first"] == (2, pytest.approx(100.0), pytest.approx(90.0))
    assert found["second"] == (2, pytest.approx(100.0), pytest.approx(90.0))
    with pytest.raises(ValueError):
        bench_seconds(tmp_path / "first" / "a_short")


def test_replace_block_needs_both_markers_once():
    text = "head\n<!-- begin t -->\nold\n<!-- end t -->\ntail\n"
    assert replace_block(text, "t", "new") == "head\n<!-- begin t -->\nnew\n<!-- end t -->\ntail\n"
    with pytest.raises(ValueError):
        replace_block("head\n<!-- begin t -->\n", "t", "new")
    with pytest.raises(ValueError):
        replace_block(text + text, "t", "new")


def test_values_known_answer_and_corner():
    text = ("row,where,value,unit,netlist\n"
            "decision_6mv,ss_hot step_mv=6.0 sample 1,0.0,,schematic\n"
            'comparator_offset_sigma,"tt, sigma of 3 samples",0.25,mV,schematic\n')
    values = read_values(text)
    assert values[0][:2] == ("decision_6mv", "ss_hot") and values[0][3] == 0.0
    assert values[1][1] == "tt" and values[1][3] == 0.25 and values[1][4] == "mV"


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nx,tt,1\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nx,tt,one,mV,schematic\n",
    "row,where,value,unit,netlist\nx,,1,mV,schematic\n",
    "row,where,value,unit,netlist\nx,tt,1,mV\n",
])
def test_values_garbled_refused(text):
    with pytest.raises(ValueError):
        read_values(text)


def test_sample_statistics_known_answer_in_either_order():
    head = "row,where,value,unit,netlist\n"
    lines = ["r,ss_cold sample 1,1.0,mV,schematic", "r,ss_cold sample 2,3.0,mV,schematic",
             "r,ss_cold sample 3,5.0,mV,schematic", "r,ff_hot sample 1,-2.0,mV,schematic",
             "r,ff_hot sample 2,4.0,mV,schematic", 'r,"ss_cold, sigma of 3 samples",2.0,mV,schematic',
             "other,ss_cold sample 1,99,mV,schematic"]
    for order in (lines, lines[::-1]):
        stats = sample_statistics(read_values(head + "\n".join(order) + "\n"), "r")
        assert stats["ss_cold"] == pytest.approx((3, 3.0, 2.0, 1.0, 5.0))
        assert stats["ff_hot"][0] == 2 and stats["ff_hot"][3:] == (-2.0, 4.0)
        assert stats["ff_hot"][2] == pytest.approx(4.242640687)


def test_sample_statistics_refuses_missing_or_repeated_samples():
    head = "row,where,value,unit,netlist\n"
    with pytest.raises(ValueError):
        sample_statistics(read_values(head + "r,tt,1.0,mV,schematic\n"), "r")
    with pytest.raises(ValueError):
        sample_statistics(read_values(head + "r,tt sample 1,1,mV,s\nr,tt sample 1,2,mV,s\n"), "r")
    with pytest.raises(ValueError):
        sample_statistics(read_values(head + "r,tt sample x,1,mV,s\n"), "r")


def test_log_figure_known_answer_missing_and_garbled():
    text = "x = 1\noffset_mv = -1.625e+00\napplied_err_uv = 3.8\n"
    assert log_figure(text, "offset_mv") == -1.625
    assert log_figure("error: the decision does not change\n", "offset_mv") is None
    with pytest.raises(ValueError):
        log_figure("offset_mv = 1\noffset_mv = 2\n", "offset_mv")
    with pytest.raises(ValueError):
        log_figure("offset_mv = abc\n", "offset_mv")


def test_sample_logs_by_corner_and_sample(tmp_path):
    for name, text in (("ff_hot_sample_12", "offset_mv = -7.875\n"), ("ff_hot_sample_2", "offset_mv = 0.5\n"),
                       ("ss_cold_step_mv_3.0_sample_1", "no figure\n"), ("tt", "offset_mv = 9\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(text)
    found = sample_logs(tmp_path, "offset_mv", ["ss_cold", "ff_hot", "tt"])
    assert found == {"ff_hot": {12: -7.875, 2: 0.5}, "ss_cold": {1: None}}
    assert sample_logs(tmp_path, "offset_mv", ["ff_hot"]) == {"ff_hot": {12: -7.875, 2: 0.5}}
    (tmp_path / "tt_sample_3").mkdir()
    with pytest.raises(ValueError):
        sample_logs(tmp_path, "offset_mv", ["tt"])


def test_write_block_in_place(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("a\n<!-- begin t -->\nold\n<!-- end t -->\nb\n")
    write_block(sheet, "t", "new")
    assert sheet.read_text() == "a\n<!-- begin t -->\nnew\n<!-- end t -->\nb\n"
    with pytest.raises(ValueError):
        write_block(sheet, "u", "new")
