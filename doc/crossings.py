#!/usr/bin/env python3
"""Corner crossings"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from reports import table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/vastdeskew.toml"
OUTPUT = ROOT / "doc" / "crossings.rst"

# Crossings that the specification's ranges allow, each as a corner and the settings moved off it
CROSSINGS = {
    "slow_cold": ("ss_0p665v_100c", ["temp=0"]),
    "fast_hot_low_supply": ("ff_0p735v_0c", ["temp=100", "vdd=0.665"]),
    "slow_devices_fast_passives": ("ss_0p665v_100c", ["rscale=0.8", "cscale=0.8"]),
    "fast_devices_slow_passives": ("ff_0p735v_0c", ["rscale=1.2", "cscale=1.2"]),
}

# Each block's shortest bench, and the figures recorded from it
BENCHES = {
    "duty": ("clk_rx, delay line at the lock code, d2s, out_drv, splitters",
             ("duty_pct", "duty_nominal_pct_24g", "duty_nominal_pct_32g", "lock_code_24g", "lock_code_32g", "cpu_duty_bench_min")),
    "standby": ("bias_ref, dac, line_bias, pad_emu, div4, the whole top through standby",
                ("runt_pulses", "power_standby_uw", "held_code_ok", "relock_cycles", "cpu_standby_bench_min")),
    "model": ("delay line and DAC (range, code step), arbiter and div4 timing, the loop model",
              ("line_range_ps", "code_step_max_ps", "cold_lock_cycles", "relock_cycles", "ripple_jitter_pp_ps",
               "bias_start_ns", "bias_ref_start_ns", "cpu_model_bench_min")),
}
# The line's range at 2.4 GHz, read after the model bench from its operating point
RANGE_FIGURES = ("line_range_24g_ps", "line_delay_code0_24g_ps", "line_delay_code1023_24g_ps", "line_swing_code0_24g_mv",
                 "cpu_range_24g_s")
ROW = re.compile(r"^row (\w+), ([^:]*): (.*)$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
SEE = re.compile(r"; see \S+")


class CrossingError(Exception):
    """A run that could not be read."""


def run_folder(folder, crossing, bench):
    return Path(folder) / f"{crossing}_{bench}"


def command(crossing, bench, out):
    corner, settings = CROSSINGS[crossing]
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    for setting in settings:
        words += ["--at", setting]
    return words


def simulate(crossing, bench, folder):
    out = run_folder(folder, crossing, bench)
    out.parent.mkdir(parents=True, exist_ok=True)
    words = command(crossing, bench, out)
    print(f"running {bench} at {crossing}: {' '.join(words)}", flush=True)
    with open(f"{out}.log", "w") as log:
        status = subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"  {bench} at {crossing} exited {status}", flush=True)
    return status


def read_range(folder, crossing):
    """The line's range at 2.4 GHz after the model bench at a crossing, as the range mode printed it."""
    log = Path(folder) / f"{crossing}_range.log"
    if not log.is_file():
        raise CrossingError(f"{log} is missing")
    text = log.read_text(errors="replace")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise CrossingError(f"{log}: '{name} = {value}' is not a number") from None
    errors = re.findall(r"^error: .*$", text, re.M)
    if not errors and "line_range_24g_ps" not in figures:
        errors = ["error: no line range was printed"]
    return figures, errors


def range_reading(crossing, folder):
    """Read the line's range at 2.4 GHz from the model bench's corner folder at a crossing."""
    run = bench_log(folder, crossing, "model").parent
    words = [sys.executable, str(ROOT / "bench" / "vastdeskew.py"), "range", "--run", str(run)]
    print(f"running the range at 2.4 GHz at {crossing}", flush=True)
    with open(Path(folder) / f"{crossing}_range.log", "w") as log:
        status = subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"  range at {crossing} exited {status}", flush=True)
    return status


def bench_log(folder, crossing, bench):
    """The bench's own output, in a folder that signoff names after the corner and the settings moved off it."""
    corner = CROSSINGS[crossing][0]
    found = sorted((run_folder(folder, crossing, bench) / "spec" / bench).glob(f"{corner}*/command.log"))
    if len(found) > 1:
        raise CrossingError(f"more than one run of {bench} at {crossing}: {', '.join(map(str, found))}")
    return found[0] if found else run_folder(folder, crossing, bench) / "spec" / bench / corner / "command.log"


