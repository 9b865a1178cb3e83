# ==============================================================================
#  test_divider.py      divider and detector measurement functions
# ==============================================================================
import numpy as np
import pytest

from meas import divider
from meas.common import MeasureError

F_IN = 4.0e9
STEP = 2e-12


def sine(freq, amplitude=0.3, stop=4e-9, phase_deg=0.0):
    t = np.arange(0.0, stop, STEP)
    return t, amplitude * np.sin(2 * np.pi * freq * t - np.radians(phase_deg))


# ------------------------------------------------------------------------------
#  Division judge
# ------------------------------------------------------------------------------
def test_half_rate_output_divides():
    t, out = sine(F_IN / 2)
    assert divides(t, out)


def test_full_rate_and_quarter_rate_outputs_fail():
    t, out = sine(F_IN)
    assert not divides(t, out)
    t, out = sine(F_IN / 4)
    assert not divides(t, out)


def test_free_running_output_two_percent_off_fails():
    t, out = sine(1.02 * F_IN / 2)
    assert not divides(t, out)


def test_small_output_fails():
    t, out = sine(F_IN / 2, amplitude=0.05)
    assert not divides(t, out)


def test_extra_edge_fails():
    t, out = sine(F_IN / 2)
    glitch = (t > 3.1e-9) & (t < 3.15e-9)
    out[glitch] = -out[glitch]
    assert not divides(t, out)


def test_garbled_division_input_raises():
    t, out = sine(F_IN / 2)
    out[100] = np.nan
    with pytest.raises(MeasureError):
        divides(t, out)
    with pytest.raises(MeasureError):
        divider.divides(t[:-1], out, F_IN, 2e-9)
    with pytest.raises(MeasureError):
        divider.divides(t, sine(F_IN / 2)[1], F_IN, 2e-9, 5e-9)


def divides(t, out):
    return divider.divides(t, out, F_IN, 2e-9, 4e-9 - STEP)


# ------------------------------------------------------------------------------
#  Bisection
# ------------------------------------------------------------------------------
def test_bisection_finds_threshold_within_one_step():
    value, bracketed = divider.bisect(lambda a: a >= 0.3, 0.0, 0.8, steps=7)
    assert bracketed
    assert 0.3 <= value <= 0.3 + 0.8 / 128


def test_bisection_counts_its_runs():
    calls = []
    divider.bisect(lambda a: calls.append(a) or a >= 0.1, 0.0, 0.8, steps=7)
    assert len(calls) == 8


def test_bisection_reports_an_unbracketed_top():
    assert divider.bisect(lambda a: False, 0.0, 0.8) == (0.8, False)


def test_bisection_rejects_a_bad_bracket():
    with pytest.raises(MeasureError):
        divider.bisect(lambda a: True, 0.8, 0.0)
    with pytest.raises(MeasureError):
        divider.bisect(lambda a: True, 0.0, float("nan"))


# ------------------------------------------------------------------------------
#  Amplitude and quadrature
# ------------------------------------------------------------------------------
def test_peak_amplitude_is_half_peak_to_peak():
    t, out = sine(F_IN, amplitude=0.2)
    assert divider.peak_amplitude(t, out + 0.6, 1e-9) == pytest.approx(0.2, rel=1e-3)


def test_peak_amplitude_needs_samples():
    t, out = sine(F_IN)
    with pytest.raises(MeasureError):
        divider.peak_amplitude(t, out, 5e-9)


@pytest.mark.parametrize("lag, error", [(93.0, 3.0), (87.0, -3.0)])
def test_quadrature_error_sign(lag, error):
    t, i_out = sine(F_IN / 2)
    _, q_out = sine(F_IN / 2, phase_deg=lag)
    assert divider.quadrature_error(t, i_out, q_out, 1e-9) == pytest.approx(error, abs=0.05)


def test_quadrature_error_without_edges_raises():
    t, i_out = sine(F_IN / 2)
    with pytest.raises(MeasureError):
        divider.quadrature_error(t, i_out, np.zeros_like(t), 1e-9)


# ------------------------------------------------------------------------------
#  Worst ratio
# ------------------------------------------------------------------------------
def test_worst_ratio_either_order():
    minimum = {3.9e9: 0.10, 4.1e9: 0.20}
    swings = {3.9e9: 0.80, 4.1e9: 0.80}
    assert divider.worst_ratio(minimum, swings) == pytest.approx(0.25)
    minimum = {3.9e9: 0.20, 4.1e9: 0.10}
    assert divider.worst_ratio(minimum, swings) == pytest.approx(0.25)


def test_worst_ratio_pairs_each_minimum_with_its_own_swing():
    minimum = {3.9e9: 0.15, 4.1e9: 0.12}
    swings = {3.9e9: 0.90, 4.1e9: 0.40}
    assert divider.worst_ratio(minimum, swings) == pytest.approx(0.30)


