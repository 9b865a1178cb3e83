# ==============================================================================
#  test_gateopen.py     short enable sweep checks
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import gateopen, lanes  # noqa: E402
from meas.common import MeasureError  # noqa: E402

SHORT = gateopen.SWEEP
PERIOD = 1e-9 / lanes.RUNT_GHZ


# ------------------------------------------------------------------------------
#  Enable edges
# ------------------------------------------------------------------------------
def test_full_sweep_is_the_gate_bench_default():
    assert lanes.full_sweep() == lanes.Sweep(lanes.RUNT_OFFSETS, lanes.RUNT_PARTS, True)
    assert lanes.full_sweep(SHORT) is SHORT
    whole = np.concatenate([lanes.part_times(lanes.RUNT_GHZ, part)
                            for part in range(lanes.RUNT_PARTS)])
    assert whole.size == 2 * lanes.RUNT_OFFSETS


def test_short_sweep_rests_first_in_one_deck():
    assert SHORT.parts == 1 and not SHORT.steady_start
    assert lanes.rests_first(0, SHORT)
    assert not lanes.rests_first(0)
    assert lanes.rests_first(1)
    edges = lanes.part_times(lanes.RUNT_GHZ, 0, SHORT)
    assert edges.size == 2 * gateopen.OFFSETS
    assert lanes.RUNT_REST <= edges[0] < lanes.RUNT_REST + PERIOD
    assert np.all(np.diff(edges) > lanes.RUNT_HOLD * PERIOD)


def test_short_sweep_spreads_over_one_period():
    edges = lanes.part_times(lanes.RUNT_GHZ, 0, SHORT)
    step = 1.0 / (2 * gateopen.OFFSETS)
    phases = np.mod(edges - edges[0], PERIOD) / PERIOD
    assert np.sort(phases) == pytest.approx(np.arange(2 * gateopen.OFFSETS) * step, abs=1e-6)
    assert lanes.largest_gap(phases[0::2]) == pytest.approx(2 * step, abs=1e-6)
    assert lanes.largest_gap(phases[1::2]) == pytest.approx(2 * step, abs=1e-6)


def test_short_deck_starts_closed():
    deck, vectors, stop, step = lanes.lane_deck(lanes.RUNT_GHZ, "sweep", 0, SHORT)
    source = deck[deck.index("ven ensrc"):deck.index("xeni1")]
    words = source.replace("ven ensrc 0 pwl(", "").replace(")", "").replace("+", " ").split()
    assert words[:2] == ["0", "0"]
    assert len(words) == 2 * (1 + 2 * 2 * gateopen.OFFSETS)
    edges = lanes.part_times(lanes.RUNT_GHZ, 0, SHORT)
    assert stop == pytest.approx(edges[-1] + lanes.RUNT_HOLD * PERIOD + 1e-9)
    assert stop < 50e-9
    assert step == pytest.approx(PERIOD / 100)


def test_short_sweep_part_out_of_range_fails():
    with pytest.raises(MeasureError):
        lanes.part_times(lanes.RUNT_GHZ, 1, SHORT)
    with pytest.raises(MeasureError):
        lanes.enable_times(lanes.RUNT_GHZ, 0)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------
def short_part(runts=0, rest_errors=0, late=0, phases=None):
    pairs = np.arange(gateopen.OFFSETS)
    opening = pairs / gateopen.OFFSETS if phases is None else np.asarray(phases)
    return dict(runts=runts, swallowed=0, narrowest=240e-12, gated=8,
                rest_errors=rest_errors, late_openings=late, enable_edges=2 * pairs.size,
                openings={lane: pairs.size for lane in lanes.LANES},
                lane_delays=[300e-12] * pairs.size, opening_phases=opening,
                closing_phases=np.mod(opening + 0.5 / gateopen.OFFSETS, 1.0))


def test_clean_short_sweep_shows_every_figure():
    shown, failure, reasons = gateopen.figures([short_part()])
    assert failure is None and reasons == []
    assert shown["sweep_errors"] == 0 and shown["runt_pulses"] == 0
    assert shown["opening_errors"] == 0
    assert shown["offset_gap_pct"] == pytest.approx(100 / gateopen.OFFSETS)
    assert shown["enable_edges"] == 2 * gateopen.OFFSETS
    assert shown["missed_openings"] == 0


def test_late_lanes_without_runts_leave_the_count_out():
    shown, failure, reasons = gateopen.figures([short_part(rest_errors=4, late=2)])
    assert "runt_pulses" not in shown
    assert shown["sweep_errors"] == 6 and shown["opening_errors"] == 6
    assert "4 lanes not at rest" in failure and len(reasons) == 2


def test_runts_are_shown_where_the_sweep_fails():
    shown, failure, reasons = gateopen.figures([short_part(runts=32, rest_errors=2)])
    assert failure is None
    assert shown["runt_pulses"] == 32 and shown["sweep_errors"] == 2
    assert shown["opening_errors"] == 34
    assert len(reasons) == 1


def test_gap_is_judged_against_the_short_step():
    step = 1.0 / gateopen.OFFSETS
    phases = np.arange(gateopen.OFFSETS) * step
    phases[1] = phases[0]
    shown, failure, reasons = gateopen.figures([short_part(phases=phases)])
    assert shown["offset_gap_pct"] == pytest.approx(200 * step)
    assert shown["sweep_errors"] == 1
    assert "gap" in failure
    assert lanes.sweep_error_count(dict(shown, offset_gap_pct=100 * step), SHORT) == 0


def test_short_sweep_needs_its_one_part():
    with pytest.raises(MeasureError):
        gateopen.figures([short_part(), short_part()])
    with pytest.raises(MeasureError):
        gateopen.figures([dict(short_part(), opening_phases=np.array([0.0, 0.5]))])
