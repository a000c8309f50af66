"""Controller logic power"""

import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import logic_power  # noqa: E402
from logic_power import LogicPowerError  # noqa: E402

CORNER = "tt_0p70v_25c"
REPORT = (Path(__file__).resolve().parent / "cases" / "power_tt_activity_0p1.rpt").read_text()


# Report parsing

def test_total_of_a_known_report():
    assert logic_power.parse_total_w(REPORT) == 5.221125e-04


@pytest.mark.parametrize("text", [
    "",
    "Total\n",
    REPORT.replace(" (Watts)", ""),
    REPORT.replace(" 7.289999e-08 5.221125e-04 100.0%", ""),
    REPORT.replace("5.221125e-04", "nan"),
    REPORT.replace("5.221125e-04", "6.221125e-04"),
    REPORT.replace("e-04", "e-O4"),
    REPORT + REPORT,
], ids=["empty", "bare total", "no unit", "short total row", "nan", "columns off", "letter o", "two tables"])
def test_garbled_report_raises(text):
    with pytest.raises(LogicPowerError):
        logic_power.parse_total_w(text)


# Corners and inputs

@pytest.mark.parametrize("name", ["nokit", "xx_0p70v_25c", "tt", "TT_0p70v_25c", ""])
def test_unknown_corner_raises(name, tmp_path):
    with pytest.raises(LogicPowerError, match="no library corner"):
        logic_power.logic_power_uw(name, tmp_path, 0.1)


@pytest.mark.parametrize("name, corner", [("tt_0p70v_25c", "TT"), ("ss_0p665v_100c", "SS"), ("ff_0p735v_0c", "FF")])
def test_corner_picks_its_library(name, corner):
    files = logic_power.library_files(name)
    assert len(files) == 5
    assert all(f"_RVT_{corner}_" in path.name for path in files)


def test_missing_liberty_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(LogicPowerError, match="FLOW_HOME"):
        logic_power.library_files(CORNER)


def test_missing_tool_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicPowerError, match="yosys is not on PATH"):
        logic_power.synthesise([], tmp_path)
    with pytest.raises(LogicPowerError, match="sta is not on PATH"):
        logic_power.sta_power_uw([], tmp_path / "none.v", tmp_path, 0.1)


@pytest.mark.parametrize("activity", [-0.1, float("nan"), float("inf"), "high", {"late": -1}, {"late[0]": 0.1}],
                         ids=["negative", "nan", "inf", "word", "negative port", "bit select"])
def test_bad_activity_raises(activity):
    with pytest.raises(LogicPowerError):
        logic_power.activity_commands(activity)


def test_activity_holds_the_reset_high():
    commands = logic_power.activity_commands(0.1)
    assert commands == ["set_power_activity -input -activity 0.1",
                        "set_power_activity -input_ports rst_n -activity 0 -duty 1"]


# Yosys and OpenSTA at the typical corner

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    libraries = logic_power.library_files(CORNER)
    started = time.monotonic()
    netlist = logic_power.synthesise(libraries, tmp_path_factory.mktemp("synth"))
    print(f"synthesis at {CORNER} took {time.monotonic() - started:.1f} s")
    return libraries, netlist


def test_power_follows_the_input_activity(mapped, tmp_path):
    libraries, netlist = mapped
    power_uw = {}
    for name, activity in [("every input at 0.05", 0.05), ("every input at 0.1", 0.1), ("late alone at 0.1", {"late": 0.1})]:
        folder = tmp_path / f"run_{len(power_uw)}"
        power_uw[name] = logic_power.sta_power_uw(libraries, netlist, folder, activity)
        print(f"{name}: {power_uw[name]:.1f} uW")
    assert 0 < power_uw["every input at 0.05"] < power_uw["every input at 0.1"]
    assert 0 < power_uw["late alone at 0.1"] < power_uw["every input at 0.05"]


def test_output_port_activity_raises(mapped, tmp_path):
    libraries, netlist = mapped
    with pytest.raises(LogicPowerError, match="no input port lock"):
        logic_power.sta_power_uw(libraries, netlist, tmp_path, {"lock": 0.1})


def test_broken_rtl_raises(tmp_path, monkeypatch):
    broken = tmp_path / "dll_ctrl.sv"
    broken.write_text("module dll_ctrl (input logic upd_clk;\nendmodule\n")
    monkeypatch.setattr(logic_power, "RTL", broken)
    with pytest.raises(LogicPowerError, match="yosys failed"):
        logic_power.synthesise(logic_power.library_files(CORNER), tmp_path / "synth")


# Replay of a closed-loop run

def test_replay_takes_the_preset_and_reports_power(mapped, tmp_path):
    _, netlist = mapped
    # Reset holds code 1023 for the three bus writes; the fourth update edge loads the preset
    power_uw = logic_power.replay_power_uw(CORNER, tmp_path, netlist, [True] * 4, [1023, 1023, 1023, 325], 325, 1)
    print(f"replay over one update: {power_uw:.1f} uW")
    assert 10 < power_uw < 2000
    assert (tmp_path / "replay.vcd").stat().st_size > 0


def test_replay_that_leaves_the_run_s_code_raises(mapped, tmp_path):
    _, netlist = mapped
    with pytest.raises(LogicPowerError, match="differs from the run"):
        logic_power.replay_power_uw(CORNER, tmp_path, netlist, [True] * 4, [1023, 1023, 1023, 326], 325, 1)


@pytest.mark.parametrize("decisions, codes, window", [([True] * 4, [1023] * 3, 1), ([True] * 4, [1023] * 4, 5),
                                                       ([True] * 4, [1023] * 4, 0)])
def test_replay_window_outside_the_run_raises(tmp_path, decisions, codes, window):
    with pytest.raises(LogicPowerError, match="window"):
        logic_power.replay_power_uw(CORNER, tmp_path, tmp_path / "none.v", decisions, codes, 325, window)


def test_replay_of_a_flop_without_a_model_raises(mapped, tmp_path):
    _, netlist = mapped
    changed = tmp_path / "netlist.v"
    changed.write_text(netlist.read_text().replace("DFFASRHQNx1_ASAP7_75t_R", "DFFASRHQNx3_ASAP7_75t_R"))
    with pytest.raises(LogicPowerError, match="no replay model"):
        logic_power.replay_power_uw(CORNER, tmp_path, changed, [True] * 4, [1023] * 4, 325, 1)
