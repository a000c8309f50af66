#!/usr/bin/env python3
"""vastdeskew benches"""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import arbiter_sweep
import dac_steps
from dac_code import bit_names, bits_of, delay_fit
import line_noise
import logic_power
import measure
import ngspice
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
MAX_CPU_MINUTES = 30
WORKERS = 2
HOLD_UPDATES = 12
INITIAL = []
OPERATING_CODES = (0, 1023, 512)
CLOCK_START = 0.2e-9
TAPS = (0, 4, 8, 12, 16, 20, 24, 28, 32, 34)
SIGNALS = ("src", "rx", "line", "ref", "fb", "dll_clk")
LOGIC_NODES = ("v(upd_clk)", "v(lock)", "v(late)")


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


def head(corner, title, folder):
    return [f"* {title}",
            f'.include "{corner.header}"',
            *netlist_includes(corner, folder),
            *([] if "delay_line" in STAND_INS else [f'.include "{ROOT / "spice" / "delay_line.sp"}"']),
            f'.include "{ROOT / "spice" / "vastdeskew_top.sp"}"',
            "vdd vdd 0 {vdd}",
            # Give the dynamic nodes of the flops a path to ground, without which no DC solution is found
            ".option rshunt=1e9 itl1=500",
            *(f'.include "{path}"' for path in INITIAL)]


def input_clock(period, start=CLOCK_START):
    """Controller's clock: 0.3 V per side below vdd, 30 ps 20-80% edges, through 50 ohm per side."""
    ramp = 50e-12
    width = period / 2 - ramp
    return [f"vck_t src_t 0 pulse({{vdd-0.3}} {{vdd}} {start} {ramp} {ramp} {width} {period})",
            f"vck_c src_c 0 pulse({{vdd}} {{vdd-0.3}} {start} {ramp} {ramp} {width} {period})",
            "rs_t src_t ck_t {50*rscale}",
            "rs_c src_c ck_c {50*rscale}"]


def top_instance():
    return ["xtop ck_t ck_c " + " ".join(bit_names()) + " en_dac en_line en_conv en_out wake dll_clk upd_clk late vdd 0 vastdeskew_top",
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
            "let fb = v(xtop.fb)"]


# Operating point

def operating_point(corner):
    """Node voltages with the clock stopped, as initial conditions for every later run of the corner.

    The whole deck reaches its DC solution only through source stepping, so each corner solves it once
    and each transient finds its own operating point from these voltages.

    Near 0.2 V of stepped supply the replica receiver's outputs are almost equal, so fb can rise while ref
    stays low, and the arbiter's grant latch then has more than one solution. At ff and 0 C source stepping
    stalled there at every code. The supplies are therefore stepped with en_conv low, which parks fb low,
    and en_conv is then raised in DC steps from that solution.
    """
    for code in OPERATING_CODES:
        folder = corner.folder / f"operating_point_{code}"
        folder.mkdir(parents=True, exist_ok=True)
        lines = head(corner, f"vastdeskew operating point at code {code}", folder)
        lines += ["vck_t src_t 0 {vdd-0.3}", "vck_c src_c 0 {vdd}", "rs_t src_t ck_t {50*rscale}", "rs_c src_c ck_c {50*rscale}"]
        lines += top_instance() + fixed_controls(code, en_conv="0")

        # Skip gmin stepping, which fails at every corner on this deck and only adds CPU time
        lines += [".option gminsteps=0"]

        # Raise en_conv in 50 steps; 20 steps needed a fresh source stepping near 0.3 V
        lines += [".control", "set filetype=ascii", f"dc ven_conv 0 {corner.vdd:g} {corner.vdd / 50:.6g}",
                  "write state.raw", ".endc", ".end"]
        try:
            ngspice.run("\n".join(lines) + "\n", folder, "operating_point")
        except SimulationError as error:
            print(f"no operating point at code {code}: {error}", flush=True)
            continue
        state = ngspice.last_values(folder / "state.raw")
        if not state:
            raise SimulationError(f"the operating point in {folder} holds no node voltage")
        conditions = [f".ic v({name})={value:.6g}" for name, value in state.items()
                      if "#" not in name and name not in ("vdd", "src_t", "src_c", "v-sweep") and not name.startswith(bit_prefixes())]
        path = folder / "initial.spice"
        path.write_text("\n".join(conditions) + "\n")
        return path
    raise SimulationError(f"no operating point at any of the codes {OPERATING_CODES}")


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
    """Line delay as the sum of its four-cell segments, which a pulse lost at the start can't shift by a period."""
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

