"""Replica pair offsets"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import arbiter_sweep
import measure
import mismatch
import ngspice
from measure import MeasureError
from mismatch import MismatchError

ROOT = Path(__file__).resolve().parents[1]
SEEDS = (1, 2, 3, 4, 5)
ERRORS = (MismatchError,)

# Instances that get a mismatched copy of their cell, in the order that numbers their seeds
INSTANCES = (("xrx", "clk_rx"), ("xrx_r", "clk_rx_quarter"), ("xd2s", "d2s"), ("xd2s_r", "d2s"),
             ("xdrv", "out_drv"), ("xdrv_r", "out_drv_quarter"), ("xsplit_out1", "splitter"),
             ("xsplit_out2", "splitter"), ("xsplit_out3", "splitter"), ("xsplit_out4", "splitter"),
             ("xsplit_r", "splitter"), ("xd2s_ref", "d2s"), ("xd2s_fb", "d2s"), ("xarb", "arbiter_pd"),
             ("xpad", "pad_emu"))
SEED_STRIDE = 100
ARBITER = "xarb"

# Each pair as (output or reference side, replica side), each side a segment from one node to the next
PAIRS = {"receivers": (("src", "rx"), ("pad", "rx_r")),
         "d2s": (("line", "d2s_out"), ("line", "d2s_r_out")),
         "out_drv": (("d2s_out", "drv_out"), ("d2s_r_out", "drv_r_out")),
         "splitters": (("drv_out", "dll_clk"), ("drv_r_out", "pad")),
         "converters": (("rx", "ref"), ("rx_r", "fb"))}
DIFFERENTIAL = {"src": ("src_t", "src_c"), "rx": ("xtop.rxp", "xtop.rxn"), "line": ("xtop.linep", "xtop.linen"),
                "pad": ("xtop.pad_t", "xtop.pad_c"), "rx_r": ("xtop.rx_r_p", "xtop.rx_r_n")}
SINGLE = {"d2s_out": "xtop.d2s_out", "drv_out": "xtop.drv_out", "dll_clk": "dll_clk", "d2s_r_out": "xtop.d2s_r_out",
          "drv_r_out": "xtop.drv_r_out", "ref": "xtop.ref", "fb": "xtop.fb"}
NODES = (*DIFFERENTIAL, *SINGLE)

# Put two cells in place of the line. The pairs see the last cell's edge and load as in the whole line, and the
# other cells would only add CPU time.
SHORT_LINE_CELLS = 2
CYCLES = 6
STEP_CEILING = 2e-12
SETTLED_EDGES = 3
SETTLED_SPREAD = 0.5e-12


# Mismatched tops

def instance_seed(seed, instance):
    """Seed of one instance's draw: SEED_STRIDE times the run's seed plus the instance's place in INSTANCES."""
    names = [name for name, _ in INSTANCES]
    if instance not in names:
        raise MismatchError(f"{instance} is not an instance with a mismatched copy")
    return SEED_STRIDE * seed + names.index(instance) + 1


def copy_name(cell, instance, seed):
    return f"{cell}_{instance}_seed{seed}"


def top_name(seed, short=False):
    base = "vastdeskew_top_short" if short else "vastdeskew_top"
    return base if seed is None else f"{base}_seed{seed}"


def renamed_subcircuit(text, old, new):
    """The text with the subcircuit old renamed to new on its .subckt and .ends lines."""
    pattern = re.compile(rf"^(\s*\.(?:subckt|ends)\s+){re.escape(old)}\b", re.I | re.M)
    renamed, count = pattern.subn(rf"\g<1>{new}", text)
    if count != 2:
        raise MismatchError(f"found {count} .subckt and .ends lines of {old}, not two")
    return renamed


def short_line():
    lines = [".subckt delay_line_short inp inn outp outn vbn vbp vdd vss"]
    nodes = ["inp inn", *(f"p{cell} n{cell}" for cell in range(1, SHORT_LINE_CELLS)), "outp outn"]
    for cell in range(SHORT_LINE_CELLS):
        lines.append(f"xc{cell + 1} {nodes[cell]} {nodes[cell + 1]} vbn vbp vdd vss delay_cell")
    return "\n".join(lines + [".ends delay_line_short"]) + "\n"


