"""Measurement code"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 312.5e-12


def clock(delay, duty=0.5, cycles=8, step=1e-12, edge=20e-12, high=0.7):
    """A trapezoid clock whose first rising edge is centred at delay."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(time - delay + edge / 2, PERIOD)
    width = duty * PERIOD
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - width) / edge, 0, 1)
    return time, high * value


# Edges

def test_rising_crossings_land_on_the_edge_centres():
    time, value = clock(50e-12)
    rises = measure.crossings(time, value, 0.35, "rise")
    assert rises[0] == pytest.approx(50e-12, abs=0.05e-12)
    assert np.diff(rises) == pytest.approx(PERIOD, abs=0.05e-12)


def test_falling_edges_are_not_taken_for_rising_ones():
    time, value = clock(50e-12, duty=0.3)
    falls = measure.crossings(time, value, 0.35, "fall")
    assert falls[0] == pytest.approx(50e-12 + 0.3 * PERIOD, abs=0.05e-12)


def test_unknown_edge_name_fails():
    time, value = clock(0)
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.35, "both")


def test_phase_error_keeps_its_sign():
    time, reference = clock(40e-12)
    _, late = clock(47e-12)
    _, early = clock(33e-12)
    ref_edges = measure.crossings(time, reference, 0.35, "rise")
    _, lag = measure.phase_errors(measure.crossings(time, late, 0.35, "rise"), ref_edges, PERIOD)
    _, lead = measure.phase_errors(measure.crossings(time, early, 0.35, "rise"), ref_edges, PERIOD)
    assert lag == pytest.approx(7e-12, abs=0.05e-12)
    assert lead[1:] == pytest.approx(-7e-12, abs=0.05e-12)


def test_phase_error_folds_whole_periods_away():
    time, reference = clock(40e-12, cycles=12)
    _, three_late = clock(40e-12 + 3 * PERIOD + 5e-12, cycles=12)
    ref_edges = measure.crossings(time, reference, 0.35, "rise")
    _, error = measure.phase_errors(measure.crossings(time, three_late, 0.35, "rise"), ref_edges, PERIOD)
    assert error == pytest.approx(5e-12, abs=0.05e-12)


def test_wrap_folds_to_half_a_period():
    assert measure.wrap(0.6 * PERIOD, PERIOD) == pytest.approx(-0.4 * PERIOD)
    assert measure.wrap(-0.6 * PERIOD, PERIOD) == pytest.approx(0.4 * PERIOD)
    assert measure.wrap(0.5 * PERIOD, PERIOD) == pytest.approx(0.5 * PERIOD)


def test_duty_cycle_of_a_known_clock():
    time, value = clock(10e-12, duty=0.45)
    assert measure.duty_cycle(time, value, 0.35) == pytest.approx(45, abs=0.05)
    time, value = clock(10e-12, duty=0.55)
    assert measure.duty_cycle(time, value, 0.35) == pytest.approx(55, abs=0.05)


def test_duty_cycle_of_a_flat_line_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, np.zeros_like(time), 0.35)


def test_peak_to_peak_and_worst_in_both_orders():
    assert measure.peak_to_peak([1.0, -2.0, 3.0]) == pytest.approx(5.0)
    assert measure.worst([1.0, -4.0, 3.0]) == -4.0
    assert measure.worst([-4.0, 1.0, 3.0]) == -4.0
    assert measure.worst([3.0, 1.0, -4.0]) == -4.0
    assert measure.worst([2.0, 5.0], key=lambda value: value) == 5.0
    assert measure.worst([5.0, 2.0], key=lambda value: value) == 5.0
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# Supply power

def test_average_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -2e-3 * np.ones_like(time)
    current[time > 5e-9] = -4e-3
    assert measure.average_power(time, current, 0.7, 0, 5e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert measure.average_power(time, current, 0.7, 0, 10e-9) == pytest.approx(2.1e-3, rel=1e-2)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.zeros_like(time), 0.7, 0.5e-9, 2e-9)


# Codes

def test_code_from_bits_least_significant_first():
    bits = [[0.7, 0.0], [0.0, 0.7], [0.7, 0.7]]
    assert list(measure.code_from_bits(bits, 0.7)) == [5, 6]


# Files

def test_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
    columns = measure.read_wrdata(path, ["v(b)", "v(a)"])
    assert list(columns["v(a)"]) == [1, 3]
    assert list(columns["v(b)"]) == [2, 4]


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n 1e-12 x\n", " time v(a)\n 0 1\n", " v(a)\n 0\n 1\n", " time v(a)\n 1e-12 1\n 0 2\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(a)"])


def test_wrdata_missing_file_or_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "out.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(b)"])


def test_values_read_once_each():
    assert measure.read_values("delay = 1.5e-11 at= 3e-9\nswing=0.3\n", ["delay", "swing"]) == {"delay": 1.5e-11, "swing": 0.3}
    with pytest.raises(MeasureError):
        measure.read_values("delay = 1e-11\n", ["delay", "swing"])
    with pytest.raises(MeasureError):
        measure.read_values("delay = failed\n", ["delay"])
    with pytest.raises(MeasureError):
        measure.read_values("delay = 1\ndelay = 2\n", ["delay"])