def lock_fit(results, period):
    """Code, period count and fitted delay curve of the lock point that the search would find."""
    codes = sorted(results)
    delays = np.array([results[code]["loop"] for code in codes])
    if np.any(np.diff(delays) >= 0):
        raise MeasureError("the replica loop's delay does not fall as the code rises")
    inverse = np.array([1 / (1024 + code) for code in codes])
    fit = np.polyfit(inverse, delays, 2)
    curve = np.polyval(fit, 1 / (1024 + np.arange(0, 1024)))
    for periods in range(1, 12):
        below = np.nonzero(curve <= periods * period)[0]
        if len(below) and below[0] <= 1007 and curve[0] >= periods * period:
            return {"lock_code": int(below[0]), "periods": periods, "curve": curve}
    raise MeasureError("the replica loop's delay meets no whole number of periods within the code range")


def lock_point(results, period):
    """The lock point, and the preset code that sits PHASE_STEP_PS before it."""
    point = lock_fit(results, period)
    target = point["periods"] * period + PHASE_STEP_PS * 1e-12
    candidates = np.nonzero(point["curve"] >= target)[0]
    if not len(candidates):
        raise MeasureError(f"no code gives {PHASE_STEP_PS} ps of phase error below the lock point {point['lock_code']}")
    return point | {"preset_code": int(candidates[-1])}


# Mode: model

def model(corner):
    # Sweep the arbiter on its own bench, which needs no operating point of the top
    figures = arbiter_sweep.arbiter_sweep(corner, corner.folder / "arbiter")
    INITIAL.append(operating_point(corner))
    folder = corner.folder
    results = sweep(corner, SWEEP_CODES, PERIOD_32, cycles_for(corner, PERIOD_32), "sweep32", segments=True)
    for code in SWEEP_CODES:
        figures[f"line_delay_code{code}_ps"] = results[code]["line_segments"] * 1e12
        figures[f"loop_delay_code{code}_ps"] = results[code]["loop"] * 1e12
    figures["line_range_ps"] = (results[0]["line_segments"] - results[1023]["line_segments"]) * 1e12
    line_delay = delay_fit(SWEEP_CODES, [results[code]["line_segments"] for code in SWEEP_CODES])
    figures["code_step_nominal_max_ps"] = max(abs(line_delay(code) - line_delay(code + 1)) for code in range(1023)) * 1e12

    # Step the mismatched DACs through the line's fit, at the slow corner alone where the step is largest
    if corner.process == "ss":
        figures |= dac_steps.code_steps(corner, folder / "dac_steps", line_delay)
    # Take the line's thermal jitter at the lock point that the sweep gives
    lock_code = lock_fit(results, PERIOD_32)["lock_code"]
    figures["noise_code"] = lock_code
    figures |= line_noise.line_noise(corner, folder / "line_noise", lock_code)

    slow = sweep(corner, (0, 1023), PERIOD_24, cycles_for(corner, PERIOD_24), "sweep24")
    dead = 0
    for period, table in ((PERIOD_32, results), (PERIOD_24, slow)):
        for code in (0, 1023):
            if table[code]["line_swing"] < 0.8 * 2 * 0.3:
                dead += 1
    figures["dead_clock_cases"] = dead
    figures["line_swing_code0_mv"] = results[0]["line_swing"] * 1e3
    return figures


# Mode: loop

