"""Open-loop code and supply steps"""

import math
from pathlib import Path

import numpy as np

from dac_code import bit_names, bits_of
import measure
import ngspice
import stepped_sweep
import supply_gains as block_gains
from measure import MeasureError

BIT_EDGE = 20e-12
SUPPLY_EDGE = 20e-12
ENABLES = ("en_dac", "en_line", "en_conv", "en_out", "wake")
TAU_RANGE = (1e-12, 5e-9)
TAU_POINTS = 400
RESOLVED = 1.5
# The first window runs this much longer, from the operating point, while the line fills: at code 0 a long line
# loses its first pulses, and edges paired by count then need the time of the lost periods too. With slow devices
# at 0 C and 1.5 ns a two-cell segment still moved 2.2 ps over its last three edges.
FILL = 3e-9
# A window after a code change of more than BIG_STEP codes runs BIG_SETTLE longer: at ss the step from code 0 to
# 341 left vbp's narrow loop moving the replica loop's delay by 1 to 2 ps a period 4 ns after the change
BIG_STEP = 64
BIG_SETTLE = 2.5e-9


# Schedule

def change_times(codes, hold):
    """Start of each window and the end of the last, for windows at codes in order.

    Each window holds hold, the first FILL more and one after a change of over BIG_STEP codes BIG_SETTLE more.
    """
    times = [0.0]
    for index, code in enumerate(codes):
        extra = FILL if index == 0 else (BIG_SETTLE if abs(code - codes[index - 1]) > BIG_STEP else 0.0)
        times.append(times[-1] + hold + extra)
    return times


def windows(steps, hold):
    """Start and end of each step's window, in order."""
    times = change_times([code for code, _ in steps], hold)
    return list(zip(times[:-1], times[1:]))


def bit_sources(codes, times):
    """DAC bits that follow the supply: each bit is vdd less a PWL that is 0 for a one and vdd for a zero.

    times: the start of each code's window, as change_times gives them."""
    levels = np.array([bits_of(code) for code in codes])
    lines = []
    for index, name in enumerate(bit_names()):
        drops = ["0" if level else "{vdd}" for level in levels[:, index]]
        points = [f"0 {drops[0]}"]
        for step in range(1, len(codes)):
            if drops[step] != drops[step - 1]:
                change = times[step]
                points += [f"{change:.6g} {drops[step - 1]}", f"{change + BIT_EDGE:.6g} {drops[step]}"]
        lines.append(f"v{name} vdd {name} pwl({' '.join(points)})")
    return lines


def supply_source(offsets, times):
    """The supply as a PWL that takes each step's offset from vdd at the start of its window."""
    points = [f"0 {{vdd+{offsets[0]:.6g}}}"]
    for step in range(1, len(offsets)):
        if offsets[step] != offsets[step - 1]:
            change = times[step]
            points += [f"{change:.6g} {{vdd+{offsets[step - 1]:.6g}}}", f"{change + SUPPLY_EDGE:.6g} {{vdd+{offsets[step]:.6g}}}"]
    return f"vdd vdd 0 pwl({' '.join(points)})"


