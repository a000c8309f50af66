"""Duty bench"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dac_code import FIXED_LSB
import line_probe
from line_probe import binary_last_values, control, deck_head, probe_delays, renamed_top, restart_conditions, run_deck
from line_probe import top_instance, top_lines
from line_probe import LINE_CELLS, PROBE_CELLS
import measure
import mismatch
import ngspice
from measure import MeasureError
from mismatch import MismatchError

ERRORS = (MismatchError,)
SEEDS = (1, 2, 3, 4, 5)
PROBE_CODES = (0, 1023)
FREQUENCIES = (("24g", 1 / 2.4e9), ("32g", 1 / 3.2e9))
DUTY_CEILING = "3p"
START_CEILINGS = {"ff": "2p"}
# The first run holds the replica loop's whole periods at the lock code and NOMINAL_SETTLE more. With slow devices
# at 0 C and 3.2 GHz the line lost its first four pulses, and after a fixed 2 ns only two whole cycles had reached
# dll_clk by the run's end.
NOMINAL_SETTLE = 2.0e-9
BIAS_SETTLE = 3.0e-9
BIAS_CEILING = "20p"
MEASURED_CYCLES = 3
# Save a cycle and a half more than the measured ones, so that a rise on the saved window's first point can't
# drop a cycle from the count (with one more, the d2s fault's run at ss and 2.4 GHz kept only two)
SAVED_CYCLES = MEASURED_CYCLES + 1.5
# Settle a restart's output paths for two cycles. With one, seeds 4 and 5 at ss and 3.2 GHz read 49.98, 49.67 and
# 49.67% (sign-off run of commit 8ae8641, schematic), so the first cycle had not settled.
RESTART_SETTLE_CYCLES = 2
SETTLED_SPREAD_PCT = 0.25
PERIOD_TOLERANCE = 0.02
OUTPUT_PATH = ("xd2s", "xdrv", "xsplit_out1", "xsplit_out2", "xsplit_out3", "xsplit_out4")
OUTPUT_CELLS = {"xd2s": "d2s", "xdrv": "out_drv", "xsplit_out1": "splitter", "xsplit_out2": "splitter",
                "xsplit_out3": "splitter", "xsplit_out4": "splitter"}
# The replica branch after d2s_r, the detector and the update clock don't reach dll_clk, so the pair top drops
# them and puts a second output path in d2s_r's place, where it gives the line exactly the load it has in the top.
DROPPED = ("xdrv_r", "xsplit_r", "xpad", "xrx_r", "xd2s_fb", "xarb", "ndum_p", "ndum_n", "nbuf1_p", "nbuf1_n", "nbuf2_p",
           "nbuf2_n", "nwake_p", "nwake_n", "xdiv")
OUTPUT_LOAD = "{30f*cscale}"


# Duty measurement

def duty_cycles(time, value, level, start, period):
    """Each whole cycle's high time over its period in percent, from rise to rise after start."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not a number, or its columns differ in length")
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasureError(f"fewer than two rising crossings of {level:.3g} V after {start * 1e9:.3f} ns")
    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        if abs((end - begin) - period) > PERIOD_TOLERANCE * period:
            raise MeasureError(f"a cycle from {begin * 1e9:.3f} ns lasts {(end - begin) * 1e12:.1f} ps, "
                               f"not {period * 1e12:.1f} ps, so an edge was lost or added")
        inside = falls[(falls > begin) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"the cycle from {begin * 1e9:.3f} ns holds {len(inside)} falling crossings")
        shares.append(100 * (inside[0] - begin) / (end - begin))
    return np.array(shares)


def settled_duty(time, value, level, start, period, cycles=MEASURED_CYCLES):
    """Mean duty in percent over the last whole cycles after start, which must agree to SETTLED_SPREAD_PCT."""
    shares = duty_cycles(time, value, level, start, period)
    if len(shares) < cycles:
        raise MeasureError(f"only {len(shares)} whole cycles after {start * 1e9:.3f} ns, not {cycles}")
    last = shares[-cycles:]
    if np.ptp(last) > SETTLED_SPREAD_PCT:
        raise MeasureError(f"the last duty cycles {np.round(last, 2)} % differ by more than {SETTLED_SPREAD_PCT} %, "
                           "so the output had not settled")
    return float(np.mean(last))


