# ==============================================================================
#  test_vco.py          VCO bench measurement functions
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import vco                      # noqa: E402
from meas.common import MeasureError      # noqa: E402


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------
def band(number, low, high, points=5, window=(0.37, 0.83)):
    """Rows of a band that tunes linearly from LOW to HIGH (GHz) across the window."""
    vtune = np.linspace(window[0], window[1], points)
    return [(number, v, f * 1e9) for v, f in zip(vtune, np.linspace(low, high, points))]


def sine(frequency, amplitude, common_mode, current, stop=6e-9, step=2e-12):
    t = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * t + 0.3
    outp = common_mode + 0.5 * amplitude * np.sin(phase)
    outn = common_mode - 0.5 * amplitude * np.sin(phase)
    supply = current * (1 + 0.2 * np.sin(2 * phase))
    return t, outp, outn, supply


# ------------------------------------------------------------------------------
#  Band overlap
# ------------------------------------------------------------------------------
def test_overlap_known_answer():
    # bands 100 MHz wide, 60 MHz apart, except the last pair at 90 MHz
    table = band(0, 3.80, 3.90) + band(1, 3.86, 3.96) + band(2, 3.95, 4.05)
    overlaps = vco.band_overlaps(table)
    assert [(a, b) for a, b, _ in overlaps] == [(0, 1), (1, 2)]
    assert overlaps[0][2] == pytest.approx(40.0)
    assert overlaps[1][2] == pytest.approx(10.0)
    assert vco.least_overlap(table) == pytest.approx(10.0)


def test_overlap_worst_pair_first_and_rows_reversed():
    table = band(0, 3.80, 3.90) + band(1, 3.89, 3.99) + band(2, 3.95, 4.05)
    assert vco.least_overlap(table) == pytest.approx(10.0)
    assert vco.least_overlap(table[::-1]) == pytest.approx(10.0)


def test_overlap_uses_narrower_band():
    # 50 MHz shared; the narrower band is 80 MHz wide
    table = band(0, 3.80, 3.92) + band(1, 3.87, 3.95)
    assert vco.least_overlap(table) == pytest.approx(62.5)
    assert vco.least_overlap(table[::-1]) == pytest.approx(62.5)


def test_gap_is_negative():
    table = band(0, 3.80, 3.90) + band(1, 3.92, 4.02)
    assert vco.least_overlap(table) == pytest.approx(-20.0)


def test_falling_band_counts_its_range():
    table = band(0, 3.90, 3.80) + band(1, 3.86, 3.96)
    assert vco.least_overlap(table) == pytest.approx(40.0)


@pytest.mark.parametrize("table", [
    [],
    band(0, 3.8, 3.9),
    band(0, 3.8, 3.9) + band(2, 3.9, 4.0),
    band(0, 3.8, 3.9) + [(1, 0.5, float("nan")), (1, 0.6, 3.9e9)],
    band(0, 3.8, 3.9) + [(1, 0.5, 3.85e9)],
    band(0, 3.8, 3.9) + [(1, 0.5, 3.85e9), (1, 0.5, 3.9e9)],
    band(0, 3.8, 3.9) + [(1, 0.5, -3.85e9), (1, 0.6, 3.9e9)],
    band(0, 3.8, 3.9) + [(1, 0.5)],
    band(0, 3.8, 3.8) + band(1, 3.85, 3.95),
])
def test_garbled_table_fails(table):
    with pytest.raises(MeasureError):
        vco.least_overlap(table)


# ------------------------------------------------------------------------------
#  Gain and lock point
# ------------------------------------------------------------------------------
def test_tuning_gain():
    # 100 MHz over 0.46 V
    table = band(3, 4.00, 4.10) + band(4, 4.06, 4.16)
    assert vco.tuning_gain(table, 3, 0.6) == pytest.approx(100e6 / 0.46)
    falling = band(3, 4.10, 4.00) + band(4, 4.06, 4.16)
    assert vco.tuning_gain(falling, 3, 0.6) == pytest.approx(-100e6 / 0.46)
    with pytest.raises(MeasureError):
        vco.tuning_gain(table, 3, 0.9)


def test_tuning_point_prefers_centre():
    # 4.0625 GHz lies in band 3 at 0.37 + 0.625 * 0.46 and in band 4 near its bottom
    table = band(3, 4.00, 4.10) + band(4, 4.06, 4.16)
    chosen, vtune = vco.tuning_point(table, 4.0625e9, 0.6)
    assert chosen == 3
    assert vtune == pytest.approx(0.37 + 0.625 * 0.46)
    with pytest.raises(MeasureError):
        vco.tuning_point(table, 4.3e9, 0.6)


# ------------------------------------------------------------------------------
#  Window and schedule
# ------------------------------------------------------------------------------
def test_tuning_window():
    assert vco.tuning_window(1.2) == pytest.approx((0.37, 0.83))
    assert vco.tuning_window(1.14, 0.36, 0.80, 0.0) == pytest.approx((0.36, 0.80))
    with pytest.raises(MeasureError):
        vco.tuning_window(1.2, 0.6, 0.62)
    with pytest.raises(MeasureError):
        vco.tuning_window(float("nan"))


