"""Arbiter phase sweep from known decisions"""

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import arbiter_sweep  # noqa: E402
from arbiter_sweep import EARLY, LATE, UNSETTLED  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = arbiter_sweep.PERIOD
HALF = PERIOD / 2
VDD = 0.7
PS = 1e-12


def table(entries):
    """Rows of (phase, decision) from phases in ps, each with its decisions in order."""
    return [(phase * PS, decision) for phase, decisions in entries for decision in decisions]


def ideal():
    """Right decisions at every phase of the sweep, one for each sampled cycle."""
    rows = []
    for phase in arbiter_sweep.sweep_phases():
        rows += [(phase, arbiter_sweep.right_decision(phase, PERIOD))] * len(arbiter_sweep.SAMPLED_CYCLES)
    return rows


def half_deck_log():
    """Log of a tt deck with fb 3, 4, 5 and 6 ps past half a period, each started from ref's grant."""
    return (CASES / "arbiter_sweep_tt_half.log").read_text()


HALF_DECK = [HALF + offset * PS for offset in (3, 4, 5, 6)]


# Known tables

def test_known_table_gives_known_counts():
    rows = table([(0.05, [LATE, EARLY, LATE]),
                  (50, [LATE] * 3),
                  (100, [LATE, EARLY, LATE]),
                  (150, [LATE] * 3),
                  (160, [LATE] * 3),
                  (200, [EARLY] * 3),
                  (250, [EARLY, UNSETTLED, EARLY]),
                  (300, [EARLY] * 3),
                  (312.4, [EARLY] * 3)])
    # 0.05 ps, 150 ps and 160 ps lie in the dead bands; 100 ps and 250 ps hold one wrong decision each
    assert arbiter_sweep.wrong_decisions(rows) == 2
    # Early spans: a third of 25.05 ps, a third of 50, all of 45, two thirds of 50, all of 31.2 and 6.275
    assert arbiter_sweep.early_window_pct(rows) == pytest.approx(100 * 140.825 / 312.5, rel=1e-9)
    zero, half = arbiter_sweep.band_widths(rows)
    assert zero == pytest.approx(0.05 * PS, rel=1e-9)
    assert half == pytest.approx(3.75 * PS, rel=1e-9)


def test_ideal_arbiter_makes_no_wrong_decision():
    figures = arbiter_sweep.figures_of(ideal())
    assert figures["arbiter_wrong_decisions"] == 0
    assert figures["arbiter_early_window_pct"] == pytest.approx(50, rel=1e-9)
    assert figures["arbiter_band_ps"] == 0


@pytest.mark.parametrize("phase, wrong", [(PERIOD / 4, EARLY), (3 * PERIOD / 4, LATE)])
def test_wrong_decision_in_either_half_is_counted(phase, wrong):
    rows = ideal()
    index = next(index for index, (at, _) in enumerate(rows) if abs(at - phase) < 1e-16)
    rows[index] = (rows[index][0], wrong)
    assert arbiter_sweep.wrong_decisions(rows) == 1


@pytest.mark.parametrize("phase", [PERIOD / 4, 3 * PERIOD / 4])
def test_unsettled_decision_outside_the_dead_bands_is_counted(phase):
    rows = [(at, UNSETTLED if abs(at - phase) < 1e-16 else decision) for at, decision in ideal()]
    assert arbiter_sweep.wrong_decisions(rows) == len(arbiter_sweep.SAMPLED_CYCLES)


# Dead bands

@pytest.mark.parametrize("phase, judged", [
    (0.5 * PS, False), (PERIOD - 0.5 * PS, False), (1 * PS, True), (PERIOD - 1 * PS, True),
    (HALF + 9 * PS, False), (HALF - 9 * PS, False), (HALF + 10 * PS, True), (HALF - 10 * PS, True),
    (PERIOD / 4, True)])
def test_dead_bands_reach_to_their_edges(phase, judged):
    assert arbiter_sweep.judged(phase, PERIOD) == judged


def test_wrong_decisions_inside_the_dead_bands_widen_the_band_only():
    rows = [(phase, EARLY if HALF - 5 * PS < phase < HALF else LATE if HALF < phase < HALF + 6 * PS else decision)
            for phase, decision in ideal()]
    assert arbiter_sweep.wrong_decisions(rows) == 0
    zero, half = arbiter_sweep.band_widths(rows)
    assert zero == 0
    assert half == pytest.approx(9 * PS, rel=1e-9)