def test_worst_ratio_rejects_bad_input():
    with pytest.raises(MeasureError):
        divider.worst_ratio({3.9e9: 0.1}, {4.1e9: 0.8})
    with pytest.raises(MeasureError):
        divider.worst_ratio({3.9e9: float("nan")}, {3.9e9: 0.8})
    with pytest.raises(MeasureError):
        divider.worst_ratio({3.9e9: 0.1}, {3.9e9: 0.0})
    with pytest.raises(MeasureError):
        divider.worst_ratio({}, {})


# ------------------------------------------------------------------------------
#  Detector trip and release
# ------------------------------------------------------------------------------
def detector_run(trip_time=100e-9, fall_time=None, collapse=200e-9, stop=300e-9, vdd=1.2):
    t = np.arange(0.0, stop, 0.1e-9)
    envelope = np.where(t < collapse, 0.8 * t / collapse, 0.0)
    fall_time = collapse + 7e-9 if fall_time is None else fall_time
    detect = np.where((t >= trip_time) & (t < fall_time), vdd, 0.0)
    return t, envelope, detect, collapse, vdd


def test_trip_and_release_known_answer():
    trip, release = divider.trip_and_release(*detector_run())
    assert trip == pytest.approx(0.4, abs=2e-3)
    assert release == pytest.approx(7e-9, abs=0.2e-9)


def test_release_counts_from_the_envelope_crossing():
    t = np.arange(0.0, 300e-9, 0.01e-9)
    collapse, tau, vdd = 200e-9, 0.864e-9, 1.2
    envelope = np.where(t < collapse, 0.8 * np.minimum(t / 100e-9, 1.0),
                        0.8 * np.exp(-np.clip(t - collapse, 0.0, None) / tau))
    below = collapse + tau * np.log(0.8 / 0.4)
    detect = np.where((t >= 50e-9) & (t < below + 1e-9), vdd, 0.0)
    trip, release = divider.trip_and_release(t, envelope, detect, collapse, vdd)
    assert trip == pytest.approx(0.4, abs=2e-3)
    assert release == pytest.approx(1e-9, abs=0.02e-9)


def test_detector_that_drops_while_the_amplitude_holds_fails():
    t, envelope, detect, collapse, vdd = detector_run()
    detect = np.where((t > 150e-9) & (t < 151e-9), 0.0, detect)
    with pytest.raises(MeasureError):
        divider.trip_and_release(t, envelope, detect, collapse, vdd)


def test_detector_that_never_asserts_fails():
    with pytest.raises(MeasureError):
        divider.trip_and_release(*detector_run(trip_time=250e-9, fall_time=260e-9))


def test_detector_that_never_releases_fails():
    with pytest.raises(MeasureError):
        divider.trip_and_release(*detector_run(fall_time=1.0))


# ------------------------------------------------------------------------------
#  VCO swing points
# ------------------------------------------------------------------------------
def test_nearest_point_either_order():
    points = [(2, 0.6, 3.88e9, 0.78), (3, 0.6, 3.93e9, 0.79), (6, 0.6, 4.10e9, 0.83)]
    for order in (points, points[::-1]):
        chosen = divider.nearest_swings(order)
        assert chosen[3.9e9][0] == pytest.approx(0.78)
        assert chosen[4.0e9][0] == pytest.approx(0.79)
        assert chosen[4.1e9][0] == pytest.approx(0.83)


def test_nearest_point_needs_points():
    with pytest.raises(MeasureError):
        divider.nearest_swings([])


def test_segment_figures_known_answer():
    segments = [(0, 0.6, 2e-9, 4e-9), (1, 0.6, 6e-9, 8e-9)]
    t = np.arange(0.0, 8e-9, 1e-12)
    freq = np.where(t < 5e-9, 3.9e9, 4.1e9)
    amplitude = np.where(t < 5e-9, 0.7, 0.9)
    diff = amplitude * np.sin(2 * np.pi * np.cumsum(freq) * 1e-12)
    figures = divider.segment_figures(t, diff, segments)
    assert figures[0][2] == pytest.approx(3.9e9, rel=2e-3)
    assert figures[1][2] == pytest.approx(4.1e9, rel=2e-3)
    assert figures[0][3] == pytest.approx(0.7, rel=1e-3)
    assert figures[1][3] == pytest.approx(0.9, rel=1e-3)


def test_segment_without_samples_fails():
    t = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(MeasureError):
        divider.segment_figures(t, np.sin(2 * np.pi * 4e9 * t), [(0, 0.6, 5e-9, 6e-9)])


def test_schedule_settles_longer_after_a_band_change():
    segments = divider.swing_schedule((0.4, 0.8), bands=(0, 1))
    starts = [s[2] for s in segments]
    stops = [s[3] for s in segments]
    assert [s[:2] for s in segments] == [(0, 0.4), (0, 0.8), (1, 0.8), (1, 0.4)]
    assert starts[0] == pytest.approx(divider.SWING_START)
    assert starts[1] - stops[0] == pytest.approx(divider.SWING_TUNE_SETTLE)
    assert starts[2] - stops[1] == pytest.approx(divider.SWING_BAND_SETTLE)