def controller(folder, preset):
    """Compile the controller with a bus master that writes PRESET and starts the warm start."""
    wrapper = folder / "dll_ctrl_cosim.sv"
    wrapper.write_text(COSIM_WRAPPER.format(preset=preset))
    program = folder / "dll_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "dll_ctrl.sv"), str(wrapper)],
                   check=True, cwd=folder)
    return program


COSIM_WRAPPER = """`timescale 1ps/1ps
module dll_ctrl_cosim(input [3:0] in, output [22:0] out);
  wire upd_clk = in[3];
  wire rst_n = in[2];
  wire late = in[1];
  wire stby = in[0];
  wire [5:0] bin;
  wire [14:0] therm;
  wire en_dac, en_line, en_conv, en_out, asleep, lock;
  wire [9:0] code;
  wire [7:0] reg_rdata;
  reg [2:0] reg_addr;
  reg [7:0] reg_wdata;
  reg reg_we;
  reg [2:0] step;

  dll_ctrl ctrl(.upd_clk(upd_clk), .rst_n(rst_n), .late(late), .stby(stby),
                .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_re(1'b0), .reg_rdata(reg_rdata),
                .bin(bin), .therm(therm), .en_dac(en_dac), .en_line(en_line), .en_conv(en_conv), .en_out(en_out),
                .asleep(asleep), .lock(lock), .code(code));

  // write PRESET, then CTRL with preset_go and the reset search_wait
  always @(negedge upd_clk or negedge rst_n)
    if (!rst_n) begin
      step <= 0; reg_we <= 0; reg_addr <= 0; reg_wdata <= 0;
    end else if (step < 3) begin
      step <= step + 1;
      reg_we <= 1;
      case (step)
        0: begin reg_addr <= 3'd2; reg_wdata <= {preset} & 8'hff; end
        1: begin reg_addr <= 3'd3; reg_wdata <= {preset} >> 8; end
        default: begin reg_addr <= 3'd0; reg_wdata <= 8'h18; end
      endcase
    end else
      reg_we <= 0;

  assign out = {{therm, bin, lock, en_dac}};
endmodule
"""