def farthest_from_half(figures):
    """The (name, duty) pair farthest from 50%, from a dict of duty figures."""
    if not figures:
        raise MeasureError("no duty figures to pick the worst from")
    if not all(math.isfinite(value) for value in figures.values()):
        raise MeasureError("a duty figure is not a number")
    name = max(figures, key=lambda key: abs(figures[key] - 50))
    return name, figures[name]


def with_second_path(initial, path):
    """The operating point's .ic lines with path A's voltages copied onto path B's nodes."""
    names = {"xtop.xd2s.": "xtop.xd2s_b.", "xtop.xdrv.": "xtop.xdrv_b.", "xtop.d2s_out": "xtop.d2s_b_out",
             "xtop.drv_out": "xtop.drv_b_out", "dll_clk": "xtop.dll_clk_b"}
    names |= {f"xtop.xsplit_out{index}.": f"xtop.xsplit_b{index}." for index in range(1, 5)}
    names |= {f"xtop.split_spare{index}": f"xtop.split_b_spare{index}" for index in range(1, 5)}
    lines = Path(initial).read_text().splitlines()
    copied = []
    for line in lines:
        if not line.startswith(".ic v("):
            continue
        node, value = line[len(".ic v("):].split(")=")
        for old, new in names.items():
            if node == old or (old.endswith(".") and node.startswith(old)):
                copied.append(f".ic v({new}{node[len(old):]})={value}")
    if not copied:
        raise ngspice.SimulationError(f"{initial} holds no voltage of the output path")
    Path(path).write_text("\n".join(lines + copied) + "\n")
    return path


# Tops

def path_cells(netlist_text, seed, tag):
    """Subcircuit text and cell names for one output path, mismatched when seed is given."""
    if seed is None:
        return "", dict(OUTPUT_CELLS), []
    texts, names, offsets = [], {}, []
    for index, instance in enumerate(OUTPUT_PATH):
        name = f"{OUTPUT_CELLS[instance]}_{tag}_{instance}"
        text, drawn = mismatch.mismatched_copy(netlist_text, OUTPUT_CELLS[instance], name, stream(seed, index))
        texts.append(text)
        names[instance] = name
        offsets += [value for _, value in drawn]
    return "\n".join(texts), names, offsets


def stream(seed, index):
    """Each instance's own generator seed within a mismatch seed."""
    return 1000 * seed + index + 1


def pair_top(pieces, netlist_text, seeds, folder, name):
    """The top with output path A on the stock instances and path B on d2s_r's place, each with its own seed."""
    (seed_a, seed_b) = seeds
    text_a, cells_a, offsets_a = path_cells(netlist_text, seed_a, "a")
    text_b, cells_b, offsets_b = path_cells(netlist_text, seed_b, "b")
    lines = top_lines(pieces)
    names = [line.split()[0].lower() for line in lines if line.split()]
    missing = [instance for instance in (*DROPPED, "xd2s_r", *OUTPUT_PATH) if instance not in names]
    if missing:
        raise MismatchError(f"the top holds no {', '.join(missing)}")
    kept = []
    for line in lines:
        words = line.split()
        instance = words[0].lower() if words else ""
        if instance in DROPPED:
            continue
        if instance == "xd2s_r":
            line = " ".join(["xd2s_b", *words[1:4], "d2s_b_out", *words[5:-1], cells_b["xd2s"]])
        kept.append(line)

    # Add path B's driver, splitters and load
    added = [f"xdrv_b d2s_b_out en_out drv_b_out vdd vss {cells_b['xdrv']}"]
    added += [f"xsplit_b{index} drv_b_out dll_clk_b split_b_spare{index} vdd vss {cells_b[f'xsplit_out{index}']}"
              for index in range(1, 5)]
    added += [f"cload_b dll_clk_b vss {OUTPUT_LOAD}", "cw_d2s_b_out d2s_b_out vss {cwire}", "cw_drv_b_out drv_b_out vss {cwire}"]
    top = renamed_top(kept[:-1] + added + kept[-1:], name)
    text = mismatch.rename_instances("\n".join(top), {instance: cells_a[instance] for instance in OUTPUT_PATH})
    path = Path(folder) / f"{name}.sp"
    path.write_text(text_a + "\n" + text_b + "\n" + text)
    return path, offsets_a, offsets_b


# Lock codes

