#!/usr/bin/env python3
"""Random jitter by source"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GROUPS = ("line", "bias_and_dac", "clk_rx", "d2s_and_driver", "splitters", "source_impedance")
PARTS = (("white", "white noise"), ("flicker", "flicker, 1 MHz up"), ("bias", "shared bias nets"))


def load(path):
    """The noise bench's figures file, checked for every group and part."""
    if not path.is_file():
        sys.exit(f"error: {path} is missing; run the noise bench first")
    try:
        record = json.loads(path.read_text())
        groups = record["groups"]
        for group in GROUPS:
            for part, _ in PARTS:
                value = float(groups[group][part])
                if not (math.isfinite(value) and value >= 0):
                    raise ValueError(f"{group} {part} is {value}")
        total = float(record["figures"]["random_jitter_rms_ps"])
    except (ValueError, KeyError, TypeError) as error:
        sys.exit(f"error: {path} is not a noise bench figures file ({error})")
    return record, groups, total


def draw(record, groups, total, out):
    # Draw each part of each group as its own bar in ps rms, on a log scale so that the small groups show
    plt.figure(figsize=(5.6, 3.4), dpi=100)
    height = 0.8 / len(PARTS)
    for number, (part, label) in enumerate(PARTS):
        positions = [index + (number - 1) * height for index in range(len(GROUPS))]
        values = [math.sqrt(groups[group][part]) * 1e12 for group in GROUPS]
        plt.barh(positions, [max(value, 1e-3) for value in values], height=height, label=label)
    labels = [f"{group.replace('_', ' ')}\n{math.sqrt(sum(groups[group].values())) * 1e12:.2f} ps" for group in GROUPS]
    plt.axvline(1.0, color="black", linewidth=0.8, linestyle="--", label="limit, all sources")
    plt.xscale("log")
    plt.xlim(1e-3, 20)
    plt.yticks(range(len(GROUPS)), labels, fontsize=7)
    plt.gca().invert_yaxis()
    plt.xlabel("random jitter at dll_clk (ps rms, 1 MHz to 1.6 GHz)")
    plt.title(f"Random jitter by source at {record['corner']}, code {record['lock_code']}: {total:.2f} ps rms\n"
              "estimate from .noise and kicked sensitivities, schematic", fontsize=8)
    plt.legend(fontsize=6, loc="lower right")
    plt.grid(axis="x", alpha=0.3)
    plt.tight_layout()
    plt.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", type=Path, help="noise_figures.json from a noise bench run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "noise_by_source.png")
    arguments = parser.parse_args()
    record, groups, total = load(arguments.figures)
    print(f"drawing the run in {record.get('folder', arguments.figures.parent)} ({record['corner']}, "
          f"{total:.3f} ps rms)")
    draw(record, groups, total, arguments.out)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