def loop_deck(corner, program, cap, hold, reset_at, folder):
    names = list(reversed(bit_names()))
    lines = head(corner, "vastdeskew closed loop at 3.2 GHz", folder)
    lines += input_clock(PERIOD_32) + top_instance()
    lines += ["vwake wake 0 {vdd}", "vstby stby 0 0",
              f"vrst rst 0 pwl(0 0 {reset_at:.6g} 0 {reset_at + 20e-12:.6g} {{vdd}})",
              "* controller in Icarus Verilog",
              "abridge_in [upd_clk rst late stby] [d_clk d_rst d_late d_stby] to_logic",
              ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
              f"actl [d_clk d_rst d_late d_stby] [{' '.join('d_' + name for name in names)} d_lock d_en] null ctl",
              f'.model ctl d_cosim simulation="ivlng" sim_args=["{program}"] delay=1p',
              f"abridge_out [{' '.join('d_' + name for name in names)} d_lock d_en] [{' '.join(names)} lock en_dac] to_analog",
              ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p",
              "ven_line en_line en_dac 0", "ven_conv en_conv en_dac 0", "ven_out en_out en_dac 0"]
    # Time how long lock has held, to stop the run once it has held for the hold window
    # The timer charges 1 pF at 1 uA while lock is high and empties within about 1 ns when it falls.
    # ngspice can't resume a paused run of this deck (its first step fails), so the run stops once, at the timer.
    threshold = 1e6 * hold
    lines += [f"bheld 0 held i = v(lock) > {corner.vdd / 2:.4g} ? 1u : -1m*v(held)", "cheld held 0 1p"]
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
              f"wrdata wave.txt {' '.join(SIGNALS)} supply {' '.join(LOGIC_NODES)} {' '.join('v(' + n + ')' for n in bit_names())}",
              *ngspice.reached_line(), "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyse_loop(wave, vdd, reset_at, preset):
    """Code trajectory, lock and the output's phase error from a closed-loop run."""
    time = wave["time"]
    updates = measure.crossings(time, wave["v(upd_clk)"], vdd / 2, "fall")
    updates = updates[updates > reset_at]
    if len(updates) < HOLD_UPDATES + 4:
        raise MeasureError(f"only {len(updates)} updates after reset")
    bits = np.array([np.interp(updates, time, wave[f"v({name})"]) for name in bit_names()])
    ones = bits > vdd / 2
    codes = ones[:6].T @ (2 ** np.arange(6)) + 64 * ones[6:].sum(axis=0)
    lock = np.interp(updates, time, wave["v(lock)"]) > vdd / 2
    late = np.interp(updates, time, wave["v(late)"]) > vdd / 2
    held = int(np.argmax(~lock[::-1])) if not lock.all() else len(lock)
    window = (updates[-HOLD_UPDATES], time[-1])
    src = measure.crossings(time, wave["src"], 0.0, "rise")
    out = measure.crossings(time, wave["dll_clk"], vdd / 2, "rise")
    ref = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(time, wave["fb"], vdd / 2, "rise")
    out_times, out_error = measure.phase_errors(out, src, PERIOD_32)
    fb_times, fb_error = measure.phase_errors(fb, ref, PERIOD_32)
    in_window = (out_times >= window[0]) & (out_times <= window[1])
    fb_window = (fb_times >= window[0]) & (fb_times <= window[1])
    loaded = np.nonzero(codes == preset)[0]
    if not len(loaded):
        raise MeasureError(f"the code never took the preset {preset}")
    # Take the starting error while the line still carries the preset, a line delay after it was loaded
    start = (fb_times > updates[loaded[0]] + 1.5e-9) & (fb_times < updates[loaded[0]] + 2.5e-9)
    if in_window.sum() < 8 or not start.any():
        raise MeasureError("too few output edges in the hold window or after reset")
    span = int(codes[-HOLD_UPDATES:].max() - codes[-HOLD_UPDATES:].min())
    locked = held >= HOLD_UPDATES and span <= 2
    lock_update = len(lock) - held if held else len(lock)
    return {
        "locked": 1 if locked else 0,
        "lock_updates": lock_update,
        "hold_code_span": span,
        "final_code": int(codes[-1]),
        "initial_phase_error_ps": float(np.mean(fb_error[start])) * 1e12,
        "static_phase_error_ps": float(np.mean(out_error[in_window])) * 1e12,
        "det_jitter_pp_ps": measure.peak_to_peak(out_error[in_window]) * 1e12,
        "arbiter_phase_error_ps": float(np.mean(fb_error[fb_window])) * 1e12,
        "power_lock_analog_mw": measure.average_power(time, wave["supply"], vdd, *window) * 1e3,
        "late_toggles_per_update": float(np.mean(late[-HOLD_UPDATES:][1:] != late[-HOLD_UPDATES:][:-1])),
    }, np.column_stack([updates, codes, lock]), np.column_stack([out_times, out_error])


