#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("ss_0p665v_100c", "tt_0p70v_25c", "ff_0p735v_0c")
CODES = (0, 341, 682, 1023)


def figures(log):
    """The 'name = number' lines of a bench log."""
    if not log.is_file():
        sys.exit(f"error: {log} is missing; run the bench first")
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", log.read_text(), re.M)}


def find(runs, bench, corner):
    """The run folder of a bench at a corner, in any of the run trees given, or None."""
    for tree in runs:
        if (tree / bench / corner / "command.log").is_file():
            return tree / bench / corner
    return None


def tuning_curves(runs, out):
    plt.figure(figsize=(5, 3.4), dpi=100)
    drawn = 0
    for corner in CORNERS:
        folder = find(runs, "model", corner)
        found = figures(folder / "command.log") if folder else {}
        if not all(f"line_delay_code{code}_ps" in found for code in CODES):
            print(f"no delay figures at {corner}; that curve is left out")
            continue
        plt.plot(CODES, [found[f"line_delay_code{code}_ps"] for code in CODES], "o-", label=corner)
        drawn += 1
    if not drawn:
        sys.exit("error: no corner has delay figures")
    plt.xlabel("DAC code")
    plt.ylabel("line delay (ps)")
    plt.title("Delay line against code, schematic")
    plt.grid(alpha=0.3)
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(out)
    print(f"wrote {out}")


def lock_transient(runs, out):
    folder = find(runs, "loop", "tt_0p70v_25c")
    tables = [folder / "closed" / name for name in ("trajectory.csv", "phase.csv")] if folder else []
    if not tables or not all(table.is_file() for table in tables):
        sys.exit("error: the trajectory or phase table of the loop bench at tt is missing; run the loop bench at tt first")
    data = np.loadtxt(tables[0], delimiter=",", skiprows=1, ndmin=2)
    phase = np.loadtxt(tables[1], delimiter=",", skiprows=1, ndmin=2)
    time, code, lock = data[:, 0] * 1e9, data[:, 1], data[:, 2]
    figure, left = plt.subplots(figsize=(5, 3.4), dpi=100)
    left.step(time, code, where="post", label="code")
    locked = time[lock > 0.5]
    if len(locked):
        left.axvline(locked[0], color="tab:green", linestyle=":", label="lock")
    left.set_xlabel("time (ns)")
    left.set_ylabel("DAC code")
    right = left.twinx()
    right.plot(phase[:, 0] * 1e9, phase[:, 1] * 1e12, ".", markersize=2, color="tab:red", label="phase error")
    right.set_ylabel("phase error, source to dll_clk (ps)", color="tab:red")
    left.set_title("Lock at tt, 3.2 GHz, transistors")
    left.grid(alpha=0.3)
    left.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", nargs="+", default=[str(ROOT / "build" / "signoff" / "vastdeskew" / "spec")],
                        help="folders of bench runs, each holding BENCH/CORNER folders")
    runs = [Path(tree) for tree in parser.parse_args().runs]
    tuning_curves(runs, ROOT / "doc" / "tuning_curves.png")
    lock_transient(runs, ROOT / "doc" / "lock_transient.png")


if __name__ == "__main__":
    main()
