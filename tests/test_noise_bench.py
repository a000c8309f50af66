"""Random jitter sums from known sensitivities and densities"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import noise_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.25e-12


def rectangle(height, width, step=STEP):
    count = int(round(width / step))
    return np.full(count, height)


# White and flicker sums

def test_white_variance_is_half_the_density_times_the_squared_sensitivity():
    # 2e-24 A^2/Hz on 1e5 s/C over 20 ps: 0.5 * 2e-24 * 1e10 * 20e-12 = 2e-25 s^2
    sensitivity = rectangle(1e5, 20e-12)
    density = np.full(len(sensitivity), 2e-24)
    assert noise_bench.white_variance(density, sensitivity, STEP) == pytest.approx(2e-25, rel=1e-9)


def test_white_variance_grows_with_the_square_of_the_sensitivity():
    sensitivity = rectangle(1e5, 20e-12)
    density = np.full(len(sensitivity), 2e-24)
    single = noise_bench.white_variance(density, sensitivity, STEP)
    assert noise_bench.white_variance(density, 2 * sensitivity, STEP) == pytest.approx(4 * single)
    assert noise_bench.white_variance(density, -sensitivity, STEP) == pytest.approx(single)


def test_flicker_variance_takes_the_dc_gain_over_the_band():
    # gain = sqrt(1e-15) * 1e5 * 20e-12 = 6.325e-14 s/sqrt(A^2); times ln(1600) for 1/f from 1 MHz to 1.6 GHz
    sensitivity = rectangle(1e5, 20e-12)
    coefficient = np.full(len(sensitivity), 1e-15)
    expected = (math.sqrt(1e-15) * 1e5 * 20e-12) ** 2 * math.log(1.6e9 / 1e6)
    assert noise_bench.flicker_variance(coefficient, 1.0, sensitivity, STEP) == pytest.approx(expected, rel=1e-9)


def test_flicker_gain_cancels_across_a_sign_change():
    sensitivity = np.concatenate([rectangle(1e5, 10e-12), rectangle(-1e5, 10e-12)])
    coefficient = np.full(len(sensitivity), 1e-15)
    assert noise_bench.flicker_variance(coefficient, 1.0, sensitivity, STEP) == pytest.approx(0.0, abs=1e-40)


def test_flicker_band_other_exponent():
    # integral of f^-1.2 from 1e6 to 1.6e9 = (1.6e9^-0.2 - 1e6^-0.2) / -0.2
    expected = (1.6e9 ** -0.2 - 1e6 ** -0.2) / -0.2
    assert noise_bench.flicker_band(1.0, 1.2) == pytest.approx(expected, rel=1e-12)


def test_split_density_recovers_white_and_flicker():
    white, coefficient = 4e-24, 1e-17
    low_f, high_f = noise_bench.NOISE_FREQUENCIES

    def at(frequency):
        flicker = coefficient / frequency
        return math.sqrt(white + flicker), math.sqrt(flicker)

    found = noise_bench.split_density(at(low_f), at(high_f))
    assert found[0] == pytest.approx(white, rel=1e-9)
    assert found[1] == pytest.approx(coefficient, rel=1e-9)
    assert found[2] == pytest.approx(1.0, abs=1e-9)


def test_split_density_without_flicker():
    assert noise_bench.split_density((2e-12, 0.0), (2e-12, 0.0)) == (pytest.approx(4e-24), 0.0, 1.0)


def test_mismatched_inputs_fail():
    with pytest.raises(MeasureError):
        noise_bench.white_variance(np.ones(3), np.ones(4), STEP)
    with pytest.raises(MeasureError):
        noise_bench.white_variance(-np.ones(3), np.ones(3), STEP)
    with pytest.raises(MeasureError):
        noise_bench.flicker_variance(np.ones(3), 1.0, np.ones(2), STEP)


# Device sensitivity

def block_with(sensitivities, centers):
    return noise_bench.Block("tst", "line", [], sensitivities, centers, [0.0, 1e-10], 0.0)


def test_device_sensitivity_is_drain_less_source():
    grid = np.arange(0, 100e-12, STEP)
    offsets = np.array([-10e-12, 0.0, 10e-12])
    block = block_with({"a": (offsets, np.array([0.0, 2e5, 0.0])), "b": (offsets, np.array([0.0, 5e4, 0.0]))},
                       {"a": 50e-12, "b": 50e-12})
    forward = noise_bench.Element("x.nm1", ["a", "g", "b", "vss"], "nmos_lvt", [])
    backward = noise_bench.Element("x.nm2", ["b", "g", "a", "vss"], "nmos_lvt", [])
    at_center = np.argmin(abs(grid - 50e-12))
    assert noise_bench.block_sensitivity(block, forward, grid)[at_center] == pytest.approx(1.5e5)
    assert noise_bench.block_sensitivity(block, backward, grid)[at_center] == pytest.approx(-1.5e5)


def test_device_sensitivity_is_zero_outside_the_kicks_and_on_rails():
    grid = np.arange(0, 100e-12, STEP)
    offsets = np.array([-10e-12, 0.0, 10e-12])
    block = block_with({"a": (offsets, np.array([1e5, 2e5, 1e5]))}, {"a": 50e-12})
    device = noise_bench.Element("x.np1", ["a", "g", "vdd", "vdd"], "pmos_lvt", [])
    found = noise_bench.block_sensitivity(block, device, grid)
    assert found[np.argmin(abs(grid - 20e-12))] == 0.0
    assert found[np.argmin(abs(grid - 50e-12))] == pytest.approx(2e5)
    resistor = noise_bench.Element("x.r1", ["vdd", "a"], None, ["1k"])
    assert noise_bench.block_sensitivity(block, resistor, grid)[np.argmin(abs(grid - 50e-12))] == pytest.approx(-2e5)


def test_node_sensitivities_divide_by_the_charge_and_skip_the_other_kicks():
    stream = noise_bench.Stream("line", ["a", "b"], {"a": 0.0, "b": 0.0}, (-10e-12, 10e-12), 3, "out")
    assert [entry[2] for entry in stream.schedule[6:]] == [0.0, 0.0]
    stream.schedule.append(("a", 0.0, 2 * noise_bench.KICK_CHARGE))
    effects = np.array([1e-13, 2e-13, 3e-13, -1e-13, -2e-13, -3e-13, 4e-15, -6e-15, 4e-13])
    found = noise_bench.node_sensitivities(stream, effects)
    assert np.allclose(found["a"][1], np.array([1e-13, 2e-13, 3e-13]) / noise_bench.KICK_CHARGE)
    assert np.allclose(found["b"][1], np.array([-1e-13, -2e-13, -3e-13]) / noise_bench.KICK_CHARGE)
    assert np.allclose(found["a"][0], [-10e-12, 0.0, 10e-12])
    assert noise_bench.kick_floor(stream, effects) == pytest.approx(6e-15)


# Edges

def periodic_edges(phase, count, shifts=()):
    edges = noise_bench.cycle_start(np.arange(count)) + phase
    for index, shift in shifts:
        edges[index] += shift
    return edges


def test_edge_shifts_sign_and_size():
    edges = periodic_edges(100e-12, 10, [(6, 0.5e-12), (7, -0.25e-12)])
    phase, spread = noise_bench.phase_of(edges, [3, 4])
    assert phase == pytest.approx(100e-12)
    assert spread == pytest.approx(0.0, abs=1e-18)
    found = noise_bench.edge_shifts(edges, phase, range(5, 9))
    assert np.allclose(found, [0.0, 0.5e-12, -0.25e-12, 0.0], atol=1e-18)


def test_phase_across_the_cycle_boundary():
    edges = periodic_edges(noise_bench.PERIOD - 1e-12, 6)
    edges[3] += 2e-12
    phase, spread = noise_bench.phase_of(edges, [2, 3])
    assert phase == pytest.approx(noise_bench.PERIOD, abs=1e-15)
    assert spread == pytest.approx(2e-12, abs=1e-15)


def test_missing_edge_fails():
    edges = np.delete(periodic_edges(100e-12, 10), 6)
    with pytest.raises(MeasureError):
        noise_bench.edge_shifts(edges, 100e-12, range(5, 8))
    with pytest.raises(MeasureError):
        noise_bench.phase_of(edges, [5, 6])


def test_delay_between_wraps_into_one_period():
    assert noise_bench.delay_between(300e-12, 20e-12) == pytest.approx(20e-12 + noise_bench.PERIOD - 300e-12)
    assert noise_bench.delay_between(20e-12, 45e-12) == pytest.approx(25e-12)


# Group sums

def test_groups_sum_each_source_once_in_either_order():
    sources = [("a", ("line", 4e-26, 1e-26)), ("b", ("splitters", 9e-26, 0.0)), ("c", ("line", 1e-26, 0.0))]
    forward = noise_bench.group_variances(dict(sources), {})
    backward = noise_bench.group_variances(dict(reversed(sources)), {})
    for groups in (forward, backward):
        assert groups["line"]["white"] == pytest.approx(5e-26)
        assert groups["line"]["flicker"] == pytest.approx(1e-26)
        assert groups["splitters"]["white"] == pytest.approx(9e-26)
    figures = noise_bench.jitter_figures(forward)
    assert figures["random_jitter_rms_ps"] == pytest.approx(math.sqrt(15e-26) * 1e12)
    assert figures["random_jitter_splitters_pct"] == pytest.approx(60.0)
    assert figures["random_jitter_line_ps"] == pytest.approx(math.sqrt(6e-26) * 1e12)


def test_bias_variance_splits_by_device_and_keeps_the_rest():
    bias = {"line": {"variance": 5e-26, "devices": {"xline_bias.nmrt": 3e-26, "xdac.nrtop": 1e-26}},
            "rx": {"variance": 4e-26, "devices": {"xrx.namp_r": 2.5e-26, "xbias.nmo2b": 1.5e-26}}}
    groups = noise_bench.group_variances({}, bias)
    assert groups["bias_and_dac"]["bias"] == pytest.approx(3e-26 + 1e-26 + 1e-26 + 1.5e-26)
    assert groups["clk_rx"]["bias"] == pytest.approx(2.5e-26)


def test_bias_devices_over_their_output_fail():
    bias = {"line": {"variance": 1e-26, "devices": {"xline_bias.nmrt": 3e-26}}}
    with pytest.raises(MeasureError):
        noise_bench.group_variances({}, bias)


def test_unknown_group_and_no_jitter_fail():
    with pytest.raises(MeasureError):
        noise_bench.group_variances({"a": ("nowhere", 1e-26, 0.0)}, {})
    with pytest.raises(MeasureError):
        noise_bench.jitter_figures(noise_bench.group_variances({}, {}))


def test_averaging_over_the_line_lowers_only_fast_noise():
    frequency = np.logspace(6, math.log10(1.6e9), 61)
    density = np.full(len(frequency), 1e-15)
    plain = noise_bench.averaged_power(frequency, density, 0.0)
    assert plain == pytest.approx(1e-30 * (1.6e9 - 1e6), rel=1e-6)
    averaged = noise_bench.averaged_power(frequency, density, 840e-12)
    assert 0.3 * plain < averaged < 0.9 * plain


# Device noise output

def test_read_densities_takes_total_and_flicker():
    text = (CASES / "noise_densities.txt").read_text()
    found = noise_bench.read_densities(text, ["cel0s0", "cel1s0"])
    assert found["cel0s0"] == (pytest.approx(2.452720e-11), pytest.approx(2.323411e-11))
    assert found["cel1s0"] == (pytest.approx(2.287911e-12), pytest.approx(1.388479e-12))


def test_missing_or_garbled_density_fails():
    text = (CASES / "noise_densities.txt").read_text()
    with pytest.raises(MeasureError):
        noise_bench.read_densities(text, ["cel0s0", "cel2s0"])
    with pytest.raises(MeasureError):
        noise_bench.read_densities((CASES / "noise_densities_garbled.txt").read_text(), ["cel0s0", "cel1s0"])


# Netlist

def test_netlist_reader_finds_devices_and_internal_nets():
    cells = noise_bench.subcircuits((CASES / "noise_cells.sp").read_text())
    assert cells["pair"]["ports"] == ["inp", "inn", "outp", "outn", "bias", "vdd", "vss"]
    parts, internal = noise_bench.block_parts(cells, "pair", "xp", ["a", "b", "c", "d", "vb", "vdd", "0"])
    names = [part.name for part in parts]
    assert names == ["xp.nm1", "xp.nm2", "xp.nmt", "xp.rl1", "xp.rl2"]
    assert parts[1].nodes == ["c", "b", "xp.tail", "0"]
    assert parts[1].params == ["nfin=4"]
    assert internal == ["xp.tail"]
    assert noise_bench.value_of(parts[3].params[0], {"rscale": 0.8}) == pytest.approx(12e3)
    assert noise_bench.value_of(parts[4].params[0], {"rscale": 0.8}) == pytest.approx(2e3)


def test_netlist_reader_refuses_what_it_cannot_use():
    cells = noise_bench.subcircuits((CASES / "noise_cells.sp").read_text())
    with pytest.raises(MeasureError):
        noise_bench.block_parts(cells, "wrapper", "xw", ["a", "b", "c", "d", "vb", "vdd", "0"])
    with pytest.raises(MeasureError):
        noise_bench.block_parts(cells, "nokit_cell", "xn", [])
    with pytest.raises(MeasureError):
        noise_bench.block_parts(cells, "pair", "xp", ["a", "b"])
    with pytest.raises(MeasureError):
        noise_bench.value_of("twelve", {})
    with pytest.raises(MeasureError):
        noise_bench.subcircuits("* nothing here\n")


def test_path_nodes_follow_the_edge_and_alias_the_cascode():
    cells = noise_bench.subcircuits((CASES / "noise_cells.sp").read_text())
    parts, internal = noise_bench.block_parts(cells, "stage", "xs", ["a", "b", "c", "d", "ir", "vdd", "0"])
    time = np.linspace(0, noise_bench.cycle_start(3), 2001)
    moving = 0.2 * np.sin(2 * np.pi * time / noise_bench.PERIOD)
    wave = {"time": time, **{f"v({node})": moving for node in ["a", "b", "c", "d", "xs.tail", "xs.mid", "xs.buf", "xs.rep"]},
            "v(xs.tail_en)": np.full(len(time), 0.05)}
    kicked, aliases = noise_bench.path_nodes(parts, ["a", "b"], internal + ["c", "d"], wave, 1)
    assert sorted(kicked) == ["c", "d", "xs.buf", "xs.mid", "xs.tail"]
    assert aliases == {"xs.tail_en": "xs.tail"}


def test_bias_device_columns_read_by_name():
    names = ["onoise_r.xline_bias.rsw", "onoise_n.xline_bias.nmrt"]
    frequency, columns = noise_bench.read_columns(CASES / "noise_bias_devices.txt", names)
    assert list(frequency) == [1e6, 1e7, 1e8]
    assert columns["onoise_n.xline_bias.nmrt"][0] == pytest.approx(2e-16)
    assert columns["onoise_r.xline_bias.rsw"][2] == pytest.approx(1e-16)


def test_bias_device_columns_missing_or_garbled_fail():
    with pytest.raises(MeasureError):
        noise_bench.read_columns(CASES / "noise_bias_devices.txt", ["onoise_n.xdac.nfcas"])
    with pytest.raises(MeasureError):
        noise_bench.read_columns(CASES / "noise_bias_devices_garbled.txt", ["onoise_n.xline_bias.nmrt"])
    with pytest.raises(MeasureError):
        noise_bench.read_columns(CASES / "noise_nothing_here.txt", ["onoise_n.xline_bias.nmrt"])


def test_bias_samples_cover_every_window():
    phases = noise_bench.sample_phases({"a": 50e-12, "b": 80e-12}, (-20e-12, 20e-12), 4e-12)
    assert phases[0] == pytest.approx(30e-12)
    assert phases[-1] == pytest.approx(100e-12)
    assert np.max(np.diff(phases)) <= 4e-12 + 1e-18


def test_instance_connects_ports_by_name():
    cells = noise_bench.subcircuits((CASES / "noise_cells.sp").read_text())
    line, nodes = noise_bench.instance(cells, "stage", "xs", {"inn": "b", "inp": "a", "outp": "c", "outn": "d", "iref": "ir"})
    assert line == "xs a b c d ir vdd 0 stage"
    with pytest.raises(MeasureError):
        noise_bench.instance(cells, "stage", "xs", {"inp": "a", "inn": "b"})


def test_block_variance_from_a_made_up_device():
    # One device from node a to ground, 1e5 s/C over 20 ps, 4e-24 A^2/Hz white and no flicker, three copies:
    # 3 * 0.5 * 4e-24 * 1e10 * 20e-12 = 1.2e-24 s^2
    offsets = np.array([-10e-12, 0.0, 10e-12])
    block = noise_bench.Block("tst", "line", [noise_bench.Element("x.nm1", ["a", "g", "0", "0"], "nmos_lvt", ["nfin=2"])],
                              {"a": (offsets, np.full(3, 1e5))}, {"a": 40e-12}, [30e-12, 50e-12], 0.0, count=3)
    white = (2e-12, 0.0)
    densities = {"tst0s0": (white, white), "tst0s1": (white, white)}
    found = noise_bench.block_variances(block, block.parts, densities, 25.0, 1.0)
    assert found["x.nm1"][0] == pytest.approx(1.2e-24, rel=0.03)
    assert found["x.nm1"][1] == 0.0
    with pytest.raises(MeasureError):
        noise_bench.block_variances(block, block.parts, {"tst0s0": (white, white)}, 25.0, 1.0)


def test_kicks_of_both_signs_cancel_the_time_step_shift():
    charge = noise_bench.GATE_CHARGE
    stream = noise_bench.Stream("output", ["a"], {"a": 0.0}, (-5e-12, 5e-12), 2, "dll_clk", charge, (1, -1))
    assert [entry[2] for entry in stream.schedule] == [charge, -charge, charge, -charge]
    artifact, sensitivity = -150e-15, np.array([2e4, -3e4])
    effects = np.array([artifact + sensitivity[0] * charge, artifact - sensitivity[0] * charge,
                        artifact + sensitivity[1] * charge, artifact - sensitivity[1] * charge])
    offsets, values = noise_bench.node_sensitivities(stream, effects)["a"]
    assert np.allclose(offsets, [-5e-12, 5e-12])
    assert np.allclose(values, sensitivity)
    assert noise_bench.kick_floor(stream, effects) == pytest.approx(150e-15)
