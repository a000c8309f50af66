"""Standby bench"""

import os
import subprocess
from pathlib import Path

import numpy as np

from dac_code import FIXED_LSB, bit_names, bits_of
import line_probe
import logic_power
import measure
import ngspice
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 3.2e9
UPDATE = 4 * PERIOD
PROBE_CODES = (0, 341, 682, 1023)
DRIFT_CODES = 8
RESET_AT = 0.7e-9
STBY_AT = RESET_AT + 2 * UPDATE
ENTRY_UPDATES = 8
# Sleep just long enough for the standby power's window, which starts SETTLE_AFTER_ASLEEP after the wake domain
# stops (about 8.5 updates after stby) and must last 2 ns.
SLEEP = 4.8e-9
SETTLE_AFTER_ASLEEP = 2e-9
WAKE_UPDATES = 3
LOCK_HOLD_UPDATES = 1
RELOCK_CAP_UPDATES = 24
# Run at a 3 ps ceiling on the time step, since no row that this run judges is a jitter or a phase, and at 2 ps at ff.
# At 3 and 2.5 ps a Newton iteration on a fast edge goes to NaN every few nanoseconds at ff, and every retry at a
# smaller step meets the NaN again until ngspice stops with a time step too small. The stop names ck_t only because
# it is the first node checked. Smoothing the input clock's corners or moving its edges by 1 ps moved the stop
# without removing it (short copies of the probe deck at ff_0p735v_0c with ngdebug set, while designing,
# schematic). A run at 3 ps once stopped the same way at tt, so such a stop reruns at 2 ps.
STEP_CEILING = 3e-12
STEP_CEILINGS = {"ff": 2e-12}
FALLBACK_STEP_CEILING = 2e-12
EDGE = 20e-12
DAC_OFF_AT = 3e-9
DAC_SLEEP = 10e-9
DAC_STEP_CEILING = 5e-12
NARROW_SHARE = 0.4
SLEEP_DRIFT_PCT = 10
OUTPUTS = [*reversed(bit_names()), "en_dac", "en_line", "en_conv", "en_out", "wake", "lock", "asleep"]
ENABLES = ("en_dac", "en_line", "en_conv", "en_out", "wake", "lock", "asleep")

ERRORS = ()


# Measurements

