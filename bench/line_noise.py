#!/usr/bin/env python3
"""Delay line thermal jitter"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from dac_code import FIXED_LSB
import measure
import ngspice
from measure import MeasureError

BOLTZMANN = 1.380649e-23
LINE = Path(__file__).resolve().parents[1] / "spice" / "delay_line.sp"
UNIT_CURRENT = 20e-9
PERIOD = 1 / 3.2e9
CLOCK_START = 0.2e-9
RAMP = 50e-12
# Integrate the output noise to 1 THz, far past the 1.6 GHz jitter band: each edge samples the whole noise
# voltage, and the sampling folds all of it into that band.
BAND = (1e6, 1e12)
POINTS_PER_DECADE = 20
# Read the load capacitance at 10 MHz, where all of it counts. Above a few GHz the apparent capacitance falls
# toward 5 fF as the diode stacks' inner gates drop out, which would give a smaller F for the same jitter.
LOAD_FREQUENCY = 10e6
AGREEMENT = 0.01
SLEW_NAMES = ("t_in_rise", "t_out_rise", "slew_rise", "level_rise", "t_in_fall", "t_out_fall", "slew_fall", "level_fall")
GROUPS = {"input_pair": ("xcell.nmn", "xcell.nmp"),
          "tail": ("xcell.nmt",),
          "diode_loads": ("xcell.npd",),
          "vbp_loads": ("xcell.npb",),
          "next_cell": ("xnext.",),
          "line_bias": ("xbias.",)}


def dac_current(code):
    """The DAC's output current into line_bias at a code."""
    if not 0 <= code <= 1023:
        raise ValueError(f"code {code} is outside 0 to 1023")
    return (FIXED_LSB + code) * UNIT_CURRENT


# Decks

def bias_lines(corner, code, title):
    """Title, includes, supply and line_bias fed with the DAC's current."""
    return [f"* {title}",
            f'.include "{corner.header}"',
            f'.include "{corner.netlist}"',
            "vdd vdd 0 {vdd}",
            "ven en 0 {vdd}",
            # Stand in an ideal sink for the DAC
            f"iin_dac iin 0 {dac_current(code):.6g}",
            "xbias iin en vbn vbp vdd 0 line_bias"]


def slew_deck(corner, code):
    """Two shaping cells, the cell under test and its next cell, clocked at 3.2 GHz."""
    stop = CLOCK_START + 3 * PERIOD
    width = PERIOD / 2 - RAMP
    lines = bias_lines(corner, code, f"delay cell edge at code {code}")
    lines += [f"vck_t ck_t 0 pulse({{vdd-0.3}} {{vdd}} {CLOCK_START:.6g} {RAMP:.6g} {RAMP:.6g} {width:.6g} {PERIOD:.6g})",
              f"vck_c ck_c 0 pulse({{vdd}} {{vdd-0.3}} {CLOCK_START:.6g} {RAMP:.6g} {RAMP:.6g} {width:.6g} {PERIOD:.6g})",
              "xfirst ck_t ck_c ap an vbn vbp vdd 0 delay_cell",
              "xsecond ap an inp inn vbn vbp vdd 0 delay_cell",
              "xcell inp inn outp outn vbn vbp vdd 0 delay_cell",
              "xnext outp outn lp ln vbn vbp vdd 0 delay_cell",
              *(f"cw_{node} {node} 0 {{cwire}}" for node in ("ap", "an", "inp", "inn", "outp", "outn"))]

    # Measure the second edges
    lines += [".control", "set num_threads=1", "option numdgt=12",
              f"tran 1p {stop:.6g} 0 1p",
              "let din = v(inp) - v(inn)",
              "let dout = v(outp) - v(outn)",
              "let slope = deriv(dout)"]
    for edge in ("rise", "fall"):
        lines += [f"meas tran t_in_{edge} when din=0 {edge}=2",
                  f"meas tran t_out_{edge} when dout=0 {edge}=2",
                  f"meas tran slew_{edge} find slope when dout=0 {edge}=2",
                  f"meas tran level_{edge} find v(inp) when din=0 {edge}=2"]
    lines += [f"print {' '.join(SLEW_NAMES)} > slew.txt", *ngspice.reached_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def noise_deck(corner, code, level):
    """The cell under test held at its switching point with a next cell as load."""
    start, stop = BAND
    lines = bias_lines(corner, code, f"delay cell noise at code {code}")
    lines += [f"vcm cm 0 {level:.6g}",
              "vin inp cm dc 0 ac 1",
              "ein inn cm inp cm -1",
              "xcell inp inn outp outn vbn vbp vdd 0 delay_cell",
              "xnext outp outn lp ln vbn vbp vdd 0 delay_cell",
              "cw_outp outp 0 {cwire}",
              "cw_outn outn 0 {cwire}",
              "iload outn outp dc 0 ac 0"]

    # Run the noise first, so that its plots are noise1 and noise2
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "op",
              "let tail = @n.xcell.nmt[ids]",
              "print tail > operating.txt",
              f"noise v(outp,outn) vin dec {POINTS_PER_DECADE} {start:g} {stop:g} 1",
              "setplot noise1",
              "wrdata spectrum.txt onoise_spectrum",
              "setplot noise2",
              "print all > totals.txt"]

    # Measure the output impedance
    lines += ["alter @vin[acmag]=0",
              "alter @iload[acmag]=1",
              f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}",
              "let load_re = real(v(outp) - v(outn))",
              "let load_im = imag(v(outp) - v(outn))",
              "print load_re load_im > load.txt",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Noise output

