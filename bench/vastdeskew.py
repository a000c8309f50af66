#!/usr/bin/env python3
"""vastdeskew benches"""

import argparse
import importlib
import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import arbiter_sweep
import dac_steps
from dac_code import FIXED_LSB, bit_names, bits_of, delay_fit
import line_noise
import load_timing
import lock_judge
import logic_power
import measure
import line_probe
import ngspice
import open_loop_steps
import replica
import supply_gains
from measure import MeasureError
from ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
PERIOD_32 = 1 / 3.2e9
PERIOD_24 = 1 / 2.4e9
SWEEP_CODES = (0, 341, 682, 1023)
PHASE_STEP_PS = 60
PRESET_STEP = 8
SETTLE_UPDATES = 20
SPARE_UPDATES = 16
# Runs side by side: the cores that signoff grants the bench (OMP_NUM_THREADS, one a bench), or two by hand, since more
# runs than cores cost CPU time in cache and memory traffic as well as wall time
def granted_cores(environ=os.environ):
    """Cores granted to this bench, from OMP_NUM_THREADS as signoff sets it; 2 when it is not set."""
    text = environ.get("OMP_NUM_THREADS", "").strip()
    if not text:
        return 2
    try:
        cores = int(text)
    except ValueError:
        raise SystemExit(f"OMP_NUM_THREADS is {text!r}, not a whole number of cores") from None
    if cores < 1:
        raise SystemExit(f"OMP_NUM_THREADS is {cores}, fewer than one core")
    return cores


WORKERS = granted_cores()
START_UPDATES = 8
REJECTED_CODES = 48
START_TOLERANCE_PS = 5
START_SETTLE_PS = 2
LOOP_CODES = (0, 341, 682, 1023)
POWER_CORNER = "tt_0p70v_25c"
INITIAL = []
OPERATING_CODE = 0
CLOCK_START = 0.2e-9
# Taps every two cells: with slow devices at 0 C four cells at code 0 took 174 ps, over half a 3.2 GHz period,
# so a segment's delay could not be paired edge to edge
TAPS = tuple(range(0, 34, 2)) + (34,)
OWN_MODULES = {"noise": "noise_bench", "duty": "duty_bench", "standby": "standby_bench"}
SIGNALS = ("src", "rx", "line", "ref", "fb", "dll_clk")
LOGIC_NODES = ("v(upd_clk)", "v(lock)", "v(late)", "v(released)")


# Deck pieces

STAND_INS = []


def subcircuits(text, names, keep):
    """The text with the named subcircuits kept alone (keep) or taken out."""
    out, inside = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = words[1].lower() in names
        if inside == keep or (inside is None and not keep):
            out.append(line)
        if words[:1] and words[0].lower() == ".ends":
            inside = None
    return "\n".join(out) + "\n"


def netlist_includes(corner, folder):
    """The cells to include, with any behavioural stand-ins in place of their transistors."""
    if not STAND_INS:
        return [f'.include "{corner.netlist}"']
    names = {name.lower() for name in STAND_INS}
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells_with_stand_ins.spice"
    cells.write_text(subcircuits(corner.netlist.read_text(), names, keep=False)
                     + subcircuits((ROOT / "bench" / "stand_ins.sp").read_text(), names, keep=True))
    return [f'.include "{cells}"']


def head(corner, title, folder, extra=(), initial=True):
    """Title, models, cells and supply; extra lists more files to include, such as a mismatched top."""
    return [f"* {title}",
            f'.include "{corner.header}"',
            *netlist_includes(corner, folder),
            *([] if "delay_line" in STAND_INS else [f'.include "{ROOT / "spice" / "delay_line.sp"}"']),
            f'.include "{ROOT / "spice" / "vastdeskew_top.sp"}"',
            *(f'.include "{path}"' for path in extra),
            "vdd vdd 0 {vdd}",
            # Give the dynamic nodes of the flops a path to ground, without which no DC solution is found
            ".option rshunt=1e9 itl1=500",
            *(f'.include "{path}"' for path in (INITIAL if initial else ()))]


def input_clock(period, start=CLOCK_START):
    """Controller's clock: 0.3 V per side below vdd, 30 ps 20-80% edges, through 50 ohm per side."""
    ramp = 50e-12
    width = period / 2 - ramp
    return [f"vck_t src_t 0 pulse({{vdd-0.3}} {{vdd}} {start} {ramp} {ramp} {width} {period})",
            f"vck_c src_c 0 pulse({{vdd}} {{vdd-0.3}} {start} {ramp} {ramp} {width} {period})",
            "rs_t src_t ck_t {50*rscale}",
            "rs_c src_c ck_c {50*rscale}"]


def top_instance(subcircuit="vastdeskew_top"):
    return ["xtop ck_t ck_c " + " ".join(bit_names()) + f" en_dac en_line en_conv en_out wake dll_clk upd_clk late vdd 0 {subcircuit}",
            "cload dll_clk 0 {30f*cscale}"]


def fixed_controls(code, en_conv="{vdd}"):
    lines = [f"v{name} {name} 0 {{vdd*{bit}}}" for name, bit in zip(bit_names(), bits_of(code))]
    levels = {"en_dac": "{vdd}", "en_line": "{vdd}", "en_conv": en_conv, "en_out": "{vdd}", "wake": "{vdd}"}
    lines += [f"v{name} {name} 0 {level}" for name, level in levels.items()]
    return lines


def probes():
    taps = [f"let tap{cell} = v(xtop.xline.p{cell}) - v(xtop.xline.n{cell})" for cell in TAPS[1:-1]]
    return [*taps,
            "let src = v(src_t) - v(src_c)",
            "let rx = v(xtop.rxp) - v(xtop.rxn)",
            "let line = v(xtop.linep) - v(xtop.linen)",
            "let ref = v(xtop.ref)",
            "let fb = v(xtop.fb)",
            "let d2s = v(xtop.d2s_out)",
            "let drv = v(xtop.drv_out)",
            "let d2s_r = v(xtop.d2s_r_out)",
            "let drv_r = v(xtop.drv_r_out)",
            "let pad = v(xtop.pad_t) - v(xtop.pad_c)",
            "let emu = v(xtop.emu_p) - v(xtop.emu_n)",
            "let rx_r = v(xtop.rx_r_p) - v(xtop.rx_r_n)"]


# Operating point

