import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("latch_share", ROOT / "doc/latch_share.py")
latch_share = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latch_share)


def write_run(folder, corner, sample, ota, preamp, trip, offset):
    run = folder / "gain" / "spec" / "comp_gain" / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    share = trip / (ota * preamp)
    run.joinpath("run.log").write_text(
        f"offset_mv = {offset}\nota_gain = {ota}\npreamp_gain = {preamp}\n"
        f"latch_trip_mv = {trip}\nlatch_share_mv = {share}\n")


def test_mean_sigma_known_answer():
    assert latch_share.mean_sigma([1.0, 3.0]) == pytest.approx((2.0, 2 ** 0.5))


def test_mean_sigma_needs_two():
    with pytest.raises(ValueError):
        latch_share.mean_sigma([1.0])


def test_table_gain_and_share(tmp_path):
    # gains 10 and -5 give 50 ahead of the latch; trips of +5 and -5 mV share -0.1 and +0.1 mV
    write_run(tmp_path, "ff_hot", 1, 10.0, -5.0, 5.0, 0.3)
    write_run(tmp_path, "ff_hot", 2, 10.0, -5.0, -5.0, 0.1)
    write_run(tmp_path, "tt", 1, 20.0, -8.0, 16.0, -0.2)
    write_run(tmp_path, "tt", 2, 20.0, -8.0, 0.0, -0.4)
    text = latch_share.table(tmp_path, "test run")
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ff_hot")]
    assert rows[0].startswith("| tt | 2 | 20.0 | 8.0 | 160 | 11.3 | -0.05 | 0.07 | -0.30 | 0.14 |")
    assert rows[1].startswith("| ff_hot | 2 | 10.0 | 5.0 | 50 | 7.1 | +0.00 | 0.14 | +0.20 | 0.14 |")


def test_missing_figure_fails(tmp_path):
    write_run(tmp_path, "tt", 1, 20.0, -8.0, 16.0, -0.2)
    run = tmp_path / "gain" / "spec" / "comp_gain" / "tt_sample_2"
    run.mkdir(parents=True)
    run.joinpath("run.log").write_text("offset_mv = 0.1\nota_gain = 20\n")
    with pytest.raises(ValueError):
        latch_share.table(tmp_path, "test run")


def test_no_run_fails(tmp_path):
    with pytest.raises(ValueError):
        latch_share.table(tmp_path, "test run")