def loop(corner):
    figures = {}
    INITIAL.append(operating_point(corner))
    results = sweep(corner, SWEEP_CODES, PERIOD_32, cycles_for(corner, PERIOD_32), "sweep32", segments=True)
    point = lock_point(results, PERIOD_32)
    print(f"lock point near code {point['lock_code']} at {point['periods']} periods; preset near {point['preset_code']}", flush=True)

    # Measure the lock point and the preset again, since the fit over the sweep can be 20 codes off
    target = point["periods"] * PERIOD_32
    near = sweep(corner, (point["preset_code"], point["lock_code"]), PERIOD_32, cycles_for(corner, PERIOD_32), "near", segments=True)
    slope = (near[point["preset_code"]]["loop"] - near[point["lock_code"]]["loop"]) / (point["lock_code"] - point["preset_code"])
    if slope <= 0:
        raise MeasureError("the loop delay does not fall from the preset to the lock point")
    lock_code = int(round(point["lock_code"] + (near[point["lock_code"]]["loop"] - target) / slope))
    preset = int(round(point["preset_code"] + (near[point["preset_code"]]["loop"] - target - PHASE_STEP_PS * 1e-12) / slope))
    if not 0 <= preset < lock_code <= 1023:
        raise MeasureError(f"preset {preset} and lock code {lock_code} are out of order or out of range")
    figures |= {"lock_code_open_loop": lock_code, "lock_periods": point["periods"], "preset_code": preset,
                "code_step_at_lock_ps": slope * 1e12, "open_loop_check_code": point["preset_code"],
                "open_loop_check_error_ps": (near[point["preset_code"]]["loop"] - target) * 1e12}
    print(f"measured lock code {lock_code}, preset {preset} for {PHASE_STEP_PS} ps", flush=True)
    point |= {"lock_code": lock_code, "preset_code": preset}
    results |= near
    # Estimate the CPU time from the open-loop runs, which carry the whole deck but the controller
    folder = corner.folder / "closed"
    folder.mkdir(parents=True, exist_ok=True)
    program = controller(folder, point["preset_code"])
    reset_at = CLOCK_START + 0.5e-9
    update = 4 * PERIOD_32
    distance = abs(point["lock_code"] - point["preset_code"])
    updates = int(math.ceil(distance / PRESET_STEP)) + SETTLE_UPDATES + HOLD_UPDATES
    cap = reset_at + (updates + SPARE_UPDATES) * update
    rate = max(result["cpu"] / result["stop"] for result in results.values())
    estimate = rate * (reset_at + updates * update) / 60
    figures |= {"cpu_rate_s_per_ns": rate * 1e-9, "cpu_estimate_min": estimate}
    print(f"closed loop: about {updates} updates and {estimate:.1f} CPU minutes, "
          f"at most {updates + SPARE_UPDATES} updates ({cap * 1e9:.1f} ns)", flush=True)
    # Run the whole loop even past the estimate, since the two-run form that would serve there is not built
    if estimate > MAX_CPU_MINUTES:
        print(f"the whole transistor loop would take {estimate:.0f} CPU minutes, over {MAX_CPU_MINUTES}, where the "
              "two-run form could serve; that form is not built, so the whole loop runs", flush=True)

    # Run the whole loop
    hold = (HOLD_UPDATES + 1) * update
    _, cpu = ngspice.run(loop_deck(corner, program, cap, hold, reset_at, folder), folder, "loop", planned=True)
    wave = measure.read_wrdata(folder / "wave.txt", [*SIGNALS, "supply", *LOGIC_NODES, *(f"v({n})" for n in bit_names())])
    found, trajectory, phase = analyse_loop(wave, corner.vdd, reset_at, point["preset_code"])
    np.savetxt(folder / "trajectory.csv", trajectory, delimiter=",", header="time,code,lock", comments="")
    np.savetxt(folder / "phase.csv", phase, delimiter=",", header="time,output_error", comments="")
    figures |= found | {"loop_cpu_s": cpu, "form_full": 1}

    # Add the controller's power at the activity of late in lock, with the register bus still
    logic = logic_power.logic_power_uw(corner.name, corner.folder / "logic_power", {"late": found["late_toggles_per_update"]})
    figures |= {"power_lock_logic_uw": logic, "power_lock_mw": found["power_lock_analog_mw"] + logic * 1e-3}
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("model", "loop"))
    parser.add_argument("--stand-ins", default="", help="blocks to replace by behavioural stand-ins, comma separated (bring-up only)")
    arguments = parser.parse_args()
    mode = arguments.mode
    STAND_INS.extend(name for name in arguments.stand_ins.split(",") if name)
    if STAND_INS:
        print(f"behavioural stand-ins for {', '.join(STAND_INS)}: not a signed-off run", flush=True)
    return ngspice.bench_main(f"{mode} bench", {"model": model, "loop": loop}[mode],
                              (logic_power.LogicPowerError, subprocess.CalledProcessError))


if __name__ == "__main__":
    sys.exit(main())