def operating_point(corner, code=OPERATING_CODE, top=None, folder=None):
    """Node voltages with the clock stopped, as initial conditions for every later run of the corner.

    The DC solution is found at code. top gives another analog top as (file, subcircuit name), and folder the
    place for the runs (the corner's folder by default).

    The whole deck reaches its DC solution only through source stepping, so each corner solves it once
    and each transient finds its own operating point from these voltages.

    Near 0.2 V of stepped supply the replica receiver's outputs are almost equal, so fb can rise while ref
    stays low, and the arbiter's grant latch then has more than one solution. At ff and 0 C source stepping
    stalled there at every code. The supplies are therefore stepped with en_conv low, which parks fb low,
    and en_conv is then raised in DC steps from that solution.

    Where the code does not solve (slow devices at 0 C, where codes 0, 1023 and 512 all failed), the top is ramped
    from 0 V supplies at that code with en_conv low and then raised, and the steady state at the end of the ramp
    serves instead.
    """
    def initial_conditions(state, run_folder):
        conditions = [f".ic v({name})={value:.6g}" for name, value in state.items()
                      if "#" not in name and name not in ("vdd", "src_t", "src_c", "v-sweep") and not name.startswith(bit_prefixes())]
        path = run_folder / "initial.spice"
        path.write_text("\n".join(conditions) + "\n")
        return path

    extra, subcircuit = ((top[0],), top[1]) if top else ((), "vastdeskew_top")
    run_folder = (folder or corner.folder) / f"operating_point_{code}"
    run_folder.mkdir(parents=True, exist_ok=True)
    lines = head(corner, f"vastdeskew operating point at code {code}", run_folder, extra, initial=False)
    lines += ["vck_t src_t 0 {vdd-0.3}", "vck_c src_c 0 {vdd}", "rs_t src_t ck_t {50*rscale}", "rs_c src_c ck_c {50*rscale}"]
    lines += top_instance(subcircuit) + fixed_controls(code, en_conv="0")

    # Skip gmin stepping, which fails at every corner on this deck and only adds CPU time
    lines += [".option gminsteps=0"]

    # Raise en_conv in 50 steps; 20 steps needed a fresh source stepping near 0.3 V
    lines += [".control", "set filetype=ascii", f"dc ven_conv 0 {corner.vdd:g} {corner.vdd / 50:.6g}",
              "write state.raw", ".endc", ".end"]
    try:
        ngspice.run("\n".join(lines) + "\n", run_folder, "operating_point")
    except SimulationError as error:
        # Where code 0 found none (slow devices at 0 C), codes 1023 and 512 found none either, after about four CPU
        # minutes each, so the ramp follows at once
        print(f"no operating point at code {code}: {error}", flush=True)
    else:
        state = ngspice.last_values(run_folder / "state.raw")
        if not state:
            raise SimulationError(f"the operating point in {run_folder} holds no node voltage")
        return initial_conditions(state, run_folder)

    # Ramp the supplies instead
    import power_up
    print(f"no DC operating point at code {code}: ramping the supplies at that code", flush=True)
    run_folder = (folder or corner.folder) / "operating_point_ramp"
    run_folder.mkdir(parents=True, exist_ok=True)
    lines = head(corner, f"vastdeskew power-up at code {code}", run_folder, extra, initial=False)
    pieces = [line for line in lines if line != "vdd vdd 0 {vdd}"]
    pieces += ["rs_t src_t ck_t {50*rscale}", "rs_c src_c ck_c {50*rscale}", *top_instance(subcircuit)]
    controls = dict(zip(bit_names(), bits_of(code))) | {"en_dac": 1, "en_line": 1, "en_out": 1, "wake": 1}
    try:
        state = power_up.top_ramp(pieces, controls, run_folder)
    except SimulationError as error:
        raise SimulationError(f"no operating point at code {code}, and the ramp gave none: {error}") from None
    return initial_conditions(state, run_folder)


def bit_prefixes():
    return ("bin", "therm", "en_", "wake")


# Open-loop code sweep

def sweep_deck(corner, code, period, cycles, folder):
    stop = CLOCK_START + cycles * period
    lines = head(corner, f"vastdeskew open loop at code {code}", folder)
    lines += input_clock(period) + top_instance() + fixed_controls(code)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran 1p {stop:.6g} 0 2p", *probes(), "let supply = i(vdd)",
              f"wrdata wave.txt {' '.join(SIGNALS)} supply {' '.join(tap_names())}", *ngspice.reached_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def tap_names():
    return [f"tap{cell}" for cell in TAPS[1:-1]]


def segment_delay(start_edges, end_edges, period, what):
    """Delay of a segment shorter than half a period: each start edge to the first end edge after it."""
    following = np.searchsorted(end_edges, start_edges)
    kept = following < len(end_edges)
    if kept.sum() < 3:
        raise MeasureError(f"{what}: too few edges")
    delays = (end_edges[following[kept]] - start_edges[kept])[-3:]
    if np.ptp(delays) > 0.02 * period or np.max(delays) > period / 2:
        raise MeasureError(f"{what}: segment delays {np.round(delays * 1e12, 1)} ps are unsteady or over half a period")
    return float(np.mean(delays))


def line_by_segments(wave, period):
    """Line delay as the sum of its two-cell segments, which a pulse lost at the start can't shift by a period."""
    time = wave["time"]
    nodes = ["rx", *tap_names(), "line"]
    edges = [measure.crossings(time, wave[name], 0.0, "rise") for name in nodes]
    total = 0.0
    for index in range(len(nodes) - 1):
        late = edges[index + 1][edges[index + 1] < time[-1] - period]
        total += segment_delay(edges[index], late, period, f"line from {nodes[index]} to {nodes[index + 1]}")
    return total


def paired_delay(start_edges, end_edges, period, what):
    """Delay of the last edges, pairing edges by count from the start of the run."""
    count = min(len(start_edges), len(end_edges))
    if count < 3:
        raise MeasureError(f"{what}: only {len(end_edges)} edges came through")
    delays = end_edges[count - 3:count] - start_edges[count - 3:count]
    if np.ptp(delays) > 0.02 * period:
        raise MeasureError(f"{what}: the last delays differ by {np.ptp(delays) * 1e12:.1f} ps, so edges were lost or the bias had not settled")
    return float(np.mean(delays))


def swing(time, value, start):
    kept = value[time >= start]
    return float(kept.max() - kept.min())


def open_loop(corner, code, period, cycles, folder, segments=False):
    text, stop = sweep_deck(corner, code, period, cycles, Path(folder))
    name = f"open_{code}_{round(1e-6 / period)}mhz"
    _, cpu = ngspice.run(text, folder, name, stop_time=stop)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", [*SIGNALS, "supply", *tap_names()])
    return analyse_open_loop(wave, period, corner.vdd, stop, segments) | {"cpu": cpu, "stop": stop}


def analyse_open_loop(wave, period, vdd, stop, segments=False):
    time = wave["time"]
    edge = {name: measure.crossings(time, wave[name], 0.0, "rise") for name in ("src", "rx", "line")}
    edge |= {name: measure.crossings(time, wave[name], vdd / 2, "rise") for name in ("ref", "fb", "dll_clk")}
    found = {"line": paired_delay(edge["rx"], edge["line"], period, "line"),
             "loop": paired_delay(edge["ref"], edge["fb"], period, "replica loop"),
             "output": paired_delay(edge["src"], edge["dll_clk"], period, "output path"),
             "line_swing": swing(time, wave["line"], stop - 2 * period),
             "power": measure.average_power(time, wave["supply"], vdd, stop - 4 * period, stop)}
    if not segments:
        return found

    # Take out a pulse lost in the line, which shifts every delay paired through it by a whole period
    found["line_segments"] = line_by_segments(wave, period)
    lost = found["line"] - found["line_segments"]
    return found | {"loop": found["loop"] - lost, "output": found["output"] - lost}


def sweep(corner, codes, period, cycles, tag, segments=False):
    """Open-loop figures at each code, each in a run folder of its own."""
    def one(code):
        return code, open_loop(corner, code, period, cycles, corner.folder / f"{tag}_{code}", segments)
    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, codes))


def cycles_for(corner, period):
    """Enough cycles for the slowest line to fill and give three settled edges."""
    return int(math.ceil(2.6e-9 / period)) + 6


# Lock point