# Decisions from a log

def test_log_of_a_deck_gives_its_decisions():
    rows = arbiter_sweep.decisions_from_text(half_deck_log(), HALF_DECK, VDD)
    assert [decision for _, decision, _ in rows] == [LATE] * 9 + [EARLY] * 3
    assert arbiter_sweep.wrong_decisions(rows) == 0
    assert arbiter_sweep.band_widths(rows)[1] == pytest.approx(5 * PS, rel=1e-9)


@pytest.mark.parametrize("level, decision", [(0.69, LATE), (0.57, LATE), (0.35, UNSETTLED), (0.13, EARLY), (-0.02, EARLY)])
def test_levels_split_at_a_fifth_of_the_supply_from_each_rail(level, decision):
    assert arbiter_sweep.decision_of(level, VDD) == decision


def test_missing_measurement_fails():
    text = "\n".join(line for line in half_deck_log().splitlines() if not line.startswith("late2_c4 "))
    with pytest.raises(MeasureError, match="late2_c4"):
        arbiter_sweep.decisions_from_text(text, HALF_DECK, VDD)


@pytest.mark.parametrize("value", ["6.99991e-0l", "failed", "nan", "inf", "7.0e+00", ""])
def test_garbled_measurement_fails(value):
    text = re.sub(r"^late3_c3\s*=.*$", f"late3_c3            =  {value}", half_deck_log(), flags=re.M)
    assert text != half_deck_log()
    with pytest.raises(MeasureError):
        arbiter_sweep.decisions_from_text(text, HALF_DECK, VDD)


def test_measurement_printed_twice_fails():
    text = half_deck_log() + "late0_c3            =  1.0e-06\n"
    with pytest.raises(MeasureError, match="twice"):
        arbiter_sweep.decisions_from_text(text, HALF_DECK, VDD)


@pytest.mark.parametrize("figure", [arbiter_sweep.wrong_decisions, arbiter_sweep.early_window_pct, arbiter_sweep.band_widths])
@pytest.mark.parametrize("garbled", [None, "x", float("nan")])
def test_garbled_decision_counts_neither_right_nor_wrong(figure, garbled):
    rows = ideal()
    rows[len(rows) // 3] = (rows[len(rows) // 3][0], garbled)
    with pytest.raises(MeasureError):
        figure(rows)


def test_empty_table_fails():
    with pytest.raises(MeasureError):
        arbiter_sweep.wrong_decisions([])


# Phases and decks

def test_phases_cover_one_period_on_both_sides_of_each_crossing():
    phases = arbiter_sweep.sweep_phases()
    assert phases == sorted(set(phases))
    assert 0 <= phases[0] and phases[-1] < PERIOD
    assert all(arbiter_sweep.right_decision(phase, PERIOD) for phase in phases)
    judged = [phase for phase in phases if arbiter_sweep.judged(phase, PERIOD)]
    for low, high in ((0, 2 * PS), (PERIOD - 2 * PS, PERIOD), (HALF - 13 * PS, HALF), (HALF, HALF + 13 * PS)):
        assert any(low < phase < high for phase in judged)
    assert max(after - before for before, after in zip(phases, phases[1:])) <= PERIOD / arbiter_sweep.UNIFORM_STEPS + 1e-16


def test_deck_starts_each_arbiter_from_the_wrong_grant():
    corner = SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), name="tt_0p70v_25c", vdd=VDD)
    phases = [10 * PS, HALF - 3 * PS, HALF + 3 * PS, PERIOD - 10 * PS]
    text, stop = arbiter_sweep.sweep_deck(corner, phases, PERIOD, "test deck")
    assert "set num_threads=1" in text

    # Read the first edge of each source
    starts = {}
    for line in text.splitlines():
        words = line.replace("(", " ").split()
        if words[:1] and words[0].startswith("vrefsrc"):
            ref = float(words[6].rstrip("p")) * PS
        elif words[:1] and words[0].startswith("vfbsrc"):
            starts[int(words[0][len("vfbsrc"):])] = float(words[6].rstrip("p")) * PS

    # Check that fb comes first below half a period and keeps its phase
    assert [starts[index] < ref for index in range(len(phases))] == [True, True, False, False]
    for index, phase in enumerate(phases):
        assert (starts[index] - ref) % PERIOD == pytest.approx(phase, abs=1e-16)
    assert stop > ref + max(arbiter_sweep.SAMPLED_CYCLES) * PERIOD + HALF


