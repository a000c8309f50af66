"""Supply-step gains by block"""

import numpy as np

import stepped_sweep
from measure import MeasureError

SAMPLE_START = 2e-9
SAMPLE_END = 3e-9
SAMPLED_EDGES = 3
PATH_BUDGET = 0.15e-9

# Blocks along the output path, each a chain of saved nodes
BLOCKS = {"clk_rx": ("src", "rx"), "line": ("rx", "line"), "d2s": ("line", "d2s"), "out_drv": ("d2s", "drv"),
          "splitters": ("drv", "dll_clk")}

# Bias nets and the DAC's supply meter, as ngspice vectors of the top
PROBES = {"vbn": "v(xtop.vbn)", "vbp": "v(xtop.vbp)", "idac": "v(xtop.idac)", "dac_meter": "i(v.xtop.vm_dac)"}
NETS = ("vbn", "vbp", "idac")
DAC_METER = "dac_meter"
# The output current that the DAC sinks from idac is drawn through line_bias's supply, so the meter sees mostly
# the units steered to the dump.
DAC_METER_NOTE = ("the DAC's current is that of its supply meter vm_dac, which includes its dump and bias legs and "
                  "leaves out the output current it sinks from idac")


def probe_lines():
    return [f"let {name} = {vector}" for name, vector in PROBES.items()]


def saved_nodes():
    return list(PROBES)


def supply_step(steps):
    """Index of the first step that changes the supply at a held code, or None."""
    for index in range(1, len(steps)):
        previous, current = steps[index - 1], steps[index]
        if current[0] == previous[0] and current[1] != previous[1]:
            return index
    return None


def chains(taps):
    """Each block's nodes, the line through its taps."""
    found = dict(BLOCKS)
    found["line"] = ("rx", *taps, "line")
    return found


def stepped_delay(start_edges, end_edges, change, period, what):
    """Mean delay of the end edges from SAMPLE_START to SAMPLE_END after change, each from the last start edge before it."""
    start_edges, end_edges = np.asarray(start_edges, float), np.asarray(end_edges, float)
    ends = end_edges[(end_edges >= change + SAMPLE_START) & (end_edges <= change + SAMPLE_END)]
    if len(ends) < SAMPLED_EDGES:
        raise MeasureError(f"{what}: only {len(ends)} edges left between {(change + SAMPLE_START) * 1e9:.2f} and "
                           f"{(change + SAMPLE_END) * 1e9:.2f} ns")
    before = np.searchsorted(start_edges, ends) - 1
    if np.any(before < 0):
        raise MeasureError(f"{what}: an edge left before any edge came in")
    delays = ends - start_edges[before]
    if not np.all(np.isfinite(delays)) or np.max(delays) > period / 2:
        raise MeasureError(f"{what}: delays {np.round(delays * 1e12, 1)} ps after the step are not finite or over "
                           "half a period")
    return float(np.mean(delays))


def delay_gains(edge, taps, nominal_window, change, step, period):
    """Each block's delay before and after the step and its gain in s/V, with the path as the sum of its blocks."""
    found = {}
    for block, nodes in chains(taps).items():
        missing = [node for node in nodes if node not in edge]
        if missing:
            raise MeasureError(f"no edges of {', '.join(missing)} for {block}")
        pairs = list(zip(nodes[:-1], nodes[1:]))
        before = sum(stepped_sweep.segment_in(edge[first], edge[second], nominal_window, period,
                                              f"{first} to {second} before the supply step") for first, second in pairs)
        after = sum(stepped_delay(edge[first], edge[second], change, period, f"{first} to {second} after the supply step")
                    for first, second in pairs)
        found[block] = {"before": before, "after": after, "gain": (after - before) / step}
    found["path"] = {name: sum(found[block][name] for block in BLOCKS) for name in ("before", "after", "gain")}
    return found