def lock_fit(results, period, shift=0.0):
    """Code, period count and fitted delay curve of the lock point that the search would find.

    The delay is fitted as a quadratic in 1 / (FIXED_LSB + code), and residual is the fit's largest miss at the codes
    given.

    shift moves the point at which the loop locks from a whole number of periods of replica loop delay, as an
    arbiter offset or a replica mismatch does.
    """
    codes = sorted(results)
    delays = np.array([results[code]["loop"] for code in codes])
    if np.any(np.diff(delays) >= 0):
        raise MeasureError("the replica loop's delay does not fall as the code rises")
    inverse = np.array([1 / (FIXED_LSB + code) for code in codes])
    fit = np.polyfit(inverse, delays, 2)
    residual = float(np.max(np.abs(np.polyval(fit, inverse) - delays)))
    curve = np.polyval(fit, 1 / (FIXED_LSB + np.arange(0, 1024)))
    for periods in range(1, 12):
        below = np.nonzero(curve <= periods * period + shift)[0]
        if len(below) and below[0] <= 1023 - REJECTED_CODES and curve[0] >= periods * period + shift:
            code = int(below[0])
            step = (curve[max(code - 1, 0)] - curve[min(code + 1, 1023)]) / (min(code + 1, 1023) - max(code - 1, 0))
            return {"lock_code": code, "periods": periods, "curve": curve, "step": float(step), "residual": residual}
    raise MeasureError("the replica loop's delay meets no whole number of periods within the code range")


def lock_point(results, period, shift=0.0):
    """The lock point, and the preset code that sits PHASE_STEP_PS before it."""
    point = lock_fit(results, period, shift)
    target = point["periods"] * period + shift + PHASE_STEP_PS * 1e-12
    candidates = np.nonzero(point["curve"] >= target)[0]
    if not len(candidates):
        raise MeasureError(f"no code gives {PHASE_STEP_PS} ps of phase error below the lock point {point['lock_code']}")
    return point | {"preset_code": int(candidates[-1])}


# Mode: model

SUPPLY_STEP = 15e-3
# Take the supply gain at code 341, the step nearest the lock codes at 3.2 GHz (224 at ff to 435 at tt)
MODEL_STEPS = ((0, 0.0), (341, 0.0), (341, SUPPLY_STEP), (682, 0.0), (1023, 0.0))
# Split the steps over two runs at once. Both settlings that the model reads (0 to 341 and 682 to 1023) stay
# inside one run, since the change to 682 comes with the supply's return and is not read.
MODEL_STEP_RUNS = (MODEL_STEPS[:3], MODEL_STEPS[3:])
GAIN_CODE = 341
# A 3 ps ceiling on the time step moves the delays by under 0.1% from the 2 ps one and saves a quarter of the
# CPU time. At 4 and 5 ps the input pad node stopped the run with a time step too small, so such a stop is
# retried once at 2 ps.
MODEL_STEP_CEILING = 3e-12
FALLBACK_STEP_CEILING = 2e-12
# Start at 2 ps at ff, where both runs stopped at 3 ps on the clock input ck_t (at 2.5 ps and with gear at 3 ps too),
# so that the stopped run's CPU time is not spent for nothing
STEP_CEILINGS = {"ff": FALLBACK_STEP_CEILING}
# The controller's clock to output and standby exit are not simulated by this bench. These take the budget's
# figures: bit delay 0.1 ns and three updates at 3.2 GHz to come back from standby. The bias start comes from
# the power-up ramp, and BIAS_START is the budget's figure, printed beside it.
BIT_DELAY = 0.1e-9
WAKE_SETTLE = 3 * 4 * PERIOD_32
BIAS_START = 60e-9
MODEL_SEED = 1


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def open_loop_pieces(corner, title, folder, period):
    """Deck pieces of an open-loop run without its supply, which the steps set, and the corner's step ceiling."""
    pieces = [line for line in head(corner, title, folder) if line != "vdd vdd 0 {vdd}"]
    return pieces + input_clock(period) + top_instance(), STEP_CEILINGS.get(corner.process, MODEL_STEP_CEILING)


def model_steps(corner):
    """Settled figures at each code and supply of MODEL_STEPS from the open-loop runs of MODEL_STEP_RUNS at once.

    Each step carries the index of its run, and the edges of each run are returned in that order.
    """
    def one(index):
        folder = corner.folder / f"steps_{index + 1}"
        folder.mkdir(parents=True, exist_ok=True)
        pieces, ceiling = open_loop_pieces(corner, "vastdeskew open loop stepping code and supply", folder, PERIOD_32)
        steps = MODEL_STEP_RUNS[index]

        # Save the bias nets and the DAC's meter in the run with the supply step alone
        lines, extra = probes(), []
        if supply_gains.supply_step(steps) is not None:
            lines, extra = lines + supply_gains.probe_lines(), supply_gains.saved_nodes()
        try:
            found, edge, _ = open_loop_steps.run(pieces, lines, tap_names(), steps, PERIOD_32, corner.vdd, folder,
                                                 ceiling, extra=extra)
        except SimulationError as error:
            if ceiling <= FALLBACK_STEP_CEILING or not ngspice.stopped_on_timestep(folder / "steps.log"):
                raise
            print(f"{error}: running again with a {FALLBACK_STEP_CEILING * 1e12:g} ps ceiling on the time step", flush=True)
            found, edge, _ = open_loop_steps.run(pieces, lines, tap_names(), steps, PERIOD_32, corner.vdd, folder,
                                                 FALLBACK_STEP_CEILING, extra=extra)
        return [step | {"run": index} for step in found], edge

    with ThreadPoolExecutor(min(WORKERS, len(MODEL_STEP_RUNS))) as pool:
        parts = list(pool.map(one, range(len(MODEL_STEP_RUNS))))
    return [step for part in parts for step in part[0]], [part[1] for part in parts]


def loop_parameters(corner, steps, edges, arbiter, bias_start=BIAS_START):
    """The loop model's parameters from the open-loop steps and the arbiter sweep; edges holds each run's edges."""
    nominal = {step["code"]: step for step in steps if step["offset"] == 0}
    shifted = {step["code"]: step for step in steps if step["offset"] != 0}
    codes = sorted(nominal)
    gains = open_loop_steps.supply_gains(nominal[GAIN_CODE], shifted[GAIN_CODE], shifted[GAIN_CODE]["offset"])
    settle = {}
    for previous, step in zip(steps, steps[1:]):
        run = step.get("run", 0)
        if step["code"] != previous["code"] and step["offset"] == previous["offset"] and previous.get("run", 0) == run:
            settle[step["code"]] = open_loop_steps.settling(edges[run], step["window"], previous, step, PERIOD_32)

    slowest = max(settle.values())
    values = dict(period=PERIOD_32, codes=codes,
                  loop_delay=[nominal[code]["loop"] for code in codes],
                  output_delay=[nominal[code]["output"] for code in codes],
                  loop_supply_gain=gains["loop"], output_supply_gain=gains["output"], vdd=corner.vdd,
                  arbiter_offset=arbiter["arbiter_offset_ps"] * 1e-12,
                  arbiter_band_zero=arbiter["arbiter_band_zero_ps"] * 1e-12,
                  arbiter_band_half=arbiter["arbiter_band_half_ps"] * 1e-12,
                  settle_tau=slowest[0], bit_delay=BIT_DELAY, wake_settle=WAKE_SETTLE, bias_start=bias_start,
                  seed=MODEL_SEED,
                  after_line=float(np.mean([nominal[code]["loop"] - nominal[code]["line_segments"] for code in codes])))
    figures = {}
    for code in codes:
        figures[f"output_delay_code{code}_ps"] = nominal[code]["output"] * 1e12
    figures[f"loop_supply_gain_code{GAIN_CODE}_ps_per_mv"] = gains["loop"] * 1e9
    figures[f"output_supply_gain_code{GAIN_CODE}_ps_per_mv"] = gains["output"] * 1e9
    for code, (tau, rms, bound) in sorted(settle.items()):
        figures[f"settle_tau_to_code{code}_ps"] = tau * 1e12
        figures[f"settle_fit_rms_to_code{code}_ps"] = rms * 1e12
        figures[f"settle_tau_to_code{code}_bound"] = int(bound)
    return values, figures


