"""Crossings document from run logs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "bench"))
import crossings  # noqa: E402
import vastdeskew  # noqa: E402
from ngspice import SimulationError  # noqa: E402


# Range at 2.4 GHz

def test_range_log_gives_its_figures(tmp_path):
    (tmp_path / "slow_cold_range.log").write_text("line range at 2.4 GHz\nline_delay_code0_24g_ps = 1712.5\n"
                                                 "line_delay_code1023_24g_ps = 905\nline_range_24g_ps = 807.5\n")
    figures, errors = crossings.read_range(tmp_path, "slow_cold")
    assert figures["line_range_24g_ps"] == 807.5
    assert figures["line_delay_code0_24g_ps"] - figures["line_delay_code1023_24g_ps"] == pytest.approx(807.5)
    assert errors == []


def test_range_log_with_an_error_keeps_it(tmp_path):
    (tmp_path / "slow_cold_range.log").write_text("error: the wave ends at 3.00 ns, before the last window\n")
    figures, errors = crossings.read_range(tmp_path, "slow_cold")
    assert figures == {}
    assert errors == ["error: the wave ends at 3.00 ns, before the last window"]


def test_range_log_without_the_range_is_an_error(tmp_path):
    (tmp_path / "slow_cold_range.log").write_text("line_delay_code0_24g_ps = 1712.5\n")
    _, errors = crossings.read_range(tmp_path, "slow_cold")
    assert errors


def test_garbled_or_missing_range_log_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_range(tmp_path, "slow_cold")
    (tmp_path / "slow_cold_range.log").write_text("line_range_24g_ps = nan-ish\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_range(tmp_path, "slow_cold")


def test_range_needs_the_model_bench_operating_point(tmp_path):
    run = tmp_path / "out" / "spec" / "model" / "ss_0p665v_100c"
    run.mkdir(parents=True)
    (run / "header.spice").write_text(".param vdd=0.665\n.temp 0\n")
    (run / "cells.spice").write_text("* cells\n")
    (tmp_path / "out" / "spice").mkdir()
    (tmp_path / "out" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(SimulationError, match="no operating point"):
        vastdeskew.model_run_corner(run)
    (run / "operating_point_ramp").mkdir()
    (run / "operating_point_ramp" / "initial.spice").write_text(".ic v(xtop.vbn)=0.3\n")
    corner, initial = vastdeskew.model_run_corner(run)
    assert initial == run / "operating_point_ramp" / "initial.spice"
    assert corner.vdd == 0.665
