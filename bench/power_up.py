#!/usr/bin/env python3
"""Bias chain power-up"""

import argparse
import sys
from pathlib import Path

import numpy as np

import measure
import ngspice
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RAMP = 10e-9
RUN = 500e-9
STEP_CEILING = 100e-12
TOLERANCE = 0.01
# Judge the final value over the run's last fifth, which must stay within a tenth of the band
FINAL_SHARE = 0.2
FINAL_DRIFT = 0.1
WAVE = "power_up.txt"
COLUMNS = ("ref", "dac", "line", "swing")
# A chain that never starts settles too, at leakage currents, so each settled figure must reach a tenth of its
# design value at code 0 (bias_ref 10 uA, the DAC 20 uA, the line 1.5 mA, the swing 0.3 V)
FLOORS = {"ref": 1e-6, "dac": 2e-6, "line": 150e-6, "swing": 0.03}
BIT_PORTS = 21


# Deck

def deck(corner, ramp=RAMP, run=RUN, ceiling=STEP_CEILING):
    """Bias chain at code 0 with the whole line as its load, the clock held still and the supply ramped from 0 V."""
    stop = ramp + run
    supply, low = (f"pwl(0 0 {ramp:.6g} {{{level}}})" for level in ("vdd", "vdd-0.3"))
    lines = ["* vastdeskew bias chain power-up",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             f'.include "{ROOT / "spice" / "delay_line.sp"}"',
             f"vdd vdd 0 {supply}",
             f"ven en 0 {supply}",
             ".option rshunt=1e9"]

    # Hold the clock and the replica receiver's inputs at their static levels
    lines += [f"vck_t ck_t 0 {low}", f"vck_c ck_c 0 {supply}", f"vemu_p emu_p 0 {low}", f"vemu_n emu_n 0 {supply}"]

    # Meter the reference, the DAC's output and the line's supply
    lines += ["xbias iref_out iref_rx iref_aux vdd 0 bias_ref",
              "vm_ref iref_out iref_dac 0",
              "xdac " + " ".join(["0"] * BIT_PORTS) + " en iref_dac idac vdd 0 dac",
              "vm_dac iin idac 0",
              "xline_bias iin en vbn vbp vdd 0 line_bias",
              "vm_line vdd vdd_line 0",
              "xline rxp rxn linep linen vbn vbp vdd_line 0 delay_line",
              "xrx ck_t ck_c en rxp rxn iref_rx vdd 0 clk_rx",
              "xrx_r emu_p emu_n en rx_r_p rx_r_n iref_aux vdd 0 clk_rx_quarter",
              *(f"cw_{node} {node} 0 {{cwire}}" for node in ("iref_dac", "iref_rx", "iref_aux", "idac", "vbn", "vbp",
                                                              "rxp", "rxn", "linep", "linen", "rx_r_p", "rx_r_n"))]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran 10p {stop:.6g} 0 {ceiling:.6g}",
              "let dac = i(vm_dac)",
              "let line = i(vm_line)",
              "let swing = v(linep) - v(linen)",
              "let ref = i(vm_ref)",
              f"wrdata {WAVE} {' '.join(COLUMNS)} v(vbn) v(vbp)",
              *ngspice.reached_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# Settling

