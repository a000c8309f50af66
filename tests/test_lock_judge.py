"""Lock judgement on known code, lock and decision records"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import lock_judge  # noqa: E402
from measure import MeasureError  # noqa: E402

UPDATE = 1.25e-9
STEP = 0.5e-12


def record(codes, late, lock=None, error=0.3e-12):
    """Per-update arrays and fb errors four to an update, all at a fixed phase error."""
    codes = np.asarray(codes)
    count = len(codes)
    lock = np.ones(count, bool) if lock is None else np.asarray(lock, bool)
    updates = (np.arange(count) + 0.5) * UPDATE
    phase_times = np.arange(4 * count) * UPDATE / 4
    errors = np.full(len(phase_times), error) if np.isscalar(error) else np.asarray(error)
    return codes, lock, np.asarray(late, bool), phase_times, errors, updates


def dither(count=40, low=300):
    """Code between low and low + 1, stepping after five agreeing decisions that turn two updates after a step."""
    codes, late = [], []
    code, run = low, 0
    lagged = [low, low]
    for _ in range(count):
        decision = lagged[0] == low
        codes.append(code)
        late.append(decision)
        run += 1
        lagged = lagged[1:] + [code]
        if run == 5:
            code = low + 1 if decision else low
            run = 0
    return codes, late


def walking(count=40):
    """Lock high, every decision late, the code walking 300, 301, 302 while the phase error drifts 7 ps."""
    codes = [300] * (count - 16) + [300] * 5 + [301] * 5 + [302] * 6
    drift = np.linspace(0, 7e-12, 4 * count)
    return record(codes, [True] * count, error=drift)


def test_reversals_of_a_known_path():
    print("reversals at the turns of 1, 2, 3, 3, 2, 2, 3")
    assert list(lock_judge.reversals([1, 2, 3, 3, 2, 2, 3])) == [4, 6]
    assert list(lock_judge.reversals([5, 5, 5])) == []


def test_dither_reads_locked():
    codes, late = dither()
    found = lock_judge.judge(*record(codes, late), STEP)
    print("dither:", found)
    assert found["locked"] == 1
    assert found["hold_code_span"] == 1
    assert found["window_updates"] >= lock_judge.WINDOW_UPDATES
    assert found["window_reversals"] >= 2
    assert 0.2 < found["late_share"] < 0.8
    assert found["arbiter_phase_error_ps"] == pytest.approx(0.3, abs=1e-6)
    assert found["arbiter_phase_bound_ps"] == pytest.approx(3 * 0.5, abs=1e-6)


def test_walking_code_reads_unlocked():
    found = lock_judge.judge(*walking(), STEP)
    print("walking:", found)
    assert found["locked"] == 0
    assert found["lock_held"] == 1
    assert found["both_ways"] == 0
    assert found["span_ok"] == 0
    assert found["hold_code_span"] == 2
    assert found["phase_ok"] == 0


def test_window_reaches_back_to_the_second_reversal_in_lock():
    # Turns at updates 15 and 25, then 20 still updates
    codes = [300] * 5 + [301] * 10 + [300] * 10 + [301] * 20
    late = [True, False] * 45
    found = lock_judge.judge(*record(codes, late[:45]), STEP)
    print("long dither:", found)
    assert found["window_updates"] == 31
    assert found["window_reversals"] == 2
    assert found["locked"] == 1


def test_reversals_before_lock_do_not_widen_the_window():
    codes = [300] * 5 + [301] * 10 + [300] * 10 + [301] * 20
    lock = [False] * 20 + [True] * 25
    found = lock_judge.judge(*record(codes, ([True, False] * 25)[:45], lock=lock), STEP)
    assert found["window_updates"] == lock_judge.WINDOW_UPDATES
    assert found["locked"] == 1


def test_window_stops_at_the_reversal_that_declared_lock():
    # The run of a slow corner: lock rises on the turn from 411 to 412, then one dither cycle of 17 updates
    codes = [415, 414, 413, 412, 411] + [412] * 5 + [413] * 6 + [412] * 6
    lock = [False] * 5 + [True] * 17
    late = [False] * 5 + [True] * 8 + [False] * 6 + [True] * 3
    found = lock_judge.judge(*record(codes, late, lock=lock), STEP)
    print("declared on a turn:", found)
    assert found["window_updates"] == 17
    assert found["lock_held"] == 1
    assert found["hold_code_span"] == 1
    assert found["locked"] == 1


def test_lock_dropping_inside_the_window_reads_unlocked():
    codes, late = dither()
    lock = np.ones(len(codes), bool)
    lock[-5] = False
    found = lock_judge.judge(*record(codes, late, lock=lock), STEP)
    assert found["lock_held"] == 0
    assert found["locked"] == 0


@pytest.mark.parametrize("error, expected", [(1.4e-12, 1), (-1.4e-12, 1), (1.6e-12, 0), (-1.6e-12, 0)])
def test_phase_bound_of_three_code_steps_holds_both_signs(error, expected):
    codes, late = dither()
    found = lock_judge.judge(*record(codes, late, error=error), STEP)
    assert found["phase_ok"] == expected
    assert found["locked"] == expected


def test_span_of_two_after_the_last_reversal_reads_unlocked():
    # Turn at update 20, then three steps the same way, the last two inside the window
    codes = [300] * 10 + [301] * 10 + [300] * 8 + [299] * 8 + [298] * 8
    found = lock_judge.judge(*record(codes, [True, False] * 22), STEP)
    print("after the turn:", found)
    assert found["hold_code_span"] == 3
    assert found["span_ok"] == 0
    assert found["locked"] == 0


def test_mismatched_lengths_fail():
    codes, lock, late, phase_times, errors, updates = record(*dither())
    with pytest.raises(MeasureError):
        lock_judge.judge(codes, lock[:-1], late, phase_times, errors, updates, STEP)
    with pytest.raises(MeasureError):
        lock_judge.judge(codes, lock, late, phase_times[:-1], errors, updates, STEP)


@pytest.mark.parametrize("garble", ["empty", "nan", "short", "backwards", "step"])
def test_garbled_records_fail(garble):
    codes, lock, late, phase_times, errors, updates = record(*dither())
    step = STEP
    if garble == "empty":
        codes, lock, late, updates = codes[:0], lock[:0], late[:0], updates[:0]
    elif garble == "nan":
        errors = errors.copy()
        errors[3] = np.nan
    elif garble == "short":
        codes, lock, late, updates = codes[:10], lock[:10], late[:10], updates[:10]
    elif garble == "backwards":
        updates = updates[::-1].copy()
    else:
        step = -STEP
    with pytest.raises(MeasureError):
        lock_judge.judge(codes, lock, late, phase_times, errors, updates, step)
