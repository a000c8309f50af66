"""The tracking range after lock"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import tracking_range  # noqa: E402
from dac_code import FIXED_LSB  # noqa: E402


def figures(lock=500, lock_2g4=800, scale=1.0):
    # Delay as 1e6 / (FIXED_LSB + code) ps, which the fit holds exactly
    found = {f"loop_delay_code{code}_ps": scale * 1e6 / (FIXED_LSB + code) for code in tracking_range.CODES}
    return found | {"model_lock_code": lock, "model_lock_code_2g4": lock_2g4}


def test_each_side_of_the_lock_code():
    rows = tracking_range.tracking(figures())
    label, code, down, more, up, less = rows[0]
    assert (label, code, down, up) == ("3.2 GHz", 500, 500, 523)
    assert more == pytest.approx(1e6 / FIXED_LSB - 1e6 / (FIXED_LSB + 500))
    assert less == pytest.approx(1e6 / (FIXED_LSB + 500) - 1e6 / (FIXED_LSB + 1023))
    assert rows[1][1] == 800
    assert rows[1][3] > more


def test_longer_delays_give_more_range():
    assert tracking_range.tracking(figures(scale=2.0))[0][3] == pytest.approx(2 * tracking_range.tracking(figures())[0][3])


def test_missing_or_garbled_figures_fail(tmp_path):
    partial = figures()
    del partial["loop_delay_code682_ps"]
    with pytest.raises(tracking_range.TrackingError, match="loop_delay_code682_ps"):
        tracking_range.tracking(partial)
    with pytest.raises(tracking_range.TrackingError, match="outside"):
        tracking_range.tracking(figures(lock=1100))
    log = tmp_path / "command.log"
    log.write_text("model_lock_code = 5o0\n")
    with pytest.raises(tracking_range.reports.ReportError, match="not a number"):
        tracking_range.figures_of(log)
    with pytest.raises(tracking_range.TrackingError, match="missing"):
        tracking_range.figures_of(tmp_path / "none.log")
