"""Bench figures from known waveforms"""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import vastdeskew  # noqa: E402
from measure import MeasureError  # noqa: E402
from dac_code import FIXED_LSB  # noqa: E402

TOP = FIXED_LSB + 1023

PERIOD = vastdeskew.PERIOD_32


# DAC inputs

def test_bits_of_codes_at_the_carries():
    assert vastdeskew.bits_of(0) == [0] * 21
    assert vastdeskew.bits_of(63) == [1] * 6 + [0] * 15
    assert vastdeskew.bits_of(64) == [0] * 6 + [1] + [0] * 14
    assert vastdeskew.bits_of(1023) == [1] * 21
    with pytest.raises(ValueError):
        vastdeskew.bits_of(1024)


# Delays by edge count

def test_paired_delay_spans_whole_periods():
    start = np.arange(10) * PERIOD
    end = start[:8] + 2.5 * PERIOD
    assert vastdeskew.paired_delay(start, end, PERIOD, "line") == pytest.approx(2.5 * PERIOD)


def test_paired_delay_with_a_lost_edge_fails():
    start = np.arange(10) * PERIOD
    end = np.delete(start[:8] + 2.5 * PERIOD, 6)
    with pytest.raises(MeasureError):
        vastdeskew.paired_delay(start, end, PERIOD, "line")


def test_paired_delay_with_too_few_edges_fails():
    with pytest.raises(MeasureError):
        vastdeskew.paired_delay(np.arange(5) * PERIOD, np.array([1e-9, 1.3e-9]), PERIOD, "line")


# Lock point

def sweep_of(delay):
    return {code: {"loop": delay(code)} for code in vastdeskew.SWEEP_CODES}


def test_lock_point_of_a_known_curve():
    # Loop delay 600 ps at code 1023 rising to 1200 ps at code 0, in 1/(FIXED_LSB + code)
    def delay(code):
        return 1e-12 * (600 + 600 * (TOP / (FIXED_LSB + code) - 1) / (TOP / FIXED_LSB - 1))
    point = vastdeskew.lock_point(sweep_of(delay), PERIOD)
    codes = np.arange(1024)
    curve = np.array([delay(code) for code in codes])
    expected = int(np.nonzero(curve <= 2 * PERIOD)[0][0])
    assert point["periods"] == 2
    assert abs(point["lock_code"] - expected) <= 1
    assert point["curve"][point["preset_code"]] == pytest.approx(2 * PERIOD + 60e-12, abs=1.5e-12)
    assert point["preset_code"] < point["lock_code"]


def test_lock_fit_gives_its_largest_miss():
    def delay(code):
        return 1e-12 * (600 + 600 * (TOP / (FIXED_LSB + code) - 1) / (TOP / FIXED_LSB - 1))
    assert vastdeskew.lock_fit(sweep_of(delay), PERIOD)["residual"] < 1e-15

    # Move one point by 2 ps: a least-squares quadratic in 1 / (FIXED_LSB + code) misses by the projection off its span
    bumped = sweep_of(delay)
    bumped[341]["loop"] += 2e-12
    codes = sorted(bumped)
    inverse = np.array([1 / (FIXED_LSB + code) for code in codes])
    design = np.column_stack([inverse ** 2, inverse, np.ones(len(codes))])
    values = np.array([bumped[code]["loop"] for code in codes])
    misses = values - design @ np.linalg.lstsq(design, values, rcond=None)[0]
    found = vastdeskew.lock_fit(bumped, PERIOD)["residual"]
    assert found == pytest.approx(np.max(np.abs(misses)), rel=1e-3)
    assert 0.2e-12 < found < 2e-12
    assert vastdeskew.lock_fit(dict(reversed(list(bumped.items()))), PERIOD)["residual"] == pytest.approx(found)


