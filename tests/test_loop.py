# ==============================================================================
#  test_loop.py         lock judgement of the loop bench
# ==============================================================================
import numpy as np
import pytest

from meas import loop
from meas.common import MeasureError

T = loop.T_REF


def edges(count, start=10e-9, period=T):
    return start + period * np.arange(count)


# ------------------------------------------------------------------------------
#  Phase errors
# ------------------------------------------------------------------------------
def test_phase_error_sign_is_feedback_minus_reference():
    ref = edges(5)
    times, errors = loop.phase_errors(ref, ref + 30e-12)
    assert errors == pytest.approx([30e-12] * 5)
    times, errors = loop.phase_errors(ref + 30e-12, ref)
    assert errors == pytest.approx([-30e-12] * 5)


def test_phase_error_skips_far_edges_and_needs_some():
    ref = edges(4)
    times, errors = loop.phase_errors(ref, np.array([ref[1] + 5e-12]))
    assert times == pytest.approx([ref[1]])
    with pytest.raises(MeasureError):
        loop.phase_errors(ref, np.array([]))
    with pytest.raises(MeasureError):
        loop.phase_errors(np.array([0.0]), np.array([T * 0.5 + 1e-9]))


# ------------------------------------------------------------------------------
#  Lock verdict
# ------------------------------------------------------------------------------
def verdict(error_ps, ppm, cycles=40):
    ref = edges(cycles)
    times, errors = loop.phase_errors(ref, ref + error_ps * 1e-12)
    out = np.arange(0.0, ref[-1], 1 / (loop.N_DIV * loop.F_REF * (1 + ppm * 1e-6)))
    return loop.lock_verdict(times, errors, out, loop.N_DIV * loop.F_REF, ref[-1] + 1e-12)


def test_lock_needs_phase_and_frequency():
    assert verdict(10, 0)[0] == 1
    assert verdict(25, 0)[0] == 0
    assert verdict(-25, 0)[0] == 0
    assert verdict(10, 150)[0] == 0
    assert verdict(10, -150)[0] == 0


def test_lock_reports_worst_error_and_ppm():
    locked, worst, ppm = verdict(-12, 40)
    assert worst == pytest.approx(12e-12)
    assert ppm == pytest.approx(40, abs=5)


def test_short_run_is_not_locked():
    locked, worst, ppm = verdict(0, 0, cycles=10)
    assert locked == 0 and np.isnan(worst)


# ------------------------------------------------------------------------------
#  Ten-cycle run
# ------------------------------------------------------------------------------
def test_count_error_known_answer():
    fb = edges(5)
    # output edges a little after the boundaries, so none sits on one
    out = np.arange(fb[0] + 0.1e-9, fb[-1] + T, 1 / (loop.N_DIV * loop.F_REF))
    assert loop.count_error(out, fb) == pytest.approx(0, abs=1)
    out = np.arange(fb[0] + 0.1e-9, fb[-1] + T, 1 / (16.0 * loop.F_REF))
    assert loop.count_error(out, fb) == pytest.approx(-1.0, abs=0.5)
    with pytest.raises(MeasureError):
        loop.count_error(out, fb[:1])


def test_correction_sign():
    errors = [48e-12, 39e-12, 30e-12, 20e-12, -10e-12, -25e-12, -40e-12]
    # the first step is the release and is not judged
    right = [0.639, 0.622, 0.624, 0.632, 0.640, 0.638, 0.631]
    assert loop.correction_right(errors, right) == 1
    wrong = [0.639, 0.622, 0.620, 0.632, 0.640, 0.638, 0.631]
    assert loop.correction_right(errors, wrong) == 0
    flipped = [-e for e in errors]
    assert loop.correction_right(flipped, right) == 0
    with pytest.raises(MeasureError):
        loop.correction_right(errors[:3], right[:3])
    with pytest.raises(MeasureError):
        loop.correction_right(errors, right[:-1])


def test_supply_power_known_answer():
    t = np.linspace(0, 10e-9, 101)
    isup = np.full_like(t, -15e-3)
    assert loop.supply_power(t, isup, 1.2, 2e-9) == pytest.approx(18e-3)
    with pytest.raises(MeasureError):
        loop.supply_power(t, isup, 1.2, 20e-9)


def test_release_time_read_from_log():
    assert loop.release_time("trel = 9.25e-08\n") == pytest.approx(92.5e-9)
    with pytest.raises(MeasureError):
        loop.release_time("nothing here\n")


def test_ten_cycle_errors_must_stay_bounded():
    assert loop.ten_bounded([100e-12, 90e-12, -60e-12]) == 1
    assert loop.ten_bounded([100e-12, 650e-12, 30e-12]) == 0
    assert loop.ten_bounded([-250e-12, 10e-12]) == 0
    with pytest.raises(MeasureError):
        loop.ten_bounded([])


def test_core_ports_run_from_bit_zero():
    assert loop.CORE_CODE_PORTS[2:9] == [f"d{k}" for k in range(7)]
    assert loop.LOGIC_OUTPUTS[2:9] == [f"d{k}" for k in range(6, -1, -1)]
