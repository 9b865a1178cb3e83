# ==============================================================================
#  test_detoffset.py    deck edit and judges of the detector offset bench
# ==============================================================================
import numpy as np
import pytest

from meas import common, detoffset
from meas.common import MeasureError

VDD = 1.2


def test_the_followers_move_to_the_lift_ports():
    text = detoffset.lifted_detector(common.circuit_text(detoffset.DETECTOR))
    assert text.lower().startswith(".subckt amp_det_lifted inp inn amp_ok ib vdd vss gp gn lp ln")
    assert "\nxmr1     vdd   lp    pk" in text
    assert "\nxmr2     vdd   ln    pk" in text
    assert "gp    pk" not in text and "gn    pk" not in text


def test_a_detector_without_its_followers_fails():
    text = common.circuit_text(detoffset.DETECTOR).replace("xmr2     vdd   gn", "xmr2     vdd   gx")
    with pytest.raises(MeasureError):
        detoffset.lifted_detector(text)


def test_the_deck_lifts_both_gates_together():
    deck = detoffset.offset_deck(common.circuit_text(detoffset.DETECTOR))
    assert "vlift lp gp 0" in deck
    assert "elift ln gn lp gp 1" in deck
    assert "xdet inp inn amp_ok ib vdd vss gp gn lp ln amp_det_lifted" in deck


def test_trip_lift_is_the_first_rise():
    lift = np.linspace(-0.06, 0.15, 1051)
    amp_ok = np.where(lift > 0.040, VDD, 0.0)
    assert detoffset.trip_lift(lift, amp_ok, VDD) == pytest.approx(0.040, abs=0.3e-3)


def test_a_detector_high_at_the_lowest_lift_fails():
    lift = np.linspace(-0.06, 0.15, 1051)
    with pytest.raises(MeasureError):
        detoffset.trip_lift(lift, np.full_like(lift, VDD), VDD)


def test_a_detector_that_never_trips_fails():
    lift = np.linspace(-0.06, 0.15, 1051)
    with pytest.raises(MeasureError):
        detoffset.trip_lift(lift, np.zeros_like(lift), VDD)


def test_summary_gives_mean_over_sigma(tmp_path):
    folders = []
    for k, value in enumerate((40.0, 50.0, 60.0)):
        folder = tmp_path / f"tt_sample_{k + 1}"
        folder.mkdir()
        (folder / "command.log").write_text(f"trip_lift_mv = {value}\n# measure detoffset\n")
        folders.append(folder)
    (line,) = detoffset.summary(folders)
    assert line == ("trip_lift_mv: 3 samples, mean 50.00, sigma 10.00, least 40.00, "
                    "mean over sigma 5.00")


def test_summary_without_figures_fails(tmp_path):
    (tmp_path / "command.log").write_text("# nothing\n")
    with pytest.raises(MeasureError):
        detoffset.summary([tmp_path])