@pytest.mark.parametrize("shift", [5e-12, -5e-12])
def test_lock_point_follows_a_shift_of_the_lock_condition(shift):
    # A loop that locks where the replica delay is 2 periods plus shift: the lock code moves by shift over the
    # slope, the later one for a positive shift since delay falls as the code rises, and the preset with it
    def delay(code):
        return 1e-12 * (600 + 600 * (TOP / (FIXED_LSB + code) - 1) / (TOP / FIXED_LSB - 1))
    plain = vastdeskew.lock_point(sweep_of(delay), PERIOD)
    moved = vastdeskew.lock_point(sweep_of(delay), PERIOD, shift)
    assert moved["periods"] == 2
    assert (moved["lock_code"] - plain["lock_code"]) * shift < 0
    assert abs(moved["lock_code"] - plain["lock_code"]) == pytest.approx(abs(shift) / plain["step"], abs=2)
    assert moved["curve"][moved["preset_code"]] == pytest.approx(2 * PERIOD + shift + 60e-12, abs=1.5e-12)


def test_lock_point_needs_delay_falling_with_code():
    with pytest.raises(MeasureError):
        vastdeskew.lock_point(sweep_of(lambda code: 1e-12 * (600 + 0.5 * code)), PERIOD)


# Closed-loop figures

def square(time, delay, period, high, duty=0.5, edge=20e-12):
    """A trapezoid clock whose rising edges are centred on delay."""
    phase = np.mod(time - delay + edge / 2, period)
    return high * (np.clip(phase / edge, 0, 1) - np.clip((phase - duty * period) / edge, 0, 1))


UPDATE = 4 * PERIOD
PRESET = 200


