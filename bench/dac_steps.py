#!/usr/bin/env python3
"""DAC code steps"""

import argparse
import math
import random
import re
import sys
from pathlib import Path

import numpy as np

import ngspice
from dac_code import bit_names, bits_of, delay_fit
from measure import MeasureError
from ngspice import SimulationError

CODES = 1024
SEEDS = (1, 2, 3, 4, 5)
SIGMA_VT = 0.015
IREF = 10e-6
IOUT_LEVEL = 0.40
BITS = bit_names()
PORTS = [*BITS, "en", "iref", "iout", "vdd", "vss"]
LINE_CODES = (0, 341, 682, 1023)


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

def currents_deck(corner, subcircuit, seed, codes, table):
    lines = [f"* DAC output current at each code, {seed_name(seed)}",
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

    # Step through the codes, changing only the bits that differ
    # Print the currents to a file of their own, since in the log ngspice's notes on stderr can cut into them.
    levels = [0] * len(BITS)
    redirect = ">"
    for code in codes:
        for name, old, new in zip(BITS, levels, bits_of(code)):
            if new != old:
                lines.append(f"alter v{name} dc = {corner.vdd * new:g}")
        levels = bits_of(code)
        lines += ["op", f"let code{code} = -i(vout)", f"print code{code} {redirect} {table}", "destroy all"]
        redirect = ">>"
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents_from_text(text, codes):
    """Output currents at the codes, from the lines that a currents deck prints."""
    found = {}
    for code, value in re.findall(r"^code(\d+)\s*=\s*(\S+)", text, re.M):
        try:
            found[int(code)] = float(value)
        except ValueError:
            raise MeasureError(f"the current at code {code} reads '{value}', not a number") from None
    missing = [code for code in codes if code not in found]
    if missing:
        raise MeasureError(f"{len(missing)} of {len(codes)} codes have no current, the first code {missing[0]}")
    currents = np.array([found[code] for code in codes])
    bad = np.nonzero(~np.isfinite(currents))[0]
    if len(bad):
        raise MeasureError(f"the current at code {list(codes)[bad[0]]} is {currents[bad[0]]}")
    return currents


def measure_currents(corner, folder, seed, lines, codes=range(CODES)):
    """Output currents of one seed's DAC at the codes, and the CPU seconds they took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = seed_name(seed)
    subcircuit = folder / f"dac_{name}.sp"
    subcircuit.write_text("\n".join(with_mismatch(lines, seed)) + "\n")
    table = folder / f"currents_{name}.txt"
    table.unlink(missing_ok=True)
    _, cpu = ngspice.run(currents_deck(corner, subcircuit, seed, codes, table.name), folder, f"currents_{name}")
    if not table.is_file():
        raise MeasureError(f"ngspice wrote no currents to {table}")
    return currents_from_text(table.read_text(errors="replace"), codes), cpu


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


def code_steps(corner, folder, delay_of_code, seeds=SEEDS):
    """The largest line delay step for one DAC code over the nominal DAC and each mismatch seed.

    delay_of_code gives the line delay in seconds at a real-valued code. Steps and DNL figures name the lower
    code of the step and the seed, with seed 0 for the nominal DAC.
    """
    folder = Path(folder)
    lines = dac_subcircuit(corner.netlist)
    print(f"DAC currents at {CODES} codes, nominal and seeds {', '.join(map(str, seeds))}, "
          f"delvtrand sigma {SIGMA_VT * 1e3:g} mV / sqrt(nfin)", flush=True)
    currents, cpu = {}, 0.0
    for seed in (None, *seeds):
        currents[seed], seconds = measure_currents(corner, folder, seed, lines)
        cpu += seconds
        print(f"  {seed_name(seed)}: {currents[seed][0] * 1e6:.4f} uA at code 0, "
              f"{currents[seed][-1] * 1e6:.4f} uA at code {CODES - 1}", flush=True)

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
            "code_step_cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("delays", nargs=len(LINE_CODES), type=float, metavar="PS",
                        help=f"line delays in ps at codes {', '.join(map(str, LINE_CODES))}")
    parser.add_argument("--folder", type=Path, help="run folder (default: dac_steps in the corner's folder)")
    arguments = parser.parse_args()
    line_delay = delay_fit(LINE_CODES, [delay * 1e-12 for delay in arguments.delays])
    return ngspice.bench_main("DAC code steps",
                              lambda corner: code_steps(corner, arguments.folder or corner.folder / "dac_steps", line_delay))


if __name__ == "__main__":
    sys.exit(main())
