# ==============================================================================
#  test_isf.py          ISF and phase-noise arithmetic
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import isf                      # noqa: E402
from meas.common import MeasureError      # noqa: E402

PERIOD = 250e-12


# ------------------------------------------------------------------------------
#  Helpers
# ------------------------------------------------------------------------------
def edges(count=200, drift=0.0, steps=(), slope=0.0):
    """Rising crossings of a clock whose period grows by DRIFT a cycle; each step
    (time, phase) advances the phase by that many radians after that time, and
    SLOPE (rad/s) adds a phase ramp over the whole run."""
    n = np.arange(count)
    t = n * PERIOD + 0.5 * drift * n * n
    shifted = t - slope * t / (2 * np.pi) * PERIOD
    for time, phase in steps:
        shifted = shifted - np.where(t > time, phase / (2 * np.pi) * PERIOD, 0.0)
    return shifted, t


# ------------------------------------------------------------------------------
#  Shift from crossings
# ------------------------------------------------------------------------------
def test_shift_known_step():
    kicked, reference = edges(steps=[(20e-9, 0.004)])
    shift, slope = isf.kick_shift(kicked, reference, 20e-9, 1.5e-9, 4e-9, quiet=2.5e-9)
    assert shift == pytest.approx(0.004, rel=1e-3)
    assert slope == pytest.approx(0.0, abs=1.0)


def test_shift_sign_is_advance():
    kicked, reference = edges(steps=[(20e-9, -0.002)])
    shift, _ = isf.kick_shift(kicked, reference, 20e-9, 1.5e-9, 4e-9, quiet=2.5e-9)
    assert shift == pytest.approx(-0.002, rel=1e-3)


def test_shift_ignores_drift_shared_with_reference():
    kicked, reference = edges(drift=2e-16, steps=[(20e-9, 0.003)])
    shift, _ = isf.kick_shift(kicked, reference, 20e-9, 1.5e-9, 4e-9, quiet=2.5e-9)
    assert shift == pytest.approx(0.003, rel=2e-3)


def test_shift_removes_earlier_ramp():
    # an earlier kick still drifting at 0.3 mrad/ns reads as no shift
    kicked, reference = edges(slope=0.3e6)
    shift, slope = isf.kick_shift(kicked, reference, 20e-9, 1.5e-9, 4e-9, quiet=2.5e-9)
    assert shift == pytest.approx(0.0, abs=2e-6)
    assert slope == pytest.approx(0.3e6, rel=1e-2)


def test_shift_needs_common_start():
    kicked, reference = edges()
    with pytest.raises(MeasureError):
        isf.kick_shift(kicked + 5e-12, reference, 20e-9, 1.5e-9, 4e-9)


def test_slow_shift():
    kicked, reference = edges(count=400, steps=[(20e-9, 0.002), (30e-9, 0.001)])
    assert isf.slow_shift(kicked, reference, 20e-9, 45e-9) == pytest.approx(0.001, rel=1e-3)


def test_slow_shift_needs_common_start():
    kicked, reference = edges(count=400, steps=[(20e-9, 0.002)])
    with pytest.raises(MeasureError):
        isf.slow_shift(kicked + 5e-12, reference, 20e-9, 45e-9)


def test_kick_phase():
    reference = np.arange(10) * PERIOD
    assert isf.kick_phase(reference, 3.25 * PERIOD) == pytest.approx(np.pi / 2)
    with pytest.raises(MeasureError):
        isf.kick_phase(reference, -1e-12)
    with pytest.raises(MeasureError):
        isf.kick_phase(reference, 0.5 * PERIOD)


def test_kick_phase_ignores_the_kicked_cycle():
    # the crossing after the kick has moved, the one before and its period have not
    crossings = np.arange(10) * PERIOD
    crossings[4:] -= 0.01 * PERIOD
    assert isf.kick_phase(crossings, 3.5 * PERIOD) == pytest.approx(np.pi)