def test_deck_measures_what_the_reader_reads():
    corner = SimpleNamespace(header=Path("header.spice"), netlist=Path("cells.spice"), name="tt_0p70v_25c", vdd=VDD)
    phases = [20 * PS, 200 * PS]
    text, _ = arbiter_sweep.sweep_deck(corner, phases, PERIOD, "test deck")
    names = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran ")]
    log = "\n".join(f"{name} = {VDD if name.startswith('late0') else 0.0}" for name in names)
    rows = arbiter_sweep.decisions_from_text(log, phases, VDD)
    assert [decision for _, decision, _ in rows] == [LATE] * 3 + [EARLY] * 3


# Offset at zero

def shifted_zero(shift_ps):
    """Right decisions for an arbiter whose zero lies shift_ps after ref, one row for each sampled cycle."""
    rows = []
    for phase in arbiter_sweep.sweep_phases():
        zero = arbiter_sweep.offsets(phase, PERIOD)[0]
        right = arbiter_sweep.right_decision(phase, PERIOD)
        if abs(zero) < PERIOD / 4:
            right = LATE if zero > shift_ps * PS else EARLY
        rows += [(phase, right)] * len(arbiter_sweep.SAMPLED_CYCLES)
    return rows


def test_ideal_arbiter_has_no_offset():
    assert arbiter_sweep.offset_at_zero(ideal()) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("shift, expected", [(0.3, 0.3), (-0.3, -0.3), (2.0, 2.0), (-2.0, -2.0)])
def test_offset_lies_midway_between_the_neighbouring_phases(shift, expected):
    # The sweep holds phases 0.1, 0.5, 1 and 3 ps from zero, so a zero at 0.3 ps reads midway
    # between 0.1 and 0.5 ps, and one at 2 ps midway between 1 and 3 ps
    assert arbiter_sweep.offset_at_zero(shifted_zero(shift)) == pytest.approx(expected * PS, rel=1e-9)


def test_unsettled_phase_at_zero_widens_the_span_evenly():
    rows = [(phase, UNSETTLED if abs(arbiter_sweep.offsets(phase, PERIOD)[0] - 0.5 * PS) < 1e-16 else decision)
            for phase, decision in shifted_zero(0.3)]
    # Early up to 0.1 ps and late from 1 ps
    assert arbiter_sweep.offset_at_zero(rows) == pytest.approx(0.55 * PS, rel=1e-9)


def test_swapped_decisions_near_zero_fail():
    rows = [(phase, {LATE: EARLY, EARLY: LATE}[decision] if abs(arbiter_sweep.offsets(phase, PERIOD)[0]) < PERIOD / 4
             else decision) for phase, decision in ideal()]
    with pytest.raises(MeasureError):
        arbiter_sweep.offset_at_zero(rows)


def test_offset_is_among_the_figures():
    assert arbiter_sweep.figures_of(shifted_zero(-0.3))["arbiter_offset_ps"] == pytest.approx(-0.3, rel=1e-9)


# Offset of one arbiter by halving

def arbiter_with(offset, band=0.0):
    """Decisions of an arbiter that turns late at offset, with mixed decisions within band of it."""
    def decide(delay):
        if abs(delay - offset) < band / 2:
            return [EARLY, LATE, EARLY]
        return [LATE] * 3 if delay > offset else [EARLY] * 3
    return decide


@pytest.mark.parametrize("offset", [0.37, -0.62, 1.7, -5.2])
def test_bisected_offset_of_a_known_arbiter(offset):
    found, tried = arbiter_sweep.bisect_offset(arbiter_with(offset * PS))
    assert found == pytest.approx(offset * PS, abs=arbiter_sweep.OFFSET_RESOLUTION)
    assert len(tried) <= 12


def test_bisected_offset_stops_inside_a_mixed_band():
    found, _ = arbiter_sweep.bisect_offset(arbiter_with(0.3 * PS, band=0.2 * PS))
    assert found == pytest.approx(0.3 * PS, abs=0.1 * PS)


def test_bisected_offset_of_an_arbiter_with_swapped_inputs_fails():
    def swapped(delay):
        return [EARLY] * 3 if delay > 0 else [LATE] * 3
    with pytest.raises(MeasureError):
        arbiter_sweep.bisect_offset(swapped)


def test_bisected_offset_beyond_the_wide_bracket_fails():
    with pytest.raises(MeasureError):
        arbiter_sweep.bisect_offset(arbiter_with(9 * PS))
