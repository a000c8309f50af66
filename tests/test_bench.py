"""Bench figures from known waveforms"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import vastdeskew  # noqa: E402
from measure import MeasureError  # noqa: E402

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
    # Loop delay 600 ps at code 1023 rising to 1200 ps at code 0, in 1/(1024 + code)
    def delay(code):
        return 1e-12 * (600 + 600 * (2047 / (1024 + code) - 1) / (2047 / 1024 - 1))
    point = vastdeskew.lock_point(sweep_of(delay), PERIOD)
    codes = np.arange(1024)
    curve = np.array([delay(code) for code in codes])
    expected = int(np.nonzero(curve <= 2 * PERIOD)[0][0])
    assert point["periods"] == 2
    assert abs(point["lock_code"] - expected) <= 1
    assert point["curve"][point["preset_code"]] == pytest.approx(2 * PERIOD + 60e-12, abs=1.5e-12)
    assert point["preset_code"] < point["lock_code"]


def test_lock_point_needs_delay_falling_with_code():
    with pytest.raises(MeasureError):
        vastdeskew.lock_point(sweep_of(lambda code: 1e-12 * (600 + 0.5 * code)), PERIOD)


# Closed-loop figures

def square(time, delay, period, high, duty=0.5, edge=20e-12):
    """A trapezoid clock whose rising edges are centred on delay."""
    phase = np.mod(time - delay + edge / 2, period)
    return high * (np.clip(phase / edge, 0, 1) - np.clip((phase - duty * period) / edge, 0, 1))


def loop_wave(output_offset, final_code=300, held_from=40e-9, stop=80e-9, vdd=0.7, late_updates=2):
    time = np.arange(0, stop, 0.5e-12)
    source = square(time, 0.2e-9, PERIOD, 0.6) - 0.3
    wave = {"time": time, "src": source, "dll_clk": square(time, 0.2e-9 + output_offset, PERIOD, vdd),
            "ref": square(time, 0.2e-9 + 20e-12, PERIOD, vdd), "fb": square(time, 0.2e-9 + 23e-12, PERIOD, vdd),
            "supply": np.full_like(time, -2e-3), "v(upd_clk)": square(time, 0.0, 4 * PERIOD, vdd)}
    code = np.where(time < 10e-9, 1023, np.where(time < held_from, 200, final_code))
    for bit, name in enumerate(vastdeskew.bit_names()):
        value = (code >> bit) & 1 if bit < 6 else (code >> 6) > bit - 6
        wave[f"v({name})"] = np.where(value, vdd, 0.0)
    wave["v(lock)"] = np.where(time > held_from, vdd, 0.0)
    wave["v(late)"] = square(time, PERIOD, late_updates * 4 * PERIOD, vdd) if late_updates else np.zeros_like(time)
    return wave


@pytest.mark.parametrize("offset", [4e-12, -6e-12])
def test_loop_figures_keep_the_sign_of_the_output_error(offset):
    found, trajectory, phase = vastdeskew.analyse_loop(loop_wave(offset), 0.7, 2e-9, 200)
    assert found["locked"] == 1
    assert found["static_phase_error_ps"] == pytest.approx(offset * 1e12, abs=0.05)
    assert found["det_jitter_pp_ps"] == pytest.approx(0, abs=0.05)
    assert found["arbiter_phase_error_ps"] == pytest.approx(3, abs=0.05)
    assert found["final_code"] == 300
    assert found["power_lock_analog_mw"] == pytest.approx(1.4, rel=1e-3)
    assert set(trajectory[:, 1]) == {1023, 200, 300}
    assert np.allclose(phase[:, 1], offset, atol=0.05e-12)


@pytest.mark.parametrize("late_updates, toggles", [(2, 1.0), (4, 0.5), (0, 0.0)])
def test_loop_counts_the_toggles_of_late_in_lock(late_updates, toggles):
    found, _, _ = vastdeskew.analyse_loop(loop_wave(4e-12, late_updates=late_updates), 0.7, 2e-9, 200)
    assert found["late_toggles_per_update"] == pytest.approx(toggles, abs=0.1)


def test_loop_without_lock_at_the_end_is_not_locked():
    wave = loop_wave(4e-12)
    wave["v(lock)"] = np.where(wave["time"] > 78e-9, 0.7, 0.0)
    found, _, _ = vastdeskew.analyse_loop(wave, 0.7, 2e-9, 200)
    assert found["locked"] == 0


def test_loop_that_never_took_the_preset_fails():
    with pytest.raises(MeasureError):
        vastdeskew.analyse_loop(loop_wave(4e-12), 0.7, 2e-9, 555)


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
    exact = lambda code: 300e-12 + 1.2e-6 / (1024 + code)  # noqa: E731
    line_delay = delay_fit((0, 341, 682, 1023), [exact(code) for code in (0, 341, 682, 1023)])
    for code in (0, 100.5, 512, 1023):
        assert line_delay(code) == pytest.approx(exact(code), rel=1e-9)
    assert line_delay(0) > line_delay(1023)