def model(corner):
    sys.path.insert(0, str(ROOT))
    loop_model = importlib.import_module("model")
    import power_up
    cpu = {}
    spent = children_cpu()

    def lap(part):
        nonlocal spent
        now = children_cpu()
        cpu[part] = now - spent
        spent = now

    # Sweep the arbiter on its own bench beside the open-loop steps where a second core is granted, since it needs no
    # operating point of the top, and after them where not
    with ThreadPoolExecutor(1) as pool:
        arbiter = pool.submit(arbiter_sweep.arbiter_sweep, corner, corner.folder / "arbiter") if WORKERS > 1 else None
        INITIAL.append(operating_point(corner))
        steps, edges = model_steps(corner)
        figures = arbiter.result() if arbiter else arbiter_sweep.arbiter_sweep(corner, corner.folder / "arbiter")
    # Split the lap by the arbiter's own runs, so that a step run stopped on its time step counts with the steps
    lap("operating_point_and_open_loop_steps")
    cpu["arbiter"] = figures["arbiter_cpu_s"]
    cpu["operating_point_and_open_loop_steps"] -= cpu["arbiter"]
    folder = corner.folder
    results = {step["code"]: step for step in steps if step["offset"] == 0}
    for code in SWEEP_CODES:
        figures[f"line_delay_code{code}_ps"] = results[code]["line_segments"] * 1e12
        figures[f"loop_delay_code{code}_ps"] = results[code]["loop"] * 1e12
    figures["line_range_ps"] = (results[0]["line_segments"] - results[1023]["line_segments"]) * 1e12
    line_delay = delay_fit(SWEEP_CODES, [results[code]["line_segments"] for code in SWEEP_CODES])
    figures["code_step_nominal_max_ps"] = max(abs(line_delay(code) - line_delay(code + 1)) for code in range(1023)) * 1e12

    # Step the mismatched DACs through the line's fit, at the slow corner alone where the step is largest
    if corner.process == "ss":
        figures |= dac_steps.code_steps(corner, folder / "dac_steps", line_delay)
        lap("dac_steps")
    # Take the line's thermal jitter at the lock point that the steps give
    lock_code = lock_fit({code: results[code] for code in SWEEP_CODES}, PERIOD_32)["lock_code"]
    figures["noise_code"] = lock_code
    figures |= line_noise.line_noise(corner, folder / "line_noise", lock_code)
    lap("line_noise")

    # Check that the line passes a full-swing clock at both ends of the code range. The check runs at 3.2 GHz
    # only, since a longer period gives every cell more time to swing.
    swings = [results[0]["line_swing"], results[1023]["line_swing"]]
    figures["dead_clock_cases"] = sum(1 for value in swings if value < 0.8 * 2 * 0.3)
    figures["line_swing_code0_mv"] = results[0]["line_swing"] * 1e3
    figures["line_swing_code1023_mv"] = results[1023]["line_swing"] * 1e3

    # Check that late changes only in the ref period before each update edge
    figures |= load_timing.load_timing(corner, folder / "load_timing")
    lap("load_timing")

    # Ramp the bias chain from 0 V for the bias start
    figures |= power_up.power_up(corner, folder / "power_up")
    lap("power_up")

    # Run the loop model on the measured parameters
    values, measured = loop_parameters(corner, steps, edges, figures, bias_start=figures["bias_start_ns"] * 1e-9)
    figures |= measured

    # Give each block's gain just after the supply step, beside the settled ones
    stepped = [step["supply_gains"] for step in steps if "supply_gains" in step]
    if len(stepped) != 1:
        raise MeasureError(f"{len(stepped)} supply steps carry gains by block, not one")
    figures |= supply_gains.figures(stepped[0])
    print("loop model parameters: " + ", ".join(f"{name} {value}" for name, value in values.items()), flush=True)
    print(f"assumed, not measured: bit_delay {BIT_DELAY * 1e9:g} ns, wake_settle {WAKE_SETTLE * 1e9:g} ns", flush=True)
    print(f"measured: bias_start {figures['bias_start_ns']:.1f} ns against the budget's {BIAS_START * 1e9:g} ns, "
          f"bias_ref's start {figures['bias_ref_start_ns']:.2f} ns", flush=True)
    before = resource.getrusage(resource.RUSAGE_SELF)
    rows = loop_model.model_rows(loop_model.LoopParams(**values), folder / "loop_model")
    after = resource.getrusage(resource.RUSAGE_SELF)
    lap("model_rows")
    own = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures |= {name: float(value) for name, value in rows.items()}

    # Count the CPU time by part
    for part, seconds in cpu.items():
        figures[f"cpu_{part}_s"] = seconds
    figures["model_rows_cpu_s"] = cpu["model_rows"] + own
    figures["model_bench_cpu_s"] = sum(seconds for part, seconds in cpu.items() if part != "model_rows")
    figures["model_bench_total_cpu_s"] = sum(cpu.values()) + own
    return figures


# Mode: range

# Codes and window of the line's range at 2.4 GHz, where the loop needs the whole of it. With slow devices at 0 C the
# line at code 0 and 3.2 GHz swings short of full and its delay wandered over 9 ps for the 11 ns that it was held
# there, so the model bench reads no settled delay. The search at 3.2 GHz stops near code 500 there.
RANGE_STEPS = ((0, 0.0), (1023, 0.0))


def model_run_corner(run):
    """Corner of a model bench's corner folder, and the operating point at code 0 that the bench solved there."""
    corner = dac_steps.run_folder_corner(run)
    found = [path for path in (Path(run) / f"operating_point_{OPERATING_CODE}" / "initial.spice",
                               Path(run) / "operating_point_ramp" / "initial.spice") if path.is_file()]
    if not found:
        raise SimulationError(f"{run} holds no operating point at code {OPERATING_CODE}; run the model bench there first")
    return corner, found[0]


def line_range_24g(run):
    """Line delay at codes 0 and 1023 with a 2.4 GHz clock, on the whole top from a model bench's operating point."""
    corner, initial = model_run_corner(run)
    INITIAL.append(initial)
    folder = corner.folder / "range_24g"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"line range at 2.4 GHz at {corner.name} from {initial}", flush=True)
    pieces, ceiling = open_loop_pieces(corner, "vastdeskew open loop at 2.4 GHz", folder, PERIOD_24)
    found, _, cpu = open_loop_steps.run(pieces, probes(), tap_names(), RANGE_STEPS, PERIOD_24, corner.vdd, folder, ceiling)
    delays = {step["code"]: step["line_segments"] for step in found}
    swings = {step["code"]: step["line_swing"] for step in found}
    return {"line_delay_code0_24g_ps": delays[0] * 1e12, "line_delay_code1023_24g_ps": delays[1023] * 1e12,
            "line_range_24g_ps": (delays[0] - delays[1023]) * 1e12,
            "line_swing_code0_24g_mv": swings[0] * 1e3, "line_swing_code1023_24g_mv": swings[1023] * 1e3,
            "cpu_range_24g_s": cpu}


# Mode: loop

def controller(folder, preset):
    """Compile the controller with a bus master that writes PRESET and starts the warm start."""
    wrapper = folder / "dll_ctrl_cosim.sv"
    wrapper.write_text(COSIM_WRAPPER.format(preset=preset, nets=COSIM_NETS, controller=WARM_CONTROLLER.format(preset="PRESET"),
                                            window=lock_judge.WINDOW_UPDATES,
                                            settled=LOCK_SETTLED))
    program = folder / "dll_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "dll_ctrl.sv"), str(wrapper)],
                   check=True, cwd=folder)
    return program


