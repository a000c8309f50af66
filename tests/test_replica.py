"""Replica pairs from known edges and netlists"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import replica  # noqa: E402
from measure import MeasureError  # noqa: E402
from mismatch import MismatchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 3.2e9
PS = 1e-12
TOP = (ROOT / "spice" / "vastdeskew_top.sp").read_text()


def netlist():
    """The library cells as signoff hands them to a bench, one file after another."""
    cells = ("clk_rx", "clk_rx_quarter", "d2s", "out_drv", "out_drv_quarter", "splitter", "arbiter_pd", "pad_emu")
    return "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)


# Mismatched tops

def test_each_instance_gets_its_own_copy():
    text, offsets = replica.seeded_top(netlist(), TOP, 3)
    assert set(offsets) == {name for name, _ in replica.INSTANCES}
    for instance, cell in replica.INSTANCES:
        copy = replica.copy_name(cell, instance, 3)
        assert text.count(f".subckt {copy} ") == 1
        assert any(line.split()[0] == instance and line.split()[-1] == copy for line in text.splitlines() if line.strip())
    assert ".subckt vastdeskew_top_seed3 " in text and ".ends vastdeskew_top_seed3" in text

    # Both sides of a pair differ, so a shared draw would be caught
    first = [volts for _, volts in offsets["xd2s"]]
    second = [volts for _, volts in offsets["xd2s_r"]]
    assert first != second


def test_seeded_top_repeats_for_a_seed_and_changes_with_it():
    assert replica.seeded_top(netlist(), TOP, 2)[0] == replica.seeded_top(netlist(), TOP, 2)[0]
    assert replica.seeded_top(netlist(), TOP, 2)[1]["xarb"] != replica.seeded_top(netlist(), TOP, 4)[1]["xarb"]


def test_offsets_scale_with_fin_count():
    _, offsets = replica.seeded_top(netlist(), TOP, 1)
    spread = {fins: [] for fins in (1, 16)}
    for seed in range(1, 40):
        _, offsets = replica.seeded_top(netlist(), TOP, seed)
        for device, volts in offsets["xd2s"]:
            if device in ("np3",):
                spread[1].append(volts)
            if device in ("nm1", "nm2"):
                spread[16].append(volts)
    ratio = np.std(spread[1]) / np.std(spread[16])
    assert 2.5 < ratio < 6


def test_short_top_has_two_cells_in_place_of_the_line():
    text, offsets = replica.seeded_top(netlist(), TOP, None, short=True)
    assert offsets == {}
    assert text.count("delay_cell") == replica.SHORT_LINE_CELLS
    xline = next(line for line in text.splitlines() if line.startswith("xline "))
    assert xline.split()[-1] == "delay_line_short"
    assert ".subckt vastdeskew_top_short " in text


def test_instance_seeds_are_distinct_and_unknown_instances_fail():
    seeds = [replica.instance_seed(seed, name) for seed in (1, 2) for name, _ in replica.INSTANCES]
    assert len(set(seeds)) == len(seeds)
    assert replica.instance_seed(1, "xrx") == 101
    with pytest.raises(MismatchError):
        replica.instance_seed(1, "xline")


def test_top_without_an_instance_fails():
    top = "\n".join(line for line in TOP.splitlines() if not line.startswith("xd2s_fb"))
    with pytest.raises(MismatchError):
        replica.seeded_top(netlist(), top, 1)


def test_netlist_without_a_cell_fails():
    with pytest.raises(MismatchError):
        replica.seeded_top(netlist().replace("splitter", "splitter_other"), TOP, 1)


# Pair differences

SIDES = {"src": 0.0, "rx": 18.0, "ref": 40.0, "line": 100.0, "d2s_out": 125.0, "d2s_r_out": 124.0,
         "drv_out": 146.0, "drv_r_out": 145.5, "dll_clk": 166.0, "pad": 162.0, "rx_r": 180.0, "fb": 203.0}


def edges(delays=SIDES, count=6, start=0.3e-9):
    return {name: start + np.arange(count) * PERIOD + delay * PS for name, delay in delays.items()}


def test_pairs_of_known_edges():
    found = replica.pair_differences(edges(), PERIOD)
    expected = {"receivers": 18 - 18, "d2s": 25 - 24, "out_drv": 21 - 21.5, "splitters": 20 - 16.5,
                "converters": 22 - 23}
    for pair, value in expected.items():
        assert found[pair]["difference"] == pytest.approx(value * PS, abs=1e-15)
    assert found["splitters"]["own"] == pytest.approx(20 * PS)

    # The pairs add up to the output's error against the replica loop, which telescopes over the path
    total = sum(values["difference"] for values in found.values())
    direct = (SIDES["dll_clk"] - SIDES["src"]) - (SIDES["fb"] - SIDES["ref"])
    assert total == pytest.approx(direct * PS, abs=1e-15)


def test_a_slower_replica_side_gives_a_negative_difference():
    slow = dict(SIDES, d2s_r_out=130.0, drv_r_out=151.5, pad=168.0, rx_r=186.0, fb=209.0)
    assert replica.pair_differences(edges(slow), PERIOD)["d2s"]["difference"] == pytest.approx(-5 * PS, abs=1e-15)


def test_pairs_with_an_unsettled_edge_fail():
    found = edges()
    found["dll_clk"] = found["dll_clk"] + np.array([0, 0, 0, 0, 1.5, 0]) * PS
    with pytest.raises(MeasureError):
        replica.pair_differences(found, PERIOD)


def test_pairs_with_too_few_edges_fail():
    found = edges()
    found["fb"] = found["fb"][:2]
    with pytest.raises(MeasureError):
        replica.pair_differences(found, PERIOD)


def test_pairs_with_a_missing_node_fail():
    found = edges()
    del found["pad"]
    with pytest.raises(KeyError):
        replica.pair_differences(found, PERIOD)


def write_wave(path, vdd=0.7, count=6):
    """A wrdata file of trapezoid clocks with rising edges centred on SIDES: differential ones swing 0.3 V each
    way around zero, single-ended ones from 0 to vdd."""
    time = np.arange(0, 0.3e-9 + count * PERIOD, 0.25 * PS)
    columns = [time]
    for name in replica.NODES:
        phase = np.mod(time - 0.3e-9 - SIDES[name] * PS + 10 * PS, PERIOD)
        shape = np.clip(phase / (20 * PS), 0, 1) - np.clip((phase - PERIOD / 2) / (20 * PS), 0, 1)
        columns.append(0.6 * shape - 0.3 if name in replica.DIFFERENTIAL else vdd * shape)
    header = "time " + " ".join(replica.NODES)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.9e")


def test_pairs_of_a_written_wave(tmp_path):
    write_wave(tmp_path / "wave.txt")
    wave = replica.measure.read_wrdata(tmp_path / "wave.txt", replica.NODES)
    found = replica.pair_differences(replica.rising_edges(wave, 0.7), PERIOD)
    assert found["d2s"]["difference"] == pytest.approx(1 * PS, abs=0.05 * PS)
    assert found["splitters"]["difference"] == pytest.approx(3.5 * PS, abs=0.05 * PS)
    assert found["converters"]["difference"] == pytest.approx(-1 * PS, abs=0.05 * PS)


def test_wave_without_a_node_or_with_words_fails(tmp_path):
    write_wave(tmp_path / "wave.txt")
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join([lines[0].replace(" fb", ""), *(" ".join(line.split()[:-1])
                                                                               for line in lines[1:])]) + "\n")
    with pytest.raises(MeasureError):
        replica.measure.read_wrdata(tmp_path / "short.txt", replica.NODES)
    (tmp_path / "garbled.txt").write_text("\n".join([*lines[:50], "0.1 nan-ish", *lines[51:]]) + "\n")
    with pytest.raises(MeasureError):
        replica.measure.read_wrdata(tmp_path / "garbled.txt", replica.NODES)


# Sums and the worst seed

def test_predicted_error_adds_the_arbiter_with_its_sign():
    assert replica.predicted_error({"d2s": 1 * PS, "splitters": -3 * PS}, 0.5 * PS) == pytest.approx(-1.5 * PS)


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_worst_seed_is_farthest_from_zero_in_either_order(order):
    values = {1: 2.0 * PS, 2: -4.5 * PS, 3: 4.0 * PS}
    assert replica.worst_seed({seed: values[seed] for seed in order}) == 2


def test_worst_seed_of_nothing_or_a_garbled_sum_fails():
    with pytest.raises(MeasureError):
        replica.worst_seed({})
    with pytest.raises(MeasureError):
        replica.worst_seed({1: 1 * PS, 2: float("nan")})


def test_loop_shift_counts_the_replica_path_and_the_reference_converter():
    def found(replica_sides, reference):
        pairs = {pair: {"own": 0.0, "replica": 0.0} for pair in replica.PAIRS}
        for pair, value in replica_sides.items():
            pairs[pair]["replica"] = value
        pairs["converters"]["own"] = reference
        return {"pairs": pairs}
    results = {None: found({"d2s": 20 * PS}, 20 * PS), 1: found({"d2s": 22 * PS, "splitters": 1 * PS}, 19 * PS)}
    assert replica.loop_shift(results, 1) == pytest.approx(4 * PS)
