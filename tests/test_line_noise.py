"""Delay line noise from known spectra and a recorded run"""

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import line_noise  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KT = line_noise.BOLTZMANN * (25 + 273.15)


def log_grid(start=1e6, stop=1e12, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


def write_spectrum(path, frequency, density, header="frequency         onoise_spectrum"):
    rows = [f" {f:.12e}  {d:.12e} " for f, d in zip(frequency, density)]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def recorded(name):
    return (CASES / f"line_noise_tt_{name}.txt").read_text()


# Integration

def test_flat_spectrum_gives_density_squared_times_band():
    frequency = log_grid()
    power = line_noise.band_power(frequency, np.full(len(frequency), 3e-8))
    assert power == pytest.approx(9e-16 * (1e12 - 1e6), rel=1e-12)


def test_power_law_spectrum_is_integrated_exactly():
    frequency = log_grid()
    density = 1e-2 / frequency
    assert line_noise.band_power(frequency, density) == pytest.approx(1e-4 * (1 / 1e6 - 1 / 1e12), rel=1e-9)


def test_single_pole_spectrum_gives_its_arctangent_integral():
    frequency, pole, floor = log_grid(), 3e9, 3.4e-8
    density = floor / np.sqrt(1 + (frequency / pole) ** 2)
    known = floor ** 2 * pole * (math.atan(1e12 / pole) - math.atan(1e6 / pole))
    print(f"single pole at {pole:.3g} Hz: {line_noise.band_power(frequency, density):.6g} V^2 against {known:.6g} V^2")
    assert line_noise.band_power(frequency, density) == pytest.approx(known, rel=2e-3)


def test_doubled_noise_power_doubles_the_integral():
    frequency = log_grid()
    density = 3.4e-8 / np.sqrt(1 + (frequency / 3e9) ** 2)
    single = line_noise.band_power(frequency, density)
    assert line_noise.band_power(frequency, math.sqrt(2) * density) == pytest.approx(2 * single, rel=1e-12)


def test_silent_spectrum_fails_instead_of_giving_zero():
    frequency = log_grid()
    with pytest.raises(MeasureError, match="no noise"):
        line_noise.band_power(frequency, np.zeros(len(frequency)))


@pytest.mark.parametrize("bad, match", [(np.nan, "not finite"), (-1e-9, "negative")])
def test_spectrum_with_a_bad_density_fails(bad, match):
    frequency = log_grid()
    density = np.full(len(frequency), 3e-8)
    density[7] = bad
    with pytest.raises(MeasureError, match=match):
        line_noise.band_power(frequency, density)


def test_falling_frequency_fails():
    with pytest.raises(MeasureError, match="rising"):
        line_noise.band_power([1e6, 1e8, 1e7], [1e-8, 1e-8, 1e-8])


# Reading the noise output

def test_recorded_spectrum_agrees_with_its_total():
    frequency, density = line_noise.read_spectrum(CASES / "line_noise_tt_spectrum.txt")
    assert len(frequency) == 121
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e12)
    total = measure.read_values(recorded("totals"), ["onoise_total"])["onoise_total"]
    assert math.sqrt(line_noise.band_power(frequency, density)) == pytest.approx(total, rel=1e-3)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        line_noise.read_spectrum(tmp_path / "spectrum.txt")


def test_empty_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        line_noise.read_spectrum(path)


def test_spectrum_of_another_vector_fails(tmp_path):
    path = write_spectrum(tmp_path / "spectrum.txt", log_grid(), np.full(121, 3e-8), header="frequency inoise_spectrum")
    with pytest.raises(MeasureError, match="header"):
        line_noise.read_spectrum(path)


def test_garbled_spectrum_fails():
    with pytest.raises(MeasureError, match="line 42 is not numbers"):
        line_noise.read_spectrum(CASES / "line_noise_spectrum_garbled.txt")


def test_spectrum_with_one_row_fails(tmp_path):
    path = write_spectrum(tmp_path / "spectrum.txt", [1e6], [3e-8])
    with pytest.raises(MeasureError, match="fewer than two"):
        line_noise.read_spectrum(path)


