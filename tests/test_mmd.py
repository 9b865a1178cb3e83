# ==============================================================================
#  test_mmd.py          MMD cycle counting and sequence checks
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import mmd  # noqa: E402
from meas.common import MeasureError  # noqa: E402

PERIOD = 1 / 2.05e9
DELAY = 90e-12


def waveform_edges(lengths, start_cycle=3, period=PERIOD, delay=DELAY):
    """Clock edges and out edges for a divider producing LENGTHS."""
    total = start_cycle + sum(lengths) + 3
    clk = np.arange(total) * period
    index = start_cycle + np.concatenate([[0], np.cumsum(lengths)])
    return clk, clk[index] + delay


# ------------------------------------------------------------------------------
#  counting
# ------------------------------------------------------------------------------
def test_counts_known_sequence():
    lengths = [16, 15, 15, 16, 17, 16, 17]
    clk, out = waveform_edges(lengths)
    assert list(mmd.cycle_counts(clk, out)) == lengths


def test_counts_ignore_out_delay_within_a_period():
    lengths = [15, 16, 17]
    for delay in (5e-12, 0.9 * PERIOD):
        clk, out = waveform_edges(lengths, delay=delay)
        assert list(mmd.cycle_counts(clk, out)) == lengths


def test_slip_of_one_count_is_caught():
    commanded = mmd.expected_lengths([15, 16, 16, 17, 16])
    produced = list(commanded)
    produced[3] += 1
    clk, out = waveform_edges(produced)
    assert mmd.count_errors(mmd.cycle_counts(clk, out), commanded) == 1


def test_swapped_order_is_caught():
    commanded = mmd.expected_lengths([15, 16, 17, 16])
    produced = [16, 16, 15, 17, 16]
    assert produced != commanded
    clk, out = waveform_edges(produced)
    assert mmd.count_errors(mmd.cycle_counts(clk, out), commanded) == 2


def test_matching_sequence_has_no_errors():
    commanded = mmd.expected_lengths(mmd.PATTERN)
    clk, out = waveform_edges(commanded)
    assert mmd.count_errors(mmd.cycle_counts(clk, out), commanded) == 0


def test_missing_cycles_count_as_errors():
    commanded = mmd.expected_lengths([15, 16, 17, 16])
    clk, out = waveform_edges(commanded[:3])
    assert mmd.count_errors(mmd.cycle_counts(clk, out), commanded) == 2


def test_latency_shifts_the_commands():
    assert mmd.expected_lengths([15, 17]) == [16, 15, 17]
    assert mmd.expected_lengths([15, 17], latency=0) == [15, 17]


# ------------------------------------------------------------------------------
#  timing helpers
# ------------------------------------------------------------------------------
def test_delays_after_latest_reference():
    reference = np.array([0.0, 10e-9, 20e-9])
    events = np.array([1.5e-9, 15.0e-9, 20.2e-9])
    assert np.allclose(mmd.delays_after(reference, events), [1.5e-9, 5.0e-9, 0.2e-9])


def test_schedule_follows_out_edges():
    times, levels = mmd.control_schedule(1e-9, PERIOD, [15, 16, 17], [0.2e-9, 5e-9])
    out = 1e-9 + PERIOD * np.array([0, 16, 31])
    assert np.allclose(times, out + [0.2e-9, 5e-9, 0.2e-9])
    assert levels == [15, 16, 17]


def test_anchor_is_the_nearest_edge():
    out = np.array([1e-9, 9e-9, 17e-9])
    assert mmd.anchor_index(out, 9.1e-9, PERIOD) == 1
    with pytest.raises(MeasureError):
        mmd.anchor_index(out, 13e-9, PERIOD)


# ------------------------------------------------------------------------------
#  missing or garbled input
# ------------------------------------------------------------------------------
def test_too_few_out_edges_fail():
    clk, out = waveform_edges([16])
    with pytest.raises(MeasureError):
        mmd.cycle_counts(clk, out[:1])
    with pytest.raises(MeasureError):
        mmd.cycle_counts(clk, [])


def test_garbled_edges_fail():
    clk, out = waveform_edges([16, 15])
    with pytest.raises(MeasureError):
        mmd.cycle_counts(clk, out[::-1])
    bad = out.copy()
    bad[1] = np.nan
    with pytest.raises(MeasureError):
        mmd.cycle_counts(clk, bad)


def test_clock_not_spanning_out_fails():
    clk, out = waveform_edges([16, 15])
    with pytest.raises(MeasureError):
        mmd.cycle_counts(clk[:10], out)


def test_unknown_modulus_fails():
    with pytest.raises(MeasureError):
        mmd.expected_lengths([15, 18])
    with pytest.raises(MeasureError):
        mmd.count_errors([], [])
    with pytest.raises(MeasureError):
        mmd.delays_after([1e-9], [0.5e-9])


# ------------------------------------------------------------------------------
#  transistor count
# ------------------------------------------------------------------------------
NETLIST = """
.subckt inner a b vdd vss s=1
xmp1 b a vdd vdd sg13_lv_pmos w={1e-6*s} l=0.13u  $ note
xmn1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends inner
.subckt mmd clk mod15 mod17 out vdd vss
x1 clk n1 vdd vss inner
x2 n1 out vdd vss inner s=0.5
* xm9 commented out sg13_lv_nmos
xm3 out clk vss vss sg13_lv_nmos w=1u l=0.13u
.ends mmd
"""


def test_transistor_count_expands_instances():
    assert mmd.transistor_count(NETLIST) == 5


def test_transistor_count_rejects_unknown_cells():
    with pytest.raises(MeasureError):
        mmd.transistor_count(NETLIST.replace("x2 n1 out vdd vss inner", "x2 n1 out vdd vss other"))
    with pytest.raises(MeasureError):
        mmd.transistor_count(NETLIST, top="missing")
