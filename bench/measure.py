"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or log that can't give the figure asked for."""


# Read ngspice output

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no time column in its header")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path} has {len(header)} names but rows of another length, or fewer than two rows")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    columns = {"time": table[:, 0]}
    for name in names:
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(key)]
    return columns


def read_values(text, names):
    """Values printed as 'name = number' by .meas or print, each exactly once."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) < 2:
            continue
        key = parts[0].strip().lower()
        if key in (name.lower() for name in names):
            words = parts[1].split()
            if not words:
                raise MeasureError(f"no value after '{key} ='")
            try:
                value = float(words[0])
            except ValueError:
                raise MeasureError(f"'{key}' has the value '{words[0]}', not a number") from None
            if key in found:
                raise MeasureError(f"'{key}' was printed twice")
            found[key] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


# Edges

def crossings(time, value, level, edge):
    """Times where value crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value differ in length or hold fewer than two points")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1, t0, t1 = value[index], value[index + 1], time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def wrap(offset, period):
    """Offset folded into (-period/2, period/2]."""
    folded = np.mod(np.asarray(offset, float) + period / 2, period) - period / 2
    return np.where(folded == -period / 2, period / 2, folded)


def phase_errors(edges, reference_edges, period):
    """Each edge's time less the reference edge nearest before it, folded to half a period."""
    edges, reference_edges = np.asarray(edges, float), np.asarray(reference_edges, float)
    if len(reference_edges) == 0:
        raise MeasureError("no reference edges")
    after = edges[edges >= reference_edges[0]]
    if len(after) == 0:
        raise MeasureError("no edge after the first reference edge")
    before = reference_edges[np.searchsorted(reference_edges, after, side="right") - 1]
    return after, wrap(after - before, period)


def duty_cycle(time, value, level):
    """High time over period, in percent, averaged over whole cycles from rise to rise."""
    rises, falls = crossings(time, value, level, "rise"), crossings(time, value, level, "fall")
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges")
    shares = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise MeasureError(f"a cycle from {start:.4g} s holds {len(inside)} falling edges")
        shares.append((inside[0] - start) / (end - start))
    return 100 * float(np.mean(shares))


def peak_to_peak(values):
    values = np.asarray(values, float)
    if len(values) < 2:
        raise MeasureError("fewer than two values for a peak-to-peak figure")
    return float(values.max() - values.min())


def worst(values, key=abs):
    """The value that is largest by key, whatever its position."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    return max(values, key=key)


# Supply power

def average_power(time, current, volts, start, stop):
    """Mean power drawn over [start, stop], from a supply current that flows out of the positive terminal."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    charge = np.trapezoid(samples, grid)
    return float(-charge * volts / (stop - start))


# Codes

def code_from_bits(bits, volts):
    """Code from analog copies of the bits, least significant first, each above half the supply for a one."""
    bits = np.asarray(bits, float)
    if bits.ndim != 2:
        raise MeasureError("bits must be a list of equal-length waveforms")
    ones = bits > volts / 2
    weights = 2 ** np.arange(len(bits))
    return (weights[:, None] * ones).sum(axis=0)
