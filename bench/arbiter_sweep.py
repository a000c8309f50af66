#!/usr/bin/env python3
"""Arbiter phase sweep"""

import argparse
import math
import sys
from pathlib import Path

import measure
import ngspice
from measure import MeasureError

PERIOD = 1 / 3.2e9
RAMP = 12e-12
UNIFORM_STEPS = 32
NEAR_ZERO = (0.05e-12, 0.1e-12, 0.5e-12, 1e-12, 3e-12)
NEAR_HALF = (2e-12, 4e-12, 5e-12, 6e-12, 7e-12, 8e-12, 12e-12)
# One phase a deck, since a deck's CPU time grows faster than its count of arbiters
PHASES_PER_DECK = 1
# Read late from cycle 3 on: cycle 1 shows the wrong grant that each run starts with, and at ss cycle 2
# still showed a race lost at 0.5 ps of lead
SAMPLED_CYCLES = (3, 4, 5)
LATE_LOAD = 1e-15
HIGH = 0.8
LOW = 0.2
RAIL_MARGIN = 0.25
EPSILON = 1e-16
LATE, EARLY, UNSETTLED = "late", "early", "unsettled"

# Judge no decision within 1 ps of zero, where the cross-coupled grant resolves (unsettled within 0.25 ps
# on the block bench), nor within 10 ps of half a period, where a both-low gap shorter than the 5 ps release
# keeps the old grant (held to 7 ps past half a period at ss on the block bench).
DEAD_ZERO = 1e-12
DEAD_HALF = 10e-12


# Phases

