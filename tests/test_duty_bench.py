"""Duty bench measurements"""

import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import duty_bench
from dac_code import FIXED_LSB
import measure
from measure import MeasureError
from mismatch import MismatchError

CASES = ROOT / "tests" / "cases"
PERIOD = 400e-12


def clock(duty_pct, cycles=6, period=PERIOD, edge=20e-12, vdd=0.7, step=1e-12):
    """A trapezoid clock that starts low, rises at 50 ps and is high for duty_pct of each period at vdd/2."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time - 50e-12, period)
    high = duty_pct / 100 * period
    value = np.interp(phase, [0, edge, high, high + edge, period], [0, vdd, vdd, 0, 0])
    value[time < 50e-12] = 0
    # Shift by half an edge, so that the vdd/2 crossings fall exactly duty_pct apart
    return time + edge / 2, value


def test_known_duty():
    time, value = clock(40)
    found = duty_bench.settled_duty(time, value, 0.35, 0, PERIOD)
    print(f"40% clock measured at {found:.4f} %")
    assert found == pytest.approx(40, abs=0.01)
    time, value = clock(53.5)
    assert duty_bench.settled_duty(time, value, 0.35, 0, PERIOD) == pytest.approx(53.5, abs=0.01)


def test_inverted_clock_reads_the_other_share():
    time, value = clock(40)
    assert duty_bench.settled_duty(time, 0.7 - value, 0.35, 0, PERIOD) == pytest.approx(60, abs=0.01)


def test_start_skips_the_first_cycles():
    time, value = clock(40, cycles=8)
    value[time < 2 * PERIOD] = 0.7 - value[time < 2 * PERIOD]
    with pytest.raises(MeasureError):
        duty_bench.settled_duty(time, value, 0.35, 0, PERIOD)
    assert duty_bench.settled_duty(time, value, 0.35, 2.2 * PERIOD, PERIOD) == pytest.approx(40, abs=0.01)


def test_unsettled_output_fails():
    time, a = clock(48, cycles=3)
    _, b = clock(50, cycles=3)
    value = np.concatenate([a, b])
    time = np.concatenate([time, time + 3 * PERIOD])
    with pytest.raises(MeasureError, match="settled"):
        duty_bench.settled_duty(time, value, 0.35, 0, PERIOD)


def test_lost_pulse_fails():
    time, value = clock(40, cycles=8)
    value[(time > 3 * PERIOD) & (time < 4 * PERIOD)] = 0
    with pytest.raises(MeasureError, match="lost or added"):
        duty_bench.settled_duty(time, value, 0.35, 0, PERIOD)


def test_wrong_period_fails():
    time, value = clock(40, period=300e-12, cycles=8)
    with pytest.raises(MeasureError):
        duty_bench.settled_duty(time, value, 0.35, 0, PERIOD)


def test_too_few_cycles_fail():
    time, value = clock(40, cycles=3)
    with pytest.raises(MeasureError, match="whole cycles"):
        duty_bench.settled_duty(time, value, 0.35, 0, PERIOD)


def test_flat_or_garbled_waveform_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        duty_bench.settled_duty(time, np.full_like(time, 0.2), 0.35, 0, PERIOD)
    _, value = clock(40)
    value[500] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        duty_bench.settled_duty(clock(40)[0], value, 0.35, 0, PERIOD)
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "duty_wave_garbled.txt", ["v(dll_clk)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "duty_wave_missing.txt", ["v(dll_clk)"])


def test_worst_in_both_orders():
    assert duty_bench.farthest_from_half({"a": 49.0, "b": 52.5}) == ("b", 52.5)
    assert duty_bench.farthest_from_half({"b": 52.5, "a": 49.0}) == ("b", 52.5)
    assert duty_bench.farthest_from_half({"a": 46.0, "b": 52.0}) == ("a", 46.0)
    assert duty_bench.farthest_from_half({"b": 52.0, "a": 46.0}) == ("a", 46.0)
    with pytest.raises(MeasureError):
        duty_bench.farthest_from_half({})
    with pytest.raises(MeasureError):
        duty_bench.farthest_from_half({"a": float("nan")})


def write_binary_raw(path, names, points):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = "\n".join(header + ["Binary:"]) + "\n"
    Path(path).write_bytes(data.encode() + b"".join(struct.pack("<" + "d" * len(row), *row) for row in points))


def test_state_is_the_last_point(tmp_path):
    raw = tmp_path / "state.raw"
    write_binary_raw(raw, ["time", "v(xtop.linep)", "xtop.x", "xtop.xd2s.nm1#dbody"],
                     [(0.0, 0.1, 0.2, 0.3), (1e-12, 0.4, 0.5, 0.6)])
    state = duty_bench.binary_last_values(raw)
    assert state == {"xtop.linep": 0.4, "xtop.x": 0.5}
    path = duty_bench.restart_conditions(state | {"vdd": 0.7, "bin3": 0.7}, tmp_path / "restart.spice")
    assert path.read_text() == ".ic v(xtop.linep)=0.4\n.ic v(xtop.x)=0.5\n"


def test_short_or_missing_state_fails(tmp_path):
    raw = tmp_path / "state.raw"
    write_binary_raw(raw, ["time", "a", "b"], [(0.0, 0.1, 0.2)])
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(Exception, match="whole points"):
        duty_bench.binary_last_values(raw)
    with pytest.raises(Exception, match="missing"):
        duty_bench.binary_last_values(tmp_path / "none.raw")


class Pieces:
    ROOT = ROOT


def netlist():
    return "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("d2s", "out_drv", "splitter"))


def test_pair_top_gives_every_instance_its_own_copy(tmp_path):
    path, offsets_a, offsets_b = duty_bench.pair_top(Pieces, netlist(), (2, 3), tmp_path, "vastdeskew_pair")
    text = path.read_text()
    lines = [line.split() for line in text.splitlines() if line.split()]
    copies = [words[1] for words in lines if words[0] == ".subckt"]
    print(f"copies: {copies}")
    assert len(copies) == len(set(copies)) == 13
    top = {words[0]: words for words in lines if words[0].startswith("x")}
    for instance in duty_bench.OUTPUT_PATH:
        assert top[instance][-1] == f"{duty_bench.OUTPUT_CELLS[instance]}_a_{instance}"
    assert top["xd2s_b"][1:3] == ["linep", "linen"] and "d2s_b_out" in top["xd2s_b"]
    assert top["xdrv_b"][1] == "d2s_b_out" and top["xsplit_b4"][2] == "dll_clk_b"
    for instance in duty_bench.DROPPED:
        assert instance not in top and not any(words[0] == instance for words in lines)
    assert offsets_a and offsets_b and offsets_a != offsets_b


def test_nominal_path_keeps_the_stock_cells(tmp_path):
    path, offsets_a, offsets_b = duty_bench.pair_top(Pieces, netlist(), (None, 1), tmp_path, "vastdeskew_pair")
    lines = [line.split() for line in path.read_text().splitlines() if line.split()]
    top = {words[0]: words for words in lines if words[0].startswith("x")}
    assert top["xd2s"][-1] == "d2s" and top["xsplit_out3"][-1] == "splitter"
    assert top["xd2s_b"][-1] == "d2s_b_xd2s"
    assert offsets_a == [] and len(offsets_b) > 0


def test_missing_cell_fails(tmp_path):
    cells = (ROOT / "spice" / "d2s.sp").read_text()
    with pytest.raises(MismatchError, match="out_drv"):
        duty_bench.pair_top(Pieces, cells, (1, 2), tmp_path, "vastdeskew_pair")


def loop_delays(offset, slope, codes=(0, 1023)):
    return {code: {"loop": offset + slope / (FIXED_LSB + code)} for code in codes}


def test_lock_code_of_a_known_curve():
    # 1.25 ns, four periods at 3.2 GHz and three at 2.4 GHz, is reached where 1 us / (FIXED_LSB + code) is 0.65 ns
    results = loop_delays(600e-12, 1e-6)
    lock = math.ceil(1e-6 / 0.65e-9 - FIXED_LSB)
    assert duty_bench.lock_code(results, 1 / 3.2e9, 48) == (lock, 4)
    assert duty_bench.lock_code(results, 1 / 2.4e9, 48) == (lock, 3)
    assert duty_bench.lock_code(dict(reversed(list(results.items()))), 1 / 3.2e9, 48) == (lock, 4)


def test_lock_code_skips_the_rejected_band():
    # 4 periods fall at code 1000, inside the top 48 codes, so the search goes on to 5 periods
    slope = (1.25e-9 - 500e-12) * 2024
    code, periods = duty_bench.lock_code(loop_delays(500e-12, slope), 1 / 3.2e9, 48)
    assert periods == 5 and code < 1000


def test_lock_code_needs_a_falling_delay():
    with pytest.raises(MeasureError, match="fall"):
        duty_bench.lock_code(loop_delays(600e-12, -1e-6), 1 / 3.2e9, 48)
    with pytest.raises(MeasureError, match="two codes"):
        duty_bench.lock_code(loop_delays(600e-12, 1e-6, (0, 512, 1023)), 1 / 3.2e9, 48)


def test_second_path_starts_from_the_first(tmp_path):
    initial = tmp_path / "initial.spice"
    initial.write_text(".ic v(dll_clk)=0.1\n.ic v(xtop.xd2s.x)=0.6\n.ic v(xtop.xd2s_ref.x)=0.5\n.ic v(xtop.xsplit_out2.mid_t)=0.3\n")
    text = duty_bench.with_second_path(initial, tmp_path / "both.spice").read_text().splitlines()
    assert ".ic v(xtop.dll_clk_b)=0.1" in text and ".ic v(xtop.xd2s_b.x)=0.6" in text
    assert ".ic v(xtop.xsplit_b2.mid_t)=0.3" in text
    assert not any("xd2s_ref_b" in line or "xd2s_b_ref" in line for line in text)
    initial.write_text(".ic v(xtop.rxp)=0.4\n")
    with pytest.raises(Exception, match="output path"):
        duty_bench.with_second_path(initial, tmp_path / "both.spice")
