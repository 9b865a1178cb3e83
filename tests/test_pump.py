# ==============================================================================
#  test_pump.py         checks of the pump bench measurements
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import common, pump, pump_deck  # noqa: E402

F = 125e6
T = 1 / F


def trapezoid(t, start, end, edge=20e-12, high=1.2):
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((end - t) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


# ------------------------------------------------------------------------------
#  Ripple and spur
# ------------------------------------------------------------------------------
def uneven_grid(stop, count=40000, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_tone_amplitude_known_sine_with_drift():
    t = uneven_grid(12 * T)
    v = 0.6 + 2e3 * t + 1e-3 * np.sin(2 * np.pi * F * t + 0.4) + 3e-4 * np.cos(4 * np.pi * F * t)
    assert pump.tone_amplitude(t, v, F, 10) == pytest.approx(1e-3, rel=0.01)


def test_tone_amplitude_pulse_train():
    # A 50 % square wave of height 1 has a fundamental of 2 / pi
    t = uneven_grid(12 * T)
    v = ((t % T) < T / 2).astype(float)
    assert pump.tone_amplitude(t, v, F, 10) == pytest.approx(2 / np.pi, rel=0.01)


def test_ref_spur_known_value():
    # 1 mV at 250 MHz/V: beta = 2e-3, halved for the sideband and for the divider
    assert pump.ref_spur_dbc(1e-3, 250e6, 125e6) == pytest.approx(20 * math.log10(5e-4), abs=0.01)
    assert pump.ref_spur_dbc(1e-3, 250e6, 125e6) == pytest.approx(-66.02, abs=0.01)


def test_ref_spur_scales_with_gain_argument():
    low = pump.ref_spur_dbc(1e-3, 125e6)
    high = pump.ref_spur_dbc(1e-3, 250e6)
    assert high - low == pytest.approx(6.02, abs=0.01)


# ------------------------------------------------------------------------------
#  Pulses
# ------------------------------------------------------------------------------
def test_overlap_either_order():
    t = np.linspace(0, 4e-9, 40001)
    early = trapezoid(t, 1.0e-9, 1.5e-9)
    late = trapezoid(t, 1.2e-9, 1.6e-9)
    assert pump.overlaps(t, early, late, 0.6) == pytest.approx([0.3e-9], abs=1e-12)
    assert pump.overlaps(t, late, early, 0.6) == pytest.approx([0.3e-9], abs=1e-12)


def test_overlap_none_when_apart():
    t = np.linspace(0, 4e-9, 40001)
    assert pump.overlaps(t, trapezoid(t, 1e-9, 1.2e-9), trapezoid(t, 2e-9, 2.2e-9), 0.6).size == 0


def test_pulse_widths():
    t = np.linspace(0, 4e-9, 40001)
    v = trapezoid(t, 0.5e-9, 1.0e-9) + trapezoid(t, 2.0e-9, 2.7e-9)
    assert pump.pulse_widths(t, v, 0.6) == pytest.approx([0.5e-9, 0.7e-9], abs=1e-12)


def test_flag_threshold_any_order():
    widths = [600, 400, 500, 550, 450]
    flags = [True, False, False, True, False]
    assert pump.flag_threshold(widths, flags) == 550


def test_flag_threshold_must_bracket():
    with pytest.raises(common.MeasureError):
        pump.flag_threshold([400, 500], [False, False])
    with pytest.raises(common.MeasureError):
        pump.flag_threshold([400, 500], [True, True])


# ------------------------------------------------------------------------------
#  Charge, currents and thresholds
# ------------------------------------------------------------------------------
def test_cycle_charges_constant_current():
    t = np.linspace(0, 3 * T, 3001)
    current = np.where(t < T, 1e-6, -2e-6)
    charges = pump.cycle_charges(t, current, [0.0, T], T)
    assert charges == pytest.approx([1e-6 * T, -2e-6 * T], rel=1e-3)


def test_zero_skew_known_root():
    skews = np.array([-20.0, -10.0, 0.0, 10.0, 20.0])
    assert pump.zero_skew(skews, 160e-6 * (skews + 7.0) * 1e-12) == pytest.approx(-7.0)


def test_zero_skew_wrong_sign_fails():
    skews = np.array([-20.0, 0.0, 20.0])
    with pytest.raises(common.MeasureError):
        pump.zero_skew(skews, -skews)


def test_worst_mismatch_either_end():
    v = np.linspace(0.2, 1.0, 81)
    ramp = np.interp(v, [0.3, 0.9], [0, 1])
    up_high_at_top = 160e-6 * (1 + 0.04 * ramp), np.full_like(v, 160e-6)
    up_low_at_top = np.full_like(v, 160e-6), 160e-6 * (1 + 0.04 * ramp)
    for i_up, i_dn in (up_high_at_top, up_low_at_top):
        assert pump_deck.worst_mismatch_pct(v, i_up, i_dn, 0.3, 0.9) == pytest.approx(3.92, abs=0.01)


def test_worst_mismatch_ignores_outside_range():
    v = np.linspace(0.2, 1.0, 81)
    i_dn = np.where(v > 0.95, 100e-6, 160e-6)
    assert pump_deck.worst_mismatch_pct(v, np.full_like(v, 160e-6), i_dn, 0.3, 0.9) == 0


def test_threshold_single_crossing():
    sweep = np.linspace(0.2, 1.0, 801)
    out = np.where(sweep > 0.851, 1.2, 0.0)
    assert pump_deck.threshold(sweep, out, 0.6) == pytest.approx(0.851, abs=1e-3)


# ------------------------------------------------------------------------------
#  Missing or garbled input
# ------------------------------------------------------------------------------
def test_threshold_two_crossings_fails():
    sweep = np.linspace(0.2, 1.0, 801)
    out = np.where((sweep > 0.4) & (sweep < 0.8), 1.2, 0.0)
    with pytest.raises(common.MeasureError):
        pump_deck.threshold(sweep, out, 0.6)


def test_tone_amplitude_short_or_garbled_fails():
    t = np.linspace(0, 5 * T, 5001)
    with pytest.raises(common.MeasureError):
        pump.tone_amplitude(t, np.sin(2 * np.pi * F * t), F, 10)
    t = np.linspace(0, 12 * T, 12001)
    v = np.sin(2 * np.pi * F * t)
    v[100] = np.nan
    with pytest.raises(common.MeasureError):
        pump.tone_amplitude(t, v, F, 10)


def test_spur_needs_positive_ripple():
    with pytest.raises(common.MeasureError):
        pump.ref_spur_dbc(0.0)
    with pytest.raises(common.MeasureError):
        pump.ref_spur_dbc(1e-3, kvco=float("nan"))


def test_cycle_outside_run_fails():
    t = np.linspace(0, T, 101)
    with pytest.raises(common.MeasureError):
        pump.cycle_charges(t, np.zeros_like(t), [0.5 * T], T)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "pump_lock.txt"
    path.write_text("0 0.6 0\n1e-12 nan\n")
    with pytest.raises((common.MeasureError, ValueError)):
        common.read_wrdata(path, 1)
    with pytest.raises(common.MeasureError):
        common.read_wrdata(tmp_path / "missing.txt", 1)


def test_mismatch_needs_currents():
    v = np.linspace(0.2, 1.0, 81)
    with pytest.raises(common.MeasureError):
        pump_deck.worst_mismatch_pct(v, np.zeros_like(v), np.full_like(v, 1e-4), 0.3, 0.9)


# ------------------------------------------------------------------------------
#  Release from freeze
# ------------------------------------------------------------------------------
def release_case(steps_mv, gaps_mv, release_cycle=10, glitch=0.0):
    """vtune flat at 0.6 V, stepping by STEPS_MV at the idle samples after the release;
    the dummy sits GAPS_MV (one per cycle) off vtune, with a GLITCH at every pulse."""
    rises = 2e-9 + T * np.arange(release_cycle + len(steps_mv) + 1)
    release = rises[release_cycle] + 3e-9
    t = np.linspace(0, rises[-1], 200001)
    vtune = np.full_like(t, 0.6)
    for k, step in enumerate(steps_mv):
        vtune[t >= rises[release_cycle] + k * T + 0.5e-9] = 0.6 + step * 1e-3
    dummy = vtune.copy()
    for k, gap in enumerate(gaps_mv):
        dummy[(t >= rises[k] - 2e-9) & (t < rises[k] + T - 2e-9)] += gap * 1e-3
        dummy[(t >= rises[k]) & (t < rises[k] + 0.3e-9)] += glitch
    return t, vtune, dummy, release, rises


def test_release_step_known_value():
    t, vtune, dummy, release, rises = release_case([0, 0, -4, -4, -4, -4, -4], [0] * 17)
    step, gap = pump.release_figures(t, vtune, dummy, release, rises, 0.0)
    assert step * 1e3 == pytest.approx(-4.0, abs=1e-6)
    assert gap == pytest.approx(0.0, abs=1e-9)


def test_release_step_largest_either_sign_and_order():
    for steps, worst in (([3, -7, 0, 0, 0, 0, 0], -7), ([-3, 7, 0, 0, 0, 0, 0], 7)):
        t, vtune, dummy, release, rises = release_case(steps, [0] * 17)
        step, _ = pump.release_figures(t, vtune, dummy, release, rises, 0.0)
        assert step * 1e3 == pytest.approx(worst, abs=1e-6)


def test_dummy_error_worst_either_order():
    for gaps, worst in (([2, -9] + [1] * 15, -9), ([-2, 9] + [1] * 15, 9)):
        t, vtune, dummy, release, rises = release_case([0] * 7, gaps)
        _, gap = pump.release_figures(t, vtune, dummy, release, rises, 0.0)
        assert gap * 1e3 == pytest.approx(worst, abs=1e-6)


def test_dummy_error_from_start_only():
    gaps = [-300, -300] + [2] * 15
    t, vtune, dummy, release, rises = release_case([0] * 7, gaps)
    _, gap = pump.release_figures(t, vtune, dummy, release, rises, rises[2] - 1.5e-9)
    assert gap * 1e3 == pytest.approx(2.0, abs=1e-6)


def test_dummy_error_ignores_steering_glitch():
    t, vtune, dummy, release, rises = release_case([0] * 7, [1] * 17, glitch=0.05)
    _, gap = pump.release_figures(t, vtune, dummy, release, rises, 0.0)
    assert gap * 1e3 == pytest.approx(1.0, abs=1e-6)


def test_release_too_short_fails():
    t, vtune, dummy, release, rises = release_case([0] * 3, [0] * 13)
    with pytest.raises(common.MeasureError):
        pump.release_figures(t, vtune, dummy, release, rises, 0.0)


def test_release_garbled_fails():
    t, vtune, dummy, release, rises = release_case([0] * 7, [0] * 17)
    dummy[500] = np.nan
    with pytest.raises(common.MeasureError):
        pump.release_figures(t, vtune, dummy, release, rises, 0.0)
    with pytest.raises(common.MeasureError):
        pump.release_figures(t, vtune, dummy[:-1], release, rises, 0.0)


# ------------------------------------------------------------------------------
#  Deck names
# ------------------------------------------------------------------------------
def test_charge_sweeps_keep_their_own_decks(monkeypatch, tmp_path):
    seen = []

    class Stop(Exception):
        pass

    def fake_run(deck, workdir, name, **kwargs):
        seen.append((name, deck.splitlines()[0], deck.split("wrdata ")[1].split()[0]))
        raise Stop

    monkeypatch.setattr(common, "run_ngspice", fake_run)
    monkeypatch.setattr(common, "netlist_text", lambda *a, **k: "* cells")
    monkeypatch.setattr(common, "header_text", lambda: "* header")
    for hold, tag in ((None, "mid"), (0.45, "low"), (0.75, "high")):
        with pytest.raises(Stop):
            pump.run_charge(tmp_path, 1.2, hold, tag)
    names, titles, files = zip(*seen)
    assert names == ("pump_charge_mid", "pump_charge_low", "pump_charge_high")
    assert files == ("pump_charge_mid.txt", "pump_charge_low.txt", "pump_charge_high.txt")
    assert titles[0].endswith("0.600 V") and titles[1].endswith("0.450 V")
