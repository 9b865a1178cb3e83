# ==============================================================================
#  test_vcooff.py       judge of the vco-off detector bench
# ==============================================================================
import numpy as np
import pytest

from meas import vcooff
from meas.common import MeasureError

VDD = 1.2
DIVIDER = 2.0e9


def waves(t, ok=0.0, margin=0.018, tank=0.002, divider_swing=0.3):
    """Bench waveforms: amp_ok at OK, pr above pk by MARGIN, a tank of TANK peak and
    a divider on its own at DIVIDER of DIVIDER_SWING peak."""
    pk = np.full_like(t, 0.33)
    output = divider_swing * np.sin(2 * np.pi * DIVIDER * t)
    tank_wave = 0.5 * tank * np.sin(2 * np.pi * 2 * DIVIDER * t)
    return {"amp_ok": np.full_like(t, ok), "xamp.pk": pk, "xamp.pr": pk + margin,
            "tank_p": 0.9 + tank_wave, "tank_n": 0.9 - tank_wave,
            "div_ip": 0.6 + output / 2, "div_in": 0.6 - output / 2}


def test_quiet_detector_reads_low():
    t = np.arange(0, vcooff.STOP, 2e-12)
    level, margin, tank, frequency = vcooff.judge(t, waves(t), VDD)
    assert level == pytest.approx(0.0, abs=1e-9)
    assert margin == pytest.approx(0.018, rel=1e-6)
    assert tank == pytest.approx(0.002, rel=1e-2)
    assert frequency == pytest.approx(DIVIDER, rel=1e-3)


def test_detector_high_on_the_divider_alone_reads_high():
    t = np.arange(0, vcooff.STOP, 2e-12)
    level, _, _, _ = vcooff.judge(t, waves(t, ok=VDD), VDD)
    assert level == pytest.approx(1.0)


def test_a_trip_before_the_settling_time_is_left_out():
    t = np.arange(0, vcooff.STOP, 2e-12)
    given = waves(t)
    given["amp_ok"] = np.where(t < 1e-9, VDD, 0.0)
    level, _, _, _ = vcooff.judge(t, given, VDD)
    assert level == pytest.approx(0.0, abs=1e-9)


def test_a_still_divider_gives_no_frequency():
    t = np.arange(0, vcooff.STOP, 2e-12)
    _, _, _, frequency = vcooff.judge(t, waves(t, divider_swing=0.01), VDD)
    assert frequency is None


def test_a_short_run_fails():
    t = np.arange(0, 2e-9, 2e-12)
    with pytest.raises(MeasureError):
        vcooff.judge(t, waves(t), VDD)


def test_a_broken_waveform_fails():
    t = np.arange(0, vcooff.STOP, 2e-12)
    given = waves(t)
    given["xamp.pk"][100] = np.nan
    with pytest.raises(MeasureError):
        vcooff.judge(t, given, VDD)


def test_the_bench_is_listed():
    import measure
    assert "vcooff" in measure.BENCHES