def read_spectrum(path):
    """Frequencies and output noise densities in V/sqrt(Hz) from a wrdata file of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0][1]
    if [word.lower() for word in header.split()] != ["frequency", "onoise_spectrum"]:
        raise MeasureError(f"{path} has the header '{header.strip()}', not frequency and onoise_spectrum")
    rows = []
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path} line {number} holds {len(words)} values, not 2")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers: '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows, fewer than two")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def band_power(frequency, density):
    """Integral of density squared over frequency, each interval taken as a power law.

    ngspice integrates its own totals the same way, so the two agree on a log grid.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise MeasureError("the spectrum needs at least two points with one density each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("the spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the spectrum's frequencies are not positive and rising")
    if np.any(density < 0):
        raise MeasureError("the spectrum holds a negative density")
    power = density ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if p1 <= 0 or p2 <= 0:
            total += (p1 + p2) / 2 * (f2 - f1)
            continue
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    if not total > 0:
        raise MeasureError("the spectrum integrates to no noise")
    return total


def device_totals(text):
    """Each device's integrated output noise in V rms, from the lines that print all gives for noise2.

    A device prints its sum under its own name and each source under that name with a suffix, and OSDI devices
    print some sources twice, so only the names that others extend with an underscore are kept.
    """
    values = {}
    for name, value in re.findall(r"^onoise_total_(\S+)\s*=\s*(\S+)", text, re.M):
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"the output noise of {name} reads '{value}', not a number") from None
        if not math.isfinite(number) or number < 0:
            raise MeasureError(f"the output noise of {name} is {number}")
        values.setdefault(name, number)
    extended = {name[:index] for name in values for index, letter in enumerate(name) if letter == "_"}
    totals = {name: value for name, value in values.items() if name in extended}
    if not totals:
        raise MeasureError("no device's output noise was printed")
    return totals


def noise_shares(totals, total):
    """Percent of the output noise power from each group of devices, with the rest under other."""
    shares = {group: 0.0 for group in GROUPS} | {"other": 0.0}
    for name, value in totals.items():
        path = name.split(".", 1)[-1]
        group = next((group for group, prefixes in GROUPS.items() if path.startswith(prefixes)), "other")
        shares[group] += value ** 2
    power = sum(shares.values())
    if abs(power - total ** 2) > AGREEMENT * total ** 2:
        raise MeasureError(f"the devices' noise adds to {math.sqrt(power):.4g} V, not the total {total:.4g} V")
    return {group: 100 * value / total ** 2 for group, value in shares.items()}


def load_from_impedance(real, imaginary, frequency):
    """Capacitance and conductance of each output to ground, from the differential impedance between them."""
    admittance = 2 / complex(real, imaginary)
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if not (math.isfinite(capacitance) and capacitance > 0 and admittance.real > 0):
        raise MeasureError(f"the output impedance {real:.4g}{imaginary:+.4g}j ohm gives no positive load")
    return capacitance, admittance.real


# Jitter

# Take the jitter a cell adds to an edge as sigma^2 = F * (2kT/C_load) / slew^2, with F the differential output
# noise at the switching point over the 2kT/C_load that the loads' own kT/C on each output would give, and slew
# the differential one at the crossing; this equals the integrated output noise over the slew squared.

def noise_factor(variance, load, temp_c):
    """Output noise over the 2kT/C of the two load capacitors."""
    return variance / (2 * BOLTZMANN * (temp_c + 273.15) / load)


def cell_jitter(factor, load, slew, temp_c):
    """Rms time error one cell adds to an edge, in seconds."""
    if not (factor > 0 and load > 0 and slew > 0):
        raise MeasureError(f"no jitter from factor {factor}, load {load} F and slew {slew} V/s")
    return math.sqrt(factor * 2 * BOLTZMANN * (temp_c + 273.15) / load) / slew