def test_periodic_reference_continues_the_period():
    kicked, reference = edges(count=300, steps=[(40e-9, 0.004)])
    grid = isf.periodic_reference(kicked, 10e-9, 30e-9)
    assert grid.size == kicked.size
    assert grid[0] == kicked[0]
    assert np.allclose(np.diff(grid), PERIOD, rtol=1e-9)
    shift, _ = isf.kick_shift(kicked, grid, 40e-9, 1.5e-9, 4e-9, quiet=2.5e-9)
    assert shift == pytest.approx(0.004, rel=1e-3)


def test_periodic_reference_removes_a_frequency_offset():
    # a grid 20 ppm off the period, and a slow chirp fitted away from the kick
    kicked, _ = edges(count=300, steps=[(40e-9, 0.003)])
    grid = kicked[0] + (1 + 2e-5) * PERIOD * np.arange(kicked.size)
    shift, _ = isf.kick_shift(kicked, grid, 40e-9, 1.5e-9, 4e-9, quiet=2.5e-9)
    assert shift == pytest.approx(0.003, abs=1e-6)
    kicked, _ = edges(count=300, drift=1e-18, steps=[(40e-9, 0.003)])
    grid = isf.periodic_reference(kicked, 25e-9, 35e-9)
    shift, _ = isf.kick_shift(kicked, grid, 40e-9, 1.5e-9, 4e-9, quiet=2.5e-9)
    assert shift == pytest.approx(0.003, abs=1e-5)


def test_periodic_reference_needs_cycles():
    kicked, _ = edges()
    with pytest.raises(MeasureError):
        isf.periodic_reference(kicked, 10e-9, 11e-9)


def test_plan_spreads_each_node_over_the_cycle():
    plan = isf.kick_plan(PERIOD)
    for node, count in (("outp", isf.KICKS), ("tail", isf.TAIL_KICKS)):
        fractions = sorted(f for n, q, f, _ in plan
                           if n == node and q in (isf.CHARGE, isf.TAIL_CHARGE))
        assert len(fractions) == count
        assert max(np.diff(fractions + [fractions[0] + 1])) < 2.5 / count
    times = [t for *_, t in plan]
    assert np.all(np.diff(times) > isf.SPACING - PERIOD)
    assert len(plan) - isf.NULLS <= 50


def test_kick_run_is_unkicked_while_the_lone_kicks_are_read():
    lone = isf.lone_plan()
    last = max(t for *_, t in lone) + isf.SLOW_WAIT
    assert last < isf.LONE_STOP
    first = min(t for *_, t in isf.kick_plan(PERIOD))
    assert first - isf.REFERENCE_SPAN > lone[-1][3] + isf.SPACING
    assert first - 0.5 * PERIOD > isf.LONE_STOP


# ------------------------------------------------------------------------------
#  ISF moments
# ------------------------------------------------------------------------------
def test_isf_value():
    assert isf.isf_value(0.005, 10e-15, 1e-12) == pytest.approx(0.5)


def test_moments_of_a_sine():
    phases = np.random.default_rng(1).uniform(0, 2 * np.pi, 400)
    dc, rms = isf.isf_moments(phases, 0.2 + np.cos(phases))
    assert dc == pytest.approx(0.2, abs=1e-3)
    assert rms == pytest.approx(np.sqrt(0.04 + 0.5), abs=2e-3)


def test_harmonic_powers_sum_to_mean_square():
    phase = 2 * np.pi * np.arange(16) / 16
    values = 0.1 + 0.8 * np.sin(phase) + 0.3 * np.cos(2 * phase)
    powers = isf.harmonic_powers(values)
    assert powers[0] == pytest.approx(0.01)
    assert powers[1] == pytest.approx(0.32)
    assert powers[2] == pytest.approx(0.045)
    assert powers.sum() == pytest.approx(np.mean(values ** 2))


