"""Model bench parameters from known steps"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import ngspice  # noqa: E402
import open_loop_steps  # noqa: E402
import vastdeskew  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = vastdeskew.PERIOD_32
PS = 1e-12
HOLD = 4e-9
LOOP = {0: 1500 * PS, 341: 1300 * PS, 682: 1150 * PS, 1023: 1050 * PS}
LINE = {0: 1100 * PS, 341: 900 * PS, 682: 750 * PS, 1023: 650 * PS}
TAU = 120 * PS


def steps_and_edges(gain=-0.4e-9, tau=TAU):
    """Settled figures of MODEL_STEPS and ref and fb edges whose delays settle with tau after each code change."""
    steps = []
    for index, (code, offset) in enumerate(vastdeskew.MODEL_STEPS):
        loop = LOOP[code] + gain * offset
        steps.append({"code": code, "offset": offset, "window": (index * HOLD, (index + 1) * HOLD), "loop_shift": 0.0,
                      "loop": loop, "output": LOOP[code] + 2 * PS + 1.1 * gain * offset, "line_segments": LINE[code]})
    launches = np.arange(0, len(steps) * HOLD, PERIOD)
    delays = np.full_like(launches, steps[0]["loop"])
    for previous, step in zip(steps, steps[1:]):
        share = open_loop_steps.settled_share(launches, step["line_segments"], step["window"][0], tau)
        delays += (step["loop"] - previous["loop"]) * share
    return steps, {"ref": launches, "fb": launches + delays}


ARBITER = {"arbiter_offset_ps": 0.2, "arbiter_band_zero_ps": 0.15, "arbiter_band_half_ps": 14.0}
CORNER = SimpleNamespace(vdd=0.7)


def test_parameters_carry_the_measured_delays_and_gains():
    steps, edge = steps_and_edges()
    values, figures = vastdeskew.loop_parameters(CORNER, steps, [edge], ARBITER)
    assert values["codes"] == [0, 341, 682, 1023]
    assert values["loop_delay"] == pytest.approx([LOOP[code] for code in values["codes"]])
    assert values["output_delay"] == pytest.approx([LOOP[code] + 2 * PS for code in values["codes"]])
    assert values["loop_supply_gain"] == pytest.approx(-0.4e-9)
    assert values["output_supply_gain"] == pytest.approx(-0.44e-9)
    assert figures["loop_supply_gain_code341_ps_per_mv"] == pytest.approx(-0.4)
    assert values["after_line"] == pytest.approx(np.mean([LOOP[code] - LINE[code] for code in LOOP]))


def test_arbiter_figures_are_taken_in_seconds():
    steps, edge = steps_and_edges()
    values, _ = vastdeskew.loop_parameters(CORNER, steps, [edge], ARBITER)
    assert values["arbiter_offset"] == pytest.approx(0.2 * PS)
    assert values["arbiter_band_zero"] == pytest.approx(0.15 * PS)
    assert values["arbiter_band_half"] == pytest.approx(14 * PS)


def test_rising_supply_gain_keeps_its_sign():
    steps, edge = steps_and_edges(gain=0.3e-9)
    values, _ = vastdeskew.loop_parameters(CORNER, steps, [edge], ARBITER)
    assert values["loop_supply_gain"] == pytest.approx(0.3e-9)


@pytest.mark.parametrize("tau", [60 * PS, 240 * PS])
def test_settling_takes_the_slowest_code_change(tau):
    steps, edge = steps_and_edges(tau=tau)
    values, figures = vastdeskew.loop_parameters(CORNER, steps, [edge], ARBITER)
    assert values["settle_tau"] == pytest.approx(tau, rel=0.02)
    assert figures["settle_tau_to_code341_bound"] == 0
    # The change to code 682 comes with a supply step, so it is not read
    assert "settle_tau_to_code682_ps" not in figures


def test_a_code_change_between_runs_is_not_read():
    steps, edge = steps_and_edges()
    runs = [0, 1, 1, 2, 2]
    steps = [step | {"run": run} for step, run in zip(steps, runs)]
    _, figures = vastdeskew.loop_parameters(CORNER, steps, [edge, edge, edge], ARBITER)
    assert "settle_tau_to_code341_ps" not in figures
    assert figures["settle_tau_to_code1023_ps"] == pytest.approx(TAU * 1e12, rel=0.02)


def test_the_step_runs_hold_every_step_once_in_order():
    assert tuple(step for run in vastdeskew.MODEL_STEP_RUNS for step in run) == vastdeskew.MODEL_STEPS
    assert all(len(run) >= 2 for run in vastdeskew.MODEL_STEP_RUNS)


def test_missing_supply_step_fails():
    steps, edge = steps_and_edges()
    steps = [step for step in steps if step["offset"] == 0]
    with pytest.raises(KeyError):
        vastdeskew.loop_parameters(CORNER, steps, [edge], ARBITER)


def test_stop_on_a_time_step_is_told_from_other_errors(tmp_path):
    log = tmp_path / "steps.log"
    log.write_text('doAnalyses: TRAN:  Timestep too small; time = 1.9e-09: trouble with node "ck_t"\n')
    assert ngspice.stopped_on_timestep(log)
    log.write_text("Error: unknown subckt: xtop\n")
    assert not ngspice.stopped_on_timestep(log)
    assert not ngspice.stopped_on_timestep(tmp_path / "missing.log")


# Time step ceiling of the step runs

saved = []


def stepping(monkeypatch, tmp_path, process, stops):
    """Ceilings that model_steps asks for at a process, with the runs at the ceilings in stops ending on a time step."""
    asked = []

    def run(pieces, probes, taps, steps, period, vdd, folder, ceiling, extra=()):
        asked.append(ceiling)
        saved.append((tuple(steps), tuple(extra), tuple(probes)))
        if ceiling in stops:
            (folder / "steps.log").write_text('doAnalyses: TRAN:  Timestep too small; trouble with node "ck_t"\n')
            raise ngspice.SimulationError("ngspice printed 'timestep too small'")
        return [{"code": code, "offset": offset} for code, offset in steps], {}, 1.0

    monkeypatch.setattr(vastdeskew.open_loop_steps, "run", run)
    corner = SimpleNamespace(process=process, folder=tmp_path, header=tmp_path / "header.spice",
                             netlist=tmp_path / "cells.spice", vdd=0.7)
    steps, edges = vastdeskew.model_steps(corner)
    return asked, steps


def test_fast_corner_starts_at_the_fallback_ceiling(monkeypatch, tmp_path):
    asked, steps = stepping(monkeypatch, tmp_path, "ff", ())
    assert asked == [vastdeskew.FALLBACK_STEP_CEILING] * 2
    assert [step["run"] for step in steps] == [0, 0, 0, 1, 1]


def test_slow_corner_falls_back_after_a_stop(monkeypatch, tmp_path):
    asked, _ = stepping(monkeypatch, tmp_path, "ss", (vastdeskew.MODEL_STEP_CEILING,))
    assert sorted(asked) == [vastdeskew.FALLBACK_STEP_CEILING] * 2 + [vastdeskew.MODEL_STEP_CEILING] * 2


def test_stop_at_the_fallback_ceiling_fails(monkeypatch, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="timestep"):
        stepping(monkeypatch, tmp_path, "ff", (vastdeskew.FALLBACK_STEP_CEILING,))


def test_only_the_run_with_the_supply_step_saves_the_bias_nets(monkeypatch, tmp_path):
    saved.clear()
    stepping(monkeypatch, tmp_path, "tt", ())
    extras = {steps: (extra, probes) for steps, extra, probes in saved}
    stepped, plain = extras[vastdeskew.MODEL_STEP_RUNS[0]], extras[vastdeskew.MODEL_STEP_RUNS[1]]
    assert sorted(stepped[0]) == ["dac_meter", "idac", "vbn", "vbp"]
    assert "let dac_meter = i(v.xtop.vm_dac)" in stepped[1]
    assert plain[0] == () and not any("vbn" in line for line in plain[1])