def interval_mean(time, value, start, stop, what):
    """Time average of value over [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{what}: {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    if not np.all(np.isfinite(samples)):
        raise MeasureError(f"{what}: a sample is not finite")
    return float(np.trapezoid(samples, grid) / (stop - start))


def level_changes(wave, change, period):
    """Mean of each net and of the DAC's meter before and after the step, each over whole clock periods.

    After the step the mean is taken over the whole periods that end SAMPLE_END after it, and before the step
    over as many periods ending at the step, so that the clock's ripple on the bias nets cancels.
    """
    missing = [name for name in ("time", *NETS, DAC_METER) if name not in wave]
    if missing:
        raise MeasureError(f"the wave has no {', '.join(missing)}")
    periods = int((SAMPLE_END - SAMPLE_START) / period + 1e-9)
    if periods < 1:
        raise MeasureError(f"a period of {period * 1e9:.2f} ns does not fit between {SAMPLE_START * 1e9:g} and "
                           f"{SAMPLE_END * 1e9:g} ns")
    span = periods * period
    found = {}
    for name in (*NETS, DAC_METER):
        found[name] = {"before": interval_mean(wave["time"], wave[name], change - span, change, f"{name} before the step"),
                       "after": interval_mean(wave["time"], wave[name], change + SAMPLE_END - span, change + SAMPLE_END,
                                              f"{name} after the step")}
    return found


def step_gains(edge, wave, taps, nominal, stepped, period):
    """Delay gains by block, voltage gains of the nets and the DAC's fractional current change, each per volt.

    nominal and stepped are the settled figures of the windows before and after the supply step, at one code.
    """
    if nominal["code"] != stepped["code"]:
        raise MeasureError(f"the supply step also moves the code from {nominal['code']} to {stepped['code']}")
    step = stepped["offset"] - nominal["offset"]
    if not step:
        raise MeasureError("the supply step is zero")
    change = stepped["window"][0]
    if abs(nominal["window"][1] - change) > period:
        raise MeasureError("the nominal window does not end at the supply step")
    if stepped["window"][1] < change + SAMPLE_END:
        raise MeasureError(f"the stepped window ends {(stepped['window'][1] - change) * 1e9:.2f} ns after the step")
    delays = delay_gains(edge, taps, nominal["window"], change, step, period)
    levels = level_changes(wave, change, period)
    meter = levels.pop(DAC_METER)
    if not meter["before"]:
        raise MeasureError("the DAC's meter carries no current before the step")
    for level in levels.values():
        level["gain"] = (level["after"] - level["before"]) / step
    current = {"before": meter["before"], "after": meter["after"],
               "gain": (meter["after"] / meter["before"] - 1) / step}
    return {"delays": delays, "levels": levels, "dac_current": current, "step": step, "change": change}


def figures(gains):
    """Printed figures: delay gains in ps/mV, voltage gains in mV/mV, the DAC's current in %/mV."""
    found = {f"supply_gain_{block}_ps_per_mv": values["gain"] * 1e9 for block, values in gains["delays"].items()
             if block != "path"}
    found["supply_gain_path_ps_per_mv"] = gains["delays"]["path"]["gain"] * 1e9
    found["supply_gain_path_of_budget_pct"] = 100 * abs(gains["delays"]["path"]["gain"]) / PATH_BUDGET
    found |= {f"supply_gain_{net}_mv_per_mv": values["gain"] for net, values in gains["levels"].items()}
    found["supply_gain_dac_meter_current_pct_per_mv"] = gains["dac_current"]["gain"] * 0.1
    return found


def report(gains):
    """Lines that the bench prints as it reads the step."""
    lines = [f"supply step of {gains['step'] * 1e3:+g} mV at {gains['change'] * 1e9:.2f} ns, read from "
             f"{SAMPLE_START * 1e9:g} to {SAMPLE_END * 1e9:g} ns after it against the window before:"]
    for block, values in gains["delays"].items():
        lines.append(f"  {block}: {values['before'] * 1e12:.2f} to {values['after'] * 1e12:.2f} ps, "
                     f"{values['gain'] * 1e9:+.4f} ps/mV")
    for net, values in gains["levels"].items():
        lines.append(f"  {net}: {values['before'] * 1e3:.2f} to {values['after'] * 1e3:.2f} mV, {values['gain']:+.4f} mV/mV")
    current = gains["dac_current"]
    lines.append(f"  DAC meter: {current['before'] * 1e6:.3f} to {current['after'] * 1e6:.3f} uA, "
                 f"{current['gain'] * 0.1:+.4f} %/mV; {DAC_METER_NOTE}")
    lines.append(f"  path {gains['delays']['path']['gain'] * 1e9:+.4f} ps/mV against the architecture's budget of "
                 f"{PATH_BUDGET * 1e9:g} ps/mV, a figure only")
    return lines
