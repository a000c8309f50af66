"""Settled open-loop delays"""

import numpy as np

import measure
from measure import MeasureError

SETTLE = 1.0e-9
LONGEST_PATH = 2.2e-9
SETTLED_EDGES = 3
SETTLED_SPREAD = 2e-12
PAIRED_TOLERANCE = 0.02

# Path nodes
DIFFERENTIAL = ("src", "rx", "line", "pad", "emu", "rx_r")
SINGLE_ENDED = ("ref", "fb", "dll_clk", "d2s", "drv", "d2s_r", "drv_r")
LOOP_AFTER_LINE = ("line", "d2s_r", "drv_r", "pad", "emu", "rx_r", "fb")
OUTPUT_AFTER_LINE = ("line", "d2s", "drv", "dll_clk")


def hold_for(period):
    """Time each code is held: bias settling, the longest path, and the settled edges with half a period spare."""
    return SETTLE + LONGEST_PATH + (SETTLED_EDGES + 0.5) * period


def lost_time(start_edges, end_edges, window, summed, period, what):
    """Whole periods by which the last end edge inside the window, paired by count, trails its own launch.

    Pulses lost at start-up make the edge of the same count leave that many periods before the edge that
    produced the end edge; summed is the path's delay by segments.
    """
    count = min(len(start_edges), len(end_edges))
    inside = np.nonzero(end_edges[:count] <= window[1])[0]
    if not len(inside):
        raise MeasureError(f"{what}: no edge came through by {window[1] * 1e9:.2f} ns")
    last = inside[-1]
    return round((end_edges[last] - start_edges[last] - summed) / period) * period


def settled_pairs(start_edges, end_edges, window, period, what, lost=0.0):
    """Delay of the last edges inside a window, pairing edges by count from the start of the run.

    lost is the time of the pulses lost before the window, so an edge counts as settled when the edge that
    produced it, lost later than its partner by count, leaves after the settling time.
    """
    count = min(len(start_edges), len(end_edges))
    starts, ends = start_edges[:count], end_edges[:count]
    kept = (starts + lost >= window[0] + SETTLE) & (ends <= window[1])
    if kept.sum() < SETTLED_EDGES:
        raise MeasureError(f"{what}: only {kept.sum()} settled edges came through between "
                           f"{window[0] * 1e9:.2f} and {window[1] * 1e9:.2f} ns")
    delays = (ends[kept] - starts[kept])[-SETTLED_EDGES:]
    if np.ptp(delays) > SETTLED_SPREAD:
        raise MeasureError(f"{what}: the last delays differ by {np.ptp(delays) * 1e12:.1f} ps, so edges were lost "
                           "or the bias had not settled")
    return float(np.mean(delays))


def segment_in(start_edges, end_edges, window, period, what):
    """Delay of a segment shorter than half a period: each settled start edge to the first end edge after it."""
    starts = start_edges[(start_edges >= window[0] + SETTLE) & (start_edges <= window[1] - period / 2)]
    following = np.searchsorted(end_edges, starts)
    kept = following < len(end_edges)
    if kept.sum() < SETTLED_EDGES:
        raise MeasureError(f"{what}: too few settled edges")
    delays = (end_edges[following[kept]] - starts[kept])[-SETTLED_EDGES:]
    if np.ptp(delays) > SETTLED_SPREAD or np.max(delays) > period / 2:
        raise MeasureError(f"{what}: segment delays {np.round(delays * 1e12, 1)} ps are unsteady or over half a period")
    return float(np.mean(delays))


def saved_nodes(taps):
    """Vectors that an open-loop run writes: the path nodes, the supply current and the line's taps."""
    return [*DIFFERENTIAL, *SINGLE_ENDED, "supply", *taps]


def edges_of(wave, vdd, taps):
    """Rising edges of every path node, differential nodes at zero and single-ended ones at vdd/2."""
    missing = [name for name in ("time", *DIFFERENTIAL, *SINGLE_ENDED, *taps) if name not in wave]
    if missing:
        raise MeasureError(f"the wave has no {', '.join(missing)}")
    time = wave["time"]
    edge = {name: measure.crossings(time, wave[name], 0.0, "rise") for name in (*DIFFERENTIAL, *taps)}
    edge |= {name: measure.crossings(time, wave[name], vdd / 2, "rise") for name in SINGLE_ENDED}
    return edge


def path_delay(edge, nodes, window, period, what):
    """Delay along a chain of nodes, summed over its segments."""
    return sum(segment_in(edge[first], edge[second], window, period, f"{first} to {second} {what}")
               for first, second in zip(nodes[:-1], nodes[1:]))


def whole_periods(paired, summed, period, what):
    """Whole periods by which a delay paired by edge count exceeds its sum of segments."""
    lost = paired - summed
    periods = round(lost / period)
    if abs(lost - periods * period) > PAIRED_TOLERANCE * period:
        raise MeasureError(f"{what}: paired {paired * 1e12:.1f} ps and summed {summed * 1e12:.1f} ps differ by "
                           "other than a whole number of periods")
    return periods * period


def settled(edge, window, period, vdd, taps, wave, what):
    """Line, loop and output delay at the end of one window, each summed over segments under half a period.

    Pairing edges by count from the start of the run counts every pulse lost on the way as a period of delay,
    and the replica and output paths lose one more than the line at start-up. The paired delays are kept only
    to check that they differ from the sums by whole periods.
    """
    line = path_delay(edge, ["rx", *taps, "line"], window, period, what)
    reference = segment_in(edge["rx"], edge["ref"], window, period, f"rx to ref {what}")
    loop = line + path_delay(edge, LOOP_AFTER_LINE, window, period, what) - reference
    output = (segment_in(edge["src"], edge["rx"], window, period, f"src to rx {what}") + line
              + path_delay(edge, OUTPUT_AFTER_LINE, window, period, what))

    # Check the sums against the edges paired by count
    paths = {"line": ("rx", "line", line, "line"), "loop": ("ref", "fb", loop, "replica loop"),
             "output": ("src", "dll_clk", output, "output path")}
    paired, shifts = {}, {}
    for name, (first, last, summed, label) in paths.items():
        lost = lost_time(edge[first], edge[last], window, summed, period, f"{label} {what}")
        paired[name] = settled_pairs(edge[first], edge[last], window, period, f"{label} {what}", lost)
        shifts[name] = whole_periods(paired[name], summed, period, f"{name} {what}")

    time = wave["time"]
    end = (time >= window[1] - 2 * period) & (time <= window[1])
    return {"line": paired["line"], "loop": loop, "output": output, "line_segments": line,
            "shift": shifts["line"], "loop_shift": shifts["loop"], "output_shift": shifts["output"],
            "line_swing": float(np.ptp(wave["line"][end])),
            "power": measure.average_power(time, wave["supply"], vdd, window[1] - 4 * period, window[1])}