def settling_time(time, value, start, tolerance=TOLERANCE, what="value", floor=0.0):
    """Time from start until value comes within tolerance of its final value and stays there.

    The value must end positive and above floor, and hold still over the run's last FINAL_SHARE after start.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError(f"{what}: time and value differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{what}: a point is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time does not rise")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{what}: start {start:.4g} s lies outside the run")
    final = value[-1]
    if final <= 0:
        raise MeasureError(f"{what}: ends at {final:.4g}, not a positive value")
    if final < floor:
        raise MeasureError(f"{what}: ends at {final:.4g}, below {floor:.4g}, so the chain has not started")

    # Check that the end holds still
    window = time >= time[-1] - FINAL_SHARE * (time[-1] - start)
    drift = np.max(np.abs(value[window] - final)) / final
    if drift > FINAL_DRIFT * tolerance:
        raise MeasureError(f"{what}: moves {100 * drift:.3g}% over the last {100 * FINAL_SHARE:g}% of the run, "
                           f"so it has not settled")

    # Find the last exit from the band
    error = np.abs(value - final) - tolerance * final
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    crossing = time[last] + (time[last + 1] - time[last]) * error[last] / (error[last] - error[last + 1])
    return max(0.0, float(crossing - start))


def read_wave(path):
    return measure.read_wrdata(path, COLUMNS)


def start_figures(wave, ramp):
    """Start times after the supply ramp, and the settled currents and swing."""
    time = wave["time"]
    starts = {name: settling_time(time, np.abs(wave[name]) if name == "swing" else wave[name], ramp, what=name,
                                  floor=FLOORS[name])
              for name in COLUMNS}
    figures = {f"power_up_{name}_start_ns": seconds * 1e9 for name, seconds in starts.items()}

    # Count the line as running once its current and its swing are both settled
    figures["bias_start_ns"] = max(starts["line"], starts["swing"]) * 1e9
    figures["bias_ref_start_ns"] = starts["ref"] * 1e9
    figures["power_up_dac_ua"] = float(wave["dac"][-1]) * 1e6
    figures["power_up_line_ua"] = float(wave["line"][-1]) * 1e6
    figures["power_up_swing_mv"] = abs(float(wave["swing"][-1])) * 1e3
    figures["power_up_ref_ua"] = float(wave["ref"][-1]) * 1e6
    return figures


# Run

def power_up(corner, folder, ramp=RAMP, run=RUN, ceiling=STEP_CEILING):
    """Ramp the bias chain at the corner and return its start times and the run's CPU time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVE).unlink(missing_ok=True)
    print(f"bias chain power-up at {corner.name}: {ramp * 1e9:g} ns supply ramp, {run * 1e9:g} ns after it", flush=True)
    text, stop = deck(corner, ramp, run, ceiling)
    _, cpu = ngspice.run(text, folder, "power_up", stop_time=stop)
    figures = start_figures(read_wave(folder / WAVE), ramp)
    figures["power_up_cpu_s"] = cpu
    print(f"  bias_ref starts {figures['bias_ref_start_ns']:.2f} ns after the ramp, the DAC's current "
          f"{figures['power_up_dac_start_ns']:.2f} ns ({figures['power_up_dac_ua']:.2f} uA), the line's current "
          f"{figures['power_up_line_start_ns']:.2f} ns ({figures['power_up_line_ua']:.1f} uA) and its swing "
          f"{figures['power_up_swing_start_ns']:.2f} ns ({figures['power_up_swing_mv']:.1f} mV)", flush=True)
    return figures


# Whole top

# Hold the time step to 20 ps, since at 50 and 100 ps the ramp stopped on a time step too small within 7 ns
# (bias_ref's core and the clock's pad node)
TOP_CEILING = 20e-12
# Raise en_conv well after the bias start at slow devices and 0 C (230 ns), and after the bias timers' inverters
# have passed their threshold, since each draws a few uA while its RC input crosses it (about 700 ns there)
TOP_BIAS = 850e-9
TOP_RISE = 10e-9
TOP_HOLD = 80e-9
TOP_KEEP = 40e-9
# Judge the steady state by the supply and source currents. Off stacks and the flops' dynamic nodes discharge
# through leakage and rshunt over microseconds at 0 C, so their voltages still move while every current holds.
STEADY_CURRENT = 1e-4
CURRENT_FLOOR = 1e-6


