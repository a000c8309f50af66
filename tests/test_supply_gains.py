"""Supply-step gains from known edges and levels"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import open_loop_steps  # noqa: E402
import stepped_sweep  # noqa: E402
import supply_gains  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 3.2e9
PS = 1e-12
HOLD = stepped_sweep.hold_for(PERIOD)
CHANGE = 2 * HOLD
TAPS = ["tap4"]
STEP = 15e-3

# Segment delays and their gains in ps/mV, first 1 to 3.5 ns after the step and then settled
SEGMENTS = [("src", "rx", 20, 0.02, 0.01), ("rx", "tap4", 100, -0.25, -0.15), ("tap4", "line", 110, -0.15, -0.1),
            ("line", "d2s", 30, -0.03, -0.02), ("d2s", "drv", 25, -0.05, -0.04), ("drv", "dll_clk", 20, -0.01, 0.0)]
BLOCK_GAINS = {"clk_rx": 0.02, "line": -0.4, "d2s": -0.03, "out_drv": -0.05, "splitters": -0.01}
LEVELS = {"vbn": (0.30, 0.2), "vbp": (0.45, 0.9), "idac": (0.35, -0.4)}
METER = 100e-6
METER_GAIN = 0.1


def shifted(times, base, early, late, step):
    """Delay of edges leaving at times: base before the step, then the early gain, then the settled one."""
    delay = np.full_like(times, base * PS)
    delay[times >= CHANGE + 1e-9] += early * PS * step * 1e3
    delay[times >= CHANGE + 3.5e-9] += (late - early) * PS * step * 1e3
    return delay


def edges(step=STEP):
    found = {"src": 0.25e-9 + np.arange(int(3 * HOLD / PERIOD)) * PERIOD}
    for start, end, base, early, late in SEGMENTS:
        found[end] = found[start] + shifted(found[start], base, early, late, step)
    return found


def wave(step=STEP):
    """Levels that move by their gain from 0.5 ns after the step and by twice as much from 3.5 ns, with clock ripple."""
    time = np.arange(0, 3 * HOLD, 1 * PS)
    moved = np.where(time >= CHANGE + 0.5e-9, 1.0, 0.0) + np.where(time >= CHANGE + 3.5e-9, 1.0, 0.0)
    ripple = 2e-3 * np.sin(2 * np.pi * time / PERIOD + 0.7)
    found = {"time": time, "dac_meter": METER * (1 + moved * METER_GAIN * 10 * step)}
    found |= {net: level + gain * step * moved + ripple for net, (level, gain) in LEVELS.items()}
    return found


def figures(nominal=0.0, step=STEP, code=(341, 341)):
    return ({"code": code[0], "offset": nominal, "window": (HOLD, CHANGE)},
            {"code": code[1], "offset": nominal + step, "window": (CHANGE, 3 * HOLD)})


def gains(step=STEP, edge=None, levels=None, nominal=0.0):
    before, after = figures(nominal, step)
    return supply_gains.step_gains(edges(step) if edge is None else edge, wave(step) if levels is None else levels,
                                   TAPS, before, after, PERIOD)


# Finding the step

def test_the_supply_step_at_a_held_code_is_found():
    assert supply_gains.supply_step([(0, 0.0), (341, 0.0), (341, STEP)]) == 2
    assert supply_gains.supply_step([(682, 0.0), (1023, 0.0)]) is None
    assert supply_gains.supply_step([(341, STEP), (682, 0.0), (682, -STEP)]) == 2


def test_a_code_change_with_the_supply_fails():
    before, after = figures(code=(341, 682))
    with pytest.raises(MeasureError, match="code"):
        supply_gains.step_gains(edges(), wave(), TAPS, before, after, PERIOD)


# Delay gains

@pytest.mark.parametrize("step", [STEP, -STEP])
def test_each_block_gets_its_own_gain_just_after_the_step(step):
    found = gains(step)["delays"]
    for block, gain in BLOCK_GAINS.items():
        assert found[block]["gain"] * 1e9 == pytest.approx(gain, abs=1e-6)
    assert found["line"]["before"] == pytest.approx(210 * PS)


def test_the_path_is_the_sum_of_its_blocks():
    found = supply_gains.figures(gains())
    blocks = sum(found[f"supply_gain_{block}_ps_per_mv"] for block in BLOCK_GAINS)
    assert found["supply_gain_path_ps_per_mv"] == pytest.approx(blocks)
    assert found["supply_gain_path_ps_per_mv"] == pytest.approx(-0.47)
    assert found["supply_gain_path_of_budget_pct"] == pytest.approx(100 * 0.47 / 0.15)


def test_a_nominal_supply_above_zero_gives_the_same_gains():
    found = gains(nominal=-STEP)["delays"]
    assert found["line"]["gain"] * 1e9 == pytest.approx(-0.4, abs=1e-6)


def test_the_window_after_the_code_change_is_not_read():
    # Read from the code change, the delays have not moved, so every gain would be zero
    before, after = figures()
    after = after | {"window": (HOLD, 3 * HOLD)}
    with pytest.raises(MeasureError):
        supply_gains.step_gains(edges(), wave(), TAPS, before, after, PERIOD)
    found = supply_gains.delay_gains(edges(), TAPS, (0, HOLD), HOLD, STEP, PERIOD)
    assert found["line"]["gain"] == pytest.approx(0, abs=1e-9)


def test_a_stepped_window_shorter_than_the_sample_fails():
    before, after = figures()
    with pytest.raises(MeasureError, match="ends"):
        supply_gains.step_gains(edges(), wave(), TAPS, before, after | {"window": (CHANGE, CHANGE + 2.5e-9)}, PERIOD)


@pytest.mark.parametrize("node", ["tap4", "dll_clk"])
def test_a_missing_node_fails(node):
    edge = edges()
    del edge[node]
    with pytest.raises(MeasureError, match=node):
        gains(edge=edge)


def test_edges_lost_after_the_step_fail():
    edge = edges()
    edge["drv"] = edge["drv"][edge["drv"] < CHANGE + 2.1e-9]
    with pytest.raises(MeasureError):
        gains(edge=edge)


def test_a_node_half_a_period_late_fails():
    edge = edges()
    edge["d2s"] = edge["d2s"] + PERIOD / 2
    with pytest.raises(MeasureError):
        gains(edge=edge)


def test_stepped_delay_pairs_each_edge_with_the_last_one_before_it():
    starts = np.arange(20) * PERIOD
    delay = supply_gains.stepped_delay(starts, starts + 40 * PS, 1e-9, PERIOD, "test")
    assert delay == pytest.approx(40 * PS)
    with pytest.raises(MeasureError):
        supply_gains.stepped_delay(starts, starts + 200 * PS, 1e-9, PERIOD, "test")


# Level gains

@pytest.mark.parametrize("step", [STEP, -STEP])
def test_each_net_gets_its_own_gain_and_sign(step):
    found = gains(step)
    for net, (level, gain) in LEVELS.items():
        assert found["levels"][net]["gain"] == pytest.approx(gain, abs=1e-4)
        assert found["levels"][net]["before"] == pytest.approx(level, abs=1e-5)
    assert found["dac_current"]["gain"] * 0.1 == pytest.approx(METER_GAIN, rel=1e-4)


def test_level_figures_are_in_their_units():
    found = supply_gains.figures(gains())
    assert found["supply_gain_vbp_mv_per_mv"] == pytest.approx(0.9, abs=1e-4)
    assert found["supply_gain_idac_mv_per_mv"] == pytest.approx(-0.4, abs=1e-4)
    assert found["supply_gain_dac_meter_current_pct_per_mv"] == pytest.approx(METER_GAIN, rel=1e-4)


@pytest.mark.parametrize("name", ["vbn", "dac_meter"])
def test_a_missing_level_fails(name):
    levels = wave()
    del levels[name]
    with pytest.raises(MeasureError, match=name):
        gains(levels=levels)


def test_a_garbled_level_fails():
    levels = wave()
    levels["vbp"][int(CHANGE / PS) + 2500] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        gains(levels=levels)


def test_a_meter_with_no_current_fails():
    levels = wave()
    levels["dac_meter"] = np.zeros_like(levels["time"])
    with pytest.raises(MeasureError, match="no current"):
        gains(levels=levels)


def test_a_run_that_ends_before_the_sample_fails():
    levels = wave()
    kept = levels["time"] < CHANGE + 2.5e-9
    with pytest.raises(MeasureError, match="outside"):
        gains(levels={name: values[kept] for name, values in levels.items()})


def test_the_probes_save_the_bias_nets_and_the_meter():
    assert supply_gains.saved_nodes() == ["vbn", "vbp", "idac", "dac_meter"]
    assert "let vbn = v(xtop.vbn)" in supply_gains.probe_lines()


# Through the open-loop run

def stepped_run(monkeypatch, tmp_path, levels, extra):
    """The open-loop run of the supply step with ngspice and the settled figures stood in for by known ones."""
    decks = []

    def simulate(text, folder, name, stop_time=None):
        decks.append(text)
        return "", 1.0

    monkeypatch.setattr(open_loop_steps.ngspice, "run", simulate)
    # The known edges and levels hold equal windows, with no fill in the first and no longer settling after a step
    monkeypatch.setattr(open_loop_steps, "FILL", 0.0)
    monkeypatch.setattr(open_loop_steps, "BIG_SETTLE", 0.0)
    monkeypatch.setattr(open_loop_steps.measure, "read_wrdata", lambda path, names: levels)
    monkeypatch.setattr(open_loop_steps.stepped_sweep, "edges_of", lambda wave, vdd, taps: edges())
    monkeypatch.setattr(open_loop_steps, "settled", lambda *arguments: {"loop": 0.0, "output": 0.0, "line_segments": 0.0})
    found, _, _ = open_loop_steps.run(["* title"], supply_gains.probe_lines(), TAPS, [(0, 0.0), (341, 0.0), (341, STEP)],
                                      PERIOD, 0.7, tmp_path, extra=extra)
    return found, decks[0]


def test_the_run_saves_the_levels_and_reads_the_step(monkeypatch, tmp_path):
    found, deck = stepped_run(monkeypatch, tmp_path, wave(), supply_gains.saved_nodes())
    assert "tap4 vbn vbp idac dac_meter" in deck
    assert "supply_gains" not in found[1]
    assert found[2]["supply_gains"]["delays"]["line"]["gain"] * 1e9 == pytest.approx(-0.4, abs=1e-6)


def test_a_run_without_the_levels_fails(monkeypatch, tmp_path):
    levels = {name: values for name, values in wave().items() if name not in supply_gains.PROBES}
    with pytest.raises(MeasureError, match="vbn"):
        stepped_run(monkeypatch, tmp_path, levels, ())
