import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model.blocks import BlockError, corner, kit_cells, values  # noqa: E402
from model.bench import inl, inside_range  # noqa: E402
from model.loop import Params, best_code, search, startups  # noqa: E402
import agreement  # noqa: E402


def ideal(vdd=1.8, gain_b=0.9, gain_a=0.9, v_os=0.0, v_sign=0.0, sigma_n=0.0, asymmetry=0.0):
    grid = numpy.linspace(-0.3, 0.3, 61)
    taps = vdd / 2 + (numpy.arange(32) - 16) * vdd / 225
    return Params(vdd=vdd, taps=taps, grid=grid, straight=grid + asymmetry, crossed=-grid,
                  gain_b=gain_b, gain_a=gain_a, read_b=0.0, read_a=0.0, v_os=v_os, v_sign=v_sign,
                  sigma_n=sigma_n)


def test_error_and_best_code():
    params = ideal()
    assert params.error(0.037, 16) == pytest.approx(0.037)
    assert params.error(0.037, 11) == pytest.approx(-0.003)
    assert best_code(params, 0.037) == 11
    assert best_code(params, -0.037) == 21


def test_held_follows_the_sign_bit():
    params = ideal()
    assert params.held(0.02, True) == pytest.approx(0.02)
    assert params.held(0.02, False) == pytest.approx(-0.02)
    assert params.sign(0.001)
    assert not params.sign(-0.001)


def test_held_outside_the_table_fails():
    with pytest.raises(ValueError):
        ideal().held(0.4, True)


def test_threshold_known_answers():
    assert 1e3 * ideal(v_os=0.9e-3).threshold(0.0111) == pytest.approx(1.0, abs=1e-3)
    assert 1e3 * ideal(v_os=-0.9e-3).threshold(0.0111) == pytest.approx(-1.0, abs=1e-3)
    # a read gain lower on Ca's path than on Cb's moves the threshold up, and the other way down
    assert 1e3 * ideal(gain_a=0.8).threshold(0.1) == pytest.approx(12.5, abs=1e-3)
    assert 1e3 * ideal(gain_b=0.8).threshold(0.1, span=0.03) == pytest.approx(-11.111, abs=1e-3)


def test_search_ends_at_the_best_code():
    params = ideal()
    for offset in (0.037, -0.037, 0.1, -0.1, 0.001, -0.0235):
        code, decisions = search(params, offset)
        assert abs(code - best_code(params, offset)) <= 1
        assert decisions <= 24


def test_search_stop_rules_as_the_logic():
    # never worse: up to 31, the blocked step counts as worse, then down until the 24th decision
    assert search(ideal(v_os=1.0), 0.0) == (23, 24)
    # always worse: two reversals at 17 and 15, back at 16
    assert search(ideal(v_os=-1.0), 0.0) == (16, 2)


def test_startups_yield_and_residual():
    params = ideal()
    rows = startups(params, [0.037, -0.1, 0.05], seed=1)
    assert list(rows[:, 0]) == [0, 0, 0]
    assert rows[0, 1] == pytest.approx(0.375, abs=1e-6)


def test_a_wrong_decision_costs_yield():
    # Ca's read gain 20% under Cb's: where the first step up adds 1 LSB to |F-T| it reads better
    rows = startups(ideal(gain_a=0.72), [0.1, 0.05], seed=1)
    assert (rows[:, 0] > 1).all()
    rows = startups(ideal(), [0.1, 0.05], seed=1)
    assert (rows[:, 0] <= 1).all()


def test_inside_range_and_inl():
    params = ideal()
    # codes 0 and 31 null offsets of +128 and -120 mV, give or take half an LSB
    flags = inside_range(params, numpy.array([0.0, 0.131, -0.123, -0.125, 0.133]))
    assert list(flags) == [True, True, True, False, False]
    taps = numpy.arange(32) * 0.008
    taps[7] += 0.004
    assert inl(taps) == pytest.approx(0.5, abs=0.02)


def test_values_parse_and_fail():
    log = "x = 1.5e-3\nother line\ny = -2\n"
    assert values(log, ["x", "y"]) == {"x": 1.5e-3, "y": -2.0}
    with pytest.raises(BlockError):
        values(log, ["z"])
    with pytest.raises(BlockError):
        values("x = nan?\n", ["x"])
    with pytest.raises(BlockError):
        values("x = 1\nx = 2\n", ["x"])


def test_corner_from_header():
    assert corner("* c\n.param vdd=1.62\n.temp 125\n") == (1.62, 125.0)
    with pytest.raises(BlockError):
        corner("* c\n.temp 27\n")


def test_kit_cells(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt a x y\nm1 x y 0 0 n\n.ends\n\n.subckt b x\n.ends\n")
    assert ".subckt a" in kit_cells(["a"], library)
    assert ".subckt b" not in kit_cells(["a"], library)
    with pytest.raises(BlockError):
        kit_cells(["c"], library)


def test_agreement_deck_edits():
    text = "* t\n.include $ROOT/spice/nevtrim_core.spice\n.param level=11.1m span=16m\nlet d = ea - 11.1e-3 - dxn\n"
    edited = agreement.deck_at(text, 0.1, ".include x")
    assert ".param level=0.1 span=16m" in edited
    assert "ea - 0.1 - dxn" in edited
    assert ".include x" in edited
    with pytest.raises(BlockError):
        agreement.deck_at(text.replace("11.1e-3", "12e-3"), 0.1, ".include x")


def test_sweep_summary():
    from model.sweep import summary, sweep_offsets
    starts = numpy.array([0.0, 0.13, -0.05])
    rows = numpy.array([[0, 0.2, 5], [2, 3.0, 24], [1, 0.4, 9]])
    found = summary(starts, rows)
    assert found["yield_pct"] == pytest.approx(100.0)
    assert found["range_yield_pct"] == pytest.approx(200.0 / 3)
    assert found["worst_error"] == 2
    assert found["decisions_max"] == 24
    assert found["calibration_us"] == pytest.approx(10.0)
    offsets_ = sweep_offsets(span=0.01, step=0.005, draws=2)
    assert list(numpy.round(offsets_ * 1e3, 6)) == [-10, -10, -5, -5, 0, 0, 5, 5, 10, 10]


def test_model_plots_reads_runs(tmp_path):
    sys.path.insert(0, str(ROOT / "doc"))
    import model_plots
    case = tmp_path / "spec" / "model_sweep" / "ss_cold_vdd_1.62"
    case.mkdir(parents=True)
    (case / "command.log").write_text("yield_pct = 99.5\nrange_yield_pct = 98\nworst_error = 2\n"
                                      "decisions_max = 17\ncalibration_us = 7.2\n")
    (case / "model_sweep.txt").write_text("# offset_mv code_error residual_lsb decisions\n-1 0 0.1 5\n1 2 1.5 9\n")
    found = model_plots.runs(tmp_path)
    figures, data = found[("ss_cold", 1.62)]
    assert figures["yield_pct"] == 99.5 and figures["worst_error"] == 2
    assert data.shape == (2, 4)
    assert "| ss_cold | 1.62 | 99.50 | 98.00 | 2 | 17 | 7.2 |" in model_plots.table(found, "run")
    log = (case / "command.log").read_text()
    (case / "command.log").write_text("yield_pct = 99.5\n")
    with pytest.raises(ValueError):
        model_plots.runs(tmp_path)
    (case / "command.log").write_text(log)
    (tmp_path / "spec" / "model_sweep" / "oddname").mkdir()
    with pytest.raises(ValueError):
        model_plots.runs(tmp_path)
