# ==============================================================================
#  test_corelanes.py    checks of the lanes bench wired as in synth_core
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import common, corelanes, lanes  # noqa: E402
from meas.common import MeasureError  # noqa: E402

VDD = 1.2
FVCO = 4.0e9
HALF = 1.0 / FVCO
STEP = 2e-12

CORE = """* top
.subckt synth_core a b vdd vss
xbias en i1 i2 vdd vss bias
* comment line
xvco tank_p tank_n vtune
+ b0 b1 b2 vdd vss vco
cw_div_p tank_p vss 10f
.ends synth_core
xbias outside the core
"""


# ------------------------------------------------------------------------------
#  synth_core's lines
# ------------------------------------------------------------------------------
def test_core_lines_in_order_with_continuations():
    lines = corelanes.core_lines(CORE, ("cw_div_p", "xvco"))
    assert lines == ["cw_div_p tank_p vss 10f", "xvco tank_p tank_n vtune b0 b1 b2 vdd vss vco"]


def test_core_lines_missing_or_repeated_fail():
    with pytest.raises(MeasureError):
        corelanes.core_lines(CORE, ("xbias", "xamp"))
    with pytest.raises(MeasureError):
        corelanes.core_lines(CORE.replace("cw_div_p", "xbias"), ("xbias",))
    with pytest.raises(MeasureError):
        corelanes.core_lines("xbias a b c bias\n", ("xbias",))


def test_core_lines_of_the_real_top():
    text = common.circuit_text(corelanes.TOP)
    lines = corelanes.core_lines(text)
    assert len(lines) == len(corelanes.CORE_LINES)
    assert lines[corelanes.CORE_LINES.index("xgate_i")].split()[-1] == "out_gate"
    assert lines[corelanes.CORE_LINES.index("xdrv_qb")].split()[1:3] == ["lane_qb", "clk_qb"]
    assert not any(line.split()[0] in ("xdtc", "xpfd", "xcp") for line in lines)


# ------------------------------------------------------------------------------
#  Schedules
# ------------------------------------------------------------------------------
def pwl_points(text):
    words = text.replace("pwl(", "").replace(")", "").split()
    return list(zip(map(float, words[0::2]), words[1::2]))


def test_pwl_holds_each_level_until_its_step():
    points = pwl_points(corelanes.pwl([(0.0, "0"), (1e-9, "1.2"), (3e-9, "0")], edge=10e-12))
    assert points == [(0.0, "0"), (1e-9, "0"), (1.01e-9, "1.2"), (3e-9, "1.2"),
                      (3.01e-9, "0")]


def test_band_points_step_every_span():
    bands = (3, 4, 5)
    for bit in range(3):
        points = corelanes.band_points(bands, VDD, bit)
        assert points[0] == (0.0, 0)
        assert points[1] == (corelanes.RAMP, ((3 >> bit) & 1) * VDD)
        moments = [moment for moment, _ in points[2:]]
        assert moments == pytest.approx([corelanes.START + k * corelanes.SPAN for k in (1, 2)])
        assert [level for _, level in points[2:]] == [((b >> bit) & 1) * VDD for b in (4, 5)]


def test_band_windows_end_each_span():
    windows = corelanes.band_windows((6, 2))
    assert list(windows) == [6, 2]
    for k, band in enumerate((6, 2)):
        begin, end = windows[band]
        assert end == pytest.approx(corelanes.START + (k + 1) * corelanes.SPAN)
        assert end - begin == pytest.approx(corelanes.WINDOW)
        assert begin > corelanes.START + k * corelanes.SPAN


def test_sweep_edges_cover_one_period():
    edges = corelanes.sweep_edges(FVCO)
    period = 2.0 / FVCO
    assert edges.size == 2 * corelanes.OFFSETS
    assert edges[0] == pytest.approx(corelanes.START)
    assert np.all(np.diff(edges) > lanes.RUNT_HOLD * period)
    phases = np.mod(edges - edges[0], period) / period
    assert lanes.largest_gap(phases[0::2]) == pytest.approx(1.0 / corelanes.OFFSETS, abs=1e-6)
    with pytest.raises(MeasureError):
        corelanes.sweep_edges(0.0)