def top_deck(pieces, controls, ramp=RAMP, ceiling=TOP_CEILING):
    """The whole top ramped from 0 V with the clock held still; en_conv rises once the bias chain has started.

    pieces holds the includes, the clock's source resistors and the top instance, and controls the level of each
    control input other than en_conv, each a fraction of vdd.
    """
    stop = TOP_BIAS + TOP_RISE + TOP_HOLD
    lines = [*pieces,
             f"vdd vdd 0 pwl(0 0 {ramp:.6g} {{vdd}})",
             f"vck_t src_t 0 pwl(0 0 {ramp:.6g} {{vdd-0.3}})",
             f"vck_c src_c 0 pwl(0 0 {ramp:.6g} {{vdd}})",
             *(f"v{name} {name} 0 pwl(0 0 {ramp:.6g} {{vdd*{share:g}}})" for name, share in controls.items()),
             f"ven_conv en_conv 0 pwl(0 0 {TOP_BIAS:.6g} 0 {TOP_BIAS + TOP_RISE:.6g} {{vdd}})"]

    # Keep a few points of the last stretch, whose two ends judge the steady state
    lines += [".option interp", ".control", "set num_threads=1", "set filetype=ascii",
              f"tran {TOP_KEEP / 4:.6g} {stop:.6g} {stop - TOP_KEEP:.6g} {ceiling:.6g}",
              "write state.raw", *ngspice.reached_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def window_ends(path):
    """Node voltages and source currents at the first and the last point of an ASCII rawfile, and its span."""
    variables, rows = ngspice.read_rawfile(path, least_points=2)
    table = np.array(rows)
    ends = {}
    for kind in ("voltage", "current"):
        found = [(index, words[1].removeprefix("v(").removesuffix(")") if kind == "voltage" else words[1])
                 for index, words in enumerate(variables) if len(words) >= 3 and words[2] == kind and "#" not in words[1]]
        ends[kind] = ({name: float(table[0, index]) for index, name in found},
                      {name: float(table[-1, index]) for index, name in found})
    if not ends["voltage"][1] or not ends["current"][1]:
        raise ngspice.SimulationError(f"{path} holds no node voltage or no source current")
    return ends["voltage"], ends["current"], float(table[-1, 0] - table[0, 0])


def steady_state(path, limit=STEADY_CURRENT, floor=CURRENT_FLOOR):
    """Node voltages at the end of the run, in which every source current above floor must have held within limit."""
    (first, last), (current_first, current_last), span = window_ends(path)
    moved = {name: abs(current_last[name] - current_first[name]) / abs(current_last[name])
             for name in current_last if abs(current_last[name]) > floor}
    if not moved:
        raise ngspice.SimulationError(f"{path} holds no source current above {floor * 1e6:g} uA")
    worst = max(moved, key=moved.get)
    if moved[worst] > limit:
        raise ngspice.SimulationError(f"no steady state: {worst} moved {100 * moved[worst]:.3g}% over the last "
                                      f"{span * 1e9:.1f} ns of the ramp")
    drift = {name: abs(last[name] - first[name]) for name in last}
    node = max(drift, key=drift.get)
    print(f"  steady: the currents above {floor * 1e6:g} uA hold within {100 * moved[worst]:.2g}% over the last "
          f"{span * 1e9:.1f} ns, worst {worst}, and the largest node move is {drift[node] * 1e3:.2f} mV at {node}",
          flush=True)
    return last


def top_ramp(pieces, controls, folder):
    """Ramp the whole top from 0 V and return its node voltages in the steady state that it reaches."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "state.raw").unlink(missing_ok=True)
    text, stop = top_deck(pieces, controls)
    print(f"whole top power-up: en_conv rises at {TOP_BIAS * 1e9:g} ns, run to {stop * 1e9:g} ns", flush=True)
    ngspice.run(text, folder, "top_ramp", stop_time=stop)
    return steady_state(folder / "state.raw")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: power_up in the corner's folder)")
    arguments = parser.parse_args()
    return ngspice.bench_main("power-up bench",
                              lambda corner: power_up(corner, arguments.folder or corner.folder / "power_up"))


if __name__ == "__main__":
    sys.exit(main())