def lock_code(results, period, rejected):
    """Code and period count of the lock point that the search would find, from the loop delay at two codes.

    The delay is fitted as a + b / (FIXED_LSB + code), since the line's delay goes as one over its current. The search
    takes the fewest whole periods whose crossing lies below the rejected top band.
    """
    codes = sorted(results)
    if len(codes) != 2:
        raise MeasureError(f"the lock fit takes the loop delay at two codes, not {len(codes)}")
    delays = [results[code]["loop"] for code in codes]
    if not delays[0] > delays[1]:
        raise MeasureError("the replica loop's delay does not fall as the code rises")
    slope, offset = np.polyfit([1 / (FIXED_LSB + code) for code in codes], delays, 1)
    curve = offset + slope / (FIXED_LSB + np.arange(1024))
    for periods in range(1, 12):
        below = np.nonzero(curve <= periods * period)[0]
        if len(below) and below[0] <= 1023 - rejected and curve[0] >= periods * period:
            return int(below[0]), periods
    raise MeasureError("the replica loop's delay meets no whole number of periods within the code range")


# Duty runs

def pair_run(pieces, corner, code, period, seeds, initial, folder, start_clock, cycles, fallen=None):
    """One run of two output paths behind the line at a code; returns both duties, its CPU and its end state.

    fallen is the list of finer time-step ceilings that earlier runs of the same chain needed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(corner.netlist).read_text()
    name = "vastdeskew_pair"
    top, offsets_a, offsets_b = pair_top(pieces, netlist_text, seeds, folder, name)
    stop = start_clock + cycles * period - 0.1 * period
    lines = deck_head(pieces, corner, f"duty bench at code {code}, paths with seeds {seeds}", folder, top, initial)
    lines += pieces.input_clock(period, start=start_clock) + top_instance(pieces, name) + pieces.fixed_controls(code)
    saved = ["v(dll_clk)", "v(xtop.dll_clk_b)", "line"]
    _, cpu = run_deck(lambda ceiling: "\n".join(lines + control(stop, ceiling, saved, start=stop - SAVED_CYCLES * period,
                                                              state=True)) + "\n", DUTY_CEILING, folder, "pair", stop,
                      fallen=fallen)
    wave = measure.read_wrdata(folder / "wave.txt", saved)
    start = stop - SAVED_CYCLES * period
    duties = [settled_duty(wave["time"], wave[node], corner.vdd / 2, start, period) for node in ("v(dll_clk)", "v(xtop.dll_clk_b)")]
    line = settled_duty(wave["time"], wave["line"], 0.0, start, period)
    state = restart_conditions(binary_last_values(folder / "state.raw"), folder / "restart.spice")
    spreads = [float(np.std(offsets)) * 1e3 if offsets else 0.0 for offsets in (offsets_a, offsets_b)]
    return {"duties": duties, "line": line, "cpu": cpu, "state": state, "spreads_mv": spreads}


def settled_state(pieces, corner, code, seeds, initial, folder):
    """The pair top's state at a code after the bias has settled with the clock stopped.

    The corner's operating point holds another code, and the bias takes more than a nanosecond to follow a code
    change at ss. With the clock stopped, a transient covers that settling in few time steps.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(corner.netlist).read_text()
    name = "vastdeskew_pair"
    top, _, _ = pair_top(pieces, netlist_text, seeds, folder, name)
    lines = deck_head(pieces, corner, f"duty bench bias settling at code {code}", folder, top, initial)
    lines += ["vck_t src_t 0 {vdd-0.3}", "vck_c src_c 0 {vdd}", *pieces.input_clock(1e-9)[2:]]
    lines += top_instance(pieces, name) + pieces.fixed_controls(code)
    lines += [".control", "set num_threads=1", f"tran 10p {BIAS_SETTLE:.6g} {BIAS_SETTLE - 20e-12:.6g} {BIAS_CEILING}",
              "set filetype=binary", "write state.raw", *ngspice.reached_line(), ".endc", ".end"]
    _, cpu = ngspice.run("\n".join(lines) + "\n", folder, "settle", stop_time=BIAS_SETTLE)
    return restart_conditions(binary_last_values(folder / "state.raw"), folder / "initial.spice"), cpu


