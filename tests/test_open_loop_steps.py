"""Open-loop code and supply steps from known edges"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import open_loop_steps  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 3.2e9
PS = 1e-12
HOLD = 4e-9


# Sources

def pwl_points(line):
    inside = re.search(r"pwl\((.*)\)", line).group(1)
    return re.findall(r"(\S+) (\{[^}]*\}|\S+)", inside)


def test_bits_follow_the_codes_of_each_window():
    lines = open_loop_steps.bit_sources([1, 0, 1], open_loop_steps.change_times([1, 0, 1], HOLD))
    bin0 = next(line for line in lines if line.startswith("vbin0 "))
    # The source sits between vdd and the bit, so a one drops nothing and a zero drops the whole supply
    assert bin0.split()[1:3] == ["vdd", "bin0"]
    # The first window holds the 3 ns fill as well, so the changes fall at 7 and 11 ns
    assert pwl_points(bin0) == [("0", "0"), ("7e-09", "0"), ("7.02e-09", "{vdd}"), ("1.1e-08", "{vdd}"), ("1.102e-08", "0")]
    therm0 = next(line for line in lines if line.startswith("vtherm0 "))
    assert pwl_points(therm0) == [("0", "{vdd}")]


def test_thermometer_bits_of_a_high_code():
    # A step of 959 codes adds the long settling to the second window, which starts after the first's fill
    lines = open_loop_steps.bit_sources([1023, 64], open_loop_steps.change_times([1023, 64], HOLD))
    therm = {line.split()[0]: pwl_points(line) for line in lines}
    assert therm["vtherm0"] == [("0", "0")]
    assert therm["vtherm1"][-1] == ("7.02e-09", "{vdd}")
    assert therm["vbin5"][-1] == ("7.02e-09", "{vdd}")


def test_supply_steps_at_the_window_edges():
    line = open_loop_steps.supply_source([0.015, 0.0, 0.0, -0.01], open_loop_steps.change_times([5, 5, 5, 5], HOLD))
    assert pwl_points(line) == [("0", "{vdd+0.015}"), ("7e-09", "{vdd+0.015}"), ("7.02e-09", "{vdd+0}"),
                                ("1.5e-08", "{vdd+0}"), ("1.502e-08", "{vdd+-0.01}")]


def test_first_window_holds_the_fill():
    assert open_loop_steps.FILL == pytest.approx(3e-9)
    found = open_loop_steps.windows([(0, 0.0), (16, 0.0), (32, 0.0)], HOLD)
    assert np.array(found) == pytest.approx(np.array([(0.0, 7e-9), (7e-9, 11e-9), (11e-9, 15e-9)]))


@pytest.mark.parametrize("codes", [[0, 341, 341], [341, 0, 0]])
def test_a_window_after_a_large_step_settles_longer(codes):
    # 341 codes either way adds 2.5 ns to the second window, and the held code adds nothing to the third
    assert open_loop_steps.change_times(codes, HOLD) == pytest.approx([0.0, 7e-9, 13.5e-9, 17.5e-9])
    assert open_loop_steps.change_times([0, 64, 128], HOLD) == pytest.approx([0.0, 7e-9, 11e-9, 15e-9])


def test_deck_refuses_a_second_supply():
    with pytest.raises(MeasureError, match="supply"):
        open_loop_steps.deck(["* title", "vdd vdd 0 {vdd}"], [], ["src"], [(0, 0.0)], HOLD)


def test_deck_runs_to_the_end_of_the_last_window():
    text, stop = open_loop_steps.deck(["* title"], ["let src = v(a)"], ["src"], [(0, 0.015), (0, 0.0), (16, 0.0)], HOLD, 5e-12)
    assert stop == pytest.approx(3 * HOLD + 3e-9)
    assert "tran 1p 1.5e-08 0 5e-12" in text
    assert "ven_dac vdd en_dac 0" in text


# Settled figures

def edges(lost=0, replica_lost=0):
    """Edges of a line of two 100 ps segments in a 1000 ps loop and a 600 ps output path."""
    rx = np.arange(64) * PERIOD + 0.3e-9
    found = {"rx": rx, "tap4": rx + 100 * PS, "line": rx + 200 * PS, "ref": rx + 10 * PS, "src": rx - 20 * PS}
    # Replica path to fb at 1010 ps and output path to dll_clk at 580 ps, each segment under half a period
    replica = {"d2s_r": 330, "drv_r": 470, "pad": 610, "emu": 740, "rx_r": 880, "fb": 1010}
    output = {"d2s": 330, "drv": 470, "dll_clk": 580}
    found |= {node: rx + delay * PS for node, delay in (replica | output).items()}
    # A pulse lost at the line's input is missing from every node behind it
    for node in ("tap4", "line", *replica, *output):
        found[node] = found[node][lost + (replica_lost if node in replica else 0):]
    return found


def wave():
    time = np.linspace(0, 20e-9, 2001)
    return {"time": time, "line": 0.3 * np.sin(2 * np.pi * time / PERIOD), "supply": np.full_like(time, -1e-3)}


@pytest.mark.parametrize("lost, replica_lost", [(0, 0), (1, 0), (0, 1), (1, 1)])
def test_settled_delays_survive_a_lost_pulse(lost, replica_lost):
    found = open_loop_steps.settled(edges(lost, replica_lost), (0, 20e-9), PERIOD, 0.7, ["tap4"], wave())
    assert found["line_segments"] == pytest.approx(200 * PS)
    assert found["loop"] == pytest.approx(1000 * PS)
    assert found["output"] == pytest.approx(600 * PS)
    assert found["shift"] == pytest.approx(lost * PERIOD)
    assert found["loop_shift"] == pytest.approx((lost + replica_lost) * PERIOD)
    assert found["output_shift"] == pytest.approx(lost * PERIOD)
    assert found["power"] == pytest.approx(0.7e-3)
    assert found["line_swing"] == pytest.approx(0.6, rel=0.01)


def test_settled_delays_with_a_missing_segment_fail():
    found = edges()
    found["tap4"] = found["tap4"][:3]
    with pytest.raises(MeasureError):
        open_loop_steps.settled(found, (0, 20e-9), PERIOD, 0.7, ["tap4"], wave())


@pytest.mark.parametrize("node", ["drv_r", "rx_r", "drv"])
def test_settled_delays_with_a_late_segment_fail(node):
    found = edges()
    # Move the node half a period late, as a swapped pair would
    found[node] = found[node] + PERIOD / 2
    with pytest.raises(MeasureError):
        open_loop_steps.settled(found, (0, 20e-9), PERIOD, 0.7, ["tap4"], wave())


@pytest.mark.parametrize("shifted, gain", [(1003 * PS, 0.2e-9), (997 * PS, -0.2e-9)])
def test_supply_gain_keeps_its_sign(shifted, gain):
    nominal = {"loop": 1000 * PS, "output": 1100 * PS}
    found = open_loop_steps.supply_gains(nominal, {"loop": shifted, "output": 1100 * PS + 2 * (shifted - 1000 * PS)}, 0.015)
    assert found["loop"] == pytest.approx(gain)
    assert found["output"] == pytest.approx(2 * gain)


def test_supply_gain_of_no_step_fails():
    with pytest.raises(MeasureError):
        open_loop_steps.supply_gains({"loop": 1, "output": 1}, {"loop": 1, "output": 1}, 0.0)


# Settling

LINE = 600 * PS


def approach(tau, before, after, change=2e-9, count=40, spacing=PERIOD / 2):
    """Delays of edges entering a 600 ps line, each the mean settled share over its transit."""
    launches = change - 1e-9 + np.arange(count) * spacing
    grid = np.linspace(0, 1, 2001)
    shares = [np.mean(1 - np.exp(-np.clip(launch + grid * LINE - change, 0, None) / tau)) for launch in launches]
    return launches, before + (after - before) * np.array(shares)


def test_share_of_an_edge_through_a_settled_bias():
    share = open_loop_steps.settled_share(np.array([0.0, 1e-9, 3e-9]), LINE, 1e-9, 1e-15)
    assert share == pytest.approx([0, 1, 1], abs=1e-5)
    # An edge halfway through the line at the change sees half the step once the bias settles at once
    assert open_loop_steps.settled_share(np.array([0.7e-9]), LINE, 1e-9, 1e-15)[0] == pytest.approx(0.5, abs=1e-5)


@pytest.mark.parametrize("tau", [50 * PS, 200 * PS, 400 * PS])
@pytest.mark.parametrize("before, after", [(1000 * PS, 980 * PS), (980 * PS, 1000 * PS), (1000 * PS, 998.7 * PS)])
def test_settling_gives_the_time_constant(tau, before, after):
    launches, delays = approach(tau, before, after)
    found, rms, bound = open_loop_steps.settle_fit(launches, delays, 2e-9, before, after, LINE)
    assert found == pytest.approx(tau, rel=0.01)
    assert rms < 0.01 * abs(after - before)
    assert not bound


def test_settling_with_the_change_put_late_is_told_apart():
    launches, delays = approach(200 * PS, 1000 * PS, 980 * PS)
    found, _, _ = open_loop_steps.settle_fit(launches, delays, 2.1e-9, 1000 * PS, 980 * PS, LINE)
    assert found < 150 * PS


def test_settling_of_a_delay_that_did_not_move_fails():
    launches, delays = approach(200 * PS, 1000 * PS, 1000 * PS)
    with pytest.raises(MeasureError):
        open_loop_steps.settle_fit(launches, delays, 2e-9, 1000 * PS, 1000 * PS, LINE)


def test_settling_with_a_garbled_delay_fails():
    launches, delays = approach(200 * PS, 1000 * PS, 980 * PS)
    delays[5] = np.nan
    with pytest.raises(MeasureError):
        open_loop_steps.settle_fit(launches, delays, 2e-9, 1000 * PS, 980 * PS, LINE)


def test_settling_with_no_edge_after_the_change_fails():
    launches, delays = approach(200 * PS, 1000 * PS, 980 * PS)
    with pytest.raises(MeasureError):
        open_loop_steps.settle_fit(launches, delays, launches[-1] + 1e-9, 1000 * PS, 980 * PS, LINE)


def test_settling_past_the_longest_time_constant_fails():
    launches, delays = approach(200 * PS, 1000 * PS, 980 * PS)
    with pytest.raises(MeasureError, match="past"):
        open_loop_steps.settle_fit(launches, np.full_like(delays, 1000 * PS), 2e-9, 1000 * PS, 980 * PS, LINE)


def test_settling_faster_than_the_edges_show_gives_a_bound():
    launches, delays = approach(1 * PS, 1000 * PS, 980 * PS)
    delays[launches > 2.7e-9] += 0.3 * PS
    tau, rms, bound = open_loop_steps.settle_fit(launches, delays, 2e-9, 1000 * PS, 980 * PS, LINE)
    assert bound
    assert 1 * PS < tau < 100 * PS
    assert rms <= open_loop_steps.RESOLVED * 0.3 * PS


def test_settling_from_edges_reads_the_loop_delay():
    launches, delays = approach(150 * PS, 1000 * PS, 980 * PS, change=5e-9, count=30, spacing=PERIOD)
    # fb lost its first pulse, so each fb edge pairs with the ref edge one period before its own
    edge = {"ref": launches, "fb": (launches + delays)[1:]}
    current = {"loop": 980 * PS, "line_segments": LINE, "loop_shift": PERIOD}
    previous = {"loop": 1000 * PS, "loop_shift": PERIOD}
    tau, _, _ = open_loop_steps.settling(edge, (5e-9, launches[-1]), previous, current, PERIOD)
    assert tau == pytest.approx(150 * PS, rel=0.01)


def test_settling_across_a_lost_pulse_fails():
    launches, delays = approach(150 * PS, 1000 * PS, 980 * PS, change=5e-9, count=30, spacing=PERIOD)
    edge = {"ref": launches, "fb": (launches + delays)[1:]}
    current = {"loop": 980 * PS, "line_segments": LINE, "loop_shift": PERIOD}
    with pytest.raises(MeasureError, match="lost a pulse"):
        open_loop_steps.settling(edge, (5e-9, launches[-1]), {"loop": 1000 * PS, "loop_shift": 0.0}, current, PERIOD)


def test_settling_read_without_the_shift_is_told_apart():
    launches, delays = approach(150 * PS, 1000 * PS, 980 * PS, change=5e-9, count=30, spacing=PERIOD)
    edge = {"ref": launches, "fb": (launches + delays)[1:]}
    current = {"loop": 980 * PS - PERIOD, "line_segments": LINE, "loop_shift": 0.0}
    previous = {"loop": 1000 * PS - PERIOD, "loop_shift": 0.0}
    with pytest.raises(MeasureError):
        open_loop_steps.settling(edge, (5e-9, launches[-1]), previous, current, PERIOD)
