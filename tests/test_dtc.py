# ==============================================================================
#  test_dtc.py          checks of the DTC and BB_TRIM measurements
# ==============================================================================
import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import dtc  # noqa: E402
from meas.common import MeasureError  # noqa: E402

CODES = np.arange(128)


def square(time, edges, width, rise=20e-12):
    """Unit-height pulses of WIDTH starting at EDGES, with linear edges."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - width) / rise, 0, 1)
    return wave


# ------------------------------------------------------------------------------
#  Edge delays
# ------------------------------------------------------------------------------
def test_edge_delays_known():
    time = np.arange(0, 40e-9, 1e-12)
    starts = np.array([2e-9, 10e-9, 18e-9, 26e-9])
    delays = np.array([1.2e-9, 0.7e-9, 2.1e-9, 1.5e-9])
    v_in = square(time, starts, 4e-9)
    v_out = square(time, starts + delays, 4e-9)
    found_starts, found = dtc.edge_delays(time, v_in, time, v_out, 0.5, 3e-9)
    assert found_starts == pytest.approx(starts + 10e-12, abs=1e-13)
    assert found == pytest.approx(delays, abs=1e-13)


def test_edge_delays_ignore_falling_output():
    time = np.arange(0, 12e-9, 1e-12)
    v_in = square(time, [2e-9], 4e-9)
    v_out = 1 - square(time, [2.5e-9], 1e-9)
    _, found = dtc.edge_delays(time, v_in, time, v_out, 0.5, 3e-9)
    assert found == pytest.approx([1.5e-9], abs=1e-13)


def test_edge_delays_missing_or_extra_edge():
    time = np.arange(0, 20e-9, 1e-12)
    v_in = square(time, [2e-9, 10e-9], 4e-9)
    with pytest.raises(MeasureError):
        dtc.edge_delays(time, v_in, time, square(time, [3e-9], 4e-9), 0.5, 3e-9)
    with pytest.raises(MeasureError):
        glitch = square(time, [3e-9, 11e-9, 12e-9], 0.5e-9)
        dtc.edge_delays(time, v_in, time, glitch, 0.5, 3e-9)
    with pytest.raises(MeasureError):
        dtc.edge_delays(time, np.zeros_like(time), time, v_in, 0.5, 3e-9)


# ------------------------------------------------------------------------------
#  Code table
# ------------------------------------------------------------------------------
def test_code_table_any_order():
    truth = 100 + 7.0 * CODES + 0.01 * CODES ** 2
    for order in (CODES, CODES[::-1], (45 * CODES) % 128):
        assert dtc.code_table(order, truth[order]) == pytest.approx(truth)


def test_code_table_garbled():
    delays = 5.0 * CODES
    with pytest.raises(MeasureError):
        dtc.code_table(CODES[:-1], delays[:-1])
    repeated = CODES.copy()
    repeated[5] = 6
    with pytest.raises(MeasureError):
        dtc.code_table(repeated, delays)
    broken = delays.copy()
    broken[17] = np.nan
    with pytest.raises(MeasureError):
        dtc.code_table(CODES, broken)


# ------------------------------------------------------------------------------
#  Line figures
# ------------------------------------------------------------------------------
def test_span_step_insertion():
    figures = dtc.line_figures(400 + 5.0 * CODES)
    assert figures["span"] == pytest.approx(635.0)
    assert figures["mean_step"] == pytest.approx(5.0)
    assert figures["slope"] == pytest.approx(5.0)
    assert figures["insertion"] == pytest.approx(400.0)
    assert figures["inl"] == pytest.approx(0.0, abs=1e-9)
    assert figures["monotonic"]


def test_inl_of_known_bow():
    # A parabola centred on the range leaves (n - 63.5)^2 minus its mean after
    # the fit, which peaks at 4032.25 - 1365.25 = 2667 times the curvature.
    bow = (CODES - 63.5) ** 2 / 2667.0
    figures = dtc.line_figures(300 + 6.0 * CODES + 0.8 * bow)
    assert figures["inl"] == pytest.approx(0.8, rel=1e-6)
    assert figures["slope"] == pytest.approx(6.0, rel=1e-9)


def test_dnl_worst_in_both_orders():
    for first, second in ((0.5, -0.8), (-0.8, 0.5)):
        steps = np.full(127, 4.0)
        steps[10] += first * 4.0
        steps[100] += second * 4.0
        table = np.concatenate([[200.0], 200.0 + np.cumsum(steps)])
        figures = dtc.line_figures(table)
        assert figures["dnl"] == pytest.approx(0.7995, abs=1e-3)
        assert figures["step_max"] == pytest.approx(6.0)
        assert figures["step_min"] == pytest.approx(0.8)


def test_non_monotonic_flagged():
    table = 5.0 * CODES.astype(float)
    table[64] = table[62]
    figures = dtc.line_figures(table)
    assert not figures["monotonic"]
    assert figures["step_min"] < 0


def test_line_figures_garbled():
    with pytest.raises(MeasureError):
        dtc.line_figures([1.0, 2.0])
    with pytest.raises(MeasureError):
        dtc.line_figures(400 - 5.0 * CODES)
    broken = 5.0 * CODES
    broken[3] = np.inf
    with pytest.raises(MeasureError):
        dtc.line_figures(broken)


def test_codes_per_period():
    assert dtc.codes_per_period(4.0) == pytest.approx(492.3077 / 4.0, rel=1e-5)
    assert dtc.codes_per_period(8.0) == pytest.approx(61.538, rel=1e-4)
    for bad in (0.0, -3.0, float("nan")):
        with pytest.raises(MeasureError):
            dtc.codes_per_period(bad)


# ------------------------------------------------------------------------------
#  Code stimulus
# ------------------------------------------------------------------------------
def test_code_sources_levels():
    order = [5, 0, 127]
    text, cycles = dtc.code_sources(order, [f"d{bit}" for bit in range(7)], 1.2, 3e-9)
    assert cycles == dtc.WARMUP_CYCLES + 3
    lines = {line.split()[0]: line for line in text.splitlines()}
    # the sources are inverted, because each feeds a kit inverter
    bit0 = [float(v) for v in lines["vcode0"].split("pwl(")[1].rstrip(")").split()[1::2]]
    bit1 = [float(v) for v in lines["vcode1"].split("pwl(")[1].rstrip(")").split()[1::2]]
    assert bit0 == [0.0, 0.0, 1.2, 1.2, 0.0]
    assert bit1 == [0.0, 0.0, 1.2, 1.2, 0.0]
    times = [float(v) for v in lines["vcode1"].split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[1] == pytest.approx(2 * dtc.PERIOD + 3e-9)
    assert times[3] == pytest.approx(4 * dtc.PERIOD + 3e-9)


def test_code_sources_shorter_period():
    order = [5, 0, 127]
    text, _ = dtc.code_sources(order, [f"d{bit}" for bit in range(7)], 1.2, 1.5e-9, 6.5e-9)
    lines = {line.split()[0]: line for line in text.splitlines()}
    times = [float(v) for v in lines["vcode1"].split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[1] == pytest.approx(2 * 6.5e-9 + 1.5e-9)
    assert times[3] == pytest.approx(4 * 6.5e-9 + 1.5e-9)


def deck_times(text):
    """Input pulse (delay, width, period) and stop time of a sweep deck."""
    pulse = next(line for line in text.splitlines() if line.startswith("vclk"))
    fields = pulse.split("pulse(")[1].rstrip(")").split()
    delay, width, period = (float(fields[k].replace("p", "e-12")) for k in (2, 5, 6))
    stop = next(line for line in text.splitlines() if line.startswith(".tran")).split()[2]
    return delay, width, period, float(stop)


def test_deck_period_options(monkeypatch):
    monkeypatch.setattr(dtc.common, "header_text", lambda: "* header")
    monkeypatch.setattr(dtc.common, "netlist_text", lambda *args, **kwargs: "* cells")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    delay, width, period, stop = deck_times(dtc.deck("bb_trim", dtc.TRIM_ORDER))
    assert (delay, period) == (pytest.approx(4e-9), pytest.approx(8e-9))
    assert stop == pytest.approx((dtc.WARMUP_CYCLES + 128) * 8e-9 + 5e-9)

    delay, width, period, stop = deck_times(
        dtc.deck("bb_trim", dtc.TRIM_ORDER, 6.5e-9, 2.5e-9, 1.5e-9))
    assert delay == pytest.approx(2.5e-9)
    assert width == pytest.approx(6.5e-9 - 2.5e-9 - 40e-12)
    assert period == pytest.approx(6.5e-9)
    # the run stops before the input edge after the last code
    last = (dtc.WARMUP_CYCLES + 128) * 6.5e-9
    assert last < stop < last + 6.5e-9


def test_deck_rejects_timing_outside_period(monkeypatch):
    monkeypatch.setattr(dtc.common, "header_text", lambda: "* header")
    monkeypatch.setattr(dtc.common, "netlist_text", lambda *args, **kwargs: "* cells")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(MeasureError):
        dtc.deck("bb_trim", dtc.TRIM_ORDER, 4e-9, 4e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        dtc.deck("bb_trim", dtc.TRIM_ORDER, 4e-9, 1.5e-9, 4.5e-9)


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------
def test_main_runs_both_sweeps_at_once(monkeypatch, capsys):
    # each sweep waits for the other, so a serial bench would time out
    barrier = threading.Barrier(2, timeout=5)
    tables = {"dtc": 400 + 5.0 * CODES, "bb_trim": 50 + 2.0 * CODES}

    def sweep(line, order):
        barrier.wait()
        return tables[line].copy()

    monkeypatch.setattr(dtc, "sweep", sweep)
    dtc.main()
    out = capsys.readouterr().out
    assert "span_ps = 635\n" in out
    assert "trim_span_ps = 254\n" in out
    assert out.index("# code") < out.index("span_ps")
