"""Arbiter load timing from known edges"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import load_timing  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = load_timing.PERIOD
PS = 1e-12


def edges(fb_lags):
    """ref edges, update edges one ref edge after each load edge, and late changing 30 ps after each load edge.

    fb_lags gives fb's delay after each ref edge; late after a load edge carries the grant of the ref edge before it.
    """
    ref = np.arange(len(fb_lags)) * PERIOD + 1e-9
    fb = ref + np.asarray(fb_lags)
    loads = np.arange(4, len(ref) - 1, 4)
    updates = ref[loads + 1] + 60 * PS
    levels = [1 if 0 < fb_lags[load - 1] < PERIOD / 2 else 0 for load in loads]
    return ref, fb, updates, ref[loads] + 30 * PS, levels


LAGS = [100 * PS if (index // 4) % 2 else -60 * PS for index in range(30)]


def test_changes_on_the_load_edge_pass():
    figures = load_timing.timing(*edges(LAGS), PERIOD)
    assert figures["late_changes_off_load_edge"] == 0
    assert figures["late_wrong_values"] == 0
    assert figures["late_settled_before_update_ps"] == pytest.approx((PERIOD + 30 * PS) / PS)
    assert figures["late_held_after_update_ps"] == pytest.approx((3 * PERIOD - 30 * PS) / PS)


def test_change_on_the_update_edge_is_counted():
    ref, fb, updates, changes, levels = edges(LAGS)
    changes[2] = ref[9] + 30 * PS
    figures = load_timing.timing(ref, fb, updates, changes, levels, PERIOD)
    assert figures["late_changes_off_load_edge"] == 1
    assert figures["late_settled_before_update_ps"] == pytest.approx(30, abs=1e-6)


@pytest.mark.parametrize("index", [0, 3])
def test_wrong_level_is_counted(index):
    ref, fb, updates, changes, levels = edges(LAGS)
    levels[index] = 1 - levels[index]
    assert load_timing.timing(ref, fb, updates, changes, levels, PERIOD)["late_wrong_values"] == 1


def test_grant_is_read_from_the_ref_edge_before_the_load_edge():
    # Each load edge's own fb reads the other way, so a grant read one edge late is counted wrong
    lags = [100 * PS if index % 4 == 3 else -60 * PS for index in range(30)]
    ref, fb, updates, changes, levels = edges(lags)
    assert load_timing.timing(ref, fb, updates, changes, levels, PERIOD)["late_wrong_values"] == 0
    assert set(levels) == {1}


def test_too_few_updates_fail():
    ref, fb, updates, changes, levels = edges(LAGS)
    with pytest.raises(MeasureError):
        load_timing.timing(ref, fb, updates[:2], changes, levels, PERIOD)


def test_levels_and_changes_of_unequal_count_fail():
    ref, fb, updates, changes, levels = edges(LAGS)
    with pytest.raises(MeasureError):
        load_timing.timing(ref, fb, updates, changes, levels[:-1], PERIOD)