# ------------------------------------------------------------------------------
#  Phase noise
# ------------------------------------------------------------------------------
def test_phase_noise_formula():
    # Gamma_rms^2 = 0.5, qmax 1 pC, 1e-22 A^2/Hz at 1 MHz
    value = isf.phase_noise(0.5 * 1e-22, 1e-12, 1e6)
    expected = 10 * np.log10(0.5 / 1e-24 * 1e-22 / (8 * np.pi ** 2 * 1e12))
    assert value == pytest.approx(expected)
    assert isf.phase_noise(0.5 * 1e-22, 1e-12, 1e7) == pytest.approx(expected - 20)


def test_cyclostationary_white_and_flicker():
    phase = 2 * np.pi * np.arange(16) / 16
    gamma = 0.3 + np.cos(phase)
    white = np.full(16, 2e-22)
    assert isf.cyclostationary(gamma, white, np.zeros(16)) == \
        pytest.approx(2e-22 * (0.09 + 0.5))
    # flicker reaches the phase through the mean of the ISF only
    flicker = np.full(16, 4e-20)
    assert isf.cyclostationary(gamma, np.zeros(16), flicker) == pytest.approx(0.09 * 4e-20)
    # a source that is on only while the ISF is positive
    gate = (np.cos(phase) > 0).astype(float)
    assert isf.cyclostationary(np.cos(phase), white * gate, np.zeros(16)) == \
        pytest.approx(2e-22 * np.mean(np.cos(phase) ** 2 * gate))


def test_stationary_weights_each_harmonic():
    phase = 2 * np.pi * np.arange(16) / 16
    gamma = 0.5 + np.sin(phase) + 0.5 * np.sin(3 * phase)
    value = isf.stationary(gamma, lambda n: 1e-22 / n ** 2)
    assert value == pytest.approx(1e-22 * (0.5 + 0.125 / 9))


def test_corner_offset():
    offsets = (1e3, 1e4, 1e5, 1e6, 1e7)
    flicker = [1e3, 1e2, 1e1, 1e0, 1e-1]
    assert isf.corner_offset(offsets, flicker, [1.0] * 5) == pytest.approx(1e6)
    assert np.isnan(isf.corner_offset(offsets, flicker, [1e4] * 5))


def test_split_density():
    frequency = np.array([1e3, 1e6, 1e9, 1e10])
    density = np.array([[1e-18 + 1e-22, 1e-21 + 1e-22, 1e-22, 1.1e-22]])
    white, flicker = isf.split_density(frequency, density, offsets=(1e3, 1e6))
    assert white[0] == pytest.approx(1e-22)
    assert flicker[0] == pytest.approx([1e-18, 1e-21])


def test_phase_density_at_the_output_clock():
    # S_phi is twice L, and halving the clock takes 6.02 dB
    weighted, qmax, offset = 1e-22, 1e-12, 1e6
    density = isf.phase_density([weighted], qmax, offsets=[offset])[0]
    level = isf.phase_noise(weighted, qmax, offset)
    assert 10 * np.log10(density / 2) == pytest.approx(level - 20 * np.log10(2))
    assert isf.phase_density([weighted], qmax, offsets=[offset], divide=1)[0] == \
        pytest.approx(4 * density)


def test_offsets_hold_the_printed_decades():
    for offset in isf.DECADES:
        assert isf.OFFSETS[isf.nearest(offset)] == pytest.approx(offset)
    assert isf.OFFSETS[0] == pytest.approx(1e3) and isf.OFFSETS[-1] == pytest.approx(1e8)


def test_split_density_between_points():
    # a pure 1/f excess is read on log scales between the simulated points
    frequency = np.array([1e3, 1e4, 1e9])
    density = np.array([[1e-18 + 1e-22, 1e-19 + 1e-22, 1e-22]])
    _, flicker = isf.split_density(frequency, density, offsets=(10 ** 3.5,))
    assert flicker[0, 0] == pytest.approx(1e-18 / 10 ** 0.5, rel=2e-3)