# The bridge's four inputs and the controller's outputs, for every wrapper that runs it in d_cosim
COSIM_NETS = """  wire upd_clk = in[3];
  wire rst_n = in[2];
  wire late = in[1];
  wire stby = in[0];
  wire [5:0] bin;
  wire [14:0] therm;
  wire en_dac, en_line, en_conv, en_out, asleep, lock;
  wire [9:0] code;
  wire [7:0] reg_rdata;
"""

# The lock judge's span, hold and decision parts, read once per update, for the closed loop's stop
# The controller in a d_cosim wrapper, leaving reset in the warm start at a preset, with its bus idle
WARM_CONTROLLER = """  dll_ctrl #(.START_WARM(1), .PRESET_RESET({preset})) ctrl(
    .upd_clk(upd_clk), .rst_n(rst_n), .late(late), .stby(stby),
    .reg_addr(3'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_re(1'b0), .reg_rdata(reg_rdata),
    .bin(bin), .therm(therm), .en_dac(en_dac), .en_line(en_line), .en_conv(en_conv), .en_out(en_out),
    .asleep(asleep), .lock(lock), .code(code));
"""

LOCK_SETTLED = """module lock_settled #(parameter integer WINDOW = 16, parameter integer DEPTH = 512)
  (input sample, input rst_n, input [9:0] code, input lock, input late, output reg settled);
  reg [9:0] codes [0:DEPTH-1];
  reg locks [0:DEPTH-1];
  reg lates [0:DEPTH-1];
  integer count, start, high, index, last_move, turn, previous_turn, last_turn, first, low, top;
  reg rising, was_rising, saw_late, saw_early;

  initial begin
    count = 0;
    settled = 0;
  end

  // Read the updates as the bench does, at each falling edge after reset
  always @(negedge sample or negedge rst_n)
    if (!rst_n) begin
      count = 0;
      settled = 0;
    end else if (count < DEPTH) begin
      codes[count] = code;
      locks[count] = lock;
      lates[count] = late;
      count = count + 1;
      settled = 0;
      if (count >= WINDOW && lock) begin
        // Count the last run of lock
        high = 0;
        while (high < count && locks[count - 1 - high])
          high = high + 1;

        // Find the reversals, each at the code after the step that turns
        last_move = -1;
        turn = -1;
        previous_turn = -1;
        last_turn = -1;
        was_rising = 0;
        for (index = 1; index < count; index = index + 1)
          if (codes[index] != codes[index - 1]) begin
            rising = codes[index] > codes[index - 1];
            if (last_move >= 0 && rising != was_rising) begin
              last_turn = index;
              if (index >= count - high) begin
                previous_turn = turn;
                turn = index;
              end
            end
            last_move = index;
            was_rising = rising;
          end

        // Take the window back to the second last reversal in lock
        start = count - WINDOW;
        if (previous_turn >= 0 && start > previous_turn - 1 && start > count - high)
          start = (previous_turn - 1 > count - high) ? previous_turn - 1 : count - high;

        // Judge the hold, both ways and the span since the last reversal
        saw_late = 0;
        saw_early = 0;
        for (index = start; index < count; index = index + 1)
          if (lates[index])
            saw_late = 1;
          else
            saw_early = 1;
        first = (last_turn >= 0 && last_turn - 1 < start) ? last_turn - 1 : start;
        low = codes[first];
        top = codes[first];
        for (index = first; index < count; index = index + 1) begin
          if (codes[index] < low)
            low = codes[index];
          if (codes[index] > top)
            top = codes[index];
        end
        settled = high >= count - start && saw_late && saw_early && top - low <= 1;
      end
    end
endmodule
"""


COSIM_WRAPPER = """`timescale 1ps/1ps
module dll_ctrl_cosim(input [3:0] in, output [24:0] out);
{nets}  reg released;
  localparam [9:0] PRESET = {preset};

  // Start warm at the preset out of reset, as a part with its preset strapped does
  // The bus write of PRESET and preset_go would hold the loop three updates longer for the same state.
{controller}
  // Show the DAC the preset from the start, while the controller is reset, so that the loop starts from a
  // settled preset. Hand the bits over once the controller holds the preset itself.
  always @(negedge upd_clk or negedge rst_n)
    if (!rst_n)
      released <= 0;
    else if (code == PRESET)
      released <= 1;

  wire [14:0] preset_therm;
  genvar unit;
  generate
    for (unit = 0; unit < 15; unit = unit + 1) begin : thermometer
      assign preset_therm[unit] = PRESET[9:6] > unit;
    end
  endgenerate

  // Tell the deck when the run can stop, from the code that the DAC sees
  wire settled;
  lock_settled #(.WINDOW({window})) judge(.sample(upd_clk), .rst_n(rst_n), .code(released ? code : PRESET),
                                          .lock(lock), .late(late), .settled(settled));

  assign out = {{released ? therm : preset_therm, released ? bin : PRESET[5:0], lock, en_dac, released, settled}};
endmodule

{settled}"""


def supply_meters(path=ROOT / "spice" / "vastdeskew_top.sp"):
    """Names of the 0 V supply meters in the analog top (vm_line gives line)."""
    return [line.split()[0][3:].lower() for line in Path(path).read_text().splitlines()
            if line.lower().startswith("vm_")]


