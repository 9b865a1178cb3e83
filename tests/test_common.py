# ==============================================================================
#  test_common.py       waveform helpers and ngspice result readers
# ==============================================================================
import numpy as np
import pytest

from meas import common
from meas.common import MeasureError


def square(freq, duty=0.5, stop=20e-9, step=1e-12, delay=0.0):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, 1.0, 0.0)


# ------------------------------------------------------------------------------
#  Crossings
# ------------------------------------------------------------------------------
def test_rising_and_falling_crossings_are_distinct():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert common.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert common.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])
    assert common.crossings(t, v, 0.5, "both") == pytest.approx([0.5, 2.5])


def test_crossing_is_interpolated():
    t = np.array([0.0, 10e-12])
    v = np.array([0.0, 1.2])
    assert common.crossings(t, v, 0.3)[0] == pytest.approx(2.5e-12)


def test_unknown_edge_and_ragged_input_fail():
    with pytest.raises(MeasureError):
        common.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(MeasureError):
        common.crossings([0, 1, 2], [0, 1], 0.5)


# ------------------------------------------------------------------------------
#  Frequency
# ------------------------------------------------------------------------------
def test_frequency_known_answer():
    t, v = square(2.0e9)
    assert common.frequency(t, v, 0.5) == pytest.approx(2.0e9, rel=1e-3)


def test_frequency_not_halved_or_doubled():
    t, v = square(1.0e9)
    f = common.frequency(t, v, 0.5)
    assert 0.9e9 < f < 1.1e9


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        common.frequency(t, np.zeros_like(t), 0.5)


# ------------------------------------------------------------------------------
#  Readers
# ------------------------------------------------------------------------------
def test_read_wrdata_checks_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 0 0 1\n1e-9 1 1e-9 0\n")
    t, (a, b) = common.read_wrdata(path, 2)
    assert list(a) == [0, 1] and list(b) == [1, 0]
    with pytest.raises(MeasureError):
        common.read_wrdata(path, 3)


def test_read_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        common.read_wrdata(tmp_path / "none.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 nan\n")
    with pytest.raises(MeasureError):
        common.read_wrdata(bad, 1)


def test_read_measures():
    log = "tdelay              =  1.250000e-10 targ= 2e-9\nother = 3\n"
    assert common.read_measures(log, ["tdelay"]) == {"tdelay": 1.25e-10}
    with pytest.raises(MeasureError):
        common.read_measures(log, ["missing"])


def test_emit_rejects_nan(capsys):
    common.emit("x", 1.5)
    assert capsys.readouterr().out.strip() == "x = 1.5"
    with pytest.raises(MeasureError):
        common.emit("y", float("nan"))


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(MeasureError):
        common.corner()


def test_may_fail_sees_the_whole_line(tmp_path, monkeypatch):
    log = "Error: time reversal (2e-9->1e-9) in Icarus Shim VPI!\n"
    found = [m.group(0) for m in common.ERROR_PATTERNS.finditer(log)]
    assert found == [log.strip()]
    assert "time reversal" in found[0]


def test_schematic_divider_replaces_the_drawn_one():
    netlist = ("* cells\n.subckt cml_div2 inp inn ip in qp qn ib vdd vss\nrpar a b 1\n.ends\n"
               ".subckt vco outp outn\n.ends\n")
    text = common.with_schematic_divider(netlist)
    assert "rpar a b 1" not in text
    assert common.subcircuits(text) == {"cml_div2", "vco"}
    assert common.circuit_text("circuits/cml_div2.sp").split(".subckt")[1].split(".ends")[0] in text


def test_schematic_divider_needs_one_divider():
    with pytest.raises(MeasureError):
        common.with_schematic_divider(".subckt vco a b\n.ends\n")