def test_spectrum_with_a_short_row_fails(tmp_path):
    path = write_spectrum(tmp_path / "spectrum.txt", log_grid(), np.full(121, 3e-8))
    path.write_text(path.read_text() + " 1.1e12\n")
    with pytest.raises(MeasureError, match="holds 1 values"):
        line_noise.read_spectrum(path)


def test_device_totals_keep_sums_and_skip_sources():
    text = ("onoise_total = 5.0e-03\n"
            "onoise_total_n.xcell.nmn1 = 3.0e-03\n"
            "onoise_total_n.xcell.nmn1_id = 0.0e+00\n"
            "onoise_total_n.xcell.nmn1_id = 2.9e-03\n"
            "onoise_total_r.xbias.rsw = 4.0e-03\n"
            "onoise_total_r.xbias.rsw_thermal = 4.0e-03\n")
    assert line_noise.device_totals(text) == {"n.xcell.nmn1": 3.0e-3, "r.xbias.rsw": 4.0e-3}
    shares = line_noise.noise_shares(line_noise.device_totals(text), 5.0e-3)
    assert shares["input_pair"] == pytest.approx(36) and shares["line_bias"] == pytest.approx(64)


def test_garbled_device_total_fails():
    with pytest.raises(MeasureError, match="xcell.npbn"):
        line_noise.device_totals("onoise_total_n.xcell.npbn = 1.2e-O3\nonoise_total_n.xcell.npbn_id = 1.2e-03\n")


def test_shares_that_miss_the_total_fail():
    with pytest.raises(MeasureError, match="adds to"):
        line_noise.noise_shares({"n.xcell.nmn1": 3.0e-3}, 5.0e-3)


def test_no_device_totals_fail():
    with pytest.raises(MeasureError, match="no device"):
        line_noise.device_totals("onoise_total = 5.0e-03\n")


# Load and formula

def test_rc_load_gives_its_capacitance_and_conductance():
    resistance, frequency = 7e3, line_noise.LOAD_FREQUENCY
    for capacitance in (7e-15, 14e-15):
        differential = 2 * resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
        load, conductance = line_noise.load_from_impedance(differential.real, differential.imag, frequency)
        assert load == pytest.approx(capacitance, rel=1e-9)
        assert conductance == pytest.approx(1 / resistance, rel=1e-9)


def test_inductive_load_fails():
    with pytest.raises(MeasureError, match="no positive load"):
        line_noise.load_from_impedance(1e4, 40.0, line_noise.LOAD_FREQUENCY)


def test_factor_of_one_gives_the_loads_own_jitter():
    jitter = line_noise.cell_jitter(1.0, 1e-15, 1e9, 25)
    assert jitter == pytest.approx(math.sqrt(2 * KT / 1e-15) / 1e9, rel=1e-12)
    assert line_noise.noise_factor(2 * KT / 1e-15, 1e-15, 25) == pytest.approx(1.0, rel=1e-12)


def test_doubled_capacitance_shows():
    assert line_noise.noise_factor(1e-6, 14e-15, 25) == pytest.approx(2 * line_noise.noise_factor(1e-6, 7e-15, 25))
    single = line_noise.cell_jitter(5.0, 7e-15, 9e9, 25)
    assert line_noise.cell_jitter(5.0, 14e-15, 9e9, 25) ** 2 == pytest.approx(single ** 2 / 2, rel=1e-12)


def test_doubled_noise_shows():
    factor = line_noise.noise_factor(1e-6, 7e-15, 25)
    assert line_noise.noise_factor(2e-6, 7e-15, 25) == pytest.approx(2 * factor, rel=1e-12)
    single = line_noise.cell_jitter(factor, 7e-15, 9e9, 25)
    assert line_noise.cell_jitter(2 * factor, 7e-15, 9e9, 25) ** 2 == pytest.approx(2 * single ** 2, rel=1e-12)


def test_factor_form_equals_output_noise_over_slew():
    variance, load, slew = 6.8e-6, 7.2e-15, 9.2e9
    factor = line_noise.noise_factor(variance, load, 25)
    assert line_noise.cell_jitter(factor, load, slew, 25) == pytest.approx(math.sqrt(variance) / slew, rel=1e-12)