def seeded_top(netlist_text, top_text, seed, short=False, instances=INSTANCES):
    """Subcircuit text of the analog top with each listed instance its own mismatched copy, and the offsets drawn.

    seed None gives the stock instances. short puts two cells in place of the line. Returns the text, which holds
    the copies and the renamed top, and the offsets by instance as lists of (device, volts).
    """
    renames, copies, offsets = {}, [], {}
    if seed is not None:
        for instance, cell in instances:
            name = copy_name(cell, instance, seed)
            text, drawn = mismatch.mismatched_copy(netlist_text, cell, name, instance_seed(seed, instance))
            copies.append(text)
            renames[instance] = name
            offsets[instance] = drawn
    if short:
        copies.append(short_line())
        renames["xline"] = "delay_line_short"
    top = mismatch.rename_instances(top_text, renames) if renames else top_text
    top = renamed_subcircuit(top, "vastdeskew_top", top_name(seed, short))
    return "".join(copies) + top, offsets


def write_top(corner, folder, seed, short=False):
    """Write a seeded top into the folder; return its path, its subcircuit name and the offsets drawn."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, offsets = seeded_top(corner.netlist.read_text(), (ROOT / "spice" / "vastdeskew_top.sp").read_text(),
                               seed, short)
    path = folder / f"{top_name(seed, short)}.sp"
    path.write_text(f"* analog top, {describe(seed)}\n" + text)
    return path, top_name(seed, short), offsets


def describe(seed):
    if seed is None:
        return "no mismatch"
    return (f"seed {seed}: each instance drawn from default_rng({SEED_STRIDE}*{seed} + its place), "
            f"sigma {mismatch.SIGMA * 1e3:g} mV / sqrt(nfin)")


# Pair decks

def probes():
    lines = [f"let {name} = v({plus}) - v({minus})" for name, (plus, minus) in DIFFERENTIAL.items()]
    return lines + [f"let {name} = v({node})" for name, node in SINGLE.items()]


def pair_deck(corner, pieces, top, top_subcircuit, code, initial, period):
    stop = pieces.CLOCK_START + CYCLES * period
    lines = [f"* replica pairs at code {code}, {top_subcircuit}",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             f'.include "{top}"',
             "vdd vdd 0 {vdd}",
             ".option rshunt=1e9 itl1=500",
             f'.include "{initial}"']
    lines += pieces.input_clock(period)
    lines += [line.replace("vastdeskew_top", top_subcircuit) for line in pieces.top_instance()]
    lines += pieces.fixed_controls(code)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran 1p {stop:.6g} 0 {STEP_CEILING:.6g}", *probes(), f"wrdata wave.txt {' '.join(NODES)}",
              "let reached_time = time[length(time) - 1]", "echo reached = $&reached_time", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def rising_edges(wave, vdd):
    """Rising crossings of each node: differential ones at zero, single-ended ones at half the supply."""
    time = wave["time"]
    return {name: measure.crossings(time, wave[name], 0.0 if name in DIFFERENTIAL else vdd / 2, "rise") for name in NODES}


def segment(edges, start, end, period):
    """Settled delay from each of the last start edges to the first end edge after it."""
    starts, ends = edges[start], edges[end]
    if len(ends) == 0:
        raise MeasureError(f"no edge at {end}")
    starts = starts[starts < ends[-1]]
    following = np.searchsorted(ends, starts)
    delays = (ends[following] - starts)[-SETTLED_EDGES:]
    if len(delays) < SETTLED_EDGES:
        raise MeasureError(f"{start} to {end}: only {len(delays)} edges came through")
    if np.ptp(delays) > SETTLED_SPREAD:
        raise MeasureError(f"{start} to {end}: the last delays {np.round(delays * 1e12, 2)} ps differ by more than "
                           f"{SETTLED_SPREAD * 1e12:g} ps, so the run had not settled")
    if np.max(delays) > period / 2:
        raise MeasureError(f"{start} to {end}: {np.max(delays) * 1e12:.1f} ps is over half a period")
    return float(np.mean(delays))


def pair_differences(edges, period):
    """Each pair's delay difference (output or reference side less replica side) and its two sides."""
    found = {}
    for pair, (own, replica) in PAIRS.items():
        own_delay, replica_delay = segment(edges, *own, period), segment(edges, *replica, period)
        found[pair] = {"difference": own_delay - replica_delay, "own": own_delay, "replica": replica_delay}
    return found


def predicted_error(differences, arbiter_offset):
    """The output's static phase error that the pairs and the arbiter add up to.

    Every figure is signed so that a positive one makes dll_clk late: a pair's output or reference side slower
    than its replica side, or an arbiter that turns late only with fb that far after ref.
    """
    return sum(differences.values()) + arbiter_offset


def worst_seed(predictions):
    """The seed whose predicted error lies farthest from zero; a tie goes to the lower seed."""
    if not predictions:
        raise MeasureError("no seed to pick from")
    for seed, value in predictions.items():
        if not np.isfinite(value):
            raise MeasureError(f"seed {seed} predicts {value}")
    return min(predictions, key=lambda seed: (-abs(predictions[seed]), seed))