def frequency_duties(pieces, corner, code, periods, tag, period, initial):
    """Nominal and seeded duties at one frequency: a first run from the settled bias, then restarts from its end.

    A restart takes every node voltage of the run before it, so the line is already running at the lock code, and
    the output paths, whose mismatch differs from the run before, settle over RESTART_SETTLE_CYCLES ahead of the
    measured cycles.
    """
    order = [None, *SEEDS]
    pairs = [tuple(order[index:index + 2]) for index in range(0, len(order), 2)]

    # Keep this frequency's own finer ceilings, so that the other frequency's runs beside it don't change its runs
    fallen = list(line_probe.FALLEN_BACK)
    guess = with_second_path(initial, corner.folder / f"initial_{tag}.spice")
    state, cpu = settled_state(pieces, corner, code, pairs[0], guess, corner.folder / f"operating_point_{tag}")
    found = {}
    for number, seeds in enumerate(pairs):
        if number == 0:
            cycles = periods + math.ceil(NOMINAL_SETTLE / period) + MEASURED_CYCLES + 1
            start_clock = pieces.CLOCK_START
        else:
            cycles = MEASURED_CYCLES + RESTART_SETTLE_CYCLES
            start_clock = 0.1 * period
        result = pair_run(pieces, corner, code, period, seeds, state, corner.folder / f"duty_{tag}_{number}", start_clock, cycles,
                          fallen)
        state, cpu = result["state"], cpu + result["cpu"]
        for seed, duty, spread in zip(seeds, result["duties"], result["spreads_mv"]):
            label = "nominal" if seed is None else f"seed {seed}"
            print(f"  {tag} {label}: duty {duty:.3f} % (line {result['line']:.3f} %, offsets {spread:.2f} mV rms)", flush=True)
            found[seed] = duty
    return found, cpu


def bench(corner, pieces):
    figures, cpu = {}, {}

    # Start at ff where the coarser ceilings stop on a time step too small
    if corner.process in START_CEILINGS:
        line_probe.FALLEN_BACK.append(START_CEILINGS[corner.process])
    spent = pieces.children_cpu()
    initial = pieces.operating_point(corner)
    cpu["operating_point"] = pieces.children_cpu() - spent
    print(f"mismatch: seeds {', '.join(map(str, SEEDS))}, sigma {mismatch.SIGMA * 1e3:g} mV / sqrt(nfin) through delvtrand, "
          f"on {', '.join(OUTPUT_PATH)}, each instance its own copy drawn with generator seed 1000 * seed + 1 to 6 "
          "in that order", flush=True)

    # Find the lock codes from the replica loop's delay at two codes
    print(f"replica loop delay at codes {PROBE_CODES} on a {PROBE_CELLS}-cell line, segment by segment, plus the "
          f"other {LINE_CELLS - PROBE_CELLS} cells at the measured cell delay", flush=True)
    results, cpu["probe"] = probe_delays(pieces, corner, initial, corner.folder / "probe", PROBE_CODES,
                                         title="duty bench, replica loop delay on a short line", drift=None)
    codes = {}
    for tag, period in FREQUENCIES:
        code, periods = lock_code(results, period, pieces.REJECTED_CODES)
        codes[tag] = (code, periods)
        figures[f"lock_code_{tag}"] = code
        figures[f"lock_periods_{tag}"] = periods
        print(f"{tag}: lock near code {code} at {periods} periods", flush=True)

    # Measure the nominal and seeded output paths, the two frequencies side by side, each a chain of restarts
    with ThreadPoolExecutor(min(pieces.WORKERS, len(FREQUENCIES))) as pool:
        chains = {tag: pool.submit(frequency_duties, pieces, corner, *codes[tag], tag, period, initial)
                  for tag, period in FREQUENCIES}
    worst = {}
    for tag, _ in FREQUENCIES:
        found, cpu[f"duty_{tag}"] = chains[tag].result()
        figures[f"duty_nominal_pct_{tag}"] = found[None]
        for seed in SEEDS:
            figures[f"duty_pct_seed{seed}_{tag}"] = found[seed]
            worst[f"seed {seed} at {tag}"] = found[seed]
    name, figures["duty_pct"] = farthest_from_half(worst)
    print(f"farthest from 50%: {name}, {figures['duty_pct']:.3f} %", flush=True)
    figures |= {"mismatch_seeds": len(SEEDS), "mismatch_sigma_mv": mismatch.SIGMA * 1e3}
    for part, seconds in cpu.items():
        figures[f"cpu_{part}_s"] = seconds
    figures["cpu_duty_bench_min"] = sum(cpu.values()) / 60
    return figures