def deck(pieces, probes, saved, steps, hold, ceiling=2e-12):
    """Deck text and stop time.

    pieces: title, includes, input clock and top instance, with no supply source; probes: let lines;
    steps: (code, supply offset) for each window in order; ceiling: the longest time step.
    """
    if any(line.split()[:1] == ["vdd"] for line in pieces):
        raise MeasureError("the deck pieces already hold a supply source")
    codes = [code for code, _ in steps]
    offsets = [offset for _, offset in steps]
    times = change_times(codes, hold)
    stop = times[-1]
    lines = [*pieces, supply_source(offsets, times), *bit_sources(codes, times)]
    lines += [f"v{name} vdd {name} 0" for name in ENABLES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran 1p {stop:.6g} 0 {ceiling:.3g}", *probes, "let supply = i(vdd)",
              f"wrdata wave.txt {' '.join(saved)}", *ngspice.reached_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# Settled figures

def settled(edge, window, period, vdd, taps, wave):
    """Line, loop and output delay at the end of one window, the line also by its segments."""
    return stepped_sweep.settled(edge, window, period, vdd, taps, wave, f"in window {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns,")


def supply_gains(nominal, shifted, offset):
    """Change of loop and output delay per volt of supply, from the same code at two supplies."""
    if not offset:
        raise MeasureError("the supply step is zero")
    return {"loop": (shifted["loop"] - nominal["loop"]) / offset, "output": (shifted["output"] - nominal["output"]) / offset}


# Settling

def edge_delays(start_edges, end_edges, shift):
    """Start time and delay of each end edge, pairing edges by count less a shift of whole periods.

    A shift of one period pairs each end edge with the start edge one period after the one of the same count.
    """
    count = min(len(start_edges), len(end_edges))
    if count < 1:
        raise MeasureError("no edges to pair")
    return start_edges[:count] + shift, end_edges[:count] - start_edges[:count] - shift


def settled_share(launches, line, change, tau):
    """Share of the step that each edge sees: the settled fraction of the bias averaged over its time in the line.

    Every cell of the line takes the same share of its delay, so an edge in the line while the bias settles
    sees the mean of 1 - exp(-(t - change) / tau) over its transit.
    """
    start = np.maximum(launches, change)
    end = np.maximum(launches + line, change)
    settled = (end - start) + tau * (np.exp(-(end - change) / tau) - np.exp(-(start - change) / tau))
    return settled / line


def settle_fit(launches, delays, change, before, after, line):
    """Time constant of the bias's exponential approach after a code change, from each edge's delay.

    launches are the times the edges enter the line and line is its delay. Returns the time constant, the rms
    residual of the fit and whether the time constant is only a bound. Edges a period apart can't show a
    settling much faster than the line's own response, so where the best fit lies at the shortest time constant
    tried, the longest one whose rms residual is within RESOLVED of the best is returned as a bound.
    """
    launches, delays = np.asarray(launches, float), np.asarray(delays, float)
    if len(launches) != len(delays) or len(launches) < 4:
        raise MeasureError("fewer than four edges to fit the settling")
    if not np.all(np.isfinite(launches)) or not np.all(np.isfinite(delays)):
        raise MeasureError("an edge time or delay is not finite")
    if not line > 0:
        raise MeasureError(f"the line delay is {line}")
    if not (launches > change).sum() >= 3:
        raise MeasureError("fewer than three edges enter the line after the change")
    if abs(after - before) < 1e-15:
        raise MeasureError("the delay did not move, so no settling can be read")

    def rms(tau):
        model = before + (after - before) * settled_share(launches, line, change, tau)
        return float(np.sqrt(np.mean((delays - model) ** 2)))

    grid = np.geomspace(*TAU_RANGE, TAU_POINTS)
    errors = np.array([rms(tau) for tau in grid])
    best = int(np.argmin(errors))
    if best == len(grid) - 1:
        raise MeasureError(f"the settling time constant lies past {TAU_RANGE[1]:.0e} s")
    if best == 0:
        last = 0
        while last + 1 < len(grid) and errors[last + 1] <= RESOLVED * errors[0]:
            last += 1
        return float(grid[last]), float(errors[last]), True

    # Refine between the neighbours by golden section
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if rms(left) < rms(right):
            high = right
        else:
            low = left
    tau = (low + high) / 2
    return float(tau), rms(tau), False


def settling(edge, window, previous, current, period):
    """Settling of the replica loop's delay after the code change at the start of window.

    Edges are taken from one line delay before the change, and only those that leave the line inside the window.
    ref and fb are paired by count less the loop's whole periods of lost pulses, which must be the same on both
    sides of the change for one pairing to hold across it.
    """
    if abs(current["loop_shift"] - previous["loop_shift"]) > period / 2:
        raise MeasureError(f"the replica loop lost a pulse at the change to window {window[0] * 1e9:.2f} ns, "
                           "so its edges can't be paired across the change")
    launches, delays = edge_delays(edge["ref"], edge["fb"], current["loop_shift"])
    line = current["line_segments"]
    kept = (launches >= window[0] - line) & (launches + line <= window[1])
    return settle_fit(launches[kept], delays[kept], window[0], previous["loop"], current["loop"], line)


# Run

def run(pieces, probes, taps, steps, period, vdd, folder, ceiling=2e-12, name="steps", extra=()):
    """Settled figures for each step, in order, from one open-loop run; each also carries its window.

    steps: (code, supply offset) pairs, the first starting from the operating point; extra: more vectors to save,
    set by let lines in probes. The first supply step at a held code also carries its gains by block, which need
    the vectors of supply_gains.PROBES.
    """
    steps = list(steps)
    if not steps:
        raise MeasureError("no steps")
    hold = stepped_sweep.hold_for(period)
    saved = [*stepped_sweep.saved_nodes(taps), *extra]
    text, stop = deck(pieces, probes, saved, steps, hold, ceiling)
    print(f"open-loop steps: {', '.join(f'code {code} at {offset * 1e3:+g} mV' for code, offset in steps)}, "
          f"{hold * 1e9:.2f} ns each", flush=True)
    _, cpu = ngspice.run(text, folder, name, stop_time=stop)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", saved)
    if wave["time"][-1] < 0.999 * stop:
        raise MeasureError(f"the wave ends at {wave['time'][-1] * 1e9:.2f} ns, before the last window")
    time = wave["time"]
    edge = stepped_sweep.edges_of(wave, vdd, taps)
    found = []
    for (code, offset), window in zip(steps, windows(steps, hold)):
        window = (window[0], min(window[1], time[-1]))
        figures = settled(edge, window, period, vdd, taps, wave) | {"code": code, "offset": offset, "window": window}
        print(f"  code {code} at {offset * 1e3:+g} mV: loop {figures['loop'] * 1e12:.2f} ps, "
              f"output {figures['output'] * 1e12:.2f} ps, line {figures['line_segments'] * 1e12:.2f} ps by segments", flush=True)
        found.append(figures)

    # Read each block's gain on the edges just after the supply step
    index = block_gains.supply_step(steps)
    if index is not None:
        gains = block_gains.step_gains(edge, wave, taps, found[index - 1], found[index], period)
        print("\n".join(block_gains.report(gains)), flush=True)
        found[index]["supply_gains"] = gains
    return found, edge, cpu
