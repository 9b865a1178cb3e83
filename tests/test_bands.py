# ==============================================================================
#  test_bands.py        band order count and code schedule
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import bands, vco               # noqa: E402
from meas.common import MeasureError      # noqa: E402


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------
def ladder(step=48e6, bottom=3.78e9, codes=8):
    return [bottom + step * k for k in range(codes)]


def swapped(frequencies):
    """Frequencies of the codes with their three bits read in reverse order."""
    return [frequencies[int(f"{code:03b}"[::-1], 2)] for code in range(len(frequencies))]


# ------------------------------------------------------------------------------
#  Order count
# ------------------------------------------------------------------------------
def test_clean_ladder_has_no_error():
    assert bands.order_errors(ladder()) == 0


def test_bit_reversed_codes_step_back_three_times():
    # codes 0..7 land on bands 0 4 2 6 1 5 3 7
    assert bands.order_errors(swapped(ladder())) == 3


def test_step_down_counts_once():
    # the swapped pair's neighbours step by two units and pass
    frequencies = ladder()
    frequencies[4], frequencies[5] = frequencies[5], frequencies[4]
    assert bands.order_errors(frequencies) == 1


def test_short_step_counts_and_threshold_is_inclusive():
    frequencies = ladder()
    frequencies[3] = frequencies[2] + bands.MIN_STEP - 1e3
    assert bands.order_errors(frequencies) == 1
    frequencies[3] = frequencies[2] + bands.MIN_STEP
    assert bands.order_errors(frequencies) == 0


def test_repeated_code_counts():
    frequencies = ladder()
    frequencies[6] = frequencies[5]
    assert bands.order_errors(frequencies) == 1


def test_least_clean_step_passes():
    # 41 MHz, the least step of the clean design, is twice the rule
    assert bands.order_errors(ladder(step=41e6)) == 0
    assert bands.order_errors(ladder(step=19e6)) == 7


def test_threshold_argument():
    assert bands.order_errors(ladder(step=30e6), min_step=35e6) == 7


@pytest.mark.parametrize("frequencies", [[], [4e9], [4e9, np.nan], [4e9, 0.0], [[4e9, 4.1e9]]])
def test_bad_input_raises(frequencies):
    with pytest.raises(MeasureError):
        bands.order_errors(frequencies)


# ------------------------------------------------------------------------------
#  Schedule
# ------------------------------------------------------------------------------
def test_schedule_steps_every_code_upwards():
    segments = bands.schedule(0.6)
    assert [s[0] for s in segments] == list(vco.BANDS)
    assert all(s[1] == 0.6 for s in segments)
    assert segments[0][2] == pytest.approx(bands.START_SETTLE)
    for before, after in zip(segments, segments[1:]):
        assert after[2] - before[3] == pytest.approx(bands.BAND_SETTLE)
    assert all(s[3] - s[2] == pytest.approx(bands.WINDOW) for s in segments)


def test_schedule_drives_the_band_bits():
    # one vtune level, so only the bits switch, at the end of each window
    segments = bands.schedule(0.6)
    text = vco.control_text(1.2, segments)
    assert "vvt vt_s vss pwl(0 0.6)" in text
    b2 = next(line for line in text.splitlines() if line.startswith("vb2 "))
    assert f"{segments[3][3]:.6g} 0 " in b2
