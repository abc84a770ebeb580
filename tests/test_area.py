import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT))

import area  # noqa: E402


def test_footprints():
    kind, um2 = area.footprint("XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 ad='x' mult=1 m=3")
    assert kind == "mos" and um2 == pytest.approx(3 * 2 * 1.58 * 1.3)
    kind, um2 = area.footprint("XC a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=12 m=12")
    assert kind == "mim" and um2 == pytest.approx(12 * 31 * 31)
    kind, um2 = area.footprint("XR a b c sky130_fd_pr__res_high_po W=0.69 L=42 mult=1 m=1")
    assert kind == "res" and um2 == pytest.approx(1.19 * 46)
    assert area.footprint("* XM1 sky130_fd_pr__nfet_01v8 L=1 W=2") is None
    assert area.footprint("vdd vdd 0 1.8") is None


def test_bad_devices_fail():
    with pytest.raises(ValueError):
        area.footprint("XQ a b c sky130_fd_pr__npn_05v5 area=1")
    with pytest.raises(ValueError):
        area.footprint("XM1 d g s b sky130_fd_pr__nfet_01v8 L=one W=2")
    with pytest.raises(ValueError):
        area.block_footprint("* nothing here\n.end\n")


def test_block_footprint_joins_continuations():
    found = area.block_footprint("XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.5\n+ W=1 nf=1\n")
    assert found["mos"] == (1, pytest.approx(1.08 * 1.3))


def test_table_estimates_from_the_drawn_comparator():
    netlists = {"comparator": "XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.42 W=0.7 nf=1\n",
                "rectifier": "XC a b sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=2 m=2\n"}
    core = ".subckt phases a\nx1 a 0 0 v v b sky130_fd_sc_hd__inv_1\n.ends\n"
    text = area.table(11.0, "run", netlists, core, {"sky130_fd_sc_hd__inv_1": 3.0})
    # comparator: footprint 1 um2, so 10 um2 a device; rectifier 200 + 10; phases 3 / 0.6
    assert "| rectifier | 1 | 200 | 210 | estimate |" in text
    assert "| phases | 1 kit cells | 3 (cell outlines) | 5 | estimate |" in text
    assert "| analog core, without the search logic | | | 237 | estimate |" in text
    with pytest.raises(ValueError):
        area.table(11.0, "run", netlists, core, {})
