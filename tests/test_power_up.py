"""Bias start from the power-up ramp"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import power_up  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
RAMP = 10 * NS
TIME = np.linspace(0, 310 * NS, 3101)


def charging(delay, tau, final=20e-6, floor=0.05):
    """A current that sits at a floor until delay after the ramp, then rises to final with tau."""
    after = np.clip(TIME - RAMP - delay, 0, None)
    return final * (floor + (1 - floor) * (1 - np.exp(-after / tau)))


def test_known_rise_gives_its_start():
    start = power_up.settling_time(TIME, charging(50 * NS, 20 * NS), RAMP)
    assert start == pytest.approx(50 * NS + 20 * NS * math.log(95), abs=0.1 * NS)


@pytest.mark.parametrize("tau", [10 * NS, 30 * NS])
def test_start_follows_the_time_constant(tau):
    start = power_up.settling_time(TIME, charging(0.0, tau), RAMP)
    assert start == pytest.approx(tau * math.log(95), rel=0.01)


def test_start_counts_from_the_end_of_the_ramp():
    early = power_up.settling_time(TIME, charging(30 * NS, 20 * NS), RAMP)
    late = power_up.settling_time(TIME, charging(30 * NS, 20 * NS), RAMP + 5 * NS)
    assert early - late == pytest.approx(5 * NS, abs=0.01 * NS)


def test_overshoot_counts_its_last_exit():
    after = np.clip(TIME - RAMP, 0, None)
    value = 10e-6 * (1 + 0.2 * np.exp(-after / (10 * NS)) * np.cos(2 * math.pi * after / (20 * NS)))
    start = power_up.settling_time(TIME, value, RAMP)
    crossings = [time for time in TIME[1:] if abs(np.interp(time, TIME, value) - 10e-6) > 0.1e-6]
    assert start == pytest.approx(crossings[-1] - RAMP, abs=0.2 * NS)
    assert 25 * NS < start < 30 * NS


def test_current_settled_at_the_ramp_end_starts_at_zero():
    assert power_up.settling_time(TIME, np.full_like(TIME, 5e-6), RAMP) == 0.0


def test_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="positive"):
        power_up.settling_time(TIME, -charging(50 * NS, 20 * NS), RAMP)


def test_current_settled_below_its_floor_fails():
    assert power_up.settling_time(TIME, charging(0.0, 10 * NS, final=1e-6), RAMP, floor=0.5e-6) > 0
    with pytest.raises(MeasureError, match="has not started"):
        power_up.settling_time(TIME, charging(0.0, 10 * NS, final=1e-9), RAMP, floor=0.5e-6)


def test_dead_reference_is_named_in_the_wave_file(tmp_path):
    path = tmp_path / "power_up.txt"
    lines = (CASES / "power_up_known.txt").read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[4] = f"{float(row[4]) * 1e-3:.9e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match="ref: ends at .* has not started"):
        power_up.start_figures(power_up.read_wave(path), RAMP)


def test_current_that_never_settles_fails():
    with pytest.raises(MeasureError, match="not settled"):
        power_up.settling_time(TIME, charging(50 * NS, 150 * NS), RAMP)
    with pytest.raises(MeasureError, match="not settled"):
        power_up.settling_time(TIME, 1e-6 * (1 + TIME / (310 * NS)), RAMP)


def test_start_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside"):
        power_up.settling_time(TIME, charging(0.0, 10 * NS), 400 * NS)


def test_garbled_points_fail():
    value = charging(0.0, 10 * NS)
    value[100] = math.nan
    with pytest.raises(MeasureError, match="finite"):
        power_up.settling_time(TIME, value, RAMP)
    with pytest.raises(MeasureError, match="does not rise"):
        power_up.settling_time(TIME[::-1], charging(0.0, 10 * NS), RAMP)
    with pytest.raises(MeasureError, match="shape"):
        power_up.settling_time(TIME, value[:-1], RAMP)


# Wave files

def test_known_wave_file_gives_each_start():
    figures = power_up.start_figures(power_up.read_wave(CASES / "power_up_known.txt"), RAMP)
    assert figures["bias_ref_start_ns"] == pytest.approx(math.log(50), abs=0.1)
    assert figures["power_up_dac_start_ns"] == pytest.approx(50 + 20 * math.log(95), abs=0.5)
    assert figures["power_up_line_start_ns"] == pytest.approx(52 + 20 * math.log(95), abs=0.5)
    assert figures["power_up_swing_start_ns"] == pytest.approx(10 * math.log(100), abs=0.5)
    assert figures["bias_start_ns"] == pytest.approx(figures["power_up_line_start_ns"])
    assert figures["power_up_line_ua"] == pytest.approx(1500, rel=1e-3)
    assert figures["power_up_swing_mv"] == pytest.approx(300, rel=1e-3)


def test_unsettled_wave_file_fails():
    with pytest.raises(MeasureError, match="dac.*not settled"):
        power_up.start_figures(power_up.read_wave(CASES / "power_up_unsettled.txt"), RAMP)


def test_garbled_wave_file_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        power_up.read_wave(CASES / "power_up_garbled.txt")


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        power_up.read_wave(tmp_path / "power_up.txt")


def test_wave_without_a_column_fails(tmp_path):
    path = tmp_path / "power_up.txt"
    lines = (CASES / "power_up_known.txt").read_text().splitlines()
    path.write_text("\n".join([lines[0].replace(" ref ", " iref ")] + lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="no column ref"):
        power_up.read_wave(path)


# Deck

def test_deck_runs_one_thread_to_a_fixed_stop(tmp_path):
    corner = type("Corner", (), {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"})()
    text, stop = power_up.deck(corner, ramp=RAMP, run=200 * NS)
    assert stop == pytest.approx(210 * NS)
    assert "set num_threads=1" in text
    assert "tran 10p 2.1e-07 0 1e-10" in text
    assert text.count("pwl(0 0 1e-08 {vdd})") >= 3


# Whole top

def test_steady_top_gives_its_last_voltages():
    state = power_up.steady_state(CASES / "power_up_top_steady_rawfile.txt")
    assert state["xtop.vbn"] == pytest.approx(0.3530)
    assert state["xtop.xdrv_r.b1_n"] == pytest.approx(0.2661 - 4 * 0.034)
    assert not any("#" in name or name.startswith("i(") for name in state)


def test_top_with_a_current_still_moving_fails():
    with pytest.raises(power_up.ngspice.SimulationError, match=r"no steady state: i\(v.xtop.vm_line\) moved 0.99\d*% over the last 40.0 ns"):
        power_up.steady_state(CASES / "power_up_top_moving_rawfile.txt")


def test_steady_limit_is_relative():
    power_up.steady_state(CASES / "power_up_top_steady_rawfile.txt", limit=1e-4)
    with pytest.raises(power_up.ngspice.SimulationError, match=r"vm_line\) moved 0.005%"):
        power_up.steady_state(CASES / "power_up_top_steady_rawfile.txt", limit=2e-5)


def test_current_below_the_floor_is_not_judged():
    with pytest.raises(power_up.ngspice.SimulationError, match=r"vm_div\) moved 0.40\d*%"):
        power_up.steady_state(CASES / "power_up_top_steady_rawfile.txt", floor=1e-8)
    with pytest.raises(power_up.ngspice.SimulationError, match="no source current above"):
        power_up.steady_state(CASES / "power_up_top_steady_rawfile.txt", floor=1e-2)


def test_missing_or_garbled_top_state_fails(tmp_path):
    with pytest.raises(power_up.ngspice.SimulationError, match="missing"):
        power_up.steady_state(tmp_path / "state.raw")
    path = tmp_path / "state.raw"
    path.write_text("\n".join((CASES / "power_up_top_steady_rawfile.txt").read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(power_up.ngspice.SimulationError, match="not two or more points"):
        power_up.steady_state(path)
    path.write_text((CASES / "power_up_top_steady_rawfile.txt").read_text().replace("Values:", "Points:"))
    with pytest.raises(power_up.ngspice.SimulationError, match="not an ASCII rawfile"):
        power_up.steady_state(path)


def test_top_deck_holds_en_conv_low_through_the_bias_start(tmp_path):
    text, stop = power_up.top_deck(["* top", "xtop ck_t ck_c vdd 0 top"], {"bin0": 1, "therm0": 0, "wake": 1})
    assert stop == pytest.approx(power_up.TOP_BIAS + power_up.TOP_RISE + power_up.TOP_HOLD)
    assert f"ven_conv en_conv 0 pwl(0 0 {power_up.TOP_BIAS:.6g} 0 " in text
    assert "vbin0 bin0 0 pwl(0 0 1e-08 {vdd*1})" in text
    assert "vtherm0 therm0 0 pwl(0 0 1e-08 {vdd*0})" in text
    assert "set num_threads=1" in text


# Operating point from the ramp

def operating_point(monkeypatch, tmp_path, solves):
    import vastdeskew
    ramps = []

    def run(text, folder, name, stop_time=None, planned=False):
        code = int(Path(folder).name.split("_")[-1])
        if code not in solves:
            raise vastdeskew.SimulationError("ngspice printed 'timestep too small'")
        (Path(folder) / "state.raw").write_text((CASES / "power_up_top_steady_rawfile.txt").read_text())
        return "", 1.0

    def top_ramp(pieces, controls, folder):
        ramps.append((pieces, controls))
        return {"xtop.vbn": 0.3531, "src_t": 0.365, "bin0": 0.0, "en_conv": 0.665}

    monkeypatch.setattr(vastdeskew.ngspice, "run", run)
    monkeypatch.setattr(power_up, "top_ramp", top_ramp)
    corner = type("Corner", (), {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
                                 "folder": tmp_path, "vdd": 0.665})()
    return vastdeskew.operating_point(corner), ramps


@pytest.mark.parametrize("solves", [(), (1023, 512)])
def test_operating_point_takes_the_ramp_when_the_first_code_fails(monkeypatch, tmp_path, solves):
    # Codes after the first are not tried, even where they would solve
    path, ramps = operating_point(monkeypatch, tmp_path, solves=solves)
    assert not (tmp_path / "operating_point_1023").exists()
    assert path == tmp_path / "operating_point_ramp" / "initial.spice"
    assert path.read_text() == ".ic v(xtop.vbn)=0.3531\n"
    pieces, controls = ramps[0]
    assert controls["en_dac"] == 1 and controls["bin0"] == 0 and "en_conv" not in controls
    assert not any(line.startswith("vdd ") for line in pieces)


def test_operating_point_keeps_a_dc_solution(monkeypatch, tmp_path):
    path, ramps = operating_point(monkeypatch, tmp_path, solves=(0,))
    assert path == tmp_path / "operating_point_0" / "initial.spice"
    assert ramps == []
    assert ".ic v(xtop.vbn)=0.353\n" in path.read_text()