def sweep_phases(period=PERIOD):
    """Delays of fb after ref over one period: a uniform grid, finer near zero and half a period.

    The crossings themselves are left out, since no decision is right there.
    """
    half = period / 2
    grid = [period * step / UNIFORM_STEPS for step in range(1, UNIFORM_STEPS) if step != UNIFORM_STEPS // 2]
    grid += [*NEAR_ZERO, *(period - offset for offset in NEAR_ZERO)]
    grid += [*(half + offset for offset in NEAR_HALF), *(half - offset for offset in NEAR_HALF)]
    return sorted({round(phase, 16) for phase in grid})


def offsets(phase, period):
    """Phase from zero and from half a period, each folded into (-period/2, period/2]."""
    return float(measure.wrap(phase, period)), float(measure.wrap(phase - period / 2, period))


def right_decision(phase, period):
    """Late while fb lags ref by less than half a period, early while it leads; None on either crossing."""
    zero, half = offsets(phase, period)
    if abs(zero) < EPSILON or abs(half) < EPSILON:
        return None
    return LATE if zero > 0 else EARLY


def judged(phase, period):
    zero, half = offsets(phase, period)
    return abs(zero) > DEAD_ZERO - EPSILON and abs(half) > DEAD_HALF - EPSILON


# Deck

def picoseconds(seconds):
    return f"{seconds * 1e12:.4f}p"


def sweep_deck(corner, phases, period, title, cell="arbiter_pd", include=None):
    """Deck of one arbiter per phase, each started from the grant its phase should not win.

    cell names the arbiter's subcircuit, which include adds beside the netlist (a mismatched copy, for example).
    """
    room = max([period - phase for phase in phases if phase < period / 2], default=0)
    start = 60e-12 + room
    width = period / 2 - RAMP
    stop = start + (SAMPLED_CYCLES[-1] + 0.5) * period + 20e-12
    lines = [f"* {title}",
             f'.include "{corner.header}"',
             f'.include "{corner.netlist}"',
             *([f'.include "{include}"'] if include else []),
             "vdd vdd 0 {vdd}",
             f"vrefsrc refsrc 0 pulse({{vdd}} 0 {picoseconds(start)} {picoseconds(RAMP)} {picoseconds(RAMP)} "
             f"{picoseconds(width)} {picoseconds(period)})"]
    for index, phase in enumerate(phases):
        # Give fb the first edge below half a period, so that each arbiter must release a wrong grant
        delay = start + phase - (period if phase < period / 2 else 0)

        # Drive ref and fb alike through inverters of d2s's output size. load is tied high, so the
        # register takes every decision: the sweep judges grant and retiming, and div4's load timing has its own bench
        lines += [f"vfbsrc{index} fbsrc{index} 0 pulse({{vdd}} 0 {picoseconds(delay)} {picoseconds(RAMP)} "
                  f"{picoseconds(RAMP)} {picoseconds(width)} {picoseconds(period)})",
                  f"nref{index}_n ref{index} refsrc 0 0 nmos_lvt nfin=4",
                  f"nref{index}_p ref{index} refsrc vdd vdd pmos_lvt nfin=4",
                  f"nfb{index}_n fb{index} fbsrc{index} 0 0 nmos_lvt nfin=4",
                  f"nfb{index}_p fb{index} fbsrc{index} vdd vdd pmos_lvt nfin=4",
                  f"cwref{index} ref{index} 0 {{cwire}}",
                  f"cwfb{index} fb{index} 0 {{cwire}}",
                  f"xarb{index} ref{index} fb{index} vdd late{index} vdd 0 {cell}",
                  f"cload{index} late{index} 0 {LATE_LOAD:g}"]

    # Keep the 2 ps ceiling on the step: at 5 ps the run stops on a timestep too small at fb
    lines += [".option method=trap rshunt=1e9",
              ".control",
              "set num_threads=1",
              f"tran 1p {picoseconds(stop)} 0 2p"]

    # Sample late in the middle of each sampled cycle, well after the register's edge
    for index in range(len(phases)):
        for cycle in SAMPLED_CYCLES:
            at = start + cycle * period + period / 2
            lines.append(f"meas tran {level_name(index, cycle)} find v(late{index}) at={picoseconds(at)}")
    lines += [*ngspice.reached_line(), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def level_name(index, cycle):
    return f"late{index}_c{cycle}"


# Decisions

def decision_of(level, vdd):
    """Late above 80% of the supply, early below 20%, unsettled between."""
    if not math.isfinite(level) or not -RAIL_MARGIN * vdd <= level <= (1 + RAIL_MARGIN) * vdd:
        raise MeasureError(f"late reads {level} V, which no arbiter on a {vdd} V supply gives")
    if level > HIGH * vdd:
        return LATE
    if level < LOW * vdd:
        return EARLY
    return UNSETTLED


def decisions_from_text(text, phases, vdd):
    """Rows of (phase, decision, level), one for each sampled cycle of each phase, from a deck's log."""
    names = [level_name(index, cycle) for index in range(len(phases)) for cycle in SAMPLED_CYCLES]
    levels = measure.read_values(text, names)
    rows = []
    for index, phase in enumerate(phases):
        for cycle in SAMPLED_CYCLES:
            level = levels[level_name(index, cycle)]
            rows.append((phase, decision_of(level, vdd), level))
    return rows


def grouped(rows):
    """Decisions by phase, refusing any decision that is not late, early or unsettled."""
    by_phase = {}
    for phase, decision, *_ in rows:
        if decision not in (LATE, EARLY, UNSETTLED):
            raise MeasureError(f"the decision at {phase * 1e12:.3f} ps reads {decision!r}")
        if not math.isfinite(phase):
            raise MeasureError(f"a decision has the phase {phase}")
        by_phase.setdefault(phase, []).append(decision)
    if not by_phase:
        raise MeasureError("no decisions")
    return by_phase


# Figures

def wrong_decisions(rows, period=PERIOD):
    """Decisions outside the dead bands that are not of the right sign, unsettled ones included."""
    return sum(1 for phase, decisions in grouped(rows).items() if judged(phase, period)
               for decision in decisions if decision != right_decision(phase, period))


def early_window_pct(rows, period=PERIOD):
    """Share of the period judged early: each phase stands for the span halfway to its neighbours."""
    by_phase = grouped(rows)
    phases = sorted(by_phase)
    if len(phases) < 2:
        raise MeasureError("fewer than two phases to share the period")
    if phases[0] < 0 or phases[-1] >= period:
        raise MeasureError("a phase lies outside one period")
    early = 0.0
    for index, phase in enumerate(phases):
        before = phases[index - 1] - (period if index == 0 else 0)
        after = phases[(index + 1) % len(phases)] + (period if index == len(phases) - 1 else 0)
        decisions = by_phase[phase]
        early += (after - before) / 2 * decisions.count(EARLY) / len(decisions)
    return 100 * early / period


def band_widths(rows, period=PERIOD):
    """Spans around zero and around half a period that hold wrong or unsettled decisions.

    Each side of a crossing reaches out to the last phase before the first one whose decisions are all right.
    """
    by_phase = grouped(rows)
    widths = []
    for crossing in (0, 1):
        width = 0.0
        for side in (1, -1):
            reach = sorted((side * offsets(phase, period)[crossing], phase) for phase in by_phase)
            edge = 0.0
            for distance, phase in reach:
                if distance < EPSILON:
                    continue
                if distance >= period / 4 or all(decision == right_decision(phase, period) for decision in by_phase[phase]):
                    break
                edge = distance
            width += edge
        widths.append(width)
    return tuple(widths)


def offset_at_zero(rows, period=PERIOD):
    """fb-after-ref delay where decisions turn from early to late.

    Taken midway between the nearest phase below which every decision is early and the nearest phase above
    which every decision is late, among the phases within a quarter period of zero.
    """
    near = sorted((offsets(phase, period)[0], decisions) for phase, decisions in grouped(rows).items()
                  if abs(offsets(phase, period)[0]) < period / 4)
    early = [all(decision == EARLY for decision in decisions) for _, decisions in near]
    late = [all(decision == LATE for decision in decisions) for _, decisions in near]
    if not early or not early[0] or not late[-1]:
        raise MeasureError("the phases near zero hold no early run below and late run above")
    last_early = near[early.index(False) - 1][0] if False in early else near[-1][0]
    first_late = near[len(late) - late[::-1].index(False)][0] if False in late else near[0][0]
    if first_late < last_early:
        raise MeasureError(f"decisions turn late at {first_late * 1e12:.2f} ps, before they stop being early at "
                           f"{last_early * 1e12:.2f} ps")
    return (last_early + first_late) / 2


def figures_of(rows, period=PERIOD):
    zero, half = band_widths(rows, period)
    return {"arbiter_wrong_decisions": wrong_decisions(rows, period),
            "arbiter_early_window_pct": early_window_pct(rows, period),
            "arbiter_band_ps": max(zero, half) * 1e12,
            "arbiter_band_zero_ps": zero * 1e12,
            "arbiter_band_half_ps": half * 1e12,
            "arbiter_offset_ps": offset_at_zero(rows, period) * 1e12}


# Runs

def arbiter_sweep(corner, folder, period=PERIOD):
    """Decisions of the arbiter over one period at the corner, its wrong decisions, early window and bands."""
    folder = Path(folder)
    phases = sweep_phases(period)
    count = math.ceil(len(phases) / PHASES_PER_DECK)
    decks = [phases[number * len(phases) // count:(number + 1) * len(phases) // count] for number in range(count)]
    print(f"arbiter sweep at {corner.name}: {len(phases)} phases over {period * 1e12:.1f} ps in {len(decks)} decks, "
          f"dead bands {DEAD_ZERO * 1e12:g} ps at zero and {DEAD_HALF * 1e12:g} ps at half a period", flush=True)
    rows, cpu = [], 0.0

    # Run the decks one at a time
    for number, chunk in enumerate(decks):
        text, stop = sweep_deck(corner, chunk, period, f"arbiter phase sweep {number} at {corner.name}")
        log, seconds = ngspice.run(text, folder, f"arbiter_sweep_{number}", stop_time=stop)
        cpu += seconds
        found = decisions_from_text(log, chunk, corner.vdd)
        rows += found
        print(f"  phases {chunk[0] * 1e12:.2f} to {chunk[-1] * 1e12:.2f} ps: "
              f"{wrong_decisions(found, period)} wrong decisions", flush=True)

    # Keep the decisions beside the decks
    table = ["phase_ps,level_v,decision,judged,right"]
    table += [f"{phase * 1e12:.4f},{level:.6g},{decision},{int(judged(phase, period))},{right_decision(phase, period) or ''}"
              for phase, decision, level in rows]
    (folder / "decisions.csv").write_text("\n".join(table) + "\n")

    figures = figures_of(rows, period) | {"arbiter_cpu_s": cpu}
    early = figures["arbiter_early_window_pct"]
    print(f"arbiter: {figures['arbiter_wrong_decisions']} wrong decisions, early window "
          f"{early:.2f}% of the period ({early * period * 1e10:.1f} ps), bands {figures['arbiter_band_zero_ps']:.2f} ps "
          f"at zero and {figures['arbiter_band_half_ps']:.2f} ps at half a period, {cpu:.1f} CPU seconds", flush=True)
    return figures


# Offset of one arbiter

OFFSET_REACH = 1e-12
WIDE_REACH = 8e-12
OFFSET_RESOLUTION = 0.1e-12


def verdict(decisions):
    """Early or late when every sampled cycle agrees, else None."""
    for side in (EARLY, LATE):
        if all(decision == side for decision in decisions):
            return side
    return None


def bisect_offset(decide, reach=OFFSET_REACH, wide=WIDE_REACH, resolution=OFFSET_RESOLUTION):
    """fb-after-ref delay where decide (a delay in s to its sampled decisions) turns from early to late.

    The bracket starts at plus and minus reach, widens once to wide, and halves until it is narrower than
    resolution or its middle gives mixed decisions. Returns the offset and the (delay, decisions) tried.
    """
    tried = []

    def ask(delay):
        decisions = decide(delay)
        tried.append((delay, decisions))
        return verdict(decisions)

    # Bracket the turn
    low, high = -reach, reach
    if ask(low) != EARLY or ask(high) != LATE:
        low, high = -wide, wide
        if ask(low) != EARLY or ask(high) != LATE:
            raise MeasureError(f"the arbiter is not early with fb {wide * 1e12:g} ps before ref and late with it "
                               f"{wide * 1e12:g} ps after")

    # Halve the bracket
    while high - low > resolution:
        middle = (low + high) / 2
        side = ask(middle)
        if side == EARLY:
            low = middle
        elif side == LATE:
            high = middle
        else:
            return middle, tried
    return (low + high) / 2, tried


def offset_of(corner, folder, cell="arbiter_pd", include=None, period=PERIOD):
    """Offset of one arbiter subcircuit at the corner, one phase a deck; returns seconds."""
    folder = Path(folder)
    runs = []

    def decide(delay):
        phase = delay % period
        text, stop = sweep_deck(corner, [phase], period, f"arbiter {cell} with fb {delay * 1e12:+.4f} ps after ref",
                                cell, include)
        log, _ = ngspice.run(text, folder, f"offset_{len(runs)}", stop_time=stop)
        runs.append(delay)
        return [decision for _, decision, _ in decisions_from_text(log, [phase], corner.vdd)]

    offset, tried = bisect_offset(decide)
    (folder / "offset.csv").write_text("delay_ps,decisions\n" + "".join(
        f"{delay * 1e12:.4f},{' '.join(decisions)}\n" for delay, decisions in tried))
    return offset


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: arbiter in the corner's folder)")
    arguments = parser.parse_args()
    return ngspice.bench_main("arbiter sweep", lambda corner: arbiter_sweep(corner, arguments.folder or corner.folder / "arbiter"))


if __name__ == "__main__":
    sys.exit(main())
