"""DAC code steps from known current tables"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import dac_steps  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngspice import Corner, SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 20e-9
SLOPE = 2e-12


def ideal():
    return (1024 + np.arange(1024)) * UNIT


def with_jumps(jumps):
    """Ideal currents with an extra number of LSB from each given code on."""
    table = ideal()
    for code, extra in jumps.items():
        table[code:] += extra * UNIT
    return table


def falling(code):
    """Delay falling by SLOPE a code, so that a larger current gives a shorter delay."""
    return 1e-9 - SLOPE * code


# Steps

def test_two_lsb_jump_gives_twice_the_slope():
    worst = dac_steps.worst_step({None: ideal(), 1: with_jumps({600: 1})}, falling)
    assert worst["step"] == pytest.approx(2 * SLOPE, rel=1e-9)
    assert worst["step_code"] == 599
    assert worst["step_seed"] == 1
    assert worst["dnl"] == pytest.approx(2 * 1023 / 1024 - 1, rel=1e-9)
    assert worst["dnl_code"] == 599


def test_ideal_dac_steps_by_the_slope():
    worst = dac_steps.worst_step({None: ideal()}, falling)
    assert worst["step"] == pytest.approx(SLOPE, rel=1e-9)
    assert worst["dnl"] == pytest.approx(0, abs=1e-9)


def test_falling_current_counts_as_a_step():
    worst = dac_steps.worst_step({None: ideal(), 2: with_jumps({300: -2})}, falling)
    assert worst["step"] == pytest.approx(SLOPE, rel=1e-9)
    assert worst["dnl"] == pytest.approx(-1023 / 1021 - 1, rel=1e-9)
    assert worst["dnl_code"] == 299


@pytest.mark.parametrize("first, second, code", [(1, 2, 799), (2, 1, 99)])
def test_worst_step_found_in_either_order_of_codes(first, second, code):
    worst = dac_steps.worst_step({None: ideal(), 3: with_jumps({100: first, 800: second})}, falling)
    assert worst["step"] == pytest.approx(3 * SLOPE, rel=1e-9)
    assert worst["step_code"] == code


@pytest.mark.parametrize("small, large, seed", [(1, 2, 5), (2, 1, 4)])
def test_worst_step_found_in_either_order_of_seeds(small, large, seed):
    currents = {None: ideal(), 4: with_jumps({500: small}), 5: with_jumps({500: large})}
    worst = dac_steps.worst_step(currents, falling)
    assert worst["step"] == pytest.approx(3 * SLOPE, rel=1e-9)
    assert worst["step_seed"] == seed


def test_codes_are_counted_in_the_nominal_lsb():
    worst = dac_steps.worst_step({None: ideal(), 1: ideal() * 2}, falling)
    assert worst["step"] == pytest.approx(2 * SLOPE, rel=1e-9)
    assert worst["step_seed"] == 1
    assert worst["dnl"] == pytest.approx(0, abs=1e-9)


# Bad tables

def test_short_table_fails():
    with pytest.raises(MeasureError, match="1023 values"):
        dac_steps.worst_step({None: ideal(), 1: ideal()[:-1]}, falling)


def test_nan_current_fails():
    table = ideal()
    table[17] = np.nan
    with pytest.raises(MeasureError, match="code 17"):
        dac_steps.worst_step({None: ideal(), 1: table}, falling)


def test_current_that_is_not_a_number_fails():
    with pytest.raises(MeasureError, match="not all numbers"):
        dac_steps.worst_step({None: ideal(), 1: ["2.0e-5"] * 1023 + ["garbled"]}, falling)


def test_missing_nominal_fails():
    with pytest.raises(MeasureError, match="nominal"):
        dac_steps.worst_step({1: ideal()}, falling)


def test_nan_delay_fails():
    with pytest.raises(MeasureError, match="finite"):
        dac_steps.worst_step({None: ideal()}, lambda code: np.nan if code > 900 else 1e-9)


# Printed currents

def test_printout_gives_its_currents():
    currents = dac_steps.currents_from_text((CASES / "dac_currents_short.txt").read_text(), range(10))
    assert currents[0] == pytest.approx(1024 * 20.18e-9)
    assert np.all(np.diff(currents) > 0)


def test_printout_with_too_few_codes_fails():
    with pytest.raises(MeasureError, match="1014 of 1024 codes"):
        dac_steps.currents_from_text((CASES / "dac_currents_short.txt").read_text(), range(1024))


def test_printout_with_a_garbled_current_fails():
    with pytest.raises(MeasureError, match="code 5"):
        dac_steps.currents_from_text((CASES / "dac_currents_garbled.txt").read_text(), range(10))


def test_printout_with_nan_fails():
    with pytest.raises(MeasureError, match="code 1 is nan"):
        dac_steps.currents_from_text("code0 = 2.0e-05\ncode1 = nan\n", range(2))


# Mismatch

def test_every_transistor_gets_a_seeded_shift():
    lines = dac_steps.dac_subcircuit(ROOT / "spice" / "dac.sp")
    transistors = [line for line in lines if line[:1] == "n"]
    first = dac_steps.with_mismatch(lines, 1)
    shifted = [line for line in first if "delvtrand=" in line]
    assert len(shifted) == len(transistors) > 100
    assert first == dac_steps.with_mismatch(lines, 1)
    assert first != dac_steps.with_mismatch(lines, 2)
    assert dac_steps.with_mismatch(lines, None) == lines
    assert all(line.index("delvtrand=") < line.index("$") for line in shifted if "$" in line)


def test_netlist_without_dac_fails():
    with pytest.raises(SimulationError, match="no dac subcircuit"):
        dac_steps.dac_subcircuit(ROOT / "spice" / "line_bias.sp")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        dac_steps.dac_subcircuit(tmp_path / "cells.spice")


def test_dac_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dac bin0 iref iout vdd vss\nn1 iout bin0 vss vss nmos_lvt nfin=1\n.ends dac\n")
    with pytest.raises(SimulationError, match="ports"):
        dac_steps.dac_subcircuit(netlist)