def count_runts(time, value, vdd, start, stop):
    """Runts on a clock between start and stop: partial swings and full pulses narrower than NARROW_SHARE of
    their own period.

    A partial swing leaves one rail's quarter (below vdd/4 or above 3vdd/4) and comes back without reaching
    the other's. A full pulse is timed at vdd/2, and its period is the shorter of the gaps to the same edge
    of the pulses beside it, so the last pulse before the clock stops is judged by the one before it.
    Returns the counts of partial swings, narrow pulses and both.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value differ in length or hold fewer than two points")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the clock holds a value that is not a number")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    low, high = vdd / 4, 3 * vdd / 4
    if low < value[0] < high:
        raise MeasureError(f"the clock starts at {value[0]:.3g} V, between the quarter levels")

    # Walk the quarter-level crossings in time order
    events = sorted([(t, "low", "rise") for t in measure.crossings(time, value, low, "rise")]
                    + [(t, "low", "fall") for t in measure.crossings(time, value, low, "fall")]
                    + [(t, "high", "rise") for t in measure.crossings(time, value, high, "rise")]
                    + [(t, "high", "fall") for t in measure.crossings(time, value, high, "fall")])
    state = "low" if value[0] <= low else "high"
    left, partial, transitions = None, 0, []
    for moment, level, edge in events:
        if state == "low":
            if level == "low" and edge == "rise":
                left = moment
            elif level == "low" and edge == "fall" and left is not None:
                partial += start <= left <= stop
                left = None
            elif level == "high" and edge == "rise":
                transitions.append(("rise", left, moment))
                state, left = "high", None
        else:
            if level == "high" and edge == "fall":
                left = moment
            elif level == "high" and edge == "rise" and left is not None:
                partial += start <= left <= stop
                left = None
            elif level == "low" and edge == "fall":
                transitions.append(("fall", left, moment))
                state, left = "low", None
    if left is not None and left <= stop:
        raise MeasureError(f"the clock leaves a rail at {left:.4g} s and the run ends before it settles")

    # Time each full transition at vdd/2
    rises = measure.crossings(time, value, vdd / 2, "rise")
    falls = measure.crossings(time, value, vdd / 2, "fall")
    edges = []
    for kind, first, last in transitions:
        crossing = rises if kind == "rise" else falls
        inside = crossing[(crossing >= first) & (crossing <= last)]
        if not len(inside):
            raise MeasureError(f"a full {kind} at {last:.4g} s has no crossing of vdd/2")
        edges.append((kind, float(inside[-1])))

    # Judge each pulse against its own period
    narrow = 0
    for index in range(len(edges) - 1):
        kind, begin = edges[index]
        if not start <= begin <= stop:
            continue
        width = edges[index + 1][1] - begin
        gaps = [abs(edges[other][1] - begin) for other in (index - 2, index + 2) if 0 <= other < len(edges)]
        if not gaps:
            raise MeasureError(f"the pulse at {begin:.4g} s has no neighbour to give its period")
        narrow += width < NARROW_SHARE * min(gaps)
    return {"partial": int(partial), "narrow": int(narrow), "total": int(partial + narrow)}


def codes_at(time, bits, vdd, moments):
    """DAC codes at the given moments from analog copies of bin0 to bin5 and therm0 to therm14."""
    bits = np.asarray(bits, float)
    if bits.shape[0] != 21:
        raise MeasureError(f"{bits.shape[0]} bit waveforms, not 21")
    ones = np.array([np.interp(moments, time, bit) for bit in bits]) > vdd / 2
    therm = ones[6:]
    if np.any(therm[1:] & ~therm[:-1]):
        raise MeasureError("a thermometer bit is set above a clear one")
    return (ones[:6].T @ (2 ** np.arange(6)) + 64 * therm.sum(axis=0)).astype(int)


def held_code(time, bits, vdd, asleep, wake, after):
    """The code held from asleep to wake, checked constant there, and the code driven at after.

    Returns held, after and the number of codes seen while asleep other than the held one.
    """
    if not asleep < wake < after <= time[-1]:
        raise MeasureError("asleep, wake and the check after wake are out of order or past the run")
    inside = np.asarray(time)[(time >= asleep) & (time <= wake)]
    if len(inside) < 2:
        raise MeasureError("too few points while asleep")
    asleep_codes = codes_at(time, bits, vdd, inside)
    held = int(asleep_codes[0])
    return {"held": held, "after": int(codes_at(time, bits, vdd, [after])[0]),
            "changes": int(np.count_nonzero(asleep_codes != held))}


def sleep_power(time, current, vdd, start, stop, limit_pct=SLEEP_DRIFT_PCT):
    """Mean power over [start, stop] and the change from its first half to its second, in percent.

    Raises when the halves differ by more than limit_pct, since the stretch has then not settled.
    """
    middle = (start + stop) / 2
    first = measure.average_power(time, current, vdd, start, middle)
    second = measure.average_power(time, current, vdd, middle, stop)
    whole = measure.average_power(time, current, vdd, start, stop)
    if whole <= 0:
        raise MeasureError(f"the supply delivers {whole * 1e6:.3g} uW while asleep, not a positive power")
    drift = 100 * (second - first) / whole
    if abs(drift) > limit_pct:
        raise MeasureError(f"standby power moved {drift:.1f}% between the halves of the stretch, more than {limit_pct}%")
    return whole, drift


def mean_current(time, current, start, stop):
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))


def wake_errors(time, current, settled_window, wake, update, period, count=WAKE_UPDATES):
    """Error in percent of the mean current over the period that ends k updates after wake, k = 1 to count,
    against its mean over settled_window."""
    settled = mean_current(time, current, *settled_window)
    if settled == 0:
        raise MeasureError("the settled current is zero")
    return [100 * (mean_current(time, current, wake + k * update - period, wake + k * update) / settled - 1)
            for k in range(1, count + 1)]


def relock_timing(time, lock, vdd, wake, update_edges, period):
    """Updates and input cycles from wake to the first rise of lock after it, or None when lock never rises."""
    rises = measure.crossings(time, lock, vdd / 2, "rise")
    rises = rises[rises > wake]
    if not len(rises):
        return None
    edges = np.asarray(update_edges, float)
    return {"time": float(rises[0]),
            "updates": int(np.count_nonzero((edges > wake) & (edges <= rises[0]))),
            "cycles": float((rises[0] - wake) / period)}


# Deck

COSIM_WRAPPER = """`timescale 1ps/1ps
module dll_ctrl_standby(input [3:0] in, output [27:0] out);
{nets}
{controller}
  // Start in lock at the held code
  // Reset leaves the code at PRESET_RESET, and the state is put in lock as reset ends, as if the loop had
  // locked there before the lock point drifted.
  always @(posedge rst_n) begin
    ctrl.loop.state = 3'd2;
    ctrl.loop.lock = 1'b1;
    ctrl.loop.blank = 3'd0;
    ctrl.loop.last_valid = 1'b0;
  end

  // Gate the wake domain's enable
  // The wake domain runs on not (stby and asleep). The gate sits here, beside the controller, because the
  // d_cosim bridge holds the digital side of the deck.
  wire wake = !(stby && asleep);

  assign out = {{therm, bin, en_dac, en_line, en_conv, en_out, wake, lock, asleep}};
endmodule
"""


def controller(folder, held, pieces):
    """Compile the controller with a wrapper that starts it in lock at the held code."""
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "dll_ctrl_standby.sv"
    wrapper.write_text(COSIM_WRAPPER.format(nets=pieces.COSIM_NETS, controller=pieces.WARM_CONTROLLER.format(preset=held)))
    program = folder / "dll_ctrl_standby.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "dll_ctrl.sv"), str(wrapper)],
                   check=True, cwd=folder)
    return program


def schedule():
    """Times of stby's rise and fall, and the latest end of the run."""
    wake_at = STBY_AT + ENTRY_UPDATES * UPDATE + SLEEP
    return STBY_AT, wake_at, wake_at + RELOCK_CAP_UPDATES * UPDATE


def deck(pieces, corner, program, loads, folder, ceiling):
    stby_rise, stby_fall, cap = schedule()
    lines = pieces.head(corner, "vastdeskew standby entry and exit at 3.2 GHz", folder)
    lines += pieces.input_clock(PERIOD) + pieces.top_instance()
    lines += [f"vstby stby 0 pwl(0 0 {stby_rise:.6g} 0 {stby_rise + EDGE:.6g} {{vdd}} {stby_fall:.6g} {{vdd}} "
              f"{stby_fall + EDGE:.6g} 0)",
              f"vrst rst 0 pwl(0 0 {RESET_AT:.6g} 0 {RESET_AT + EDGE:.6g} {{vdd}})",
              "* controller's input pins and wire",
              f"cupd_clk_load upd_clk 0 {loads['upd_clk'] * 1e-15:.6g}",
              f"clate_load late 0 {loads['late'] * 1e-15:.6g}",
              "* controller in Icarus Verilog",
              "abridge_in [upd_clk rst late stby] [d_clk d_rst d_late d_stby] to_logic",
              ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
              f"actl [d_clk d_rst d_late d_stby] [{' '.join('d_' + name for name in OUTPUTS)}] null ctl",
              f'.model ctl d_cosim simulation="ivlng" sim_args=["{program}"] delay=1p',
              f"abridge_out [{' '.join('d_' + name for name in OUTPUTS)}] [{' '.join(OUTPUTS)}] to_analog",
              ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p"]

    # Stop once lock has held for LOCK_HOLD_UPDATES after wake
    # The timer charges 1 pF at 1 uA while lock is high after wake and empties within about 1 ns when it falls.
    threshold = 1e6 * (LOCK_HOLD_UPDATES + 0.5) * UPDATE
    lines += [f"bheld 0 held i = (v(lock) > {corner.vdd / 2:.4g} && time > {stby_fall:.6g}) ? 1u : -1m*v(held)",
              "cheld held 0 1p"]
    saved = ["supply", "line_current", "pad_current", "idac", "dll_clk", "upd_clk", "stby", "ref", "fb", *ENABLES, *bit_names()]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"stop when v(held) > {threshold:.6g}",
              f"tran 1p {cap:.6g} 0 {ceiling:g}",
              "let timer = v(held)",
              "let held_for = timer[length(timer) - 1]",
              f"let planned = {cap:.6g}",
              f"if held_for > {0.999 * threshold:.6g}",
              "  let planned = time[length(time) - 1]",
              "end",
              "echo planned = $&planned",
              "let supply = i(vdd)",
              "let line_current = i(v.xtop.vm_line)",
              "let pad_current = i(v.xtop.vm_pad)",
              "let ref = v(xtop.ref)",
              "let fb = v(xtop.fb)",
              "let idac = v(xtop.idac)",
              f"wrdata wave.txt {' '.join(saved)}",
              *ngspice.reached_line(), "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def dac_wake_deck(pieces, corner, code, volts, folder):
    """bias_ref and the DAC alone at one code into a fixed output voltage, through standby and wake."""
    wake_at = DAC_OFF_AT + DAC_SLEEP
    stop = wake_at + (WAKE_UPDATES + 1) * UPDATE
    lines = [f"* vastdeskew DAC wake at code {code}", f'.include "{corner.header}"',
             *pieces.netlist_includes(corner, folder), "vdd vdd 0 {vdd}", ".option rshunt=1e9",
             "xbias iref_dac iref_rx iref_aux vdd 0 bias_ref",
             f"xdac {' '.join(bit_names())} en iref_dac iout vdd 0 dac",
             f"vout iout 0 {volts:.6g}",
             *(f"v{name} {name} 0 {{vdd*{bit}}}" for name, bit in zip(bit_names(), bits_of(code))),
             f"ven en 0 pwl(0 {{vdd}} {DAC_OFF_AT:.6g} {{vdd}} {DAC_OFF_AT + EDGE:.6g} 0 {wake_at:.6g} 0 "
             f"{wake_at + EDGE:.6g} {{vdd}})",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"tran 1p {stop:.6g} 0 {DAC_STEP_CEILING:g}",
             "let dac_current = -i(vout)",
             "wrdata dac_wake.txt dac_current", *ngspice.reached_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n", wake_at, stop


def dac_wake(pieces, corner, code, volts, folder):
    """DAC current error one to three updates after en rises, against its value before en fell."""
    text, wake_at, stop = dac_wake_deck(pieces, corner, code, volts, folder)
    _, seconds = ngspice.run(text, folder, "dac_wake", stop_time=stop)
    wave = measure.read_wrdata(folder / "dac_wake.txt", ["dac_current"])
    settled = (DAC_OFF_AT - 1e-9, DAC_OFF_AT - 0.1e-9)
    errors = wake_errors(wave["time"], wave["dac_current"], settled, wake_at + EDGE / 2, UPDATE, PERIOD)
    figures = {f"dac_wake_error_pct_update{index}": error for index, error in enumerate(errors, 1)}
    figures["dac_current_ua"] = mean_current(wave["time"], wave["dac_current"], *settled) * 1e6
    return figures, seconds


# Bench

def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def phase_error(wave, vdd, start, stop):
    """Mean fb edge less the ref edge before it over [start, stop]."""
    time = wave["time"]
    ref = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    fb = measure.crossings(time, wave["fb"], vdd / 2, "rise")
    when, error = measure.phase_errors(fb, ref, PERIOD)
    inside = (when >= start) & (when <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"fewer than three fb edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.mean(error[inside]))


def analyse(wave, vdd, step):
    time = wave["time"]
    stby_rise = measure.crossings(time, wave["stby"], vdd / 2, "rise")
    stby_fall = measure.crossings(time, wave["stby"], vdd / 2, "fall")
    if len(stby_rise) != 1 or len(stby_fall) != 1:
        raise MeasureError("stby does not rise and fall once")
    entry, wake = float(stby_rise[0]), float(stby_fall[0])

    # Find the steps of entry
    def first(name, edge, after):
        found = measure.crossings(time, wave[name], vdd / 2, edge)
        found = found[found > after]
        if not len(found):
            raise MeasureError(f"{name} has no {edge} after {after * 1e9:.2f} ns")
        return float(found[0])

    out_off = first("en_out", "fall", entry)
    power_down = first("en_dac", "fall", entry)
    asleep = first("asleep", "rise", entry)
    sleeping = first("wake", "fall", entry)
    if not out_off < power_down < asleep <= sleeping < wake:
        raise MeasureError("en_out, the enables, asleep and the wake domain did not fall in order before wake")
    figures = {"entry_out_off_ns": (out_off - entry) * 1e9, "entry_asleep_ns": (sleeping - entry) * 1e9}

    # Count runts through entry and exit
    dll = count_runts(time, wave["dll_clk"], vdd, entry, time[-1] - PERIOD)
    upd = count_runts(time, wave["upd_clk"], vdd, entry, time[-1] - UPDATE)
    figures |= {"runts_dll_clk": dll["total"], "runts_upd_clk": upd["total"],
                "partial_swings": dll["partial"] + upd["partial"], "narrow_pulses": dll["narrow"] + upd["narrow"],
                "runt_pulses": dll["total"] + upd["total"]}

    # Check the held code
    updates = measure.crossings(time, wave["upd_clk"], vdd / 2, "rise")
    after_wake = updates[updates > wake]
    if not len(after_wake):
        raise MeasureError("upd_clk did not restart after wake")
    bits = [wave[name] for name in bit_names()]
    held = held_code(time, bits, vdd, power_down, wake, float(after_wake[0]) + UPDATE / 2)
    figures |= {"held_code": held["held"], "code_after_wake": held["after"], "code_changes_asleep": held["changes"],
                "held_code_ok": int(held["after"] == held["held"] and held["changes"] == 0)}

    # Average the standby power after the enables have settled
    if wake - sleeping < SETTLE_AFTER_ASLEEP + 2e-9:
        raise MeasureError(f"only {(wake - sleeping) * 1e9:.2f} ns asleep, too short to settle")
    power, drift = sleep_power(time, wave["supply"], vdd, sleeping + SETTLE_AFTER_ASLEEP, wake)
    figures |= {"power_standby_uw": power * 1e6, "power_standby_drift_pct": drift}

    # Compare the line's current after wake with its value before power-down
    settled = (power_down - 2 * PERIOD - UPDATE, power_down - 2 * PERIOD)
    errors = wake_errors(time, wave["line_current"], settled, wake, UPDATE, PERIOD)
    for index, error in enumerate(errors, 1):
        figures[f"line_wake_error_pct_update{index}"] = error
    figures["line_current_settled_ua"] = mean_current(time, wave["line_current"], *settled) * 1e6
    spread = wake_errors(time, wave["line_current"], settled, settled[0] - UPDATE, PERIOD, PERIOD, count=4)
    figures["line_current_spread_pct"] = max(abs(value) for value in spread)
    figures["dac_output_volts"] = mean_current(time, wave["idac"], *settled)
    figures["power_pad_emu_active_uw"] = mean_current(time, wave["pad_current"], *settled) * vdd * 1e6
    figures["power_active_uw"] = measure.average_power(time, wave["supply"], vdd, *settled) * 1e6

    # Time the relock
    drifted = phase_error(wave, vdd, power_down - 2 * UPDATE, power_down - PERIOD)
    figures["held_phase_error_ps"] = drifted * 1e12
    figures["held_phase_error_codes"] = drifted / step
    timing = relock_timing(time, wave["lock"], vdd, wake, updates, PERIOD)
    if timing is None:
        figures |= {"relocked": 0, "relock_updates": RELOCK_CAP_UPDATES, "relock_cycles": RELOCK_CAP_UPDATES * 4}
        return figures
    locked_code = int(codes_at(time, bits, vdd, [time[-1]])[0])
    figures |= {"relocked": 1, "relock_updates": timing["updates"], "relock_cycles": timing["cycles"],
                "relock_code": locked_code, "relock_drift_codes": held["held"] - locked_code,
                "relock_phase_error_ps": phase_error(wave, vdd, timing["time"], time[-1]) * 1e12}
    return figures


def bench(corner, pieces):
    cpu = {}
    spent = children_cpu()
    pieces.INITIAL.append(pieces.operating_point(corner))
    cpu["operating_point"] = children_cpu() - spent

    # Find the lock point from the replica loop's delay on a short line
    spent = children_cpu()
    print(f"replica loop delay at codes {PROBE_CODES} on a {line_probe.PROBE_CELLS}-cell line, segment by segment, plus "
          f"the other {line_probe.LINE_CELLS - line_probe.PROBE_CELLS} cells at the measured cell delay, each code settled with "
          "the clock stopped and timed in a run of its own", flush=True)
    results, _ = line_probe.settled_delays(pieces, corner, pieces.INITIAL[-1], corner.folder / "probe", PROBE_CODES,
                                           title="vastdeskew replica loop delay on a short line")
    cpu["probe"] = children_cpu() - spent
    point = pieces.lock_fit(results, PERIOD)
    held = min(point["lock_code"] + DRIFT_CODES, 1023)
    figures = {"lock_code_open_loop": point["lock_code"], "lock_periods": point["periods"],
               "code_step_at_lock_ps": point["step"] * 1e12, "lock_fit_residual_ps": point["residual"] * 1e12,
               "held_code_start": held}
    print(f"lock point near code {point['lock_code']} at {point['periods']} periods, {point['step'] * 1e12:.2f} ps a code, "
          f"from a quadratic in 1 / ({FIXED_LSB} + code) that misses the probed codes by at most {point['residual'] * 1e12:.2f} ps; "
          f"the controller starts in lock at {held}, {DRIFT_CODES} codes above it", flush=True)

    # Load the controller's inputs as the synthesised netlist does
    spent = children_cpu()
    libraries = logic_power.library_files(corner.name)
    netlist = logic_power.synthesise(libraries, corner.folder / "logic")
    loads = {port: load["total_ff"] for port, load in logic_power.netlist_loads(netlist, libraries, ["upd_clk", "late"]).items()}
    cpu["synthesis"] = children_cpu() - spent

    # Run entry, sleep, wake and relock
    folder = corner.folder / "standby"
    spent = children_cpu()
    program = controller(folder, held, pieces)
    stby_rise, stby_fall, cap = schedule()
    print(f"stby from {stby_rise * 1e9:.2f} to {stby_fall * 1e9:.2f} ns, at most {cap * 1e9:.2f} ns", flush=True)
    ceiling = STEP_CEILINGS.get(corner.process, STEP_CEILING)
    text, saved = deck(pieces, corner, program, loads, folder, ceiling)
    try:
        ngspice.run(text, folder, "standby", planned=True)
    except ngspice.SimulationError as error:
        if ceiling <= FALLBACK_STEP_CEILING or not ngspice.stopped_on_timestep(folder / "standby.log"):
            raise
        print(f"{error}: running again with a {FALLBACK_STEP_CEILING * 1e12:g} ps ceiling on the time step", flush=True)
        ceiling = FALLBACK_STEP_CEILING
        text, saved = deck(pieces, corner, program, loads, folder, ceiling)
        ngspice.run(text, folder, "standby", planned=True)
    figures["standby_step_ceiling_ps"] = ceiling * 1e12
    cpu["standby"] = children_cpu() - spent
    wave = measure.read_wrdata(folder / "wave.txt", saved)
    figures |= analyse(wave, corner.vdd, point["step"])

    # Wake the DAC alone at the held code and its output voltage in the run
    spent = children_cpu()
    found, _ = dac_wake(pieces, corner, held, figures["dac_output_volts"], corner.folder / "dac_wake")
    figures |= found
    cpu["dac_wake"] = children_cpu() - spent
    figures["run_end_ns"] = float(wave["time"][-1]) * 1e9
    for part, seconds in cpu.items():
        figures[f"cpu_{part}_s"] = seconds
    figures["cpu_standby_bench_min"] = sum(cpu.values()) / 60
    return figures