def loop_deck(corner, program, cap, hold, reset_at, loads, folder, top=None):
    """The closed loop; top gives a mismatched analog top as (file, subcircuit name)."""
    names = list(reversed(bit_names()))
    extra, subcircuit = ((top[0],), top[1]) if top else ((), "vastdeskew_top")
    meters = supply_meters()
    lines = head(corner, "vastdeskew closed loop at 3.2 GHz", folder, extra)
    lines += input_clock(PERIOD_32) + top_instance(subcircuit)
    lines += ["vwake wake 0 {vdd}", "vstby stby 0 0",
              f"vrst rst 0 pwl(0 0 {reset_at:.6g} 0 {reset_at + 20e-12:.6g} {{vdd}})",
              "* controller's input pins and wire",
              f"cupd_clk_load upd_clk 0 {loads['upd_clk'] * 1e-15:.6g}",
              f"clate_load late 0 {loads['late'] * 1e-15:.6g}",
              "* controller in Icarus Verilog",
              "abridge_in [upd_clk rst late stby] [d_clk d_rst d_late d_stby] to_logic",
              ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
              f"actl [d_clk d_rst d_late d_stby] [{' '.join('d_' + name for name in names)} d_lock d_en d_released d_settled] null ctl",
              f'.model ctl d_cosim simulation="ivlng" sim_args=["{program}"] delay=1p',
              f"abridge_out [{' '.join('d_' + name for name in names)} d_lock d_en d_released d_settled] "
              f"[{' '.join(names)} lock en_dac released settled] to_analog",
              ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p",
              "ven_line en_line en_dac 0", "ven_conv en_conv en_dac 0", "ven_out en_out en_dac 0"]
    # Time how long the wrapper's judge has seen the loop settled, to stop the run after hold
    # The timer charges 1 pF at 1 uA while settled is high and empties within about 1 ns when it falls.
    # ngspice can't resume a paused run of this deck (its first step fails), so the run stops once, at the timer.
    threshold = 1e6 * hold
    lines += [f"bheld 0 held i = v(settled) > {corner.vdd / 2:.4g} ? 1u : -1m*v(held)", "cheld held 0 1p"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"stop when v(held) > {threshold:.6g}",
              f"tran 1p {cap:.6g} 0 2p",
              "let first = time[length(time) - 1]",
              "let timer = v(held)",
              "let held_for = timer[length(timer) - 1]",
              f"let planned = {cap:.6g}",
              f"if held_for > {0.999 * threshold:.6g}",
              "  let planned = first",
              "end",
              "echo planned = $&planned",
              *probes(), "let supply = i(vdd)",
              *(f"let meter_{name} = i(v.xtop.vm_{name})" for name in meters),
              f"wrdata wave.txt {' '.join(SIGNALS)} supply {' '.join(LOGIC_NODES)} {' '.join('v(' + n + ')' for n in bit_names())} "
              + " ".join(f"meter_{name}" for name in meters),
              *ngspice.reached_line(), "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse_loop(wave, vdd, reset_at, preset, code_step, arbiter_offset=0.0, meters=()):
    """Code trajectory, lock judgement, starting error and the output's phase error from a closed-loop run.

    fb's error is counted from the arbiter's offset (the fb-after-ref delay where its decisions turn), which is
    where the loop locks. meters names the supply meter columns (meter_<name>) to take power by block from.
    """
    time = wave["time"]
    updates = measure.crossings(time, wave["v(upd_clk)"], vdd / 2, "fall")
    updates = updates[updates > reset_at]
    if len(updates) < lock_judge.WINDOW_UPDATES + 4:
        raise MeasureError(f"only {len(updates)} updates after reset")
    update = float(np.median(np.diff(updates)))
    bits = np.array([np.interp(updates, time, wave[f"v({name})"]) for name in bit_names()])
    ones = bits > vdd / 2
    codes = ones[:6].T @ (2 ** np.arange(6)) + 64 * ones[6:].sum(axis=0)
    lock = np.interp(updates, time, wave["v(lock)"]) > vdd / 2
    late = np.interp(updates, time, wave["v(late)"]) > vdd / 2
    released = np.interp(updates, time, wave["v(released)"]) > vdd / 2
    src = measure.crossings(time, wave["src"], 0.0, "rise")
    out = measure.crossings(time, wave["dll_clk"], vdd / 2, "rise")
    ref = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(time, wave["fb"], vdd / 2, "rise")
    out_times, out_error = measure.phase_errors(out, src, PERIOD_32)
    fb_times, fb_error = measure.phase_errors(fb, ref, PERIOD_32)
    fb_error = fb_error - arbiter_offset

    # Find the preset load and the first step from it
    if not released.any():
        raise MeasureError("the controller never took the preset")
    load = int(np.argmax(released))
    if codes[load] != preset:
        raise MeasureError(f"the code was {codes[load]}, not the preset {preset}, when the controller took it")
    moved = np.nonzero(codes[load:] != preset)[0]
    if not len(moved):
        raise MeasureError(f"the code never moved from the preset {preset}")
    first = load + int(moved[0])

    # Take the starting error over the last update before the first step, and check that it had settled
    step_edge = updates[first] - update / 2
    start = (fb_times > step_edge - update) & (fb_times <= step_edge)
    before = (fb_times > step_edge - 2 * update) & (fb_times <= step_edge - update)
    if start.sum() < 3 or before.sum() < 3:
        raise MeasureError("too few feedback edges before the first step from the preset")
    initial = float(np.mean(fb_error[start]))
    drift = initial - float(np.mean(fb_error[before]))

    # Judge lock and take the figures over the judged window
    found = lock_judge.judge(codes, lock, late, fb_times, fb_error, updates, code_step)
    begin = updates[-found["window_updates"]]
    in_window = (out_times >= begin) & (out_times <= time[-1])
    if in_window.sum() < 8:
        raise MeasureError("too few output edges in the lock window")
    window_late = late[-found["window_updates"]:]
    locks = np.nonzero(lock[load:])[0]
    lock_update = load + int(locks[0]) if len(locks) else None
    blocks = block_power(wave, vdd, begin, time[-1], meters) if meters else {}
    return found | blocks | {
        "lock_updates": lock_update if lock_update is not None else len(lock),
        "lock_updates_from_preset": (lock_update - load) if lock_update is not None else len(lock) - load,
        "preset_load_update": load,
        "first_step_update": first,
        "final_code": int(codes[-1]),
        "initial_phase_error_ps": initial * 1e12,
        "initial_drift_ps": drift * 1e12,
        "static_phase_error_ps": float(np.mean(out_error[in_window])) * 1e12,
        "det_jitter_pp_ps": measure.peak_to_peak(out_error[in_window]) * 1e12,
        "power_lock_analog_mw": measure.average_power(time, wave["supply"], vdd, begin, time[-1]) * 1e3,
        "late_toggles_per_update": float(np.mean(window_late[1:] != window_late[:-1])),
    }, np.column_stack([updates, codes, lock]), np.column_stack([out_times, out_error])


POWER_GROUPS = {"line": ("line",), "clk_rx": ("rx",), "replica": ("drv_r", "split_r", "pad", "rx_r"),
                "converters": ("d2s", "d2s_r", "d2s_ref", "d2s_fb"),
                "output": ("drv", "split_out1", "split_out2", "split_out3", "split_out4"),
                "bias": ("bias", "dac", "line_bias"), "detector": ("arb", "buf", "div")}
POWER_SUM_TOLERANCE = 0.01


def block_power(wave, vdd, begin, end, meters, groups=POWER_GROUPS):
    """Power by group of blocks over [begin, end] from the supply meters, checked against the whole supply."""
    grouped = [name for members in groups.values() for name in members]
    if sorted(grouped) != sorted(set(grouped)):
        raise MeasureError("a supply meter is in more than one group")
    if set(grouped) != set(meters):
        raise MeasureError(f"the groups hold meters {', '.join(sorted(set(grouped) - set(meters))) or 'none'} that the "
                           f"top lacks, and leave out {', '.join(sorted(set(meters) - set(grouped))) or 'none'}")
    time = wave["time"]

    # Meters carry current into the block, the opposite sense to the supply source's own current
    found = {}
    for group, members in groups.items():
        found[f"power_lock_{group}_uw"] = sum(
            measure.average_power(time, -wave[f"meter_{name}"], vdd, begin, end) for name in members) * 1e6
    total = measure.average_power(time, wave["supply"], vdd, begin, end) * 1e6
    error = sum(found.values()) / total - 1
    if abs(error) > POWER_SUM_TOLERANCE:
        raise MeasureError(f"the blocks draw {sum(found.values()):.1f} uW and the supply {total:.1f} uW, "
                           f"more than {100 * POWER_SUM_TOLERANCE:g}% apart")
    return found | {"power_lock_blocks_error_pct": 100 * error}


def check_start(found, step_ps=PHASE_STEP_PS, tolerance_ps=START_TOLERANCE_PS, settle_ps=START_SETTLE_PS):
    """Raise unless the closed loop started settled, step_ps from lock on the preset's side."""
    error, drift = found["initial_phase_error_ps"], found["initial_drift_ps"]
    if abs(drift) > settle_ps:
        raise MeasureError(f"the starting error moved {drift:.1f} ps over the last update before the first step, "
                           f"more than {settle_ps} ps, so the preset had not settled")
    if abs(error - step_ps) > tolerance_ps:
        raise MeasureError(f"the closed loop started {error:.1f} ps from lock, not {step_ps} plus or minus "
                           f"{tolerance_ps} ps on the preset's side")


def trajectory_error_pct(transistor_codes, transistor_lock, model_codes, model_lock, preset):
    """RMS difference of two code trajectories over acquisition, as a share of the step from preset to lock code.

    Both trajectories start at their preset load (index 0) and run update by update; the locks are the indices of
    each one's first lock (None for none). The comparison runs to the later lock, holding the shorter trajectory
    at its last code. Returns the percentage and the length compared.
    """
    transistors, model_run = np.asarray(transistor_codes, float), np.asarray(model_codes, float)
    if len(transistors) < 2 or len(model_run) < 2:
        raise MeasureError("a trajectory holds fewer than two updates")
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model_run))):
        raise MeasureError("a trajectory holds a code that is not a number")
    if transistors[0] != preset or model_run[0] != preset:
        raise MeasureError(f"the trajectories start at {transistors[0]:g} and {model_run[0]:g}, not at the preset {preset}")
    if transistor_lock is None or not 0 < transistor_lock < len(transistors):
        raise MeasureError("the transistor trajectory does not reach lock")
    ends = [transistor_lock, len(model_run) - 1 if model_lock is None else model_lock]
    if ends[1] >= len(model_run):
        raise MeasureError(f"the model's lock at update {ends[1]} lies past its trajectory of {len(model_run)}")
    length = max(ends) + 1

    def held(codes):
        return np.concatenate([codes[:length], np.full(max(length - len(codes), 0), codes[-1])])

    distance = abs(transistors[transistor_lock] - preset)
    if distance == 0:
        raise MeasureError("the transistor loop locked at the preset, so there is no step to compare")
    rms = float(np.sqrt(np.mean((held(transistors) - held(model_run)) ** 2)))
    return 100 * rms / distance, length


