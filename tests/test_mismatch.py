"""Mismatched cell copies"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import mismatch
from mismatch import MismatchError, mismatched_copy, rename_instances, renamed_instance

CELLS = (ROOT / "tests" / "cases" / "duty_mismatch_cells.sp").read_text()


def test_known_draws_for_seed_7():
    text, offsets = mismatched_copy(CELLS, "pair", "pair_s7", 7)
    print(text)
    assert [name for name, _ in offsets] == ["nm1", "nm2", "np1", "np2"]
    expected = [9.22615018e-06, 2.24059153e-03, -4.11206783e-03, -1.33588776e-02]
    assert np.allclose([volts for _, volts in offsets], expected, rtol=1e-6, atol=1e-12)
    assert text.splitlines()[0] == ".subckt pair_s7 inp inn out vdd vss"
    assert "np2 out a vdd vdd pmos_lvt nfin=1 delvtrand=-1.335888e-02" in text
    assert "rtail tail vss {1k*rscale}" in text
    assert text.splitlines()[-1] == ".ends pair"


def test_sigma_scales_with_root_of_fins():
    draws = np.array([[volts for _, volts in mismatched_copy(CELLS, "pair", "copy", seed)[1]] for seed in range(1500)])
    spread = draws.std(axis=0)
    print(f"sigma by device: {np.round(spread * 1e3, 2)} mV")
    assert spread[0] == pytest.approx(0.0075, rel=0.1)
    assert spread[2] == pytest.approx(0.015, rel=0.1)
    assert mismatched_copy(CELLS, "pair", "copy", 3, sigma=0.03)[1][2][1] == pytest.approx(
        2 * mismatched_copy(CELLS, "pair", "copy", 3)[1][2][1])


def test_seeds_differ_and_repeat():
    first = mismatched_copy(CELLS, "pair", "copy", 1)[1]
    assert first == mismatched_copy(CELLS, "pair", "copy", 1)[1]
    assert first != mismatched_copy(CELLS, "pair", "copy", 2)[1]


def test_other_cells_untouched():
    text, _ = mismatched_copy(CELLS, "pair", "pair_s1", 1)
    assert "nn1 out in vss vss nmos_lvt nfin=2" in CELLS
    assert "other" not in text and "delvtrand" not in CELLS
    assert text.count("delvtrand") == 4


def test_device_without_fins_fails():
    with pytest.raises(MismatchError, match="nfin"):
        mismatched_copy(CELLS, "loose", "loose_s1", 1)


def test_missing_cell_fails():
    with pytest.raises(MismatchError, match="no_such_cell"):
        mismatched_copy(CELLS, "no_such_cell", "copy", 1)


def test_nested_instance_fails():
    with pytest.raises(MismatchError, match="other"):
        mismatched_copy(CELLS, "holder", "holder_s1", 1)


def test_copy_needs_its_own_name():
    with pytest.raises(MismatchError):
        mismatched_copy(CELLS, "pair", "PAIR", 1)


def test_instance_renamed():
    assert renamed_instance("xd2s linep linen en out vdd vss d2s", "d2s_s1") == "xd2s linep linen en out vdd vss d2s_s1"
    assert renamed_instance("xa a b cell w=2 $ note", "cell_s1") == "xa a b cell_s1 w=2"
    top = "xd2s a b d2s\nxd2s_r a c d2s\n"
    assert rename_instances(top, {"xd2s": "d2s_s1"}) == "xd2s a b d2s_s1\nxd2s_r a c d2s\n"
    with pytest.raises(MismatchError, match="xdrv"):
        rename_instances(top, {"xdrv": "out_drv_s1"})
    with pytest.raises(MismatchError):
        renamed_instance("nm1 a b c d nmos_lvt nfin=1", "x")
