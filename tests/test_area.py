# ==============================================================================
#  test_area.py         netlist reading of the area estimate
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("area", ROOT / "doc/area.py")
area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area)


def test_values_and_expressions():
    assert area.value("0.13u") == pytest.approx(0.13e-6)
    assert area.value("{2e-6*s}", {"s": 0.5}) == pytest.approx(1e-6)
    with pytest.raises(ValueError):
        area.value("3q")


def test_scaled_hierarchy(tmp_path):
    (tmp_path / "cells.sp").write_text((ROOT / "tests/cases/area_two_cells.sp").read_text())
    cells, defaults = area.read_subcircuits(tmp_path)
    active, mim, standard = area.analog_area("outer", cells, defaults)

    full = (1.0 + area.MOS_END) * (2 * (0.13 + area.MOS_PITCH_ADD) + area.MOS_PITCH_ADD)
    half = (0.5 + area.MOS_END) * (2 * (0.13 + area.MOS_PITCH_ADD) + area.MOS_PITCH_ADD)
    resistor = (0.5 + area.RES_SIDE) * (10 + area.RES_HEAD)
    assert active == pytest.approx(full + half + resistor)
    assert mim == pytest.approx(2 * (4 + area.CAP_EDGE) ** 2)
    assert standard == ["sg13g2_inv_1"]


def test_unknown_device_refused(tmp_path):
    (tmp_path / "bad.sp").write_text(".subckt bad a\nxq a unknown_device\n.ends bad\n")
    cells, defaults = area.read_subcircuits(tmp_path)
    with pytest.raises(ValueError):
        area.analog_area("bad", cells, defaults)
