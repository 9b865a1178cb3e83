# ==============================================================================
#  test_pwdet.py        checks of the PW_DET bench
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from meas import common, pump, pwdet  # noqa: E402
from meas.pump_deck import START  # noqa: E402

VDD = 1.2
THRESHOLD_PS = 300


def trapezoid(t, start, end, edge=20e-12, high=VDD):
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((end - t) / edge + 0.5, 0, 1)
    return high * np.minimum(rise, fall)


def bench_waves(threshold_ps=THRESHOLD_PS, hold_drops=False, clear_misses=None):
    """UP test pulses as planned, and a flag that rises after every pulse from
    THRESHOLD_PS and falls 0.1 ns after its clear."""
    pulse_times, _, _, hold_begin, hold_clear, stop = pwdet.pulse_plan()
    t = np.arange(0, stop, 1e-12)
    upt = np.zeros_like(t)
    widet = np.zeros_like(t)
    for k, (begin, width) in enumerate(zip(pulse_times, pwdet.PULSE_WIDTHS_PS)):
        upt += trapezoid(t, begin, begin + width * 1e-12)
        if width >= threshold_ps:
            end = begin + pwdet.CLEAR_AT + (1.7e-9 if k == clear_misses else 0.1e-9)
            widet += trapezoid(t, begin + width * 1e-12 + 0.1e-9, end)
    upt += trapezoid(t, hold_begin, hold_begin + pwdet.HOLD_WIDTH)
    hold_end = hold_begin + pwdet.HOLD_WIDTH + 0.5e-9 if hold_drops else hold_clear + 0.1e-9
    widet += trapezoid(t, hold_begin + 0.3e-9, hold_end)
    return t, upt, widet, pulse_times, hold_begin, hold_clear


# ------------------------------------------------------------------------------
#  Stimulus
# ------------------------------------------------------------------------------
def test_plan_one_slot_a_width_then_the_hold():
    pulse_times, up_events, clear_events, hold_begin, hold_clear, stop = pwdet.pulse_plan()
    count = len(pwdet.PULSE_WIDTHS_PS)
    assert pulse_times == pytest.approx([START + k * pwdet.PULSE_SLOT for k in range(count)])
    widths = [off - on for (on, _), (off, _) in zip(up_events[0:-2:2], up_events[1:-2:2])]
    assert np.array(widths) * 1e12 == pytest.approx(pwdet.PULSE_WIDTHS_PS)
    assert up_events[-2:] == [(hold_begin, 1), (hold_begin + pwdet.HOLD_WIDTH, 0)]
    assert clear_events[0] == (START - 1.5e-9, 0)
    assert clear_events[1] == (START + pwdet.CLEAR_AT, 1)
    assert clear_events[-2:] == [(hold_clear, 1), (hold_clear + 1e-9, 0)]
    assert hold_clear == pytest.approx(hold_begin + 12e-9)
    assert stop == pytest.approx(START + count * 5e-9 + 16e-9)


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------
def test_flag_threshold_and_hold_known():
    t, upt, widet, pulse_times, hold_begin, hold_clear = bench_waves()
    flag_ps, held = pwdet.pulse_figures(t, upt, widet, VDD / 2, pulse_times, hold_begin,
                                        hold_clear)
    assert flag_ps == pytest.approx(THRESHOLD_PS, abs=1)
    assert held


def test_flag_that_drops_is_not_held():
    t, upt, widet, pulse_times, hold_begin, hold_clear = bench_waves(hold_drops=True)
    flag_ps, held = pwdet.pulse_figures(t, upt, widet, VDD / 2, pulse_times, hold_begin,
                                        hold_clear)
    assert flag_ps == pytest.approx(THRESHOLD_PS, abs=1)
    assert not held


def test_clear_that_misses_fails():
    t, upt, widet, pulse_times, hold_begin, hold_clear = bench_waves(clear_misses=20)
    with pytest.raises(common.MeasureError):
        pwdet.pulse_figures(t, upt, widet, VDD / 2, pulse_times, hold_begin, hold_clear)


def test_missing_pulse_fails():
    t, upt, widet, pulse_times, hold_begin, hold_clear = bench_waves()
    with pytest.raises(common.MeasureError):
        pwdet.pulse_figures(t[t < hold_begin - 30e-9], upt[t < hold_begin - 30e-9],
                            widet[t < hold_begin - 30e-9], VDD / 2, pulse_times, hold_begin,
                            hold_clear)


def test_sweep_shares_the_pump_bench_functions():
    assert pwdet.flag_threshold is pump.flag_threshold
    assert pwdet.pulse_widths is pump.pulse_widths


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------
def captured_decks(monkeypatch):
    seen = {}

    class Stop(Exception):
        pass

    def fake_run(deck, workdir, name, **kwargs):
        seen[name] = deck
        raise Stop

    monkeypatch.setattr(common, "run_ngspice", fake_run)
    monkeypatch.setattr(common, "netlist_text", lambda *a, **k: "* cells")
    monkeypatch.setattr(common, "header_text", lambda: "* header")
    return seen, Stop


def test_deck_holds_pw_det_alone(monkeypatch, tmp_path):
    seen, stop = captured_decks(monkeypatch)
    with pytest.raises(stop):
        pwdet.run_pulses(tmp_path, VDD)
    lines = seen["pwdet_pulses"].splitlines()
    assert "xpwt upt 0 clr widet vdb 0 pw_det" in lines
    assert "cw_widet widet 0 4f" in lines
    assert "vdb vdb 0 {vdd}" in lines
    assert "xd2_upt upt upt_n vdb 0 sg13g2_inv_2" in lines
    assert "xd2_clr clr clr_n vdb 0 sg13g2_inv_2" in lines
    assert not [line for line in lines if line.startswith(("xpfd", "xcp", "xlf", "vdut"))]


def test_lock_deck_no_longer_holds_the_pulse_tests(monkeypatch, tmp_path):
    seen, stop = captured_decks(monkeypatch)
    with pytest.raises(stop):
        pump.run_lock(tmp_path, VDD, 0.0)
    deck = seen["pump_lock"]
    assert "xpwt" not in deck and "widet" not in deck and "upt" not in deck


def test_bench_is_registered():
    assert "pwdet" in measure.BENCHES


# ------------------------------------------------------------------------------
#  Planted faults
# ------------------------------------------------------------------------------
def test_latch_fault_patch_applies(patched_copy):
    text = patched_copy("pump_latch_no_hold.patch", "pw_det.sp").read_text()
    assert "xlw3   wide  clrn  vdd" in text and "xlwn1  wide  clrn  wlx" in text
    assert "wide  hold " not in text
