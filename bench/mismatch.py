"""Mismatched cell copies"""

import math
import re

import numpy as np

SIGMA = 0.015
NFIN = re.compile(r"\bnfin\s*=\s*([0-9.eE+-]+)", re.I)


class MismatchError(Exception):
    """A cell or line that can't be given a mismatch."""


def logical_lines(text):
    """The text's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_lines(text, cell):
    """The lines of one subcircuit, from .subckt to .ends."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise MismatchError(f"the netlist holds {len(starts)} subcircuits named {cell}, not one")
    for end in range(starts[0] + 1, len(lines)):
        words = lines[end].split()
        if words[:1] and words[0].lower() == ".subckt":
            raise MismatchError(f"{cell} holds a nested .subckt")
        if words[:1] and words[0].lower() == ".ends":
            return lines[starts[0]:end + 1]
    raise MismatchError(f"{cell} has no .ends")


def mismatched_copy(netlist_text, cell, new_name, seed, sigma=SIGMA):
    """The cell copied as new_name with a drawn delvtrand on each transistor, and the (device, volts) offsets drawn.

    Each transistor gets sigma / sqrt(nfin) times a standard normal from numpy's default_rng(seed), in netlist order.
    """
    if new_name.lower() == cell.lower():
        raise MismatchError(f"the copy of {cell} needs a name of its own")
    lines = cell_lines(netlist_text, cell)
    generator = np.random.default_rng(seed)
    out, offsets = [], []

    # Rename the copy
    header = lines[0].split()
    out.append(" ".join([header[0], new_name, *header[2:]]))

    # Offset every transistor
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        kind = words[0][0].lower()
        if kind == "x":
            raise MismatchError(f"{cell} instantiates {words[-1]}, whose transistors this copy would leave unmatched")
        if kind != "n":
            out.append(line)
            continue
        body = line.split("$")[0].rstrip()
        if re.search(r"\bdelvtrand\s*=", body, re.I):
            raise MismatchError(f"{words[0]} in {cell} already carries delvtrand")
        fins = NFIN.findall(body)
        if len(fins) != 1:
            raise MismatchError(f"{words[0]} in {cell} gives no single nfin: {line.strip()}")
        count = float(fins[0])
        if not count > 0 or count != int(count):
            raise MismatchError(f"{words[0]} in {cell} has nfin={fins[0]}")
        offset = float(generator.standard_normal()) * sigma / math.sqrt(count)
        offsets.append((words[0], offset))
        out.append(f"{body} delvtrand={offset:.6e}")
    if not offsets:
        raise MismatchError(f"{cell} holds no transistor")
    out.append(lines[-1])
    return "\n".join(out) + "\n", offsets


def renamed_instance(line, new_cell):
    """An instance line with its subcircuit replaced by new_cell; parameters after it are kept."""
    words = line.split("$")[0].split()
    if not words or words[0][0].lower() != "x":
        raise MismatchError(f"not an instance line: {line.strip()}")
    names = [index for index, word in enumerate(words) if "=" not in word]
    if len(names) < 3:
        raise MismatchError(f"instance line without nodes and a subcircuit: {line.strip()}")
    words[names[-1]] = new_cell
    return " ".join(words)


def rename_instances(text, cells):
    """The text with each named instance (lowercase name to new subcircuit) pointed at its new subcircuit."""
    wanted = {name.lower(): cell for name, cell in cells.items()}
    found, out = set(), []
    for line in logical_lines(text):
        words = line.split()
        name = words[0].lower() if words else ""
        if name in wanted:
            if name in found:
                raise MismatchError(f"instance {words[0]} appears twice")
            found.add(name)
            line = renamed_instance(line, wanted[name])
        out.append(line)
    missing = sorted(set(wanted) - found)
    if missing:
        raise MismatchError(f"no instance named {', '.join(missing)}")
    return "\n".join(out) + "\n"