def line_cells(path=LINE):
    """Number of delay cells that the line chains."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    count = len(re.findall(r"^x\S+\s.*\bdelay_cell\s*$", path.read_text(), re.M | re.I))
    if not count:
        raise MeasureError(f"{path} chains no delay_cell")
    return count


def line_jitter(cell, cells):
    """Rms jitter of cells whose noise is independent."""
    return math.sqrt(cells) * cell


def figures_from(spectrum, totals_text, load_text, operating_text, slew_text, temp_c, cells):
    """The cell's and the line's noise figures from the two runs' outputs."""
    # Integrate the output noise
    frequency, density = read_spectrum(spectrum)
    variance = band_power(frequency, density)
    total = measure.read_values(totals_text, ["onoise_total"])["onoise_total"]
    if abs(variance - total ** 2) > AGREEMENT * total ** 2:
        raise MeasureError(f"the spectrum integrates to {math.sqrt(variance):.4g} V, but ngspice gives {total:.4g} V")
    shares = noise_shares(device_totals(totals_text), total)

    # Read the load and the edges
    impedance = measure.read_values(load_text, ["load_re", "load_im"])
    load, conductance = load_from_impedance(impedance["load_re"], impedance["load_im"], LOAD_FREQUENCY)
    tail = measure.read_values(operating_text, ["tail"])["tail"]
    edges = measure.read_values(slew_text, SLEW_NAMES)

    # Take the slower edge
    slew = min(abs(edges["slew_rise"]), abs(edges["slew_fall"]))
    delay = (edges["t_out_rise"] - edges["t_in_rise"] + edges["t_out_fall"] - edges["t_in_fall"]) / 2

    # Work out the jitter
    factor = noise_factor(variance, load, temp_c)
    cell = cell_jitter(factor, load, slew, temp_c)
    figures = {"cell_noise_factor": factor,
               "cell_jitter_fs": cell * 1e15,
               "line_jitter_rms_ps": line_jitter(cell, cells) * 1e12,
               "line_cells": cells,
               "cell_output_noise_mv": math.sqrt(variance) * 1e3,
               "cell_load_ff": load * 1e15,
               "cell_slew_v_per_ns": slew * 1e-9,
               "cell_delay_ps": delay * 1e12,
               "cell_output_tau_ps": load / conductance * 1e12,
               "cell_tail_ua": tail * 1e6}
    return figures | {f"cell_noise_{group}_pct": share for group, share in shares.items()}


def printed(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no {path}")
    return path.read_text(errors="replace")


def line_noise(corner, folder, code):
    """Noise factor of one delay cell biased as in the line at a code, and the jitter of the whole line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"line noise at {corner.name}, code {code}, {dac_current(code) * 1e6:.2f} uA from the DAC", flush=True)

    # Clear earlier outputs
    for name in ("slew.txt", "spectrum.txt", "totals.txt", "load.txt", "operating.txt"):
        (folder / name).unlink(missing_ok=True)

    # Find the switching point
    text, stop = slew_deck(corner, code)
    _, slew_cpu = ngspice.run(text, folder, "slew", stop_time=stop)
    slew_text = printed(folder, "slew.txt")
    edges = measure.read_values(slew_text, SLEW_NAMES)
    level = (edges["level_rise"] + edges["level_fall"]) / 2
    print(f"  crossing at {level:.4f} V, differential slew {edges['slew_rise'] * 1e-9:.3f} and "
          f"{edges['slew_fall'] * 1e-9:.3f} V/ns", flush=True)

    # Run the noise there
    _, noise_cpu = ngspice.run(noise_deck(corner, code, level), folder, "noise")
    figures = figures_from(folder / "spectrum.txt", printed(folder, "totals.txt"), printed(folder, "load.txt"),
                           printed(folder, "operating.txt"), slew_text, corner.temp, line_cells())
    figures["line_noise_cpu_s"] = slew_cpu + noise_cpu

    # Report the figures
    print(f"  F {figures['cell_noise_factor']:.2f} on {figures['cell_load_ff']:.2f} fF, "
          f"{figures['cell_output_noise_mv']:.3f} mV rms at the output, {figures['cell_jitter_fs']:.0f} fs a cell, "
          f"{figures['line_jitter_rms_ps']:.3f} ps for {figures['line_cells']} cells", flush=True)
    shares = ", ".join(f"{group.replace('_', ' ')} {figures[f'cell_noise_{group}_pct']:.1f}%" for group in (*GROUPS, "other"))
    print(f"  output noise power by source: {shares}", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("code", type=int, help="DAC code, such as the lock code")
    parser.add_argument("--folder", type=Path, help="run folder (default: line_noise in the corner's folder)")
    arguments = parser.parse_args()
    return ngspice.bench_main("line noise bench",
                              lambda corner: line_noise(corner, arguments.folder or corner.folder / "line_noise", arguments.code))


if __name__ == "__main__":
    sys.exit(main())