# ------------------------------------------------------------------------------
#  Bias block's share
# ------------------------------------------------------------------------------
def test_bias_density_is_the_excess_of_the_fed_mirror():
    ideal = np.array([[4e-20, 1e-22, 2e-22]])
    fed = np.array([[3e-19, 3e-22, 1.9e-22]])
    assert isf.bias_density(fed, ideal).ravel() == pytest.approx([2.6e-19, 2e-22, 0.0])


def test_flicker_and_floor():
    frequency = np.logspace(3, 10, 36)
    density = 2e-13 / frequency + 4e-19
    a, b = isf.flicker_and_floor(frequency, density)
    assert a == pytest.approx(2e-13, rel=1e-6)
    assert b == pytest.approx(4e-19, rel=1e-6)
    with pytest.raises(MeasureError):
        isf.flicker_and_floor(frequency, density, band=(1e3, 2e3))


def test_bias_outputs_feed_one_point_each():
    blocks = isf.bias_outputs(16)
    assert blocks == [[f"ob{k}" for k in range(8)], [f"ob{k}" for k in range(8, 16)]]
    assert isf.bias_outputs(10)[1] == ["ob8", "ob9"] + ["bh1"] * 6


def test_bias_and_diode_add_when_the_mirror_gain_is_shared():
    # the tail's gain from its gate moves over the cycle, and both sources see it
    phase = 2 * np.pi * np.arange(16) / 16
    gain = (1 + 0.2 * np.cos(phase)) ** 2
    gamma = 0.45 + 0.3 * np.cos(phase)
    frequency = np.logspace(3, 10, 36)
    diode = gain[:, None] * (1e-13 / frequency + 1e-22)
    bias = gain[:, None] * (3e-13 / frequency + 4e-22 / (1 + (frequency / 1e7) ** 2))
    fed = diode + bias

    def weighted(density):
        white, flicker = isf.split_density(frequency, density)
        return isf.cyclostationary(gamma, white, flicker[:, isf.nearest(1e6)])

    share = weighted(isf.bias_density(fed, diode))
    assert share + weighted(diode) == pytest.approx(weighted(fed), rel=1e-6)


VCO_TEXT = """.subckt vco outp outn vtune b0 b1 b2 en ib vdd vss
xmdio  ib    ib    vss   vss   sg13_lv_nmos  w=1.2u  l=0.3u
{filter}xmtl   tail  {gate}   vss   vss   sg13_lv_nmos  w=1.2u  l=0.3u   m=122
.ends vco
"""


def test_mirror_filter():
    plain = VCO_TEXT.format(filter="", gate="ib")
    assert isf.mirror_filter(plain) is None
    assert isf.device_line(plain, "xmtl") == "sg13_lv_nmos  w=1.2u  l=0.3u   m=122"
    lines = ("xrfl   ib    ibf   vss         rhigh         w=0.5u  l=735u\n"
             "xcfl   ibf   vss               cap_cmim      w=25.8u l=25.8u\n")
    filtered = VCO_TEXT.format(filter=lines, gate="ibf")
    assert isf.mirror_filter(filtered) == ("rhigh         w=0.5u  l=735u",
                                           "cap_cmim      w=25.8u l=25.8u")
    with pytest.raises(MeasureError):
        isf.mirror_filter(VCO_TEXT.format(filter="", gate="ibf"))


def test_spice_number():
    assert isf.spice_number("1.2n") == pytest.approx(1.2e-9)
    assert isf.spice_number("50f") == pytest.approx(50e-15)
    assert isf.spice_number("2.5") == 2.5
    assert isf.spice_number("3meg") == 3e6


def test_next_bands():
    low = [(0.3, 3.9e9), (0.9, 4.0e9)]
    high = [(0.3, 4.1e9), (0.9, 4.2e9)]
    assert isf.next_bands(low, 5, 0, 7) == (6, 7)
    assert isf.next_bands(high, 5, 0, 7) == (0, 4)
    assert isf.next_bands(high, 6, 6, 7) == (6, 5)
