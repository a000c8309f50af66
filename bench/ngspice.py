"""ngspice runs"""

import os
import re
import subprocess
import time
from pathlib import Path

from measure import MeasureError

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"unable to open|no such command|undefined parameter|unknown subckt|could not find", re.I | re.M)


class SimulationError(Exception):
    """A run that failed, stopped early or printed an error."""


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"not set: {', '.join(missing)}; run this script through signoff (signoff sim)")
        self.name = environ["SIGNOFF_CORNER"]
        self.process = environ.get("SIGNOFF_PROCESS", self.name[:2])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.rscale = float(environ.get("SIGNOFF_RSCALE", "1"))
        self.cscale = float(environ.get("SIGNOFF_CSCALE", "1"))
        self.cwire = float(environ.get("SIGNOFF_CWIRE", "0.15e-15"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def run(deck_text, folder, name, stop_time=None, planned=False):
    """Write and run one deck; return its log and the CPU seconds it took.

    A deck that sets its own end prints it as 'planned', and is then held to that instead of stop_time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    print(f"running {deck.name} in {folder}", flush=True)
    started = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        # Take this child's own CPU time, since other runs may go on beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    # Carry the run's CPU time on a failure too, so that a caller that tries again counts it
    def failed(message):
        error = SimulationError(message)
        error.cpu = cpu
        return error

    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise failed(f"ngspice exited {process.returncode} on {deck}; see {log}")
    if found := ERRORS.search(text):
        raise failed(f"ngspice printed '{found.group(0).strip()}' on {deck}; see {log}")
    if planned:
        ends = re.findall(r"^planned\s*=\s*(\S+)", text, re.M)
        if not ends:
            raise failed(f"{deck} did not print where it planned to stop; see {log}")
        stop_time = float(ends[-1])
    if stop_time is not None:
        reached = re.findall(r"^reached\s*=\s*(\S+)", text, re.M)
        if not reached:
            raise failed(f"{deck} did not print how far it ran; see {log}")
        if float(reached[-1]) < 0.999 * stop_time:
            raise failed(f"{deck} stopped at {float(reached[-1]):.4g} s of {stop_time:.4g} s; see {log}")
    print(f"  done in {cpu:.1f} CPU seconds ({time.monotonic() - started:.1f} s wall)", flush=True)
    return text, cpu


def stopped_on_timestep(log):
    """Whether an ngspice log shows a transient stopped by a time step too small."""
    return Path(log).is_file() and "timestep too small" in Path(log).read_text(errors="replace").lower()


def reached_line():
    """Control lines that print how far the transient ran, for run()'s check."""
    return ["let reached_time = time[length(time) - 1]", "echo reached = $&reached_time"]


def read_rawfile(path, least_points=1):
    """Variables of an ASCII rawfile as (index, name, kind) and its points as rows of numbers, time first."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        variables = [lines[start + index].split() for index in range(count)]
        numbers = [float(number) for number in " ".join(lines[values_at:]).split()]
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path} is not an ASCII rawfile") from None
    points = len(numbers) // (count + 1)
    if points < least_points or len(numbers) != points * (count + 1):
        raise SimulationError(f"{path} holds {len(numbers)} numbers, not {'two or more' if least_points > 1 else 'whole'} "
                              f"points of {count} variables")
    rows = [numbers[point * (count + 1) + 1:(point + 1) * (count + 1)] for point in range(points)]
    return variables, rows


def last_values(path):
    """Node voltages at the last point of an ASCII rawfile."""
    variables, rows = read_rawfile(path)
    found = {}
    for (_, name, kind, *_), value in zip(variables, rows[-1]):
        if kind == "voltage":
            found[name.removeprefix("v(").removesuffix(")")] = value
    return found


def report(work, errors=()):
    """Run work and print its figures, or its error; return the exit status."""
    try:
        figures = work()
    except (SimulationError, MeasureError, ValueError, *errors) as error:
        print(f"error: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench_main(title, work, errors=()):
    """Run a bench at the corner that signoff hands over and print its figures; return the exit status."""
    def at_corner():
        corner = Corner()
        print(f"{title} at {corner.name}, vdd {corner.vdd} V, {corner.temp} C", flush=True)
        return work(corner)

    return report(at_corner, errors)
