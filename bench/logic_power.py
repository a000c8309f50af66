#!/usr/bin/env python3
"""Controller logic power"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections.abc import Mapping
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dll_ctrl.sv"
SDC = ROOT / "flow" / "constraint.sdc"
TOP = "dll_ctrl"
CLOCK = "upd_clk"
CLOCK_PERIOD_PS = 1250
RESET_PORT = "rst_n"

# Stock asap7 platform libraries
LIBRARY_FILES = (
    "asap7sc7p5t_AO_RVT_{corner}_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_RVT_{corner}_nldm_220122.lib.gz",
    "asap7sc7p5t_OA_RVT_{corner}_nldm_211120.lib.gz",
    "asap7sc7p5t_SEQ_RVT_{corner}_nldm_220123.lib",
    "asap7sc7p5t_SIMPLE_RVT_{corner}_nldm_211120.lib.gz",
)
LIBRARY_CORNERS = {"tt": "TT", "ss": "SS", "ff": "FF"}
CORNER_NAME = re.compile(r"(tt|ss|ff)_\d+p\d+v_m?\d+c")
DONT_USE = ("*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*")
TIE_HIGH = "TIEHIx1_ASAP7_75t_R H"
TIE_LOW = "TIELOx1_ASAP7_75t_R L"

PORT_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SOURCE_ERROR = re.compile(r"^\S+:\d+:\d+: error: .*$", re.M)
TOOL_ERROR = re.compile(r"^(?:ERROR|Error)\b.*$", re.M)
TOTAL_ROW = re.compile(r"^Total[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)", re.M)


class LogicPowerError(Exception):
    """A synthesis or power run that failed or gave no figure."""


def library_corner(corner_name):
    """TT, SS or FF for a simulation corner such as tt_0p70v_25c."""
    match = CORNER_NAME.fullmatch(str(corner_name))
    if not match:
        raise LogicPowerError(f"corner '{corner_name}' has no library corner; expected a name like tt_0p70v_25c, "
                              f"ss_0p665v_100c or ff_0p735v_0c")
    return LIBRARY_CORNERS[match.group(1)]


def library_files(corner_name, flow_home=None):
    """The RVT NLDM libraries of the stock flow for a simulation corner."""
    corner = library_corner(corner_name)
    flow_home = Path(flow_home or os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    folder = flow_home / "platforms" / "asap7" / "lib" / "NLDM"
    files = [folder / name.format(corner=corner) for name in LIBRARY_FILES]
    missing = [path.name for path in files if not path.is_file()]
    if missing:
        raise LogicPowerError(f"the {corner} liberty for {corner_name} is not in {folder}: {', '.join(missing)} "
                              f"missing (set FLOW_HOME)")
    return files


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicPowerError(f"{name} is not on PATH")
    return path


def run(command, folder, log_name):
    """Run one tool in folder with its output in a log; return the log text."""
    log = folder / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [*SOURCE_ERROR.findall(text), *TOOL_ERROR.findall(text)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise LogicPowerError(f"{Path(command[0]).name} failed in {folder}: {detail}; see {log}")
    return text


def synthesise(libraries, folder):
    """Map rtl/dll_ctrl.sv onto the library cells; return the netlist's path."""
    yosys = tool("yosys")
    if not RTL.is_file():
        raise LogicPowerError(f"{RTL} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}_netlist.v"
    netlist.unlink(missing_ok=True)

    # Write the script
    # The cells are read as black boxes before mapping, so that check knows their pin directions.
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = folder / "synth.ys"
    script.write_text(f"""\
read_slang -D SYNTHESIS --top {TOP} {RTL}
synth -flatten -top {TOP}
read_liberty -overwrite -setattr liberty_cell -lib {" ".join(str(path) for path in libraries)}
dfflibmap {liberty} {dont_use}
opt
setundef -zero
abc -D {CLOCK_PERIOD_PS} {liberty} {dont_use}
splitnets
opt_clean -purge
hilomap -singleton -hicell {TIE_HIGH} -locell {TIE_LOW}
check -assert -mapped
tee -o stat.txt stat {liberty}
write_verilog -noattr -noexpr -nohex -nodec {netlist.name}
""")

    # Run Yosys
    print(f"  synthesising {RTL.name} in {folder}", flush=True)
    started = time.monotonic()
    run([yosys, "-s", script.name], folder, "yosys.log")

    # Check the netlist
    stat = (folder / "stat.txt").read_text(errors="replace") if (folder / "stat.txt").is_file() else ""
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells$", stat, re.M)
    if not netlist.is_file() or not cells or int(cells.group(1)) == 0:
        raise LogicPowerError(f"Yosys wrote no mapped netlist of {TOP} in {folder}; see {folder / 'yosys.log'}")
    print(f"  {cells.group(1)} cells in {time.monotonic() - started:.1f} s", flush=True)
    return netlist


def activity_commands(activity):
    """set_power_activity commands for one rate for all data inputs or a rate for each port."""
    # Split the default from the ports
    if isinstance(activity, Mapping):
        default, ports = 0.0, dict(activity)
    else:
        default, ports = activity, {}

    # Check the rates
    for name, value in [("the data inputs", default), *ports.items()]:
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise LogicPowerError(f"activity '{value}' of {name} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise LogicPowerError(f"activity {value} of {name} is not a rate of zero or more")

    # Set the default and hold the reset high, as the flow does
    lines = [f"set_power_activity -input -activity {float(default)!r}",
             f"set_power_activity -input_ports {RESET_PORT} -activity 0 -duty 1"]

    # Set each named input port
    for name, value in ports.items():
        if not PORT_NAME.fullmatch(str(name)):
            raise LogicPowerError(f"'{name}' is not a port name")
        lines += [f"set ports [get_ports -quiet {name}]",
                  f"if {{[llength $ports] == 0 || [get_property [lindex $ports 0] direction] ne \"input\"}} {{",
                  f"  error \"{TOP} has no input port {name}\"",
                  "}",
                  f"set_power_activity -input_ports $ports -activity {float(value)!r}"]
    return lines


def parse_total_w(report):
    """The total power in W from the text of report_power."""
    # Find the Total row
    if "(Watts)" not in report:
        raise LogicPowerError("the power report has no table in Watts")
    rows = TOTAL_ROW.findall(report)
    if len(rows) != 1:
        raise LogicPowerError(f"the power report has {len(rows)} Total rows, not one")
    try:
        internal, switching, leakage, total = (float(field) for field in rows[0])
    except ValueError:
        raise LogicPowerError(f"the power report's Total row is not numeric: {' '.join(rows[0])}") from None

    # Check the figure
    # report_power prints three significant digits unless told otherwise, so the columns need only add up
    # within 1%.
    if not math.isfinite(total) or total <= 0:
        raise LogicPowerError(f"the power report's total is {total} W")
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise LogicPowerError(f"the power report's Total row does not add up: {' '.join(rows[0])}")
    return total


def sta_power_uw(libraries, netlist, folder, activity):
    """Power of a mapped netlist in uW from OpenSTA, with upd_clk at 1250 ps."""
    sta = tool("sta")
    if not SDC.is_file():
        raise LogicPowerError(f"{SDC} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "power.rpt"
    report.unlink(missing_ok=True)

    # Write the script
    # The flow's constraints give the clock, the driving cell and the output load. The period is
    # checked, since the figure only holds for the loop's update clock.
    script = folder / "power.tcl"
    script.write_text("\n".join([
        f"foreach library {{{' '.join(str(path) for path in libraries)}}} {{",
        "  read_liberty $library",
        "}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"read_sdc {SDC}",
        f"set period [get_property [get_clocks {CLOCK}] period]",
        f"if {{abs($period - {CLOCK_PERIOD_PS}) > 0.5}} {{",
        f"  error \"{SDC.name} clocks {CLOCK} at $period ps, not {CLOCK_PERIOD_PS} ps\"",
        "}",
        *activity_commands(activity),
        f"report_power -digits 6 > {report.name}",
    ]) + "\n")

    # Run OpenSTA
    print(f"  running OpenSTA in {folder}", flush=True)
    started = time.monotonic()
    run([sta, "-no_init", "-no_splash", "-exit", script.name], folder, "sta.log")
    if not report.is_file():
        raise LogicPowerError(f"OpenSTA wrote no {report}; see {folder / 'sta.log'}")
    power_uw = parse_total_w(report.read_text(errors="replace")) * 1e6
    print(f"  {power_uw:.1f} uW in {time.monotonic() - started:.1f} s", flush=True)
    return power_uw


def logic_power_uw(corner_name, folder, activity):
    """Power of the controller in uW at a simulation corner such as tt_0p70v_25c.

    Synthesises rtl/dll_ctrl.sv onto the RVT cells of the matching library corner
    (TT for tt_*, SS for ss_*, FF for ff_*) and reports its power from OpenSTA with
    upd_clk at 1250 ps. activity is the toggle rate per update clock: one number
    for every data input, or a mapping from input port (a bus by its name) to its
    rate, with the ports it leaves out held still. rst_n is held high unless the
    mapping names it.

    The figure is for the unplaced netlist, with no wires and no clock tree; the
    routed flow (flow/run.sh) reports its own figure, with its clock tree.
    The libraries keep their own supply and temperature (TT 0.70 V 25 C, SS 0.63 V
    100 C, FF 0.77 V 0 C), so only tt matches its corner exactly.
    """
    libraries = library_files(corner_name)
    print(f"logic power at {corner_name} from the {library_corner(corner_name)} libraries", flush=True)
    netlist = synthesise(libraries, folder)
    return sta_power_uw(libraries, netlist, folder, activity)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="simulation corner, such as tt_0p70v_25c")
    parser.add_argument("--activity", type=float, default=0.1, help="toggles of each data input per update clock")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "logic_power", help="run folder")
    arguments = parser.parse_args()
    try:
        power_uw = logic_power_uw(arguments.corner, arguments.folder, arguments.activity)
    except LogicPowerError as error:
        print(f"error: {error}", flush=True)
        return 1
    print(f"power_logic_uw = {power_uw:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