def test_band_bits():
    assert vco.band_bits(0) == (0, 0, 0)
    assert vco.band_bits(6) == (0, 1, 1)
    with pytest.raises(MeasureError):
        vco.band_bits(8)


def test_schedule_covers_every_point():
    segments = vco.schedule((0.37, 0.83))
    assert len(segments) == 40
    assert {(s[0], round(s[1], 3)) for s in segments} == {
        (b, round(v, 3)) for b in range(8) for v in np.linspace(0.37, 0.83, 5)}
    assert all(b[2] >= a[3] for a, b in zip(segments, segments[1:]))
    # vtune holds across each band change
    assert segments[4][1] == segments[5][1]


def test_table_halves_cover_every_point():
    window = (0.37, 0.83)
    whole = vco.schedule(window)
    halves = [vco.schedule(window, bands=bands, width=vco.TABLE_WINDOW)
              for bands in vco.TABLE_HALVES]
    assert sorted((s[0], s[1]) for half in halves for s in half) == sorted(
        (s[0], s[1]) for s in whole)
    for half in halves:
        assert all(s[3] - s[2] == pytest.approx(vco.TABLE_WINDOW) for s in half)
        assert half[0][2] == pytest.approx(vco.START_SETTLE)
    # the upper half runs its bands in the same vtune direction as the whole table
    assert [s[1] for s in halves[1][:5]] == [s[1] for s in whole[20:25]]
    assert whole[-1][3] - whole[-1][2] == pytest.approx(vco.WINDOW)


def test_measure_runs_the_halves_at_once(monkeypatch):
    import threading
    barrier = threading.Barrier(2, timeout=5)
    calls = []

    def measure_bands(bands, window, name):
        barrier.wait()
        calls.append(name)
        return [dict(band=b) for b in bands], "load"

    monkeypatch.setattr(vco, "measure_bands", measure_bands)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    records, window, label = vco.measure()
    assert [r["band"] for r in records] == list(range(8))
    assert sorted(calls) == ["vco_high", "vco_low"]
    assert label == "load"
    assert window == pytest.approx((0.37, 0.83))


# ------------------------------------------------------------------------------
#  Window figures
# ------------------------------------------------------------------------------
def test_window_figures_known_sine():
    t, outp, outn, supply = sine(4.0e9, 1.6, 0.8, 2e-3)
    figures = vco.window_figures(t, outp, outn, supply, 1e-9, 5e-9)
    assert figures["frequency"] == pytest.approx(4.0e9, rel=1e-4)
    assert figures["swing"] == pytest.approx(1.6, rel=1e-3)
    assert figures["common_mode"] == pytest.approx(0.8, abs=1e-3)
    assert figures["current"] == pytest.approx(2e-3, rel=1e-2)
    assert "tail" not in figures
    with_tail = vco.window_figures(t, outp, outn, supply, 1e-9, 5e-9, 0.5 * supply)
    assert with_tail["tail"] == pytest.approx(1e-3, rel=1e-2)


def test_window_figures_swapped_sides_keep_frequency():
    t, outp, outn, supply = sine(4.2e9, 0.8, 0.7, 1e-3)
    figures = vco.window_figures(t, outn, outp, supply, 1e-9, 5e-9)
    assert figures["frequency"] == pytest.approx(4.2e9, rel=1e-4)
    assert figures["swing"] == pytest.approx(0.8, rel=1e-3)


def test_window_figures_coarse_steps_fail():
    # 5 ps steps give 50 points a cycle at 4 GHz and 40 at 5 GHz
    t, outp, outn, supply = sine(5.0e9, 0.8, 0.7, 1e-3, step=5e-12)
    with pytest.raises(MeasureError):
        vco.window_figures(t, outp, outn, supply, 1e-9, 5e-9)


def test_window_figures_bad_input_fails():
    t, outp, outn, supply = sine(4.0e9, 0.8, 0.7, 1e-3)
    with pytest.raises(MeasureError):
        vco.window_figures(t, outp, outn, supply, 5e-9, 8e-9)
    flat = np.full_like(t, 0.7)
    with pytest.raises(MeasureError):
        vco.window_figures(t, flat, flat, supply, 1e-9, 5e-9)
    broken = outp.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError):
        vco.window_figures(t, broken, outn, supply, 1e-9, 5e-9)


def test_subckt_detection():
    assert vco.has_subckt(".SUBCKT cml_div2 inp inn\n.ends", "cml_div2")
    assert not vco.has_subckt("* cml_div2 is not here\n", "cml_div2")


def test_divided_frequency():
    t, outp, outn, _ = sine(2.0e9, 0.4, 0.9, 1e-3)
    assert vco.divided_frequency(t, outp - outn) == pytest.approx(2.0e9, rel=1e-4)
    assert np.isnan(vco.divided_frequency(t, np.zeros_like(t)))