def per_update(time, values):
    """A level that takes values[k] from the rising update edge k on."""
    index = np.clip((time // UPDATE).astype(int), 0, len(values) - 1)
    return np.asarray(values)[index]


def acquisition():
    """Codes and decisions of a warm start from PRESET: eight-code steps, one-code steps, then a dither at 300."""
    codes = [PRESET] * 8 + list(range(208, 297, 8)) + [297, 298, 299]
    late = [True] * len(codes)
    code, run, lagged = 300, 0, [300, 300]
    while len(codes) < 64:
        decision = lagged[0] == 300
        codes.append(code)
        late.append(decision)
        run += 1
        lagged = lagged[1:] + [code]
        if run == 5:
            code, run = (301 if decision else 300), 0
    return codes, late


def loop_wave(output_offset, start_error=60e-12, vdd=0.7, late_pattern=None, codes=None, late=None, drift=0.0):
    time = np.arange(0, 64 * UPDATE, 0.5e-12)
    plan_codes, plan_late = acquisition()
    codes = plan_codes if codes is None else codes
    late = plan_late if late is None else late
    lock = [index >= 23 for index in range(64)]
    if late_pattern:
        late = late[:23] + [late_pattern[index % len(late_pattern)] for index in range(64 - 23)]
    error = np.interp(time, [0, 10.5e-9, 29e-9, time[-1]], [start_error, start_error, 0.3e-12, 0.3e-12])
    output = np.interp(time, [0, 40e-9, time[-1]], [output_offset, output_offset, output_offset + drift])
    wave = {"time": time, "src": square(time, 0.2e-9, PERIOD, 0.6) - 0.3,
            "dll_clk": square(time, 0.2e-9 + output, PERIOD, vdd),
            "ref": square(time, 0.2e-9 + 20e-12, PERIOD, vdd), "fb": square(time, 0.2e-9 + 20e-12 + error, PERIOD, vdd),
            "supply": np.full_like(time, -2e-3), "v(upd_clk)": square(time, 0.0, UPDATE, vdd),
            "v(lock)": per_update(time, np.array(lock) * vdd), "v(late)": per_update(time, np.array(late) * vdd),
            "v(released)": per_update(time, np.array([index >= 4 for index in range(64)]) * vdd)}
    code = per_update(time, np.array(codes))
    for bit, name in enumerate(vastdeskew.bit_names()):
        value = (code >> bit) & 1 if bit < 6 else (code >> 6) > bit - 6
        wave[f"v({name})"] = np.where(value, vdd, 0.0)
    return wave


def analyse(wave, preset=PRESET):
    return vastdeskew.analyse_loop(wave, 0.7, 0.7e-9, preset, 0.5e-12)


@pytest.mark.parametrize("offset", [4e-12, -6e-12])
def test_loop_figures_keep_the_sign_of_the_output_error(offset):
    found, trajectory, phase = analyse(loop_wave(offset))
    print(found)
    assert found["locked"] == 1
    assert found["window_updates"] >= 16
    assert found["static_phase_error_ps"] == pytest.approx(offset * 1e12, abs=0.05)
    assert found["det_jitter_pp_ps"] == pytest.approx(0, abs=0.05)
    assert found["arbiter_phase_error_ps"] == pytest.approx(0.3, abs=0.05)
    assert found["initial_phase_error_ps"] == pytest.approx(60, abs=0.05)
    assert found["initial_drift_ps"] == pytest.approx(0, abs=0.05)
    assert found["preset_load_update"] == 3
    assert found["lock_updates_from_preset"] == 19
    assert found["final_code"] in (300, 301)
    assert found["power_lock_analog_mw"] == pytest.approx(1.4, rel=1e-3)
    assert {PRESET, 208, 296, 300, 301} <= set(trajectory[:, 1])
    assert np.allclose(phase[:, 1], offset, atol=0.05e-12)


@pytest.mark.parametrize("pattern, toggles", [([True, False], 1.0), ([True, True, False, False], 0.5)])
def test_loop_counts_the_toggles_of_late_in_lock(pattern, toggles):
    found, _, _ = analyse(loop_wave(4e-12, late_pattern=pattern))
    assert found["late_toggles_per_update"] == pytest.approx(toggles, abs=0.1)


def test_loop_with_every_decision_one_way_is_not_locked():
    found, _, _ = analyse(loop_wave(4e-12, late_pattern=[True]))
    assert found["both_ways"] == 0
    assert found["late_toggles_per_update"] == 0
    assert found["locked"] == 0


def test_walking_code_with_lock_high_is_not_locked():
    # Lock high, every decision late, the code walking 300, 301, 302 over the window, the output drifting 7 ps
    codes, _ = acquisition()
    codes = codes[:48] + [300] * 5 + [301] * 5 + [302] * 6
    wave = loop_wave(4e-12, codes=codes, late=[True] * 64, drift=7e-12)
    wave["fb"] = square(wave["time"], 0.2e-9 + 20e-12 + np.interp(wave["time"], [0, 10.5e-9, 29e-9, 60e-9, 80e-9],
                                                                   [60e-12, 60e-12, 0.3e-12, 0.3e-12, 7.3e-12]), PERIOD, 0.7)
    found, _, _ = analyse(wave)
    print(found)
    assert found["hold_code_span"] == 2
    assert found["lock_held"] == 1
    assert found["both_ways"] == 0
    assert found["locked"] == 0


def test_loop_without_lock_at_the_end_is_not_locked():
    wave = loop_wave(4e-12)
    wave["v(lock)"] = np.where(wave["time"] > 78e-9, 0.7, 0.0)
    found, _, _ = analyse(wave)
    assert found["locked"] == 0


def test_loop_that_never_took_the_preset_fails():
    with pytest.raises(MeasureError):
        analyse(loop_wave(4e-12), preset=555)
    wave = loop_wave(4e-12)
    wave["v(released)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        analyse(wave)


@pytest.mark.parametrize("start, passes", [(60e-12, True), (64e-12, True), (56e-12, True), (54e-12, False),
                                           (66e-12, False), (-60e-12, False), (22e-12, False)])
def test_loop_start_must_sit_60_ps_from_lock_on_the_preset_side(start, passes):
    found, _, _ = analyse(loop_wave(4e-12, start_error=start))
    assert found["initial_phase_error_ps"] == pytest.approx(start * 1e12, abs=0.05)
    if passes:
        vastdeskew.check_start(found)
    else:
        with pytest.raises(MeasureError):
            vastdeskew.check_start(found)


@pytest.mark.parametrize("arbiter_offset", [2.5e-12, -2.5e-12])
def test_loop_counts_fb_from_the_arbiter_offset(arbiter_offset):
    # An arbiter that turns at fb 2.5 ps after ref locks the loop there, so fb sits there and is judged from it
    wave = loop_wave(4e-12)
    wave["fb"] = square(wave["time"], 0.2e-9 + 20e-12 + arbiter_offset +
                        np.interp(wave["time"], [0, 10.5e-9, 29e-9, 64 * UPDATE], [60e-12, 60e-12, 0.3e-12, 0.3e-12]),
                        PERIOD, 0.7)
    found, _, _ = vastdeskew.analyse_loop(wave, 0.7, 0.7e-9, PRESET, 0.5e-12, arbiter_offset)
    assert found["arbiter_phase_error_ps"] == pytest.approx(0.3, abs=0.05)
    assert found["initial_phase_error_ps"] == pytest.approx(60, abs=0.05)
    assert found["locked"] == 1
    assert found["static_phase_error_ps"] == pytest.approx(4, abs=0.05)

    # Judged from zero instead, the same run is not in lock and starts off the band
    found, _, _ = vastdeskew.analyse_loop(wave, 0.7, 0.7e-9, PRESET, 0.5e-12)
    assert found["phase_ok"] == 0
    assert found["initial_phase_error_ps"] == pytest.approx(60 + arbiter_offset * 1e12, abs=0.05)


def test_loop_start_still_settling_fails():
    found = {"initial_phase_error_ps": 60.0, "initial_drift_ps": 3.0}
    with pytest.raises(MeasureError, match="settled"):
        vastdeskew.check_start(found)
    vastdeskew.check_start(found | {"initial_drift_ps": -1.5})


def test_loop_wave_with_a_missing_column_fails(tmp_path):
    from measure import read_wrdata
    wave = loop_wave(4e-12)
    names = [name for name in wave if name not in ("time", "v(released)")]
    path = tmp_path / "wave.txt"
    rows = np.column_stack([wave["time"][::50]] + [wave[name][::50] for name in names])
    np.savetxt(path, rows, header=" ".join(["time", *names]), comments="")
    with pytest.raises(MeasureError):
        read_wrdata(path, [*names, "v(released)"])


# Power by block

def metered(currents, supply=None, time=np.linspace(0, 10e-9, 101)):
    """A wave with each meter's current (A, into its block) and the supply source's current."""
    wave = {"time": time}
    for name, current in currents.items():
        wave[f"meter_{name}"] = np.full_like(time, current)
    total = sum(currents.values()) if supply is None else supply
    wave["supply"] = np.full_like(time, -total)
    return wave


def meter_currents():
    meters = [name for members in vastdeskew.POWER_GROUPS.values() for name in members]
    return {name: (2e-3 if name == "line" else 1e-5 * (index + 1)) for index, name in enumerate(meters)}


def test_block_power_of_known_currents():
    currents = meter_currents()
    found = vastdeskew.block_power(metered(currents), 0.7, 2e-9, 8e-9, list(currents))
    assert found["power_lock_line_uw"] == pytest.approx(1400, rel=1e-9)
    replica_current = sum(currents[name] for name in vastdeskew.POWER_GROUPS["replica"])
    assert found["power_lock_replica_uw"] == pytest.approx(0.7e6 * replica_current, rel=1e-9)
    assert found["power_lock_blocks_error_pct"] == pytest.approx(0, abs=1e-9)


def test_block_power_that_misses_the_supply_fails():
    currents = meter_currents()
    with pytest.raises(MeasureError, match="apart"):
        vastdeskew.block_power(metered(currents, supply=1.02 * sum(currents.values())), 0.7, 2e-9, 8e-9, list(currents))


def test_block_power_with_a_meter_out_of_every_group_or_missing_fails():
    currents = meter_currents()
    with pytest.raises(MeasureError, match="leave out"):
        vastdeskew.block_power(metered(currents | {"pad2": 1e-5}), 0.7, 2e-9, 8e-9, [*currents, "pad2"])
    del currents["pad"]
    with pytest.raises(MeasureError, match="lacks"):
        vastdeskew.block_power(metered(currents), 0.7, 2e-9, 8e-9, list(currents))


def test_supply_meters_of_the_top_are_each_in_one_group():
    meters = vastdeskew.supply_meters()
    grouped = [name for members in vastdeskew.POWER_GROUPS.values() for name in members]
    assert sorted(meters) == sorted(grouped)


# Model against transistors

def test_trajectory_error_of_a_known_offset():
    transistors = [200, 208, 216, 224, 232, 240, 248, 256, 264, 272, 280, 288, 296, 300, 300]
    model_run = [200] + [code + 3 for code in transistors[1:12]] + [299, 300, 300]
    error, length = vastdeskew.trajectory_error_pct(transistors, 13, model_run, 13, 200)
    expected = 100 * np.sqrt(np.mean((np.array(transistors[:14]) - np.array(model_run[:14])) ** 2)) / 100
    assert length == 14
    assert error == pytest.approx(expected, rel=1e-9)
    assert 2 < error < 3


@pytest.mark.parametrize("first, second", [("transistors", "model"), ("model", "transistors")])
def test_trajectory_error_runs_to_the_later_lock_in_either_order(first, second):
    quick = [200, 250, 300, 300]
    slow = [200, 220, 240, 260, 280, 300, 300]
    runs = {"transistors": (quick, 2), "model": (slow, 5)}
    codes_a, lock_a = runs[first]
    codes_b, lock_b = runs[second]
    error, length = vastdeskew.trajectory_error_pct(codes_a, lock_a, codes_b, lock_b, 200)
    assert length == 6
    held = np.array([200, 250, 300, 300, 300, 300]) - np.array(slow[:6])
    assert error == pytest.approx(100 * np.sqrt(np.mean(held ** 2)) / 100, rel=1e-9)


@pytest.mark.parametrize("transistors, lock, model_run", [
    ([201, 250, 300], 2, [200, 250, 300]),
    ([200, 250, 300], 2, [200, float("nan"), 300]),
    ([200, 250, 300], None, [200, 250, 300]),
    ([200], 0, [200, 250]),
    ([200, 200, 200], 2, [200, 250, 300]),
])
def test_trajectory_error_of_garbled_trajectories_fails(transistors, lock, model_run):
    with pytest.raises(MeasureError):
        vastdeskew.trajectory_error_pct(transistors, lock, model_run, 2, 200)


# Line delay by segments

def lost_pulse_wave(vdd=0.7, rest=50e-12):
    """Open-loop wave with 100 ps segments whose line loses its first pulse."""
    time = np.arange(0, 16 * PERIOD, 0.5e-12)
    wave = {"time": time, "rx": square(time, 0.2e-9, PERIOD, 0.6) - 0.3, "src": square(time, 0.18e-9, PERIOD, 0.6) - 0.3,
            "ref": square(time, 0.22e-9, PERIOD, vdd), "supply": np.full_like(time, -1e-3)}
    names = [*vastdeskew.tap_names(), "line"]
    for index, name in enumerate(names):
        delay = 0.2e-9 + (index + 1) * 100e-12
        value = square(time, delay, PERIOD, 0.6) - 0.3
        # Lose the first pulse at the line's end, as a line starting from rest can
        value[time < delay + PERIOD / 2] = -0.3
        wave[name] = value
    line = len(names) * 100e-12
    for name, start in (("fb", 0.22e-9), ("dll_clk", 0.18e-9)):
        delay = start + line + rest
        value = square(time, delay, PERIOD, vdd)
        value[time < delay + PERIOD / 2] = 0.0
        wave[name] = value
    return wave, line + rest


def test_line_by_segments_ignores_a_pulse_lost_at_the_start():
    wave, _ = lost_pulse_wave()
    cells = len(vastdeskew.tap_names()) + 1
    assert vastdeskew.line_by_segments(wave, PERIOD) == pytest.approx(cells * 100e-12, abs=0.2e-12)
    start = measure_rises(wave, "rx")
    end = measure_rises(wave, "line")
    assert vastdeskew.paired_delay(start, end, PERIOD, "line") == pytest.approx(cells * 100e-12 + PERIOD, abs=0.2e-12)


def test_open_loop_takes_a_lost_pulse_out_of_the_loop_delay():
    wave, loop = lost_pulse_wave()
    paired = vastdeskew.analyse_open_loop(wave, PERIOD, 0.7, wave["time"][-1])
    assert paired["loop"] == pytest.approx(loop + PERIOD, abs=0.3e-12)
    found = vastdeskew.analyse_open_loop(wave, PERIOD, 0.7, wave["time"][-1], segments=True)
    assert found["loop"] == pytest.approx(loop, abs=0.3e-12)
    assert found["output"] == pytest.approx(loop, abs=0.3e-12)
    assert found["line_segments"] == pytest.approx(loop - 50e-12, abs=0.3e-12)


def test_segment_longer_than_half_a_period_fails():
    start = np.arange(10) * PERIOD
    with pytest.raises(MeasureError):
        vastdeskew.segment_delay(start, start + 0.6 * PERIOD, PERIOD, "segment")


def measure_rises(wave, name):
    from measure import crossings
    return crossings(wave["time"], wave[name], 0.0, "rise")


# Saved operating point

RAWFILE = """Title: op
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(xtop.vbn)\tvoltage
\t1\tv(xtop.vbp)\tvoltage
\t2\tvdd#branch\tcurrent
Values:
 0\t3.47e-01
\t4.27e-01
\t-1.5e-03
"""


def test_last_values_reads_node_voltages_only(tmp_path):
    from ngspice import last_values
    path = tmp_path / "state.raw"
    path.write_text(RAWFILE)
    assert last_values(path) == {"xtop.vbn": 0.347, "xtop.vbp": 0.427}


@pytest.mark.parametrize("text", ["", RAWFILE.replace("\t-1.5e-03\n", ""), RAWFILE.replace("Values:", "Numbers:")])
def test_last_values_of_a_garbled_rawfile_fails(tmp_path, text):
    from ngspice import SimulationError, last_values
    path = tmp_path / "state.raw"
    path.write_text(text)
    with pytest.raises(SimulationError):
        last_values(path)


def test_last_values_of_a_missing_rawfile_fails(tmp_path):
    from ngspice import SimulationError, last_values
    with pytest.raises(SimulationError):
        last_values(tmp_path / "none.raw")


# Runs that set their own end

STOP_AT_CROSSING = """* stop at a crossing, then run on
v1 a 0 pulse(0 1 5n 1n 1n 10n 100n)
r1 a b 1k
c1 b 0 1p
.control
stop when v(b) > {threshold}
tran 10p 100n
let first = time[length(time) - 1]
let planned = 100e-9
if first < 99.9e-9
  let planned = first + 15e-9
  delete all
  stop when time > $&planned
  {resume}
end
echo planned = $&planned
let reached_time = time[length(time) - 1]
echo reached = $&reached_time
.endc
.end
"""


@pytest.mark.parametrize("threshold, end", [(0.5, 21.2e-9), (5, 100e-9)])
def test_run_holds_a_deck_to_its_planned_end(tmp_path, threshold, end):
    from ngspice import run
    text, _ = run(STOP_AT_CROSSING.format(threshold=threshold, resume="resume"), tmp_path, "crossing", planned=True)
    assert "planned" in text
    reached = float(text.split("reached = ")[-1].split()[0])
    assert reached == pytest.approx(end, rel=0.01)


def test_run_that_stops_before_its_planned_end_fails(tmp_path):
    from ngspice import SimulationError, run
    with pytest.raises(SimulationError, match="stopped at"):
        run(STOP_AT_CROSSING.format(threshold=0.5, resume=""), tmp_path, "crossing", planned=True)


def test_run_without_a_planned_end_fails(tmp_path):
    from ngspice import SimulationError, run
    with pytest.raises(SimulationError, match="planned"):
        run(STOP_AT_CROSSING.replace("echo planned = $&planned", "").format(threshold=0.5, resume="resume"),
            tmp_path, "crossing", planned=True)


# Delay fit

def test_delay_fit_returns_a_curve_in_one_over_current():
    from dac_code import delay_fit
    exact = lambda code: 300e-12 + 1.2e-6 / (FIXED_LSB + code)  # noqa: E731
    line_delay = delay_fit((0, 341, 682, 1023), [exact(code) for code in (0, 341, 682, 1023)])
    for code in (0, 100.5, 512, 1023):
        assert line_delay(code) == pytest.approx(exact(code), rel=1e-9)
    assert line_delay(0) > line_delay(1023)
def fake_model(monkeypatch, trajectory, lock_update):
    import types
    module = types.ModuleType("model")
    module.LoopParams = lambda **keys: keys
    module.run_cases = lambda params, cases, folder: [{"name": cases[0]["name"], "trajectory": trajectory,
                                                       "lock_update": lock_update}]
    monkeypatch.setitem(sys.modules, "model", module)


def test_model_agreement_aligns_both_runs_on_their_first_step(monkeypatch, tmp_path):
    # The model loads the preset at update 3 and waits three updates before its first step
    codes = [1023, 1023, 200, 200, 200, 208, 216, 224, 230, 230, 230]
    fake_model(monkeypatch, [(index + 1, code) for index, code in enumerate(codes)], 9)
    results = {code: {"loop": 1e-9 + (1023 - code) * 0.5e-12, "output": 1e-9, "line": 0.9e-9 + (1023 - code) * 0.5e-12}
               for code in (0, 341, 682, 1023)}
    found = vastdeskew.model_agreement(results, 200, [208, 216, 224, 232, 230, 230], 4, 0.7, tmp_path)
    print(found)
    # Compared from the preset load to the transistors' lock: 200, 200, 200, 208, 216, 224, 232, 230 against
    # 200, 200, 200, 208, 216, 224, 230, 230
    difference = np.array([0, 0, 0, 0, 0, 0, 2, 0])
    assert found["model_error_pct"] == pytest.approx(100 * np.sqrt(np.mean(difference ** 2)) / 30, rel=1e-9)
    assert found["model_lock_updates_from_preset"] == 6
    assert found["transistor_trajectory_updates"] == 9


def test_model_agreement_with_a_model_that_never_takes_the_preset_fails(monkeypatch, tmp_path):
    fake_model(monkeypatch, [(1, 1023), (2, 1007), (3, 991)], None)
    results = {code: {"loop": 1e-9 + (1023 - code) * 0.5e-12, "output": 1e-9, "line": 0.9e-9 + (1023 - code) * 0.5e-12}
               for code in (0, 341, 682, 1023)}
    with pytest.raises(MeasureError):
        vastdeskew.model_agreement(results, 200, [208, 216], 1, 0.7, tmp_path)


def test_model_agreement_gives_the_model_the_run_s_mismatch(monkeypatch, tmp_path):
    import types
    seen = {}
    module = types.ModuleType("model")
    module.LoopParams = lambda **keys: seen.update(keys) or keys
    codes = [1023, 200, 200, 208, 216, 230]
    module.run_cases = lambda params, cases, folder: [{"name": "preset", "trajectory": list(enumerate(codes)),
                                                       "lock_update": 5}]
    monkeypatch.setitem(sys.modules, "model", module)
    results = {code: {"loop": 1e-9 + (1023 - code) * 0.5e-12, "output": 1e-9, "line": 0.9e-9 + (1023 - code) * 0.5e-12}
               for code in (0, 341, 682, 1023)}
    vastdeskew.model_agreement(results, 200, [208, 216, 230], 2, 0.7, tmp_path, 0.4e-12, -1.5e-12)
    assert seen["arbiter_offset"] == pytest.approx(0.4e-12)
    assert seen["loop_delay"][0] == pytest.approx(results[0]["loop"] - 1.5e-12)
    assert seen["output_delay"][0] == pytest.approx(results[0]["output"])
    assert seen["after_line"] == pytest.approx(0.1e-9)


def test_failed_run_carries_its_cpu(tmp_path, monkeypatch):
    from ngspice import SimulationError, run
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(SimulationError, match="printed .Error") as caught:
        run("* deck\n.end\n", tmp_path / "run", "deck")
    assert caught.value.cpu >= 0.0


# Runs side by side

def test_granted_cores_follow_signoff_and_fail_on_garbage():
    assert vastdeskew.granted_cores({"OMP_NUM_THREADS": "1"}) == 1
    assert vastdeskew.granted_cores({"OMP_NUM_THREADS": "3"}) == 3
    assert vastdeskew.granted_cores({}) == 2
    for text in ("two", "0", "-1", "1.5"):
        with pytest.raises(SystemExit):
            vastdeskew.granted_cores({"OMP_NUM_THREADS": text})


def test_fixed_leg_constant_matches_the_dac():
    # The fits and the model take the line current as FIXED_LSB + code LSBs; the DAC draws 28 fins a LSB in each
    # of the fixed leg's two stacked devices
    import re
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from model.plant import FIXED_LSB as MODEL_FIXED_LSB
    text = (Path(__file__).resolve().parents[1] / "spice" / "dac.sp").read_text()
    fins = [int(value) for value in re.findall(r"^nf(?:top|bot) .* nfin=(\d+)", text, re.M)]
    assert len(fins) == 2
    assert fins == [28 * FIXED_LSB] * 2
    assert MODEL_FIXED_LSB == FIXED_LSB
