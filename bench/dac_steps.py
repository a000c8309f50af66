#!/usr/bin/env python3
"""DAC code steps"""

import argparse
import math
import os
import random
import re
import sys
from pathlib import Path

import numpy as np

import measure
import ngspice
from dac_code import bit_names, bits_of, delay_fit
from measure import MeasureError
from ngspice import Corner, SimulationError

CODES = 1024
SEEDS = (1, 2, 3, 4, 5)
SIGMA_VT = 0.015
IREF = 10e-6
IOUT_LEVEL = 0.40
BITS = bit_names()
PORTS = [*BITS, "en", "iref", "iout", "vdd", "vss"]
LINE_CODES = (0, 341, 682, 1023)
# Codes solved in full beside the single units: both carries into the thermometer and full scale
CHECK_CODES = (63, 64, 511, 512, 1023)
# Largest distance of the summed current from a check code's own, in the seed's endpoint LSB
SUPERPOSITION_TOLERANCE = 0.02


def seed_name(seed):
    return "nominal" if seed is None else f"seed{seed}"


# Subcircuit with mismatch

def dac_subcircuit(netlist):
    """Lines of the dac subcircuit in a cell netlist, continuation lines joined."""
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"the cell netlist {path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [index for index, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", "dac"]]
    if not heads:
        raise SimulationError(f"{path} holds no dac subcircuit")
    start = heads[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise SimulationError(f"the dac subcircuit in {path} has no .ends")
    ports = [word.lower() for word in lines[start].split()[2:]]
    if ports != PORTS:
        raise SimulationError(f"the dac subcircuit in {path} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return lines[start:ends[0] + 1]


def with_mismatch(lines, seed):
    """The subcircuit with a seeded delvtrand on every transistor, or unchanged for the nominal (seed None)."""
    if seed is None:
        return list(lines)
    draw = random.Random(seed)
    out, count = [], 0
    for line in lines:
        body, mark, comment = line.partition("$")
        words = body.split()
        if words and words[0][0] in "nN":
            fins = re.search(r"\bnfin\s*=\s*(\d+)", body, re.I)
            if not fins:
                raise SimulationError(f"transistor {words[0]} of the dac has no nfin")
            shift = draw.gauss(0.0, SIGMA_VT / math.sqrt(int(fins.group(1))))
            line = f"{body.rstrip()} delvtrand={shift:.6e}" + (f" {mark}{comment}" if mark else "")
            count += 1
        out.append(line)
    if not count:
        raise SimulationError("the dac subcircuit holds no transistor")
    return out


# Currents by operating point

def operating_points(check_codes=CHECK_CODES):
    """Bit levels by name: every unit off, each binary bit and thermometer unit on alone, and the check codes."""
    points = {"unit_zero": [0] * len(BITS)}
    for index, name in enumerate(BITS):
        points[f"unit_{name}"] = [1 if other == index else 0 for other in range(len(BITS))]
    for code in check_codes:
        points[f"code{code}"] = bits_of(code)
    return points


def code_points(codes=range(CODES)):
    return {f"code{code}": bits_of(code) for code in codes}


def currents_deck(corner, subcircuit, seed, points, table):
    """Deck that solves the DAC at each operating point of points (name to bit levels) and prints its current."""
    lines = [f"* DAC output current at each operating point, {seed_name(seed)}",
             f'.include "{corner.header}"',
             f'.include "{subcircuit}"',
             "vdd vdd 0 {vdd}",
             "ven en 0 {vdd}",
             # In the top, bias_ref's iref_dac leg feeds iref with 10 uA; an ideal source stands in for it here,
             # as on the DAC's own bench, so that the reference's mismatch stays out of the code steps.
             f"iref vdd iref {IREF:g}",
             # Hold iout midway between the line_bias input's 0.44 V at code 0 and 0.36 V at full scale (ss)
             f"vout iout 0 {IOUT_LEVEL:g}",
             *(f"v{name} {name} 0 0" for name in BITS),
             f"xdac {' '.join(BITS)} en iref iout vdd 0 dac",
             # Skip the direct Newton solve, which fails at every code from zero and costs ten times the gmin
             # stepping that then succeeds. Tighten reltol, as 1e-3 would allow an LSB of error at full scale.
             ".option rshunt=1e11 noopiter reltol=1e-5",
             ".control",
             "set num_threads=1"]

    # Step through the points, changing only the bits that differ
    # Print the currents to a file of their own, since in the log ngspice's notes on stderr can cut into them.
    levels = [0] * len(BITS)
    redirect = ">"
    for name, bits in points.items():
        for bit, old, new in zip(BITS, levels, bits):
            if new != old:
                lines.append(f"alter v{bit} dc = {corner.vdd * new:g}")
        levels = list(bits)
        lines += ["op", f"let {name} = -i(vout)", f"print {name} {redirect} {table}", "destroy all"]
        redirect = ">>"
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents_from_text(text, names):
    """Output currents by operating point name, from the lines that a currents deck prints."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"the current at {name} reads '{value}', not a number") from None
    names = list(names)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{len(missing)} of {len(names)} operating points have no current, the first {missing[0]}")
    for name in names:
        if not math.isfinite(found[name]):
            raise MeasureError(f"the current at {name} is {found[name]}")
    return {name: found[name] for name in names}


def measure_currents(corner, folder, seed, lines, points):
    """Output currents of one seed's DAC at each operating point, and the CPU seconds they took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = seed_name(seed)
    subcircuit = folder / f"dac_{name}.sp"
    subcircuit.write_text("\n".join(with_mismatch(lines, seed)) + "\n")
    table = folder / f"currents_{name}.txt"
    table.unlink(missing_ok=True)
    _, cpu = ngspice.run(currents_deck(corner, subcircuit, seed, points, table.name), folder, f"currents_{name}")
    if not table.is_file():
        raise MeasureError(f"ngspice wrote no currents to {table}")
    return currents_from_text(table.read_text(errors="replace"), points), cpu


# Superposition

def superposed(found):
    """Output current at every code: the all-off current plus what each unit on alone adds to it.

    Every unit steers its own source between iout and the dump, and both are held, so the units share only
    their gate lines and their currents add.
    """
    names = ["unit_zero", *(f"unit_{bit}" for bit in BITS)]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no current with {missing[0].removeprefix('unit_')} on alone to sum the codes from")
    zero = found["unit_zero"]
    gains = np.array([found[f"unit_{bit}"] - zero for bit in BITS])
    levels = np.array([bits_of(code) for code in range(CODES)])
    return current_table(zero + levels @ gains, "summed")


def superposition_error(currents, found):
    """Worst distance of the summed currents from the solved check codes, in A and in the table's endpoint LSB."""
    checks = sorted(int(name[4:]) for name in found if re.fullmatch(r"code\d+", name))
    if not checks:
        raise MeasureError("no check code was solved in full")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"the summed current does not rise from code 0 to code {CODES - 1}")
    errors = {code: float(currents[code] - found[f"code{code}"]) for code in checks}
    code = max(errors, key=lambda code: abs(errors[code]))
    return {"error": errors[code], "lsb": errors[code] / lsb, "code": code}


# Steps

def current_table(values, what):
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"the {what} currents are not all numbers") from None
    if table.ndim != 1 or len(table) != CODES:
        raise MeasureError(f"the {what} currents hold {table.size} values, not one for each of {CODES} codes")
    bad = np.nonzero(~np.isfinite(table))[0]
    if len(bad):
        raise MeasureError(f"the {what} current at code {bad[0]} is {table[bad[0]]}")
    return table


