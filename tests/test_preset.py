# ==============================================================================
#  test_preset.py       lock point moved to the whole deck
# ==============================================================================
import pytest

from meas import preset
from meas.common import MeasureError

TABLE = [(0.37, 4.0213e9), (0.47, 4.0446e9), (0.57, 4.0721e9), (0.67, 4.0980e9)]


# ------------------------------------------------------------------------------
#  Slope of the fit
# ------------------------------------------------------------------------------
def test_slope_from_the_segment_that_holds_vtune():
    assert preset.fit_slope(TABLE, 0.52) == pytest.approx(275e6, rel=1e-6)
    assert preset.fit_slope(TABLE, 0.42) == pytest.approx(233e6, rel=1e-6)
    assert preset.fit_slope(list(reversed(TABLE)), 0.42) == pytest.approx(233e6, rel=1e-6)
    # outside the fit the nearest segment holds
    assert preset.fit_slope(TABLE, 0.30) == pytest.approx(233e6, rel=1e-6)
    assert preset.fit_slope(TABLE, 0.80) == pytest.approx(259e6, rel=1e-6)


# ------------------------------------------------------------------------------
#  Moved fit
# ------------------------------------------------------------------------------
def test_slow_oscillator_moves_the_preset_up():
    vtune, moved = preset.moved_fit(TABLE, 0.5352, 4.0500e9, target=4.0625e9)
    assert vtune == pytest.approx(0.5352 + 12.5e6 / 275e6, rel=1e-6)
    assert [f for _, f in moved] == [f for _, f in TABLE]
    assert moved[0][0] == pytest.approx(0.37 + 12.5e6 / 275e6)
    # the moved fit gives the target at the new preset
    assert preset.lock_point(moved, 4.0625e9) == pytest.approx(
        preset.lock_point(TABLE, 4.0625e9) + 12.5e6 / 275e6, rel=1e-6)


def test_fast_oscillator_moves_the_preset_down():
    vtune, moved = preset.moved_fit(TABLE, 0.5352, 4.0700e9, target=4.0625e9)
    assert vtune == pytest.approx(0.5352 - 7.5e6 / 275e6, rel=1e-6)
    assert moved[-1][0] == pytest.approx(0.67 - 7.5e6 / 275e6)


def test_oscillator_far_off_or_missing_fails():
    with pytest.raises(MeasureError):
        preset.moved_fit(TABLE, 0.5352, 3.9e9, target=4.0625e9)
    with pytest.raises(MeasureError):
        preset.moved_fit(TABLE, 0.5352, float("nan"), target=4.0625e9)
    with pytest.raises(MeasureError):
        preset.moved_fit([(0.5, 4.1e9), (0.6, 4.0e9)], 0.55, 4.05e9, target=4.06e9)