def model_agreement(results, preset, transistor_steps, transistor_lock, vdd, folder, arbiter_offset=0.0,
                    loop_shift=0.0):
    """The loop model's warm start from the same preset, with delays from this bench's short-line probe.

    arbiter_offset and loop_shift give the model the transistor run's mismatch: the arbiter's offset, and the
    replica pairs' shift of the loop delay at every code.

    transistor_steps holds the transistor run's codes from its first step away from the preset, and transistor_lock
    the index of its first lock in that list. Both trajectories are aligned on that first step and given the
    model's count of updates at the preset before it, because the transistor run can only see the controller's
    load of the preset through a flag that lags it by a sampling edge.
    """
    sys.path.append(str(ROOT))
    try:
        from model import LoopParams, run_cases
    except ImportError as error:
        print(f"the loop model can't be imported ({error}), so model_error_pct is not printed", flush=True)
        return {}
    codes = sorted(results)
    # Assumed, not measured here: the supply gains (the run holds vdd), the arbiter's offset and bands, and the
    # settling and bit delays
    assumed = {"loop_supply_gain": 0.0, "output_supply_gain": 0.0,
               "arbiter_band_zero": 1e-12, "arbiter_band_half": 10e-12, "settle_tau": 0.2e-9, "bit_delay": 0.1e-9}
    print(f"loop model with delays against code from the short-line probe shifted by {loop_shift * 1e12:+.2f} ps and an "
          f"arbiter offset of {arbiter_offset * 1e12:+.2f} ps from the replica pairs; assumed " +
          ", ".join(f"{name} {value:g}" for name, value in assumed.items()), flush=True)
    # Time each edge's passage through the line from the replica path after it, as the model bench does
    after_line = float(np.mean([results[code]["loop"] - results[code]["line"] for code in codes]))
    params = LoopParams(period=PERIOD_32, codes=codes, loop_delay=[results[code]["loop"] + loop_shift for code in codes],
                        output_delay=[results[code]["output"] for code in codes], vdd=vdd, seed=1,
                        arbiter_offset=arbiter_offset, after_line=after_line, **assumed)
    case = {"name": "preset", "kind": "preset", "period": PERIOD_32, "preset_code": preset,
            "max_updates": 4 * len(transistor_steps) + 64, "hold": lock_judge.WINDOW_UPDATES}
    result = run_cases(params, [case], folder)[0]
    numbers = [number for number, _ in result["trajectory"]]
    trajectory = [code for _, code in result["trajectory"]]
    loads = [index for index, code in enumerate(trajectory) if code == preset]
    if not loads:
        raise MeasureError(f"the model never took the preset {preset}")
    load = loads[0]
    moved = [index for index in range(load, len(trajectory)) if trajectory[index] != preset]
    if not moved:
        raise MeasureError(f"the model never moved from the preset {preset}")
    waited = moved[0] - load
    model_lock = result.get("lock_update")
    if model_lock is not None:
        if model_lock not in numbers:
            raise MeasureError(f"the model's lock update {model_lock} is not in its trajectory")
        model_lock = numbers.index(model_lock) - load
    transistors = [preset] * waited + list(transistor_steps)
    transistor_lock = None if transistor_lock is None else transistor_lock + waited
    error, length = trajectory_error_pct(transistors, transistor_lock, trajectory[load:], model_lock, preset)
    print(f"model trajectory {len(trajectory) - load} updates from the preset (lock after {model_lock}), transistors "
          f"{len(transistors)} (lock after {transistor_lock}), both {waited} at the preset before the first step; "
          f"compared over {length}", flush=True)
    np.savetxt(folder / "model_trajectory.csv", np.array(trajectory[load:]), fmt="%d", header="code", comments="")
    np.savetxt(folder / "transistor_trajectory.csv", np.array(transistors), fmt="%d", header="code", comments="")
    return {"model_error_pct": error, "model_lock_updates_from_preset": -1 if model_lock is None else model_lock,
            "model_trajectory_updates": len(trajectory) - load, "transistor_trajectory_updates": len(transistors)}


