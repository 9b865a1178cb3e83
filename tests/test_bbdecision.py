# ==============================================================================
#  test_bbdecision.py   checks of the bang-bang decision bench
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import bbdecision  # noqa: E402
from meas.common import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
#  Decision point
# ------------------------------------------------------------------------------
def test_clean_step_gives_midpoint():
    skews = list(range(100, 120))
    decisions = [int(s >= 112) for s in skews]
    assert bbdecision.decision_point(skews, decisions) == pytest.approx(111.5)


def test_negative_point():
    skews = list(range(-30, -10))
    decisions = [int(s >= -17) for s in skews]
    assert bbdecision.decision_point(skews, decisions) == pytest.approx(-17.5)


def test_order_of_the_sweep_does_not_matter():
    skews = list(range(100, 120))
    decisions = [int(s >= 112) for s in skews]
    assert bbdecision.decision_point(skews[::-1], decisions[::-1]) == pytest.approx(111.5)


def test_one_stray_decision_moves_the_point_half_a_step():
    skews = list(range(0, 20))
    decisions = [int(s >= 10) for s in skews]
    decisions[9] = 1
    point = bbdecision.decision_point(skews, decisions)
    assert 8.5 <= point <= 9.5


def test_swapped_polarity_fails():
    skews = list(range(0, 20))
    decisions = [int(s < 10) for s in skews]
    with pytest.raises(MeasureError):
        bbdecision.decision_point(skews, decisions)


def test_unbracketed_sweep_fails():
    with pytest.raises(MeasureError):
        bbdecision.decision_point([0, 1, 2, 3], [1, 1, 1, 1])
    with pytest.raises(MeasureError):
        bbdecision.decision_point([0, 1, 2, 3], [0, 0, 0, 0])


@pytest.mark.parametrize("skews, decisions", [
    ([], []),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, 2, 1]),
    ([0, float("nan"), 2], [0, 1, 1]),
    ([0, 1, 1, 2], [0, 0, 1, 1]),
])
def test_garbled_sweep_fails(skews, decisions):
    with pytest.raises(MeasureError):
        bbdecision.decision_point(skews, decisions)


# ------------------------------------------------------------------------------
#  Trim code and schedule
# ------------------------------------------------------------------------------
def test_code_estimate_from_a_linear_line():
    # 127 ps of reach, 60 ps of offset: code 60
    assert bbdecision.code_estimate(60.0, 300.0, 427.0) == pytest.approx(60.0)


def test_code_estimate_beyond_the_reach_is_not_clamped():
    assert bbdecision.code_estimate(100.0, 300.0, 384.0) == pytest.approx(151.2, abs=0.1)
    assert bbdecision.code_estimate(-10.0, 300.0, 427.0) == pytest.approx(-10.0)


def test_line_that_does_not_grow_fails():
    with pytest.raises(MeasureError):
        bbdecision.code_estimate(60.0, 427.0, 300.0)
    with pytest.raises(MeasureError):
        bbdecision.code_estimate(float("nan"), 300.0, 427.0)


def test_grid_spans_the_centre():
    assert bbdecision.grid(87.3, 4, 16) == (72.0, 76.0, 80.0, 84.0, 88.0, 92.0, 96.0, 100.0,
                                            104.0)
    assert bbdecision.grid(-21.0, 1, 2) == (-23.0, -22.0, -21.0, -20.0, -19.0)


def test_best_code_picks_the_nearest_extra_delay():
    delays = {0: 530.0, 59: 588.6, 60: 589.9, 61: 591.2, 127: 661.0}
    code, residual = bbdecision.best_code(60.3, delays)
    assert code == 60
    assert residual == pytest.approx(0.4)


def test_best_code_beyond_the_reach_keeps_the_residual():
    delays = {0: 400.0, 125: 482.0, 126: 482.7, 127: 483.4}
    code, residual = bbdecision.best_code(120.0, delays)
    assert code == 127
    assert residual == pytest.approx(36.6)
    code, residual = bbdecision.best_code(-8.0, delays)
    assert code == 0
    assert residual == pytest.approx(-8.0)


def test_best_code_needs_code_zero():
    with pytest.raises(MeasureError):
        bbdecision.best_code(10.0, {5: 535.0, 6: 536.0})
    with pytest.raises(MeasureError):
        bbdecision.best_code(10.0, {0: 530.0, 6: float("nan")})


def test_presets_must_take():
    good = [dict(kind="preset", skew=-60.0, decision=0), dict(kind="preset", skew=300.0,
                                                               decision=1)]
    bbdecision.check_presets(good)
    with pytest.raises(MeasureError):
        bbdecision.check_presets([dict(kind="preset", skew=300.0, decision=0)])


def test_sweeps_rise_after_a_zero_and_fall_after_a_one():
    groups = bbdecision.sweeps([3.0, 1.0, 2.0], [5.0, 7.0, 6.0])
    kinds = [kind for kind, _, _ in groups]
    assert kinds == ["preset", "rising", "preset", "falling"]
    assert [s for s, _ in groups[1][2]] == [1.0, 2.0, 3.0]
    assert [s for s, _ in groups[3][2]] == [7.0, 6.0, 5.0]
    assert groups[0][2][0][0] < 0 < groups[2][2][0][0]


def test_schedule_places_fb_after_ref_by_the_skew():
    cycles = bbdecision.schedule([("charge", 8e-9, [(10.0, 0)]),
                                  ("coarse", 5e-9, [(-20.0, 3), (0.0, 3)])])
    assert cycles[0]["fb"] - cycles[0]["ref"] == pytest.approx(10e-12)
    assert cycles[1]["fb"] - cycles[1]["ref"] == pytest.approx(-20e-12)
    assert cycles[1]["ref"] - cycles[0]["ref"] == pytest.approx(8e-9)
    assert cycles[2]["ref"] - cycles[1]["ref"] == pytest.approx(5e-9)
    assert cycles[2]["code"] == 3


def test_code_sources_switch_each_bit_to_the_next_code():
    cycles = bbdecision.schedule([("codes", 5e-9, [(0.0, 0), (0.0, 5)])])
    text = bbdecision.code_sources(cycles)
    # bits 0 and 2 of code 5 step once, after the first cycle's edges
    change = cycles[0]["ref"] + bbdecision.CODE_CHANGE_AT
    for bit in range(7):
        line = next(ln for ln in text.splitlines() if ln.startswith(f"vt{bit}_s "))
        assert (f"{change:.6e}" in line) == bool((5 >> bit) & 1)