def worst_step(currents, delay_of_code):
    """Largest line delay change from one code to the next over all seeds, and the largest DNL.

    currents maps each seed, and None for the nominal DAC, to its output currents at codes 0 to 1023.
    """
    if None not in currents:
        raise MeasureError("no nominal currents to count the seeds' codes against")
    nominal = current_table(currents[None], "nominal")
    # Count codes in the nominal DAC's endpoint LSB from its own code 0. The nominal then spans exactly the
    # codes the delay fit was taken at and keeps its own DNL, while a seed's gain and offset errors move its codes.
    lsb = (nominal[-1] - nominal[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"the nominal current does not rise from code 0 to code {CODES - 1}")

    step = {"size": -1.0}
    dnl = {"size": -1.0}
    for seed, values in currents.items():
        table = current_table(values, seed_name(seed))
        codes = (table - nominal[0]) / lsb
        delays = np.array([delay_of_code(float(code)) for code in codes], dtype=float)
        if not np.all(np.isfinite(delays)):
            raise MeasureError(f"the delay fit gives no finite delay at some code of {seed_name(seed)}")

        # Find the largest step of this seed
        steps = np.abs(np.diff(delays))
        code = int(np.argmax(steps))
        if steps[code] > step["size"]:
            step = {"size": float(steps[code]), "code": code, "seed": seed}

        # Find the largest DNL in this seed's own LSB
        span = table[-1] - table[0]
        if not span > 0:
            raise MeasureError(f"the {seed_name(seed)} current does not rise from code 0 to code {CODES - 1}")
        errors = np.diff(table) / (span / (CODES - 1)) - 1
        code = int(np.argmax(np.abs(errors)))
        if abs(errors[code]) > dnl["size"]:
            dnl = {"size": abs(float(errors[code])), "value": float(errors[code]), "code": code, "seed": seed}
    return {"step": step["size"], "step_code": step["code"], "step_seed": step["seed"],
            "dnl": dnl["value"], "dnl_code": dnl["code"], "dnl_seed": dnl["seed"]}


def seed_currents(corner, folder, seed, lines):
    """One seed's currents at every code summed from its units, the worst check code, and the CPU seconds."""
    found, cpu = measure_currents(corner, folder, seed, lines, operating_points())
    currents = superposed(found)
    check = superposition_error(currents, found)
    return currents, check, cpu


def code_steps(corner, folder, delay_of_code, seeds=SEEDS):
    """The largest line delay step for one DAC code over the nominal DAC and each mismatch seed.

    delay_of_code gives the line delay in seconds at a real-valued code. Steps and DNL figures name the lower
    code of the step and the seed, with seed 0 for the nominal DAC.
    """
    folder = Path(folder)
    lines = dac_subcircuit(corner.netlist)
    points = operating_points()
    print(f"DAC currents at {CODES} codes summed from {len(points) - len(CHECK_CODES)} operating points, checked at "
          f"codes {', '.join(map(str, CHECK_CODES))}; nominal and seeds {', '.join(map(str, seeds))}, "
          f"delvtrand sigma {SIGMA_VT * 1e3:g} mV / sqrt(nfin)", flush=True)
    currents, cpu = {}, 0.0
    worst_check = {"lsb": 0.0}
    for seed in (None, *seeds):
        currents[seed], check, seconds = seed_currents(corner, folder, seed, lines)
        cpu += seconds
        print(f"  {seed_name(seed)}: {currents[seed][0] * 1e6:.4f} uA at code 0, "
              f"{currents[seed][-1] * 1e6:.4f} uA at code {CODES - 1}; summed current off by at most "
              f"{check['error'] * 1e9:+.3f} nA ({check['lsb']:+.4f} LSB) at code {check['code']}", flush=True)
        if abs(check["lsb"]) >= abs(worst_check["lsb"]):
            worst_check = check | {"seed": seed}

    # Refuse the sum where the units do not add
    if abs(worst_check["lsb"]) > SUPERPOSITION_TOLERANCE:
        raise MeasureError(f"the summed current of {seed_name(worst_check['seed'])} is {worst_check['lsb']:+.4f} LSB "
                           f"off at code {worst_check['code']}, beyond {SUPERPOSITION_TOLERANCE} LSB")

    # Keep the current table beside the decks
    names = [seed_name(seed) for seed in currents]
    table = np.column_stack([np.arange(CODES), *currents.values()])
    np.savetxt(folder / "currents.csv", table, delimiter=",", header=",".join(["code", *names]), comments="", fmt="%.10g")

    worst = worst_step(currents, delay_of_code)
    print(f"largest step {worst['step'] * 1e12:.3f} ps from code {worst['step_code']} to {worst['step_code'] + 1} "
          f"({seed_name(worst['step_seed'])}); largest DNL {worst['dnl']:+.3f} LSB at code {worst['dnl_code']} "
          f"({seed_name(worst['dnl_seed'])})", flush=True)
    return {"code_step_max_ps": worst["step"] * 1e12,
            "code_step_max_code": worst["step_code"],
            "code_step_max_seed": worst["step_seed"] or 0,
            "dac_dnl_max_lsb": worst["dnl"],
            "dac_dnl_max_code": worst["dnl_code"],
            "dac_dnl_max_seed": worst["dnl_seed"] or 0,
            "dac_sum_error_lsb": worst_check["lsb"],
            "dac_sum_error_code": worst_check["code"],
            "dac_sum_error_seed": worst_check["seed"] or 0,
            "code_step_cpu_s": cpu}


# Check against the full sweep

def compare(full, summed, delay_of_code):
    """Largest difference between two current tables of one DAC, in current and in line delay step.

    Both tables count codes in the full table's endpoint LSB from its code 0, so that only the currents differ.
    """
    full, summed = current_table(full, "full sweep"), current_table(summed, "summed")
    lsb = (full[-1] - full[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"the full sweep's current does not rise from code 0 to code {CODES - 1}")
    steps = []
    for table in (full, summed):
        delays = np.array([delay_of_code(float(code)) for code in (table - full[0]) / lsb], dtype=float)
        if not np.all(np.isfinite(delays)):
            raise MeasureError("the delay fit gives no finite delay at some code")
        steps.append(np.abs(np.diff(delays)))
    current = np.abs(summed - full)
    step = np.abs(steps[1] - steps[0])
    return {"current": float(current.max()), "current_code": int(np.argmax(current)), "current_lsb": float(current.max() / lsb),
            "step": float(step.max()), "step_code": int(np.argmax(step)),
            "largest_full": float(steps[0].max()), "largest_full_code": int(np.argmax(steps[0])),
            "largest_summed": float(steps[1].max()), "largest_summed_code": int(np.argmax(steps[1]))}


def run_folder_corner(run):
    """The corner of a model bench's corner folder, from the header, cell netlist and start-up file signoff left."""
    run = Path(run)
    header = run / "header.spice"
    if not header.is_file():
        raise SimulationError(f"{header} is missing; give the corner folder of a model bench run")
    text = header.read_text(errors="replace")
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if not vdd or not temp:
        raise SimulationError(f"{header} sets no vdd or no temperature")

    # Load the PDK's device models as in the bench, from the ngspice start-up file that signoff wrote for the run
    start_up = run.resolve().parents[2] / "spice"
    if not (start_up / ".spiceinit").is_file():
        raise SimulationError(f"{start_up / '.spiceinit'} is missing; give the corner folder of a model bench run")
    os.environ["SPICE_USERINIT_DIR"] = str(start_up)
    return Corner({"SIGNOFF_CORNER": run.name, "SIGNOFF_VDD": vdd.group(1), "SIGNOFF_TEMP": temp.group(1),
                   "SIGNOFF_HEADER": str(header.resolve()), "SIGNOFF_NETLIST": str((run / "cells.spice").resolve()),
                   "SIGNOFF_DIR": str(run.resolve())})


def run_line_delays(run):
    """Line delays at LINE_CODES in seconds, from the figures in a model bench's command log."""
    log = Path(run) / "command.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    names = [f"line_delay_code{code}_ps" for code in LINE_CODES]
    values = measure.read_values(log.read_text(errors="replace"), names)
    return [values[name] * 1e-12 for name in names]


def check(run, seed):
    """Steps of one seed's DAC from the summed units against those from all 1024 codes solved in full."""
    corner = run_folder_corner(run)
    delay_of_code = delay_fit(LINE_CODES, run_line_delays(run))
    folder = corner.folder / "dac_steps_check"
    lines = dac_subcircuit(corner.netlist)
    print(f"DAC steps check at {corner.name}, {seed_name(seed)}, in {folder}", flush=True)

    # Solve both ways
    summed, sum_check, sum_cpu = seed_currents(corner, folder, seed, lines)
    full, full_cpu = measure_currents(corner, folder / "full", seed, lines, code_points())
    full = np.array([full[f"code{code}"] for code in range(CODES)])
    found = compare(full, summed, delay_of_code)

    # Report the differences
    np.savetxt(folder / "check.csv", np.column_stack([np.arange(CODES), full, summed]), delimiter=",",
               header="code,full,summed", comments="", fmt="%.10g")
    print(f"summed: {sum_cpu:.1f} CPU seconds, off the check codes by at most {sum_check['error'] * 1e9:+.3f} nA "
          f"({sum_check['lsb']:+.4f} LSB) at code {sum_check['code']}", flush=True)
    print(f"full sweep: {full_cpu:.1f} CPU seconds", flush=True)
    print(f"largest step: {found['largest_full'] * 1e12:.4f} ps at code {found['largest_full_code']} in full, "
          f"{found['largest_summed'] * 1e12:.4f} ps at code {found['largest_summed_code']} summed", flush=True)
    return {"check_current_difference_na": found["current"] * 1e9,
            "check_current_difference_code": found["current_code"],
            "check_current_difference_lsb": found["current_lsb"],
            "check_step_difference_ps": found["step"] * 1e12,
            "check_step_difference_code": found["step_code"],
            "check_largest_step_full_ps": found["largest_full"] * 1e12,
            "check_largest_step_summed_ps": found["largest_summed"] * 1e12,
            "check_summed_cpu_s": sum_cpu,
            "check_full_cpu_s": full_cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    steps = commands.add_parser("steps", help="code steps at the corner that signoff hands over")
    steps.add_argument("delays", nargs=len(LINE_CODES), type=float, metavar="PS",
                       help=f"line delays in ps at codes {', '.join(map(str, LINE_CODES))}")
    steps.add_argument("--folder", type=Path, help="run folder (default: dac_steps in the corner's folder)")
    against = commands.add_parser("check", help="summed units against the full sweep, in a model bench's corner folder")
    against.add_argument("run", type=Path, help="corner folder of a model bench run, such as .../spec/model/ss_0p665v_100c")
    against.add_argument("--seed", type=int, default=1, help="mismatch seed (default 1)")
    arguments = parser.parse_args()

    if arguments.command == "check":
        return ngspice.report(lambda: check(arguments.run, arguments.seed))

    line_delay = delay_fit(LINE_CODES, [delay * 1e-12 for delay in arguments.delays])
    return ngspice.bench_main("DAC code steps",
                              lambda corner: code_steps(corner, arguments.folder or corner.folder / "dac_steps", line_delay))


if __name__ == "__main__":
    sys.exit(main())