def test_line_cells_are_counted_from_the_netlist(tmp_path):
    line = tmp_path / "line.sp"
    line.write_text(".subckt delay_line inp inn outp outn vbn vbp vdd vss\n"
                    + "".join(f"xc{index} a{index} b{index} a{index + 1} b{index + 1} vbn vbp vdd vss delay_cell\n" for index in range(6))
                    + "cw_a1 a1 vss {cwire}\n.ends delay_line\n")
    assert line_noise.line_cells(line) == 6


@pytest.mark.parametrize("text", ["", ".subckt delay_line a b\ncw a 0 1f\n.ends\n"])
def test_line_without_cells_fails(tmp_path, text):
    line = tmp_path / "line.sp"
    line.write_text(text)
    with pytest.raises(MeasureError):
        line_noise.line_cells(line)
    with pytest.raises(MeasureError):
        line_noise.line_cells(tmp_path / "none.sp")


def test_line_adds_its_cells_in_power():
    assert line_noise.line_jitter(100e-15, 32) == pytest.approx(math.sqrt(32) * 100e-15, rel=1e-12)


def test_no_slew_fails():
    with pytest.raises(MeasureError, match="no jitter"):
        line_noise.cell_jitter(5.0, 7e-15, 0.0, 25)


# Decks

def corner():
    return SimpleNamespace(header=Path("/pdk/header_tt.spice"), netlist=Path("/run/cells_tt.spice"))


def test_decks_bias_the_cell_from_the_dac_current_at_the_code():
    noise = line_noise.noise_deck(corner(), 336, 0.549)
    slew, stop = line_noise.slew_deck(corner(), 336)
    for text in (noise, slew):
        assert "iin_dac iin 0 2.464e-05" in text  # (896 + 336) LSB of 20 nA
        assert "set num_threads=1" in text
        assert "xcell inp inn outp outn vbn vbp vdd 0 delay_cell" in text
        assert "xnext outp outn lp ln vbn vbp vdd 0 delay_cell" in text
    assert "vcm cm 0 0.549" in noise
    assert "noise v(outp,outn) vin dec 20 1e+06 1e+12 1" in noise
    assert stop == pytest.approx(0.2e-9 + 3 / 3.2e9)


def test_code_outside_the_range_fails():
    with pytest.raises(ValueError, match="1024"):
        line_noise.noise_deck(corner(), 1024, 0.549)


# Recorded tt run

def recorded_figures(totals=None, slew=None):
    return line_noise.figures_from(CASES / "line_noise_tt_spectrum.txt", totals or recorded("totals"), recorded("load"),
                                   recorded("operating"), slew or recorded("slew"), 25.0, 32)


def test_recorded_run_gives_its_figures():
    figures = recorded_figures()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    assert figures["cell_noise_factor"] == pytest.approx(5.896, rel=1e-3)
    assert figures["cell_load_ff"] == pytest.approx(7.156, rel=1e-3)
    assert figures["cell_jitter_fs"] == pytest.approx(282.5, rel=1e-3)
    assert figures["line_jitter_rms_ps"] == pytest.approx(1.598, rel=1e-3)
    assert figures["cell_jitter_fs"] == pytest.approx(figures["cell_output_noise_mv"] * 1e-3 / (figures["cell_slew_v_per_ns"] * 1e9) * 1e15)
    shares = [value for name, value in figures.items() if name.startswith("cell_noise_") and name.endswith("_pct")]
    assert sum(shares) == pytest.approx(100, rel=1e-3)
    assert figures["cell_noise_input_pair_pct"] > figures["cell_noise_vbp_loads_pct"] > 40


def test_total_that_disagrees_with_the_spectrum_fails():
    totals = recorded("totals").replace("onoise_total = 2.604296250383e-03", "onoise_total = 2.404296250383e-03")
    with pytest.raises(MeasureError, match="spectrum integrates"):
        recorded_figures(totals=totals)


def test_missing_edge_fails():
    slew = "\n".join(line for line in recorded("slew").splitlines() if not line.startswith("slew_fall"))
    with pytest.raises(MeasureError, match="slew_fall"):
        recorded_figures(slew=slew)