def run_pairs(corner, pieces, seed, code, initial, folder, period):
    top, name, offsets = write_top(corner, folder, seed, short=True)
    text, stop = pair_deck(corner, pieces, top, name, code, initial, period)
    ngspice.run(text, folder, "pairs", stop_time=stop)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", NODES)
    return pair_differences(rising_edges(wave, corner.vdd), period)


def arbiter_of(corner, seed, folder, period):
    """Offset of the seed's arbiter copy from its own sweep."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = "arbiter_pd" if seed is None else copy_name("arbiter_pd", ARBITER, seed)
    include = None
    if seed is not None:
        text, _ = mismatch.mismatched_copy(corner.netlist.read_text(), "arbiter_pd", cell, instance_seed(seed, ARBITER))
        include = folder / f"{cell}.sp"
        include.write_text(text)
    return arbiter_sweep.offset_of(corner, folder, cell, include, period)


def pair_offsets(corner, pieces, code, folder, seeds=SEEDS, period=None):
    """Pair differences and arbiter offsets at the code for the nominal circuit and each seed, and the worst seed."""
    period = period or pieces.PERIOD_32
    folder = Path(folder)
    print(f"replica pairs at code {code}: {len(seeds)} seeds ({', '.join(map(str, seeds))}) and none, "
          f"sigma {mismatch.SIGMA * 1e3:g} mV / sqrt(nfin), each instance its own copy drawn from "
          f"default_rng({SEED_STRIDE} * seed + its place in {', '.join(name for name, _ in INSTANCES)})", flush=True)

    # Find the short deck's operating point at the code once, for every seed to start from
    top, name, _ = write_top(corner, folder / "operating_point", None, short=True)
    initial = pieces.operating_point(corner, code=code, top=(top, name), folder=folder / "operating_point")

    # Run each seed's pairs and arbiter
    cases = [None, *seeds]

    def pairs(seed):
        return run_pairs(corner, pieces, seed, code, initial, folder / f"pairs_{label(seed)}", period)

    def arbiter(seed):
        return arbiter_of(corner, seed, folder / f"arbiter_{label(seed)}", period)

    with ThreadPoolExecutor(pieces.WORKERS) as pool:
        differences = dict(zip(cases, pool.map(pairs, cases)))
        offsets = dict(zip(cases, pool.map(arbiter, cases)))

    # Add up each seed and pick the worst
    results = {}
    for seed in cases:
        signed = {pair: found["difference"] for pair, found in differences[seed].items()}
        results[seed] = {"pairs": differences[seed], "arbiter_offset": offsets[seed],
                         "predicted": predicted_error(signed, offsets[seed])}
        print(f"  {label(seed)}: " + ", ".join(f"{pair} {value * 1e12:+.2f}" for pair, value in signed.items()) +
              f", arbiter {offsets[seed] * 1e12:+.2f}; predicted error {results[seed]['predicted'] * 1e12:+.2f} ps",
              flush=True)
    worst = worst_seed({seed: results[seed]["predicted"] for seed in seeds})
    print(f"worst seed {worst}: predicted error {results[worst]['predicted'] * 1e12:+.2f} ps", flush=True)
    return results, worst


def loop_shift(results, seed):
    """How much later fb arrives after ref with the seed's mismatch than without, at the pair decks' code.

    Every replica side lies on the path from the line to fb, and the reference converter on the path to ref.
    """
    def delay(found):
        pairs = found["pairs"]
        return sum(values["replica"] for values in pairs.values()) - pairs["converters"]["own"]
    return delay(results[seed]) - delay(results[None])


def label(seed):
    return "nominal" if seed is None else f"seed{seed}"


def figures_of(results, worst):
    """Printed figures: every seed's pairs, arbiter and sum, and the worst seed's beside the loop's."""
    figures = {}
    for seed, found in results.items():
        for pair, values in found["pairs"].items():
            figures[f"replica_{pair}_{label(seed)}_ps"] = values["difference"] * 1e12
        figures[f"arbiter_offset_{label(seed)}_ps"] = found["arbiter_offset"] * 1e12
        figures[f"static_phase_error_predicted_{label(seed)}_ps"] = found["predicted"] * 1e12
    figures["static_phase_error_seed"] = worst
    figures["static_phase_error_predicted_ps"] = results[worst]["predicted"] * 1e12
    for pair, values in results[worst]["pairs"].items():
        figures[f"static_phase_error_{pair}_ps"] = values["difference"] * 1e12
    figures["static_phase_error_arbiter_ps"] = results[worst]["arbiter_offset"] * 1e12
    return figures
