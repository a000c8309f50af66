#!/usr/bin/env python3
"""Arbiter load timing"""

import argparse
import sys
from pathlib import Path

import numpy as np

import measure
import ngspice
from measure import MeasureError

PERIOD = 1 / 3.2e9
RAMP = 12e-12
START = 50e-12
RESET_END = 1e-9
CYCLES = 22
# Let fb walk through the period against ref, so that the decision changes every few ref edges
WALK = 1 / 7.3
NODES = ("ref", "fb", "late", "upd_clk")


def deck(corner, period=PERIOD, cycles=CYCLES):
    """Arbiter and divider clocked through the top's ref buffers, with fb walking against ref."""
    stop = START + cycles * period
    fb_period = period * (1 + WALK)
    lines = [f"* arbiter load timing at {corner.name}",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             "vdd vdd 0 {vdd}",
             f"vrefsrc refsrc 0 pulse({{vdd}} 0 {START:.6g} {RAMP:.6g} {RAMP:.6g} {period / 2 - RAMP:.6g} {period:.6g})",
             f"vfbsrc fbsrc 0 pulse({{vdd}} 0 {START + 30e-12:.6g} {RAMP:.6g} {RAMP:.6g} {fb_period / 2 - RAMP:.6g} {fb_period:.6g})",
             # Drive ref and fb through inverters of d2s's output size
             "nref_n ref refsrc 0 0 nmos_lvt nfin=4",
             "nref_p ref refsrc vdd vdd pmos_lvt nfin=4",
             "nfb_n fb fbsrc 0 0 nmos_lvt nfin=4",
             "nfb_p fb fbsrc vdd vdd pmos_lvt nfin=4",
             # Copy the top's update clock buffer
             "nbuf1_p ref_b ref vdd vdd pmos_lvt nfin=2",
             "nbuf1_n ref_b ref 0 0 nmos_lvt nfin=1",
             "nbuf2_p div_clk ref_b vdd vdd pmos_lvt nfin=4",
             "nbuf2_n div_clk ref_b 0 0 nmos_lvt nfin=2",
             f"vrst rst 0 pwl(0 {{vdd}} {RESET_END:.6g} {{vdd}} {RESET_END + 20e-12:.6g} 0)",
             "xarb ref fb load late vdd 0 arbiter_pd",
             "xdiv div_clk rst upd_clk load vdd 0 div4",
             *(f"cw_{node} {node} 0 {{cwire}}" for node in ("ref", "fb", "ref_b", "div_clk", "load")),
             "cl_late late 0 1f",
             "cl_upd upd_clk 0 2f",
             ".option method=trap rshunt=1e9",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"tran 1p {stop:.6g} 0 2p",
             f"wrdata wave.txt {' '.join(f'v({node})' for node in NODES)}",
             *ngspice.reached_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def timing(ref, fb, updates, changes, levels, period):
    """Where late changes against the update edges, and whether it carries the right decision.

    Returns the count of changes off the load edge and of wrong values, and the shortest time from a change
    to the next update edge and from an update edge to the next change.

    ref, fb, updates: rising edge times; changes: times where late crosses half the supply, with levels its value
    (1 or 0) after each change. late must change only in the ref period before an update edge, carrying the
    grant of the ref edge before that one (fb within half a period after ref reads late).
    """
    ref, fb, updates, changes = (np.asarray(values, float) for values in (ref, fb, updates, changes))
    if len(updates) < 3 or len(changes) < 2:
        raise MeasureError(f"{len(updates)} update edges and {len(changes)} changes of late are too few to judge")
    if len(levels) != len(changes):
        raise MeasureError("late's levels and changes differ in count")
    off_edge = wrong = 0
    before, after = [], []
    for change, level in zip(changes, levels):
        loaded = np.searchsorted(ref, change) - 1
        if loaded < 1 or loaded + 1 >= len(ref):
            raise MeasureError(f"late changes at {change * 1e12:.1f} ps, outside the ref edges")
        following = updates[updates > change]
        if not len(following) or not ref[loaded + 1] <= following[0] < ref[loaded + 1] + period / 2:
            off_edge += 1
            continue

        # Judge the grant of the ref edge before the load edge
        compared = ref[loaded - 1]
        lag = fb[(fb > compared - period / 2) & (fb <= compared + period / 2)]
        if len(lag) != 1:
            raise MeasureError(f"no single fb edge near the ref edge at {compared * 1e12:.1f} ps")
        right = 1 if 0 < lag[0] - compared < period / 2 else 0
        wrong += level != right
    for update in updates:
        earlier, later = changes[changes < update], changes[changes > update]
        if len(earlier):
            before.append(update - earlier[-1])
        if len(later):
            after.append(later[0] - update)
    if not before or not after:
        raise MeasureError("no update edge has a change of late on both sides")
    return {"late_changes": len(changes), "late_changes_off_load_edge": off_edge, "late_wrong_values": wrong,
            "late_settled_before_update_ps": min(before) * 1e12, "late_held_after_update_ps": min(after) * 1e12}


def load_timing(corner, folder, period=PERIOD):
    text, stop = deck(corner, period)
    _, cpu = ngspice.run(text, folder, "load_timing", stop_time=stop)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", [f"v({node})" for node in NODES])
    time, half = wave["time"], corner.vdd / 2
    edges = {node: measure.crossings(time, wave[f"v({node})"], half, "rise") for node in NODES}
    changes = np.sort(np.concatenate([edges["late"], measure.crossings(time, wave["v(late)"], half, "fall")]))
    # Leave out a change after the last ref edge, whose update edge lies past the end of the run
    changes = changes[(changes > RESET_END) & (changes < edges["ref"][-1])]
    levels = [1 if np.interp(change + 20e-12, time, wave["v(late)"]) > half else 0 for change in changes]
    figures = timing(edges["ref"], edges["fb"], edges["upd_clk"][edges["upd_clk"] > RESET_END], changes, levels, period)
    print(f"load timing: late changes {figures['late_settled_before_update_ps']:.1f} ps or more before each update edge "
          f"and holds {figures['late_held_after_update_ps']:.1f} ps or more after it; "
          f"{figures['late_changes_off_load_edge']} changes off the load edge, {figures['late_wrong_values']} wrong", flush=True)
    return figures | {"load_timing_cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: load_timing in the corner's folder)")
    arguments = parser.parse_args()
    return ngspice.bench_main("arbiter load timing",
                              lambda corner: load_timing(corner, arguments.folder or corner.folder / "load_timing"))


if __name__ == "__main__":
    sys.exit(main())