def loop(corner):
    figures, cpu = {}, {}
    spent = children_cpu()
    INITIAL.append(operating_point(corner))
    cpu["operating_point"] = children_cpu() - spent

    # Measure delay against code on the short line
    spent = children_cpu()
    print(f"replica loop and output delays at codes {LOOP_CODES} on a {line_probe.PROBE_CELLS}-cell line, segment by "
          f"segment, plus the other {line_probe.LINE_CELLS - line_probe.PROBE_CELLS} cells at the measured cell delay, each "
          "code settled with the clock stopped and timed in a run of its own", flush=True)
    results, _ = line_probe.settled_delays(sys.modules[__name__], corner, INITIAL[-1], corner.folder / "probe", LOOP_CODES,
                                           output=True, title="vastdeskew replica loop and output delay on a short line")
    cpu["probe"] = children_cpu() - spent

    # Measure the replica pairs and the arbiter over fixed seeds at the lock code, and take the worst seed
    spent = children_cpu()
    nominal = lock_point(results, PERIOD_32)
    print(f"loop delay fitted as a quadratic in 1 / ({FIXED_LSB} + code), missing the probed codes by at most "
          f"{nominal['residual'] * 1e12:.2f} ps", flush=True)
    pairs, seed = replica.pair_offsets(corner, sys.modules[__name__], nominal["lock_code"], corner.folder / "replica")
    figures |= replica.figures_of(pairs, seed)
    cpu["replica"] = children_cpu() - spent

    # Place the preset 60 ps from the lock point of that seed's loop
    offset, shift = pairs[seed]["arbiter_offset"], replica.loop_shift(pairs, seed)
    point = lock_point(results, PERIOD_32, offset - shift)
    lock_code, preset = point["lock_code"], point["preset_code"]
    step = point["step"]
    figures |= {"lock_code_open_loop": lock_code, "lock_code_open_loop_nominal": nominal["lock_code"],
                "lock_periods": point["periods"], "preset_code": preset, "code_step_at_lock_ps": step * 1e12,
                "replica_loop_shift_ps": shift * 1e12, "lock_fit_residual_ps": nominal["residual"] * 1e12}
    for code in LOOP_CODES:
        figures[f"loop_delay_code{code}_ps"] = results[code]["loop"] * 1e12
        figures[f"output_delay_code{code}_ps"] = results[code]["output"] * 1e12
    print(f"seed {seed} moves fb {shift * 1e12:+.2f} ps against ref and its arbiter turns at {offset * 1e12:+.2f} ps: "
          f"lock point near code {lock_code} (without mismatch {nominal['lock_code']}) at {point['periods']} periods, "
          f"{step * 1e12:.2f} ps a code; preset {preset} for {PHASE_STEP_PS} ps", flush=True)

    # Load the controller's inputs as the synthesised netlist does
    spent = children_cpu()
    libraries = logic_power.library_files(corner.name)
    netlist = logic_power.synthesise(libraries, corner.folder / "logic_power")
    loads = logic_power.netlist_loads(netlist, libraries, ["upd_clk", "late"])
    for port, load in loads.items():
        print(f"{port} load {load['total_ff']:.2f} fF: {load['sinks']} pins {load['pins_ff']:.2f} fF and wire "
              f"{load['wire_ff']:.2f} fF (the netlist puts {load['netlist_sinks']} pins, {load['netlist_pins_ff']:.2f} fF, "
              "on the port)", flush=True)
        figures[f"{port}_load_ff"] = load["total_ff"]
    cpu["synthesis"] = children_cpu() - spent

    # Size the run from the codes to walk
    folder = corner.folder / "closed"
    folder.mkdir(parents=True, exist_ok=True)
    program = controller(folder, preset)
    # Release reset once the first edges have passed the line, so that the two updates before the first step,
    # which the start check compares, see a running loop
    reset_at = CLOCK_START + 1.5e-9
    update = 4 * PERIOD_32
    updates = int(math.ceil(abs(lock_code - preset) / PRESET_STEP)) + START_UPDATES + SETTLE_UPDATES + lock_judge.WINDOW_UPDATES
    cap = reset_at + (updates + SPARE_UPDATES) * update
    print(f"closed loop: about {updates} updates, at most {updates + SPARE_UPDATES} ({cap * 1e9:.1f} ns)", flush=True)

    # Solve the top at the preset, so that the first decisions see a settled bias
    spent = children_cpu()
    INITIAL[-1:] = [operating_point(corner, code=preset, folder=folder)]
    cpu["operating_point"] += children_cpu() - spent

    # Run the whole loop with that seed's pairs and arbiter until the wrapper's judge sees it settled. It starts
    # from the operating point without mismatch, because source stepping failed on the mismatched top at ff and
    # 0 C. The start check fails a preset that has not settled by the first step.
    top = replica.write_top(corner, folder, seed)[:2]
    print(f"closed loop with every pair instance and the arbiter mismatched as {replica.describe(seed)}", flush=True)
    hold = update / 2
    deck = loop_deck(corner, program, cap, hold, reset_at, {port: load["total_ff"] for port, load in loads.items()},
                     folder, top)

    # Route the controller at the power row's corner, beside the closed loop where a second core is granted, since the
    # flow needs nothing from the run, and after it where not. No other child ends while the flow runs beside the
    # closed loop, as the closed loop takes far longer, so the flow's thread can count the children's CPU that it adds.
    def route_controller():
        started = children_cpu()
        routed = logic_power.route(corner.folder / "logic_power" / "flow")
        return routed, children_cpu() - started

    with ThreadPoolExecutor(1) as pool:
        routing = pool.submit(route_controller) if corner.name == POWER_CORNER and WORKERS > 1 else None
        _, cpu["closed_loop"] = ngspice.run(deck, folder, "loop", planned=True)
        if routing:
            routed, cpu["controller_flow"] = routing.result()
        elif corner.name == POWER_CORNER:
            routed, cpu["controller_flow"] = route_controller()
    meters = supply_meters()
    wave = measure.read_wrdata(folder / "wave.txt", [*SIGNALS, "supply", *LOGIC_NODES, *(f"v({n})" for n in bit_names()),
                                                     *(f"meter_{name}" for name in meters)])
    found, trajectory, phase = analyse_loop(wave, corner.vdd, reset_at, preset, step, offset, meters)
    np.savetxt(folder / "trajectory.csv", trajectory, delimiter=",", header="time,code,lock", comments="")
    np.savetxt(folder / "phase.csv", phase, delimiter=",", header="time,output_error", comments="")
    lock_judge.report(found)
    print(f"starting error moved {found['initial_drift_ps']:.2f} ps over the update before the first step", flush=True)
    try:
        check_start(found)
    except MeasureError:
        print(f"initial_phase_error_ps = {found['initial_phase_error_ps']:.6g}", flush=True)
        raise
    figures |= found | {"loop_cpu_s": cpu["closed_loop"], "form_full": 1}

    # Hold the row to the error's size, since an early output misses the limit as a late one does
    figures["static_phase_error_signed_ps"] = found["static_phase_error_ps"]
    figures["static_phase_error_ps"] = abs(found["static_phase_error_ps"])
    print(f"static phase error {found['static_phase_error_ps']:.2f} ps with seed {seed}, against "
          f"{pairs[seed]['predicted'] * 1e12:.2f} ps predicted by its pairs and arbiter; lock, jitter, power and the "
          "model comparison all come from this run", flush=True)

    # Compare the loop model's warm start from the same preset
    first = found["first_step_update"]
    steps = [int(code) for code in trajectory[first:, 1]]
    locks = np.nonzero(trajectory[first:, 2])[0]
    transistor_lock = int(locks[0]) if len(locks) else None
    spent = children_cpu()
    figures |= model_agreement(results, preset, steps, transistor_lock, corner.vdd, corner.folder / "model", offset, shift)
    cpu["model"] = children_cpu() - spent

    # Add the controller's power over the judged window, from the routed netlist replaying the run's decisions
    if corner.name == POWER_CORNER:
        spent = children_cpu()
        late = np.interp(trajectory[:, 0], wave["time"], wave["v(late)"]) > corner.vdd / 2
        logic = logic_power.routed_power_uw(corner.name, corner.folder / "logic_power", list(late),
                                            [int(code) for code in trajectory[:, 1]], preset, found["window_updates"],
                                            routed=routed)
        cpu["logic_power"] = children_cpu() - spent
        figures |= {"power_lock_logic_uw": logic, "power_lock_mw": found["power_lock_analog_mw"] + logic * 1e-3}
    else:
        print(f"the controller's power is taken at {POWER_CORNER} only, where the power row is, so "
              f"power_lock_logic_uw and power_lock_mw are not given at {corner.name}", flush=True)
    for part, seconds in cpu.items():
        figures[f"cpu_{part}_s"] = seconds
    figures["cpu_loop_bench_min"] = sum(cpu.values()) / 60
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("model", "loop", "range", *OWN_MODULES))
    parser.add_argument("--stand-ins", default="", help="blocks to replace by behavioural stand-ins, comma separated (bring-up only)")
    parser.add_argument("--run", type=Path, help="range: corner folder of a model bench run, such as .../spec/model/ss_0p665v_100c")
    arguments = parser.parse_args()
    mode = arguments.mode
    if mode == "range":
        if not arguments.run:
            parser.error("range needs --run")
        return ngspice.report(lambda: line_range_24g(arguments.run))
    STAND_INS.extend(name for name in arguments.stand_ins.split(",") if name)
    if STAND_INS:
        print(f"behavioural stand-ins for {', '.join(STAND_INS)}: not a signed-off run", flush=True)
    if mode in OWN_MODULES:
        # Benches kept in their own module get this one for the shared deck pieces
        module = importlib.import_module(OWN_MODULES[mode])
        work = lambda corner: module.bench(corner, sys.modules[__name__])
        errors = (logic_power.LogicPowerError, subprocess.CalledProcessError, *getattr(module, "ERRORS", ()))
    else:
        work = {"model": model, "loop": loop}[mode]
        errors = (logic_power.LogicPowerError, subprocess.CalledProcessError, *replica.ERRORS)
    return ngspice.bench_main(f"{mode} bench", work, errors)


if __name__ == "__main__":
    sys.exit(main())
