"""Loop model figures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError, load_params  # noqa: E402
from model.plant import Curve  # noqa: E402
from model.rows import COLD_CAP, RELOCK_CAP, SLOW, checked, cold_figures, cold_phases, relock_figures  # noqa: E402
from model.runner import read_results  # noqa: E402

CASES = ROOT / "tests" / "cases"


def cold(cycles):
    return {"locked": cycles is not None, "cycles": cycles}


def test_cold_lock_takes_the_worst_phase_in_either_order():
    print("worst cold lock over phases, both orders")
    for order in ((500, 1900), (1900, 500)):
        results = {f"cold_{index:02d}": cold(cycles) for index, cycles in enumerate(order)}
        figures = cold_figures([0.0, 1e-10], results)
        assert figures["cold_lock_cycles"] == 1900
        assert figures["cold_lock_unlocked_phases"] == 0
        assert figures["cold_lock_cycles_phase00"] == order[0]
        assert figures["cold_lock_start_ps_phase01"] == pytest.approx(100)


def test_cold_lock_counts_a_phase_that_never_locked_as_the_cap():
    print("a phase with no lock fails the 2048-cycle limit")
    for order in ((None, 600), (600, None)):
        results = {f"cold_{index:02d}": cold(cycles) for index, cycles in enumerate(order)}
        figures = cold_figures([0.0, 1e-10], results)
        assert figures["cold_lock_cycles"] == COLD_CAP > 2048
        assert figures["cold_lock_unlocked_phases"] == 1


def test_relock_takes_the_worse_drift():
    print("worst relock of the two drifts, both orders")
    for up, down in ((40, 56), (56, 40)):
        figures = relock_figures({"relock_up": {"locked": True, "fell_back": False, "cycles": up},
                                  "relock_down": {"locked": True, "fell_back": False, "cycles": down}})
        assert figures["relock_cycles"] == 56
    figures = relock_figures({"relock_up": {"locked": True, "fell_back": True, "cycles": 900},
                              "relock_down": {"locked": True, "fell_back": False, "cycles": 40}})
    assert figures["relock_cycles"] == RELOCK_CAP


def test_cold_phases_cover_the_crossings():
    print("cold lock phases: 16 spread over a period plus the crossings at code 1023 and code 975")
    params = load_params(CASES / "logic_loop.toml")
    phases = cold_phases(params)
    assert len(phases) == 22
    spread = sorted(phases[:16])
    assert spread[-1] - spread[0] == pytest.approx(SLOW * 15 / 16)
    assert phases[16:19] == pytest.approx([-2e-12, 0.0, 2e-12])
    curve = Curve(params)
    band = -(curve.loop_at(975) - curve.loop_at(1023))
    assert phases[19:22] == pytest.approx([band - 2e-12, band, band + 2e-12])
    assert band == pytest.approx(-14.45e-12, abs=0.05e-12)  # the case's curve fitted in 1 / (FIXED_LSB + code)


def test_results_that_fail():
    print("missing, garbled or short results and a case that crashed")
    with pytest.raises(ModelError, match="no results"):
        read_results(CASES / "no_such_results.json", ["cold_00"])
    with pytest.raises(ModelError, match="garbled"):
        read_results(CASES / "model_results_garbled.json", ["cold_00"])
    with pytest.raises(ModelError, match="crashed"):
        checked([{"name": "cold_00", "kind": "cold_lock", "error": "RuntimeError: crashed"}])