def test_deck_wires_the_core_lines(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    deck = corelanes.core_deck(VDD, (2, 5), [(0.0, 0), (corelanes.OPEN_AT, 1)], 200e-9,
                               100e-9, "x.dat")
    for line in corelanes.core_lines(common.circuit_text(corelanes.TOP)):
        assert line in deck
    assert deck.count("cpin_") == 4 and deck.count(f"{corelanes.PIN_LOAD:g}") == 4
    assert " uic" in deck
    assert "wrdata x.dat " + " ".join(corelanes.VECTORS) in deck
    assert f"{corelanes.OPEN_AT:.9g} 0 {corelanes.OPEN_AT + corelanes.EDGE:.9g} {{vdd}}" in deck


# ------------------------------------------------------------------------------
#  Judging
# ------------------------------------------------------------------------------
def waves(lane_pulses=None, gate_peak=0.25, stop=30e-9):
    """Tank at FVCO, divider and gates at half of it, Q a quarter period behind
    I, pins as square waves an eighth of a period behind their gate; LANE_PULSES
    replaces a pin by (start, width) high pulses."""
    t = np.arange(0.0, stop, STEP)
    tank = 0.4 * np.sin(2 * np.pi * FVCO * t)
    phase = 2 * np.pi * FVCO / 2 * t
    i, q = np.sin(phase), np.sin(phase - np.pi / 2)
    w = {"v(tank_p)": 0.9 + tank / 2, "v(tank_n)": 0.9 - tank / 2, "v(en)": np.full_like(t, VDD),
         "v(dip)": 0.9 + 0.25 * i, "v(din)": 0.9 - 0.25 * i,
         "v(gip)": 0.8 + gate_peak / 2 * i, "v(gin)": 0.8 - gate_peak / 2 * i,
         "v(gqp)": 0.8 + gate_peak / 2 * q, "v(gqn)": 0.8 - gate_peak / 2 * q,
         "v(ibg)": np.full_like(t, 0.55)}
    for pin, shift in (("pi", 0.0), ("pq", -np.pi / 2), ("pb", np.pi), ("pqb", np.pi / 2)):
        w[f"v({pin})"] = np.where(np.sin(phase + shift - np.pi / 4) > 0, VDD, 0.0)
    for pin, pulses in (lane_pulses or {}).items():
        v = np.zeros_like(t)
        for begin, width in pulses:
            v[(t >= begin) & (t < begin + width)] = VDD
        w[f"v({pin})"] = v
    return t, w


def test_open_figures_known_answer():
    t, w = waves()
    f = corelanes.open_figures(t, w, VDD, 10e-9, 25e-9)
    assert f["fvco"] == pytest.approx(FVCO, rel=1e-3)
    assert f["gate"] == pytest.approx(0.25, rel=0.02)
    assert f["divider"] == pytest.approx(0.5, rel=0.02)
    assert f["errors"] == 0 and f["bias_drift"] == pytest.approx(0.0, abs=1e-9)
    for lane in lanes.LANES:
        assert f["lanes"][lane]["duty"] == pytest.approx(50.0, abs=1.0)


def test_open_figures_count_a_runt_and_a_dead_lane():
    period = 2 * HALF
    start = 10e-9 + 0.3 * period
    good = [(start + k * period, HALF) for k in range(40)]
    short = list(good)
    short[10] = (short[10][0], 0.5 * HALF)
    t, w = waves({"pi": short, "pq": []})
    f = corelanes.open_figures(t, w, VDD, 10e-9, 25e-9)
    assert f["lanes"]["i"]["runts"] >= 1 and f["lanes"]["i"]["swallowed"] == 0
    assert f["lanes"]["q"]["duty"] is None
    assert f["lanes"]["q"]["swallowed"] >= 29
    assert f["errors"] == sum(x["runts"] + x["swallowed"] for x in f["lanes"].values())
    assert f["lanes"]["ib"]["runts"] == 0 and f["lanes"]["qb"]["runts"] == 0


def test_open_figures_garbled_input_fails():
    t, w = waves()
    w["v(pi)"] = w["v(pi)"][:-1]
    with pytest.raises(MeasureError):
        corelanes.open_figures(t, w, VDD, 10e-9, 25e-9)
    t, w = waves()
    w["v(tank_p)"] = np.full_like(t, np.nan)
    with pytest.raises(MeasureError):
        corelanes.open_figures(t, w, VDD, 10e-9, 25e-9)


def test_swallowed_pulses_known_answer():
    t, w = waves()
    gate = w["v(gip)"] - w["v(gin)"]
    assert corelanes.swallowed_pulses(t, gate, w["v(pi)"], VDD / 2, 10e-9, 25e-9) == 0
    period = 2 * HALF
    start = 10e-9 + 0.125 * period
    pulses = [(start + k * period, HALF) for k in range(40)]
    for lost in (1, 3):
        kept = [pulse for k, pulse in enumerate(pulses) if k not in range(10, 10 + lost)]
        t, w = waves({"pi": kept})
        assert corelanes.swallowed_pulses(t, gate, w["v(pi)"], VDD / 2, 10e-9, 25e-9) == lost
    t, w = waves({"pi": []})
    assert corelanes.swallowed_pulses(t, gate, w["v(pi)"], VDD / 2, 10e-9, 25e-9) == 30


def test_swallowed_pulses_bad_input_fails():
    t, w = waves()
    gate = w["v(gip)"] - w["v(gin)"]
    with pytest.raises(MeasureError):
        corelanes.swallowed_pulses(t, gate[:-1], w["v(pi)"], VDD / 2, 10e-9, 25e-9)
    with pytest.raises(MeasureError):
        corelanes.swallowed_pulses(t, gate, w["v(pi)"], VDD / 2, 25e-9, 10e-9)


def test_judged_bands_by_frequency_both_orders():
    figures = {2: dict(fvco=3.95e9), 7: dict(fvco=4.3e9), 3: dict(fvco=4.01e9),
               1: dict(fvco=3.87e9), 0: dict(fvco=3.8e9)}
    assert corelanes.judged(figures) == [1, 2, 3]
    reordered = dict(reversed(list(figures.items())))
    assert corelanes.judged(reordered) == [1, 2, 3]
    assert corelanes.judged({0: dict(fvco=3.5e9)}) == []
