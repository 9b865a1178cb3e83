# ==============================================================================
#  test_iq.py           pin phase judges of the iq bench
# ==============================================================================
import re

import numpy as np
import pytest

from meas import iq
from meas.common import MeasureError

PERIOD = 0.5e-9
VDD = 1.2


def square(t, delay, low=0.0, high=VDD, edge=20e-12):
    """Clock of PERIOD delayed by DELAY, with linear edges of EDGE."""
    phase = np.mod(t - delay, PERIOD)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def pins(shifts_deg, t=None, **levels):
    """Four pin waveforms whose phases are 0, 90, 180 and 270 deg plus SHIFTS_DEG."""
    t = np.arange(0, 10e-9, 1e-12) if t is None else t
    waves = {}
    for k, pin in enumerate(iq.PINS):
        delay = (90.0 * k + shifts_deg[k]) / 360.0 * PERIOD
        waves[pin] = square(t, delay, **levels)
    return t, waves


# ------------------------------------------------------------------------------
#  Edges and phase
# ------------------------------------------------------------------------------
def test_edges_sit_at_mid_swing():
    t = np.arange(0, 3e-9, 1e-12)
    v = square(t, 0.1e-9, low=0.2, high=1.0)
    edges = iq.pin_edges(t, v, 0.0)
    assert edges[0] == pytest.approx(0.1e-9 + 10e-12, abs=1e-13)
    assert iq.output_period(edges) == pytest.approx(PERIOD, rel=1e-6)


def test_edges_before_the_window_are_left_out():
    t = np.arange(0, 3e-9, 1e-12)
    edges = iq.pin_edges(t, square(t, 0.0), 1.2e-9)
    assert edges.min() >= 1.2e-9
    assert edges.size == 3


def test_ideal_quadrature_has_no_error():
    t, waves = pins([0, 0, 0, 0])
    errors, period = iq.pin_errors(t, waves, 2e-9)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    for value in errors.values():
        assert value == pytest.approx(0.0, abs=1e-3)


def test_a_late_q_shows_in_both_of_its_pairs():
    t, waves = pins([0, 1.5, 0, 0])
    errors, _ = iq.pin_errors(t, waves, 2e-9)
    assert errors["clk_i_clk_q"] == pytest.approx(1.5, abs=0.01)
    assert errors["clk_q_clk_ib"] == pytest.approx(-1.5, abs=0.01)
    assert errors["clk_ib_clk_qb"] == pytest.approx(0.0, abs=0.01)


def test_the_four_errors_close_the_cycle():
    t, waves = pins([0, 0.7, -0.4, 1.1])
    errors, _ = iq.pin_errors(t, waves, 2e-9)
    assert sum(errors.values()) == pytest.approx(0.0, abs=0.01)
    assert errors["clk_qb_clk_i"] == pytest.approx(-1.1, abs=0.01)


def test_a_lagging_edge_more_than_a_period_late_is_not_paired():
    leading = np.array([0.0, 1.0, 2.0]) * PERIOD
    lagging = leading + 0.25 * PERIOD
    assert iq.phase_error(leading, lagging, PERIOD) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        iq.phase_error(leading[:1], lagging[1:] + 2 * PERIOD, PERIOD)


def test_phase_error_rejects_a_bad_period():
    with pytest.raises(MeasureError):
        iq.phase_error([0.0, 1.0], [0.25, 1.25], 0.0)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        iq.output_period([0.0, 1e-9])


def test_flat_or_ragged_pins_fail():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        iq.pin_edges(t, np.zeros(t.size - 1), 0.0)
    v = square(t, 0.0)
    v[10] = np.nan
    with pytest.raises(MeasureError):
        iq.pin_edges(t, v, 0.0)
    with pytest.raises(MeasureError):
        iq.pin_edges(t, square(t, 0.0), 5e-9)


# ------------------------------------------------------------------------------
#  Worst error and swing
# ------------------------------------------------------------------------------
def test_worst_error_keeps_its_sign():
    assert iq.worst_error([0.3, -1.2, 0.9]) == -1.2
    assert iq.worst_error([0.3, 1.2]) == 1.2


def test_worst_error_rejects_empty_or_nan():
    with pytest.raises(MeasureError):
        iq.worst_error([])
    with pytest.raises(MeasureError):
        iq.worst_error([0.1, float("nan")])


def test_rail_swing():
    t = np.arange(0, 2e-9, 1e-12)
    assert iq.rail_swing(square(t, 0.0), VDD)
    assert not iq.rail_swing(square(t, 0.0, low=0.3), VDD)
    assert not iq.rail_swing(square(t, 0.0, high=0.9), VDD)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_every_corner_tunes_the_top_of_the_range_inside_the_window(corner):
    frequency, band, vtune = iq.tuning(corner)
    assert frequency == 4.1e9
    assert 0 <= band <= 7
    assert 0.35 < vtune < 0.8


def test_unknown_corner_fails():
    with pytest.raises(MeasureError):
        iq.tuning("nokit")


def test_run_records_the_window_and_its_margin():
    text = iq.run_control()
    step, stop, start = (float(x) for x in re.search(r"^tran (\S+) (\S+) (\S+)", text,
                                                      re.M).groups())
    assert stop == pytest.approx(iq.SETTLE + iq.WINDOW)
    assert start < iq.SETTLE
    assert 1 / (4.1e9 * step) >= 50
    assert all(f"v({pin})" in text.split("wrdata")[1] for pin in iq.PINS)
