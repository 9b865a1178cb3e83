# ==============================================================================
#  test_power.py        supply split and block power of the whole deck
# ==============================================================================
import re

import numpy as np
import pytest

from meas import loop, power
from meas.common import MeasureError

T = power.T_REF

TOP = """* top
.subckt synth_core a b
+ vdd vss
xone a n1 vdd vss one
xtwo n1 b vdd vdd vss two
xcap a b vss cap
.ends synth_core
"""


# ------------------------------------------------------------------------------
#  Split top
# ------------------------------------------------------------------------------
def test_split_puts_each_block_on_its_own_port():
    text = power.split_top(TOP, {"first": ("xone",), "second": ("xtwo",)})
    assert ".subckt synth_core_split a b" in text
    assert "+ vdd_first vdd_second" in text
    assert "xone a n1 vdd_first vss one" in text
    assert "xtwo n1 b vdd_second vdd_second vss two" in text
    assert "xcap a b vss cap" in text
    assert text.rstrip().endswith(".ends synth_core_split")


def test_split_of_the_real_top_leaves_no_instance_on_vdd():
    text = power.split_top(loop.TOP.read_text())
    body = [line for line in text.splitlines() if line.lower().startswith("x")]
    assert body and not any(" vdd " in f" {line} " for line in body)
    for block in power.BLOCKS:
        assert re.search(rf"\bvdd_{block}\b", text)


def test_split_fails_on_an_unmetered_or_missing_instance():
    with pytest.raises(MeasureError, match="in no block"):
        power.split_top(TOP, {"first": ("xone",)})
    with pytest.raises(MeasureError, match="missing"):
        power.split_top(TOP, {"first": ("xone",), "second": ("xtwo", "xthree")})
    with pytest.raises(MeasureError, match="not on vdd"):
        power.split_top(TOP, {"first": ("xone",), "second": ("xtwo", "xcap")})
    with pytest.raises(MeasureError, match="headers"):
        power.split_top("xone a vdd one\n", {"first": ("xone",)})


def test_deck_feeds_each_block_from_its_own_source(tmp_path):
    split = tmp_path / "split.sp"
    deck = power.deck_text(tmp_path / "logic.vvp", 1.2,
                           dict(band=5, vtune=0.6849, gain=967, trim=64), split)
    assert f".include {split}" in deck and f".include {loop.TOP}" not in deck
    for block in power.BLOCKS:
        assert f"vsup_{block} vdd_{block} 0 pwl(0 0 2n {{vdd}})" in deck
    assert re.search(r"wide vdd 0 (vdd_\w+ )+synth_core_split", deck)
    assert "alter @vfreeze" not in deck
    assert f"stop when time > {power.ALIGN:g}" in deck


def test_replace_once_fails_unless_exactly_one_copy():
    assert power.replace_once("a b", "a", "c") == "c b"
    with pytest.raises(MeasureError):
        power.replace_once("a b", "x", "c")
    with pytest.raises(MeasureError):
        power.replace_once("a a", "a", "c")


# ------------------------------------------------------------------------------
#  Power figures
# ------------------------------------------------------------------------------
def test_window_power_of_a_known_current():
    t = np.linspace(0, 40e-9, 4001)
    # a source that delivers 2 mA reads -2 mA
    assert power.window_power(t, np.full_like(t, -2e-3), 1.2, 8e-9, 16e-9) == pytest.approx(2.4e-3)
    square = np.where((t % 8e-9) < 2e-9, -4e-3, 0.0)
    assert power.window_power(t, square, 1.2, 8e-9, 32e-9) == pytest.approx(1.2e-3, rel=0.02)


def test_window_power_needs_samples_over_the_window():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        power.window_power(t, np.zeros_like(t), 1.2, 5e-9, 20e-9)
    with pytest.raises(MeasureError):
        power.window_power(np.array([0.0, 1e-9]), np.zeros(2), 1.2, 0.0, 1e-9)


def test_cycle_totals_keep_the_order_of_the_cycles():
    t = np.linspace(0, 4 * T, 8001)
    first = np.where(t < 2 * T, -1e-3, -3e-3)
    second = np.full_like(t, -1e-3)
    totals = power.cycle_totals(t, [first, second], 1.0, 0.0, 4)
    assert totals == pytest.approx([2e-3, 2e-3, 4e-3, 4e-3], rel=1e-3)
    totals = power.cycle_totals(t, [first[::-1], second], 1.0, 0.0, 4)
    assert totals == pytest.approx([4e-3, 4e-3, 2e-3, 2e-3], rel=1e-3)


def test_block_powers_name_every_source_and_check_the_count():
    blocks = {"first": ("xone",), "second": ("xtwo",)}
    t = np.linspace(0, 10e-9, 1001)
    currents = [np.full_like(t, -1e-3), np.full_like(t, -3e-3), np.full_like(t, -1e-6)]
    powers = power.block_powers(t, currents, 1.2, 0.0, 10e-9, blocks)
    assert list(powers) == ["first", "second", "control pins"]
    assert powers["second"] == pytest.approx(3.6e-3)
    with pytest.raises(MeasureError):
        power.block_powers(t, currents[:2], 1.2, 0.0, 10e-9, blocks)


def test_table_shares_add_up():
    lines = power.table_lines({"vco": 3e-3, "cml_div2": 1e-3}, {"vco": ("xvco",),
                                                                "cml_div2": ("xdiv",)})
    assert lines[1].split()[-2:] == ["3.000", "75.0"]
    assert lines[-1].split()[-2:] == ["4.000", "100.0"]