def read_run(folder, crossing, bench):
    """Rows as signoff printed them, and the bench's own figures."""
    summary = Path(f"{run_folder(folder, crossing, bench)}.log")
    if not summary.is_file():
        raise CrossingError(f"{summary} is missing")
    rows = ROW.findall(summary.read_text(errors="replace"))
    log = bench_log(folder, crossing, bench)
    figures = {}
    if log.is_file():
        for name, value in FIGURE.findall(log.read_text(errors="replace")):
            try:
                figures[name] = float(value)
            except ValueError:
                raise CrossingError(f"{log}: '{name} = {value}' is not a number") from None
    errors = re.findall(r"^error: .*$", log.read_text(errors="replace"), re.M) if log.is_file() else [f"no bench log at {log}"]
    return rows, figures, errors


def write_doc(folder, label):
    lines = ["Corner crossings", "================", "",
             ".. Generated by doc/crossings.py with make crossings; do not edit by hand.", "",
             "Each block's shortest bench runs once on the schematic at the crossings that the specification's",
             "ranges allow, outside CI, with `make crossings`. The runs below are " + label + ". Rows are given",
             "as the sign-off tool printed them, failures too, and a bench that was not run is marked so.", ""]
    for bench, (blocks, names) in BENCHES.items():
        title = f"{bench} bench ({blocks})"
        lines += [title, "-" * len(title), ""]
        body = []
        for crossing, (corner, settings) in CROSSINGS.items():
            try:
                rows, figures, errors = read_run(folder, crossing, bench)
            except CrossingError as error:
                body.append([crossing, corner + " " + " ".join(settings), f"not run: {error}", ""])
                continue
            # Leave out the run folders that signoff names, which belong to the machine and not the report
            verdicts = "; ".join(f"{name} {verdict}: {SEE.sub('', text)}" for name, verdict, text in rows) or "no row printed"
            shown = ", ".join(f"{name} {figures[name]:.4g}" for name in names if name in figures)
            if errors:
                shown = (shown + "; " if shown else "") + "bench error: " + errors[-1].removeprefix("error: ")
            body.append([crossing, corner + " " + " ".join(settings), verdicts, shown or "no figure printed"])
        table(lines, ["Crossing", "Corner and settings", "Rows", "Figures"], body)

    # Add the line's range at 2.4 GHz
    title = "Line range at 2.4 GHz (delay line and DAC, the whole top open loop)"
    lines += [title, "-" * len(title), "",
              "The model bench reads the range with a 3.2 GHz clock. This reading takes its operating point and runs",
              "codes 0 and 1023 with a 2.4 GHz clock (`bench/vastdeskew.py range`), the frequency at which the loop",
              "needs the whole range. No row of the sign-off judges it, and 440 ps is the least range that every",
              "corner and crossing must hold.", ""]
    body = []
    for crossing, (corner, settings) in CROSSINGS.items():
        try:
            figures, errors = read_range(folder, crossing)
        except CrossingError as error:
            body.append([crossing, corner + " " + " ".join(settings), f"not run: {error}"])
            continue
        shown = ", ".join(f"{name} {figures[name]:.4g}" for name in RANGE_FIGURES if name in figures)
        if errors:
            shown = (shown + "; " if shown else "") + "error: " + errors[-1].removeprefix("error: ")
        body.append([crossing, corner + " " + " ".join(settings), shown])
    table(lines, ["Crossing", "Corner and settings", "Figures"], body)
    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--label", default="of the working tree")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches to run, comma separated")
    parser.add_argument("--write-only", action="store_true", help="write the document from earlier runs")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    if not arguments.write_only:
        chosen = [name for name in arguments.benches.split(",") if name]
        unknown = sorted(set(chosen) - set(BENCHES))
        if unknown:
            parser.error(f"unknown bench {', '.join(unknown)}")
        jobs = [(crossing, bench) for bench in chosen for crossing in CROSSINGS]

        def one(job):
            status = simulate(*job, folder)
            if job[1] == "model":
                status = max(status, range_reading(job[0], folder))
            return status

        with ThreadPoolExecutor(arguments.jobs) as pool:
            statuses = list(pool.map(one, jobs))
        print(f"{sum(status != 0 for status in statuses)} of {len(jobs)} runs exited non-zero", flush=True)
    write_doc(folder, arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
