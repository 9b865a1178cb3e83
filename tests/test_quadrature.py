# ==============================================================================
#  test_quadrature.py   quadrature bench drive, sweep and judges
# ==============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from meas import common, divider, quadrature
from meas.common import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
NEIGHBOURS = ["circuits/c2c.sp", "circuits/out_gate.sp"]


# ------------------------------------------------------------------------------
#  Tank source
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", divider.FREQUENCIES)
def test_tank_resonates_at_the_drive_with_its_route(frequency):
    side, henry, farad = quadrature.tank_elements(frequency)
    total = farad + quadrature.TANK_ROUTE / 2
    assert 1 / (2 * np.pi * np.sqrt(henry * total)) == pytest.approx(frequency, rel=1e-9)
    assert 2 * side == pytest.approx(quadrature.COIL_Q * 2 * np.pi * frequency * henry)


def test_tank_loss_follows_the_coil_q():
    low, _, _ = quadrature.tank_elements(4.0e9, q=5.5)
    high, _, _ = quadrature.tank_elements(4.0e9, q=11.0)
    assert high == pytest.approx(2 * low)


def test_tank_rejects_bad_values():
    with pytest.raises(MeasureError):
        quadrature.tank_elements(0.0)
    with pytest.raises(MeasureError):
        quadrature.tank_elements(4.0e9, q=-1.0)
    with pytest.raises(MeasureError):
        quadrature.tank_elements(4.0e9, route=1e-9)


# ------------------------------------------------------------------------------
#  Worst error
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("errors, worst", [
    ([0.10, -0.30, 0.20], -0.30),
    ([0.30, -0.10, 0.20], 0.30),
    ([-0.05, -0.02, -0.04], -0.05),
])
def test_worst_error_keeps_its_sign(errors, worst):
    assert quadrature.worst_error(errors) == pytest.approx(worst)


def test_worst_error_rejects_missing_or_nan():
    with pytest.raises(MeasureError):
        quadrature.worst_error([])
    with pytest.raises(MeasureError):
        quadrature.worst_error([0.1, float("nan"), 0.2])


# ------------------------------------------------------------------------------
#  Sweep
# ------------------------------------------------------------------------------
def test_every_parameter_gets_its_own_alterparam():
    swings = {f: 0.8 for f in divider.FREQUENCIES}
    control = quadrature.sweep_control(swings)
    changes = re.findall(r"(?m)^alterparam (.*)$", control)
    assert len(changes) == 4 * len(swings)
    assert all(change.count("=") == 1 for change in changes)
    assert control.count("reset") == len(swings)


def test_each_run_records_the_judged_window():
    control = quadrature.sweep_control({4.0e9: 0.8})
    step, stop, start, most = map(float, re.search(r"(?m)^tran (.*)$", control).group(1).split())
    assert stop == pytest.approx(quadrature.SETTLE + quadrature.WINDOW)
    assert start < quadrature.SETTLE
    assert step == most == pytest.approx(1 / (4.0e9 * divider.POINTS_PER_CYCLE))


def test_unknown_corner_has_no_swing(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(MeasureError):
        quadrature.corner_swings()


# ------------------------------------------------------------------------------
#  Judge
# ------------------------------------------------------------------------------
def write_run(folder, frequency, lag_deg, pin_swing, step=2e-12):
    t = np.arange(quadrature.SETTLE - 0.2e-9, quadrature.SETTLE + quadrature.WINDOW, step)
    tank = 0.5 * pin_swing * np.sin(2 * np.pi * frequency * t)
    phase = np.pi * frequency * t
    i_out = 0.25 * np.sin(phase)
    q_out = 0.25 * np.sin(phase - np.radians(lag_deg))
    columns = [0.9 + tank, 0.9 - tank, 0.9 + i_out, 0.9 - i_out, 0.9 + q_out, 0.9 - q_out]
    data = np.column_stack([part for column in columns for part in (t, column)])
    np.savetxt(folder / f"quadrature_{quadrature.tag(frequency)}.txt", data)


def test_judge_reads_a_known_lag(tmp_path):
    write_run(tmp_path, 4.0e9, 91.5, 0.83)
    error, pin_swing, out_swing = quadrature.judge(tmp_path, 4.0e9, 0.855)
    assert error == pytest.approx(1.5, abs=0.02)
    assert pin_swing == pytest.approx(0.83, rel=1e-3)
    assert out_swing == pytest.approx(0.5, rel=1e-3)


def test_judge_refuses_a_drive_that_missed_its_swing(tmp_path):
    write_run(tmp_path, 4.0e9, 90.0, 0.60)
    with pytest.raises(MeasureError):
        quadrature.judge(tmp_path, 4.0e9, 0.855)


def test_judge_needs_the_run(tmp_path):
    with pytest.raises(MeasureError):
        quadrature.judge(tmp_path, 4.1e9, 0.881)


# ------------------------------------------------------------------------------
#  Neighbouring cells
# ------------------------------------------------------------------------------
def test_lone_divider_gets_each_neighbour_once(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "quadrature_cells_divider.spice"))
    text = common.netlist_text(["circuits/cml_div2.sp"], neighbours=NEIGHBOURS)
    names = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)
    assert sorted(name.lower() for name in names) == ["c2c", "cml_div2", "out_gate"]
    assert "extracted by Magic" in text


def test_neighbour_already_in_the_cells_is_not_repeated(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "quadrature_cells_with_c2c.spice"))
    text = common.netlist_text(["circuits/cml_div2.sp"], neighbours=NEIGHBOURS)
    names = [name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)]
    assert names.count("c2c") == 1 and names.count("out_gate") == 1


def test_neighbour_partly_in_the_cells_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "quadrature_cells_divider.spice"))
    with pytest.raises(MeasureError):
        common.netlist_text([], neighbours=[str(CASES / "quadrature_two_cells.sp")])


def test_without_signoff_the_files_come_first(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = common.netlist_text(["circuits/cml_div2.sp"], neighbours=NEIGHBOURS)
    names = [name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)]
    assert names[0] == "cml_div2" and sorted(names) == ["c2c", "cml_div2", "out_gate"]


def test_missing_neighbour_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        common.netlist_text([], neighbours=["circuits/nokit_gate.sp"])
