"""Stepped open-loop sweep on known waveforms"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import stepped_sweep  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 3.2e9
TAPS = [f"tap{cell}" for cell in (4, 8, 12, 16, 20, 24, 28, 32)]
HOLD = stepped_sweep.hold_for(PERIOD)
SEGMENT = {0: 100e-12, 682: 80e-12, 1023: 60e-12}
REST_LOOP = 350e-12
REST_OUTPUT = 300e-12
# Segments behind the line, from its output: 370 ps to fb less 20 ps from rx to ref, and 280 ps to dll_clk
LOOP_SEGMENTS = {"d2s_r": 40e-12, "drv_r": 50e-12, "pad": 60e-12, "emu": 70e-12, "rx_r": 80e-12, "fb": 70e-12}
OUTPUT_SEGMENTS = {"d2s": 40e-12, "drv": 100e-12, "dll_clk": 140e-12}
DIFFERENTIAL = ("pad", "emu", "rx_r")


def square(time, delay, period, high, edge=20e-12):
    phase = np.mod(time - delay + edge / 2, period)
    return high * (np.clip(phase / edge, 0, 1) - np.clip((phase - 0.5 * period) / edge, 0, 1))


def stepped(time, values, ramp=0.8e-9):
    """A delay that holds values[k] in window k, reached by a ramp from the one before."""
    points, levels = [0.0], [values[0]]
    for index in range(1, len(values)):
        points += [index * HOLD, index * HOLD + ramp]
        levels += [values[index - 1], values[index]]
    return np.interp(time, points, levels)


def analyse(wave, codes):
    """Each code's figures from its own window of HOLD, as the model bench's open-loop steps read them."""
    time = wave["time"]
    edge = stepped_sweep.edges_of(wave, 0.7, TAPS)
    return {code: stepped_sweep.settled(edge, (step * HOLD, min((step + 1) * HOLD, time[-1])), PERIOD, 0.7, TAPS, wave,
                                        f"at code {code}")
            for step, code in enumerate(codes)}


def wave_of(codes, lose_first=True, replica_lost=0, vdd=0.7):
    """Open-loop wave whose line has nine equal segments per code, with no edge before the first one through.

    The line and everything behind it lose their first pulse if asked, as a line starting from rest can, and
    the replica path behind the line loses replica_lost more.
    """
    time = np.arange(0, len(codes) * HOLD, 0.5e-12)
    segment = stepped(time, [SEGMENT[code] for code in codes])
    wave = {"time": time, "src": square(time, 0.18e-9, PERIOD, 0.6) - 0.3, "rx": square(time, 0.2e-9, PERIOD, 0.6) - 0.3,
            "ref": square(time, 0.22e-9, PERIOD, vdd), "supply": np.full_like(time, -2e-3)}

    def node(delay, lost, differential):
        value = square(time, delay, PERIOD, 0.6 if differential else vdd)
        first = delay + (PERIOD / 2 if lose_first else -PERIOD / 4) + lost * PERIOD
        value[time < first] = 0.0
        return value - 0.3 if differential else value

    for index, name in enumerate([*TAPS, "line"]):
        wave[name] = node(0.2e-9 + (index + 1) * segment, 0, True)
    line_out = 0.2e-9 + 9 * segment
    for segments, lost in ((LOOP_SEGMENTS, replica_lost), (OUTPUT_SEGMENTS, 0)):
        delay = line_out
        for name, length in segments.items():
            delay = delay + length
            wave[name] = node(delay, lost, name in DIFFERENTIAL)
    return wave


@pytest.mark.parametrize("codes", [[0, 682, 1023], [1023, 0, 682]])
def test_each_code_gets_its_own_delays_with_a_lost_pulse_taken_out(codes):
    found = analyse(wave_of(codes), codes)
    for code in codes:
        line = 9 * SEGMENT[code]
        print(f"code {code}: loop {found[code]['loop'] * 1e12:.2f} ps against {(line + REST_LOOP) * 1e12:.2f} ps")
        assert found[code]["line_segments"] == pytest.approx(line, abs=0.3e-12)
        assert found[code]["line"] == pytest.approx(line + PERIOD, abs=0.3e-12)
        assert found[code]["loop"] == pytest.approx(line + REST_LOOP, abs=0.3e-12)
        assert found[code]["output"] == pytest.approx(line + REST_OUTPUT, abs=0.3e-12)
        assert found[code]["loop_shift"] == pytest.approx(PERIOD, abs=0.3e-12)
        assert found[code]["line_swing"] == pytest.approx(0.6, abs=0.01)
        assert found[code]["power"] == pytest.approx(1.4e-3, rel=1e-3)


def test_a_line_that_keeps_its_first_pulse_needs_no_correction():
    codes = [1023, 0]
    found = analyse(wave_of(codes, lose_first=False), codes)
    assert found[0]["line"] == pytest.approx(9 * SEGMENT[0], abs=0.3e-12)
    assert found[0]["loop"] == pytest.approx(9 * SEGMENT[0] + REST_LOOP, abs=0.3e-12)


def test_a_pulse_lost_in_the_replica_path_moves_no_delay():
    codes = [1023, 0]
    found = analyse(wave_of(codes, replica_lost=1), codes)
    for code in codes:
        assert found[code]["loop"] == pytest.approx(9 * SEGMENT[code] + REST_LOOP, abs=0.3e-12)
        assert found[code]["output"] == pytest.approx(9 * SEGMENT[code] + REST_OUTPUT, abs=0.3e-12)
        assert found[code]["shift"] == pytest.approx(PERIOD, abs=0.3e-12)
        assert found[code]["loop_shift"] == pytest.approx(2 * PERIOD, abs=0.3e-12)
        assert found[code]["output_shift"] == pytest.approx(PERIOD, abs=0.3e-12)


@pytest.mark.parametrize("name", ["d2s_r", "pad", "emu", "d2s", "drv"])
def test_a_missing_path_node_fails(name):
    codes = [1023, 0]
    wave = wave_of(codes)
    del wave[name]
    with pytest.raises(MeasureError, match=name):
        analyse(wave, codes)


@pytest.mark.parametrize("name", ["emu", "rx_r", "drv"])
def test_a_garbled_path_node_fails(name):
    codes = [1023, 0]
    wave = wave_of(codes)
    # Swap the sides of the node, so each of its rising edges comes half a period late
    wave[name] = (-wave[name] if name in DIFFERENTIAL else 0.7 - wave[name])
    with pytest.raises(MeasureError):
        analyse(wave, codes)
    wave[name] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        analyse(wave, codes)


@pytest.mark.parametrize("extra, periods", [(0.0, 0), (2 * PERIOD + 4e-12, 2), (-PERIOD - 4e-12, -1)])
def test_paired_delays_differ_by_whole_periods(extra, periods):
    assert stepped_sweep.whole_periods(700e-12 + extra, 700e-12, PERIOD, "loop") == pytest.approx(periods * PERIOD)


@pytest.mark.parametrize("extra", [PERIOD / 2, PERIOD + 0.03 * PERIOD, -0.025 * PERIOD])
def test_paired_delays_off_whole_periods_fail(extra):
    with pytest.raises(MeasureError, match="whole number"):
        stepped_sweep.whole_periods(700e-12 + extra, 700e-12, PERIOD, "loop")


def test_a_delay_still_moving_in_the_window_fails():
    codes = [1023, 0]
    wave = wave_of(codes, lose_first=False)
    # Let the loop's rest creep by 20 ps over the second window
    time = wave["time"]
    creep = np.clip((time - HOLD) / HOLD, 0, 1) * 20e-12
    wave["fb"] = square(time, 0.22e-9 + 9 * stepped(time, [SEGMENT[1023], SEGMENT[0]]) + REST_LOOP + creep, PERIOD, 0.7)
    with pytest.raises(MeasureError):
        analyse(wave, codes)


def test_a_dead_line_fails():
    codes = [1023, 0]
    wave = wave_of(codes)
    wave["line"] = np.full_like(wave["time"], -0.3)
    with pytest.raises(MeasureError):
        analyse(wave, codes)


def test_pulses_lost_before_the_window_leave_its_settled_edges():
    # A line that loses three pulses at start-up: edges paired by count trail by three periods, yet the edges
    # launched after the settling time still count
    starts = 0.2e-9 + np.arange(40) * PERIOD
    ends = starts[3:] + 1.2e-9
    window = (4e-9, 8e-9)
    lost = stepped_sweep.lost_time(starts, ends, window, 1.2e-9, PERIOD, "line")
    assert lost == pytest.approx(3 * PERIOD)
    assert stepped_sweep.settled_pairs(starts, ends, window, PERIOD, "line", lost) == pytest.approx(1.2e-9 + 3 * PERIOD)
    with pytest.raises(MeasureError, match="settled edges"):
        stepped_sweep.settled_pairs(starts, ends, (4e-9, 5.5e-9), PERIOD, "line", 0.0)
    with pytest.raises(MeasureError, match="no edge"):
        stepped_sweep.lost_time(starts, ends, (0.0, 1e-9), 1.2e-9, PERIOD, "line")
