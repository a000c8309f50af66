"""Loop model plant"""

import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import LoopParams, fold, latency, load_params  # noqa: E402
from model.plant import FIXED_LSB, Arbiter, Curve, Current, Plant  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 312.5e-12
K = 526e-12 * FIXED_LSB * (FIXED_LSB + 1023) / 1023
FIXED = 4 * PERIOD - K / (FIXED_LSB + 434)


def known_params(**changes):
    """A line whose delay is exactly FIXED + K / (FIXED_LSB + code), with its lock point at code 434."""
    codes = [0, 341, 682, 1023]
    delays = [FIXED + K / (FIXED_LSB + code) for code in codes]
    values = dict(period=PERIOD, codes=codes, loop_delay=delays, output_delay=[d + 2e-12 for d in delays],
                  settle_tau=0.6e-9 / math.log(2), bit_delay=0.15e-9)
    return LoopParams(**(values | changes))


def test_fold_keeps_sign_and_wraps():
    print("folding phases into half a period either side")
    assert fold(10e-12, PERIOD) == pytest.approx(10e-12)
    assert fold(-10e-12, PERIOD) == pytest.approx(-10e-12)
    assert fold(PERIOD - 10e-12, PERIOD) == pytest.approx(-10e-12)
    assert fold(3 * PERIOD + 10e-12, PERIOD) == pytest.approx(10e-12)


def test_delay_fit_and_lock_point():
    print("fitting a known line and finding its lock point")
    curve = Curve(known_params())
    assert curve.loop(777, 0.70) == pytest.approx(FIXED + K / (FIXED_LSB + 777), abs=1e-15)
    assert curve.range() == pytest.approx(526e-12, rel=1e-6)
    assert curve.step(434) == pytest.approx(K / (FIXED_LSB + 434) ** 2, rel=0.01)
    assert curve.crossings(PERIOD)[0] == 434
    # An arbiter offset of one code's delay moves the lock point down by one code
    assert curve.crossings(PERIOD, curve.step(434))[0] == 433


def test_latency_follows_the_loop_timing():
    print("loop latency from (4L - 2 - N) T against 0.75 ns")
    params = known_params()
    assert latency(params, 4, PERIOD) == 3
    assert latency(params, 3, 1 / 2.4e9) == 2
    assert latency(params.with_changes(bit_delay=0.7e-9), 3, 1 / 2.4e9) == 3


def test_arbiter_signs_and_bands():
    print("arbiter decisions either side of zero and inside the bands")
    params = known_params(arbiter_band_zero=2e-12, arbiter_band_half=10e-12)
    arbiter = Arbiter(params, PERIOD, seed=5)
    assert arbiter.decide(10e-12) == 1
    assert arbiter.decide(-10e-12) == 0
    assert arbiter.decide(PERIOD / 2 - 20e-12) == 1
    assert arbiter.decide(-PERIOD / 2 + 20e-12) == 0
    assert arbiter.decide(None) == 1
    assert arbiter.random_decisions == 0
    draws = [arbiter.decide(PERIOD / 2 - 2e-12) for _ in range(200)]
    assert 60 < sum(draws) < 140 and arbiter.random_decisions == 200
    again = Arbiter(params, PERIOD, seed=5)
    assert [again.decide(PERIOD / 2 - 2e-12) for _ in range(200)] == draws
    shifted = Arbiter(known_params(arbiter_offset=5e-12), PERIOD, seed=5)
    assert shifted.decide(3e-12) == 0 and shifted.decide(7e-12) == 1


def test_current_settles_with_its_time_constant():
    print("settling after a 16-code step and after wake")
    params = known_params(settle_tau=0.2e-9, wake_settle=3.75e-9)
    current = Current(params)
    current.start(0.0, 400)
    current.set_code(1e-9, 416)
    assert current.at(1e-9 + 0.2e-9) - FIXED_LSB == pytest.approx(416 - 16 / math.e, abs=1e-9)
    assert current.at(0.5e-9) - FIXED_LSB == pytest.approx(400)
    current.off(5e-9)
    assert current.at(6e-9) == 0
    current.wake(10e-9, 416)
    assert abs(current.at(10e-9 + 3.75e-9) - (FIXED_LSB + 416)) == pytest.approx(1.0, abs=1e-6)
    assert current.at(10e-9 + 1e-9) < FIXED_LSB + 416 - 100


def test_edge_sees_the_code_halfway_through_the_line():
    print("an edge takes the code in force halfway through the line")
    params = known_params(settle_tau=1e-12, after_line=0.4e-9)
    plant = Plant(params, PERIOD)
    plant.current.start(-1e-6, 434)
    plant.current.set_code(0.0, 1023)
    # The edge arriving at 0.5 ns was halfway through the line at 0.5 - (1.25 + 0.4) / 2 ns, before the change
    assert plant.loop_delay(0.5e-9) == pytest.approx(4 * PERIOD, abs=0.05e-12)
    assert plant.loop_delay(3e-9) == pytest.approx(FIXED + K / (FIXED_LSB + 1023), abs=0.05e-12)
    plant.bias_ready = 5e-9
    assert plant.loop_delay(4e-9) is None and plant.decision(4e-9) == 1


def test_ripple_moves_the_output_by_its_supply_gain():
    print("output error under a known sine on the supply")
    params = known_params(output_supply_gain=-150e-12)
    plant = Plant(params, PERIOD)
    plant.current.start(-1e-6, 434)
    plant.ripple = (0.020, 10e6, 0.0)
    errors = [plant.output_error(index * 1e-9) for index in range(100, 400)]
    assert max(errors) - min(errors) == pytest.approx(2 * 150e-12 * 0.020, rel=0.01)
    assert plant.output_error(25e-9 + 0.5e-9) < plant.output_error(75e-9 + 0.5e-9)


def test_parameter_files():
    print("loading the logic bench's parameters and refusing bad files")
    params = load_params(CASES / "logic_loop.toml")
    assert Curve(params).crossings(PERIOD)[0] == 586
    assert round(Curve(params).loop_at(586) / PERIOD) == 3
    assert Curve(params).range() == pytest.approx(569.76e-12, rel=1e-4)
    with open(CASES / "logic_loop.toml", "rb") as handle:
        four_periods = params.with_changes(**tomllib.load(handle)["four_periods"])
    assert Curve(four_periods).crossings(PERIOD)[0] == 434
    assert round(Curve(four_periods).loop_at(434) / PERIOD) == 4
    assert latency(four_periods, 4) == 3 and latency(params, 3) == 2
    with pytest.raises(FileNotFoundError):
        load_params(CASES / "no_such_params.toml")
    with pytest.raises(Exception):
        load_params(CASES / "loop_params_garbled.toml")
    with pytest.raises(ValueError, match="3 values for 4 codes"):
        load_params(CASES / "loop_params_short.toml")


def test_parameters_must_describe_a_line():
    print("refusing parameters that describe no line")
    with pytest.raises(ValueError, match="fall"):
        known_params(loop_delay=[1e-9, 1.1e-9, 1.2e-9, 1.3e-9])
    with pytest.raises(ValueError, match="at least 3"):
        known_params(codes=[0, 1023], loop_delay=[1.5e-9, 1e-9], output_delay=[1.5e-9, 1e-9])
    with pytest.raises(ValueError, match="not a number"):
        known_params(vdd=float("nan"))
    with pytest.raises(TypeError):
        LoopParams(period=PERIOD, codes=[0, 341, 1023])
