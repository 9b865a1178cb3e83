# ==============================================================================
#  test_lanes.py        lane, receiver and bias measurement checks
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import lanes  # noqa: E402
from meas.common import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 500e-12
HALF = PERIOD / 2


# ------------------------------------------------------------------------------
#  Synthetic waveforms
# ------------------------------------------------------------------------------
def pulse_train(pulses, stop, edge=20e-12, step=1e-12):
    """Piecewise-linear logic signal from (start, width) high pulses."""
    points_t, points_v = [0.0], [0.0]
    for start, width in pulses:
        points_t += [start, start + edge, start + edge + width, start + 2 * edge + width]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(stop)
    points_v.append(0.0)
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, points_t, points_v)


def clock(duty, cycles=10, edge=20e-12):
    high = duty * PERIOD - edge
    return pulse_train([(k * PERIOD, high) for k in range(cycles)], cycles * PERIOD + 100e-12,
                       edge)


# ------------------------------------------------------------------------------
#  Duty cycle
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_known(duty):
    t, v = clock(duty)
    assert lanes.duty_pct(t, v, VDD / 2) == pytest.approx(100 * duty, abs=0.1)


def test_duty_swapped_polarity():
    t, v = clock(0.3)
    assert lanes.duty_pct(t, VDD - v, VDD / 2) == pytest.approx(70.0, abs=0.1)


def test_worst_duty_both_orders():
    assert lanes.worst_duty([49.5, 51.2]) == 51.2
    assert lanes.worst_duty([51.2, 49.5]) == 51.2
    assert lanes.worst_duty([48.0, 51.5]) == 48.0
    assert lanes.worst_duty([51.5, 48.0]) == 48.0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 1.0, 0.0]),
    (np.linspace(0, 5e-9, 500), np.full(500, 0.6)),
])
def test_duty_bad_input_fails(t, v):
    with pytest.raises(MeasureError):
        lanes.duty_pct(t, v, VDD / 2)


def test_worst_duty_empty_fails():
    with pytest.raises(MeasureError):
        lanes.worst_duty([])
    with pytest.raises(MeasureError):
        lanes.worst_duty([50.0, float("nan")])


# ------------------------------------------------------------------------------
#  Edges
# ------------------------------------------------------------------------------
def test_edge_times_not_swapped():
    rise, fall = 50e-12, 100e-12
    points_t, points_v = [0.0], [0.0]
    for k in range(5):
        start = k * 1e-9 + 100e-12
        points_t += [start, start + rise, start + 400e-12, start + 400e-12 + fall]
        points_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, 5.2e-9, 1e-12)
    v = np.interp(t, points_t, points_v)
    got_rise, got_fall = lanes.edge_times(t, v, 0.2 * VDD, 0.8 * VDD)
    assert got_rise == pytest.approx(0.6 * rise, rel=0.02)
    assert got_fall == pytest.approx(0.6 * fall, rel=0.02)


def test_mean_delay_known():
    t, v = clock(0.5, cycles=10)
    late = np.interp(t - 80e-12, t, v)
    assert lanes.mean_delay(t, v - VDD / 2, 0.0, late, VDD / 2) == pytest.approx(80e-12,
                                                                                abs=1e-12)
    early = np.interp(t - 420e-12, t, v)
    assert lanes.mean_delay(t, v - VDD / 2, 0.0, early, VDD / 2) == pytest.approx(420e-12,
                                                                                 abs=1e-12)


def test_mean_delay_needs_edges():
    t, v = clock(0.5, cycles=10)
    with pytest.raises(MeasureError):
        lanes.mean_delay(t, v - VDD / 2, 0.0, np.zeros_like(v), VDD / 2)


# ------------------------------------------------------------------------------
#  Steady window
# ------------------------------------------------------------------------------
def test_mean_level_uneven_steps():
    t = np.concatenate((np.linspace(0.0, 1e-9, 1001), np.linspace(1.01e-9, 2e-9, 3)))
    v = np.where(t <= 1e-9, 1.0, 0.0)
    assert np.mean(v) > 0.99
    assert lanes.mean_level(t, v, 0.0, 2e-9) == pytest.approx(0.5, abs=0.01)
    assert lanes.mean_level(t, 3.0 - v, 0.0, 2e-9) == pytest.approx(2.5, abs=0.01)
    assert lanes.mean_level(t, v, 0.5e-9, 1e-9) == pytest.approx(1.0)


def test_mean_level_window_outside_fails():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError):
        lanes.mean_level(t, np.ones_like(t), 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        lanes.mean_level(t, np.ones_like(t), 0.6e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        lanes.mean_level(t, np.full_like(t, np.nan), 0.0, 1e-9)


def steady_waves(duty, stop, later_duty=None):
    """Waves of the lane decks: every clock at DUTY up to DUTY_STOP and LATER_DUTY
    after it, the C2C_FB 30 ps behind the divider, constant supply currents."""
    cycles = int(stop / PERIOD) + 1
    highs = [duty if k * PERIOD < lanes.DUTY_STOP or later_duty is None else later_duty
             for k in range(cycles)]
    t, v = pulse_train([(k * PERIOD, h * PERIOD - 20e-12) for k, h in enumerate(highs)],
                       stop, step=2e-12)
    late = np.interp(t - 30e-12, t, v)
    w = {f"v({name})": v for name in ("fb", "dm", *lanes.LANES.values())}
    w["v(fb)"] = late
    w["v(dip)"], w["v(din)"] = v, VDD - v
    w["v(en)"] = np.full_like(t, VDD)
    for name, amps in (("vgate", 2e-3), ("vlane", 4e-3), ("vfb", 1e-3)):
        w[f"i({name})"] = np.full_like(t, -amps)
    return t, w


def test_steady_figures_known():
    t, w = steady_waves(0.5, lanes.DUTY_STOP + 4e-12)
    duties, edge, power, delay = lanes.steady_figures(t, w, VDD)
    assert all(value == pytest.approx(50.0, abs=0.1) for value in duties.values())
    assert edge == pytest.approx(12e-12, abs=1e-12)
    assert power["vgate"] == pytest.approx(2.4, rel=1e-6)
    assert power["vlane"] == pytest.approx(4.8, rel=1e-6)
    assert power["vfb"] == pytest.approx(1.2, rel=1e-6)
    assert delay == pytest.approx(30e-12, abs=1e-12)


def test_steady_figures_ignore_the_sweep():
    t, w = steady_waves(0.45, lanes.DUTY_STOP + 20e-9, later_duty=0.3)
    w["i(vgate)"] = np.where(t > lanes.DUTY_STOP + 1e-9, -8e-3, -2e-3)
    duties, _, power, _ = lanes.steady_figures(t, w, VDD)
    assert duties["pi"] == pytest.approx(45.0, abs=0.1)
    assert power["vgate"] == pytest.approx(2.4, rel=1e-6)


def test_steady_figures_short_run_fails():
    t, w = steady_waves(0.5, lanes.DUTY_STOP - 2e-9)
    with pytest.raises(MeasureError):
        lanes.steady_figures(t, w, VDD)


# ------------------------------------------------------------------------------
#  Runt pulses
# ------------------------------------------------------------------------------
def test_clean_clock_has_no_runt():
    t, v = clock(0.5, cycles=12)
    assert lanes.count_runts(t, v, VDD, HALF) == 0


def test_clean_gating_has_no_runt():
    pulses = [(k * PERIOD, HALF - 20e-12) for k in range(3, 9)]
    t, v = pulse_train(pulses, 12 * PERIOD)
    assert lanes.count_runts(t, v, VDD, HALF) == 0


@pytest.mark.parametrize("width, runts", [(0.9, 0), (0.75, 1), (0.4, 1)])
def test_short_high_pulse(width, runts):
    pulses = [(k * PERIOD, HALF - 20e-12) for k in range(6)]
    pulses.append((6 * PERIOD, width * HALF - 20e-12))
    t, v = pulse_train(pulses, 9 * PERIOD)
    assert lanes.count_runts(t, v, VDD, HALF) == runts


@pytest.mark.parametrize("width, runts", [(0.82, 0), (0.78, 1)])
def test_runt_limit_on_coarse_steps(width, runts):
    pulses = [(k * PERIOD, HALF - 20e-12) for k in range(6)]
    pulses.append((6 * PERIOD, width * HALF - 20e-12))
    t, v = pulse_train(pulses, 9 * PERIOD, step=7e-12)
    assert lanes.count_runts(t, v, VDD, HALF) == runts


def test_short_low_pulse():
    pulses = [(0.0, 3 * PERIOD), (3 * PERIOD + 0.3 * HALF, 2 * PERIOD)]
    t, v = pulse_train(pulses, 7 * PERIOD)
    assert lanes.count_runts(t, v, VDD, HALF) == 1


def test_glitch_below_threshold_is_runt():
    t, v = clock(0.5, cycles=8)
    bump = (t > 6.5 * PERIOD + 100e-12) & (t < 6.5 * PERIOD + 160e-12)
    v = v.copy()
    v[bump] = 0.4 * VDD
    assert lanes.count_runts(t, v, VDD, HALF) == 1


def test_runt_bad_input_fails():
    with pytest.raises(MeasureError):
        lanes.count_runts([0.0, 1.0, 2.0], [0.0, 1.0], VDD, HALF)
    with pytest.raises(MeasureError):
        lanes.count_runts([0.0, 1.0, 2.0], [0.0, np.inf, 0.0], VDD, HALF)
    t, v = clock(0.5)
    with pytest.raises(MeasureError):
        lanes.count_runts(t, v, VDD, 0.0)


# ------------------------------------------------------------------------------
#  Pulse widths, bursts and lost pulses
# ------------------------------------------------------------------------------
def test_pulse_widths_known():
    t, v = pulse_train([(100e-12, 200e-12), (500e-12, 80e-12)], 900e-12)
    widths = lanes.pulse_widths(t, v, VDD / 2)
    assert widths == pytest.approx([220e-12, 180e-12, 100e-12], abs=1e-12)


def test_pulse_widths_inverted():
    t, v = pulse_train([(100e-12, 200e-12), (500e-12, 80e-12)], 900e-12)
    assert lanes.pulse_widths(t, VDD - v, VDD / 2) == pytest.approx(
        [220e-12, 180e-12, 100e-12], abs=1e-12)


def burst_train(starts, cycles=4):
    return pulse_train([(start + k * PERIOD, HALF - 20e-12)
                        for start in starts for k in range(cycles)],
                       starts[-1] + (cycles + 4) * PERIOD)


def test_bursts_counted():
    t, v = burst_train([1e-9, 5e-9, 9e-9])
    assert lanes.bursts(t, v, VDD / 2, 2 * PERIOD) == 3
    assert lanes.bursts(t, v, VDD / 2, 10 * PERIOD) == 1


def test_bursts_flat_and_bad_gap():
    t = np.linspace(0.0, 5e-9, 500)
    assert lanes.bursts(t, np.zeros_like(t), VDD / 2, PERIOD) == 0
    t, v = burst_train([1e-9])
    with pytest.raises(MeasureError):
        lanes.bursts(t, v, VDD / 2, 0.0)


def test_lost_first_pulse():
    t, lane = burst_train([1e-9, 5e-9])
    reference = lane - VDD / 2
    assert lanes.lost_pulses(t, reference, lane, VDD / 2) == 0
    swallowed = np.where((t > 4.9e-9) & (t < 5e-9 + PERIOD - 10e-12), 0.0, lane)
    assert lanes.lost_pulses(t, reference, swallowed, VDD / 2) == 1


def test_lost_pulses_not_swapped():
    t, lane = burst_train([1e-9, 5e-9])
    reference = lane - VDD / 2
    short = np.where((t > 4.9e-9) & (t < 5e-9 + PERIOD - 10e-12), 0.0, lane)
    assert lanes.lost_pulses(t, short - VDD / 2, lane, VDD / 2) == 0
    assert lanes.lost_pulses(t, reference, short, VDD / 2) == 1


def test_lost_pulses_bad_input_fails():
    t, lane = burst_train([1e-9])
    with pytest.raises(MeasureError):
        lanes.lost_pulses(t, lane[:-1], lane, VDD / 2)
    with pytest.raises(MeasureError):
        lanes.lost_pulses(t, lane, np.full_like(lane, np.nan), VDD / 2)


# ------------------------------------------------------------------------------
#  Enable sweep
# ------------------------------------------------------------------------------
def test_enable_offsets_cover_one_period():
    ghz = 2.0
    period = 1e-9 / ghz
    edges = lanes.enable_times(ghz)
    assert edges.size == 2 * lanes.RUNT_OFFSETS
    spacing = lanes.RUNT_HOLD * period + period / (2 * lanes.RUNT_OFFSETS)
    assert edges[0] == pytest.approx(lanes.DUTY_STOP + spacing)
    phases = np.mod(edges - edges[0], period) / period
    step = 1.0 / (2 * lanes.RUNT_OFFSETS)
    assert np.sort(phases) == pytest.approx(np.arange(2 * lanes.RUNT_OFFSETS) * step, abs=1e-6)
    opening = np.sort(phases[0::2])
    assert np.diff(opening) == pytest.approx(np.full(lanes.RUNT_OFFSETS - 1, 2 * step),
                                             abs=1e-6)
    assert np.all(np.diff(edges) > lanes.RUNT_HOLD * period)


def enable_points(deck):
    source = deck[deck.index("ven ensrc"):deck.index("xeni1")]
    words = source.replace("ven ensrc 0 pwl(", "").replace(")", "").replace("+", " ").split()
    return [float(x) for x in words[0::2]], [x == "{vdd}" for x in words[1::2]]


def test_sweep_deck_has_every_edge():
    edges = []
    for part in range(lanes.RUNT_PARTS):
        deck, vectors, stop, step = lanes.lane_deck(lanes.RUNT_GHZ, "sweep", part)
        times, high = enable_points(deck)
        if part == 0:
            assert high[:3] == [True, True, False]
            assert times[1] == pytest.approx(lanes.DUTY_STOP)
            times, high = times[3:], high[3:]
        else:
            assert times[0] == 0.0 and high[0] is False
            times, high = times[1:], high[1:]
        rises = [times[k] for k in range(0, len(times), 2) if not high[k] and high[k + 1]]
        falls = [times[k] for k in range(0, len(times), 2) if high[k] and not high[k + 1]]
        assert len(rises) + len(falls) == len(times) // 2
        planned = lanes.part_times(lanes.RUNT_GHZ, part)
        assert rises == pytest.approx(list(planned[0::2]), abs=1e-15)
        assert falls == pytest.approx(list(planned[1::2]), abs=1e-15)
        assert stop > planned[-1] + lanes.RUNT_HOLD / (lanes.RUNT_GHZ * 1e9)
        edges += list(planned)
        assert "cml_div2" in deck and deck.count("c2c\n") >= 6
        assert deck.count(f"{lanes.DRV_LOAD:g}") == 4
        assert all(f"v({pin})" in vectors for pin in lanes.LANES.values())
    assert len(edges) == 2 * lanes.RUNT_OFFSETS


def test_parts_keep_the_phases_of_one_sweep():
    period = 1e-9 / lanes.RUNT_GHZ
    whole = lanes.enable_times(lanes.RUNT_GHZ)
    parts = [lanes.part_times(lanes.RUNT_GHZ, part) for part in range(lanes.RUNT_PARTS)]
    assert np.concatenate(parts).size == whole.size
    assert parts[0] == pytest.approx(whole[:parts[0].size], abs=1e-15)
    joined = np.concatenate(parts)
    shift = (whole - joined) / period
    assert shift == pytest.approx(np.round(shift), abs=1e-6)
    for part in parts[1:]:
        assert lanes.RUNT_REST <= part[0] < lanes.RUNT_REST + period
        assert part.size % 2 == 0
    assert max(part[-1] for part in parts) < whole[-1] / 2


def test_part_out_of_range_fails():
    with pytest.raises(MeasureError):
        lanes.part_times(lanes.RUNT_GHZ, lanes.RUNT_PARTS)
    with pytest.raises(MeasureError):
        lanes.part_times(lanes.RUNT_GHZ, -1)


def test_steady_deck_is_the_sweep_deck_start():
    steady = lanes.lane_deck(lanes.RUNT_GHZ, "on")[0]
    sweep = lanes.lane_deck(lanes.RUNT_GHZ, "sweep")[0]
    assert steady[:steady.index("ven ensrc")] == sweep[:sweep.index("ven ensrc")]
    assert steady[steady.index("xeni1"):] == sweep[sweep.index("xeni1"):]


def test_deck_bad_mode_and_missing_file_fail(monkeypatch):
    with pytest.raises(MeasureError):
        lanes.lane_deck(2.0, "sometimes")
    monkeypatch.setattr(lanes, "LANE_FILES", lanes.LANE_FILES + ["circuits/nokit.sp"])
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        lanes.lane_deck(2.0, "on")


# ------------------------------------------------------------------------------
#  Sweep coverage and parts
# ------------------------------------------------------------------------------
def test_enable_phases_known():
    clock = np.arange(0.0, 20e-9, PERIOD)
    edges = [3 * PERIOD + 0.25 * PERIOD, 7 * PERIOD + 0.9 * PERIOD, 9 * PERIOD]
    assert lanes.enable_phases(edges, clock, PERIOD) == pytest.approx([0.25, 0.9, 0.0],
                                                                      abs=1e-9)
    assert lanes.enable_phases(edges, clock + 0.1 * PERIOD, PERIOD) == pytest.approx(
        [0.15, 0.8, 0.9], abs=1e-9)


def test_enable_phases_without_clock_fail():
    clock = np.arange(0.0, 5e-9, PERIOD)
    with pytest.raises(MeasureError):
        lanes.enable_phases([8e-9], clock, PERIOD)
    with pytest.raises(MeasureError):
        lanes.enable_phases([-1e-9], clock, PERIOD)
    with pytest.raises(MeasureError):
        lanes.enable_phases([1e-9], clock, 0.0)


def test_largest_gap_known():
    even = np.arange(64) / 64
    assert lanes.largest_gap(even) == pytest.approx(1 / 64)
    assert lanes.largest_gap(even[::-1]) == pytest.approx(1 / 64)
    assert lanes.largest_gap(np.delete(even, 10)) == pytest.approx(2 / 64)
    assert lanes.largest_gap([0.9, 0.1]) == pytest.approx(0.8)
    assert lanes.largest_gap([0.1, 0.9]) == pytest.approx(0.8)
    assert lanes.largest_gap([0.95, 0.05, 0.5]) == pytest.approx(0.45)


def test_largest_gap_bad_input_fails():
    with pytest.raises(MeasureError):
        lanes.largest_gap([0.5])
    with pytest.raises(MeasureError):
        lanes.largest_gap([0.5, np.nan])


def part_figures(part, parts=3, runts=0, rest_errors=0, late=0):
    pairs = np.array_split(np.arange(lanes.RUNT_OFFSETS), parts)[part]
    return dict(runts=runts, swallowed=1 if part == 1 else 0, narrowest=(200 + part) * 1e-12,
                gated=10, rest_errors=rest_errors, late_openings=late,
                enable_edges=2 * pairs.size,
                openings={lane: pairs.size for lane in lanes.LANES},
                lane_delays=[(100 + part) * 1e-12] * pairs.size,
                opening_phases=2 * pairs / (2 * lanes.RUNT_OFFSETS),
                closing_phases=(2 * pairs + 1) / (2 * lanes.RUNT_OFFSETS))


def gated_run(dead=(), step=2e-12):
    """A run of the sweep's shape: the gate opens at the planned edges, the
    divider's I output and the gate outputs are sines, and each pin follows
    its gate output 60 ps later and rests low (I, Q) or high (Ib, Qb). Pins in
    DEAD never leave their rest."""
    period = 1e-9 / lanes.RUNT_GHZ
    planned = np.array([4.3, 9.55, 14.3, 19.55]) * period
    t = np.arange(0.0, 24 * period, step)
    phase = 2 * np.pi * t / period
    openness = np.zeros_like(t)
    for begin, end in zip(planned[0::2], planned[1::2]):
        openness[(t >= begin) & (t < end)] = 1.0
    # the gate passes whole periods, from the first rising crossing after an edge
    passes = np.zeros_like(t)
    for begin, end in zip(planned[0::2], planned[1::2]):
        first = np.ceil(begin / period) * period
        last = np.ceil(end / period) * period
        passes[(t >= first) & (t < last)] = 1.0
    i, q = np.sin(phase), np.sin(phase - np.pi / 2)
    gate_i = np.where(passes > 0, i, -1.0)
    gate_q = np.where(passes > 0, q, -1.0)
    w = {"v(en)": VDD * openness, "v(dip)": 0.9 + 0.2 * i, "v(din)": 0.9 - 0.2 * i,
         "v(gip)": 0.8 + 0.1 * gate_i, "v(gin)": 0.8 - 0.1 * gate_i,
         "v(gqp)": 0.8 + 0.1 * gate_q, "v(gqn)": 0.8 - 0.1 * gate_q}
    delay = int(round(60e-12 / step))
    for lane, pin in lanes.LANES.items():
        positive, negative = lanes.GATE_OUTPUTS[lane]
        high = (w[f"v({positive})"] - w[f"v({negative})"]) > 0
        v = np.where(high, VDD, 0.0)
        v = np.concatenate((np.full(delay, v[0]), v[:-delay]))
        w[f"v({pin})"] = np.full_like(t, v[0]) if pin in dead else v
    return t, w, period, planned


def test_sweep_judge_clean_run():
    t, w, period, planned = gated_run()
    figures = lanes.sweep_judge(t, w, VDD, period, planned, period)
    assert figures["runts"] == 0 and figures["swallowed"] == 0
    assert figures["rest_errors"] == 0 and figures["late_openings"] == 0
    assert figures["enable_edges"] == 4
    assert figures["lane_delays"] == pytest.approx([60e-12, 60e-12], abs=3e-12)
    assert figures["narrowest"] == pytest.approx(period / 2, rel=0.02)
    assert figures["openings"] == {lane: 2 for lane in lanes.LANES}


def test_sweep_judge_counts_a_dead_lane():
    t, w, period, planned = gated_run(dead=("pq",))
    figures = lanes.sweep_judge(t, w, VDD, period, planned, period)
    assert figures["narrowest"] == 0.0
    assert figures["swallowed"] >= 8
    assert figures["late_openings"] == 2
    assert figures["openings"]["q"] == 0


def test_sweep_judge_dead_timing_lane_is_late():
    t, w, period, planned = gated_run(dead=("pi",))
    figures = lanes.sweep_judge(t, w, VDD, period, planned, period)
    assert figures["lane_delays"] == []
    assert figures["late_openings"] == 2 and figures["swallowed"] >= 8


def test_sweep_judge_wrong_edge_count_fails():
    t, w, period, planned = gated_run()
    with pytest.raises(MeasureError):
        lanes.sweep_judge(t, w, VDD, period, planned, period, extra_edges=1)
    with pytest.raises(MeasureError):
        lanes.sweep_judge(t, w, VDD, period, planned[:2], period)


def test_runt_figures_join_the_parts(monkeypatch):
    monkeypatch.setattr(lanes, "RUNT_PARTS", 3)
    parts = [part_figures(k, runts=k) for k in range(3)]
    figures = lanes.runt_figures(parts)
    assert figures["runt_pulses"] == 0 + 1 + 2 + 1
    assert figures["swallowed_pulses"] == 1
    assert figures["enable_edges"] == 2 * lanes.RUNT_OFFSETS
    assert figures["gated_pulses"] == 30
    assert figures["missed_openings"] == 0
    half = 0.5 / (lanes.RUNT_GHZ * 1e9)
    assert figures["min_pulse_pct"] == pytest.approx(100 * 200e-12 / half)
    assert figures["offset_gap_pct"] == pytest.approx(100 / lanes.RUNT_OFFSETS)
    assert 100e-12 < figures["lane_delay_ps"] * 1e-12 < 102e-12
    assert lanes.sweep_errors(figures) == []


def test_runt_figures_without_lane_delays(monkeypatch):
    monkeypatch.setattr(lanes, "RUNT_PARTS", 3)
    parts = [dict(part_figures(k), lane_delays=[]) for k in range(3)]
    figures = lanes.runt_figures(parts)
    assert "lane_delay_ps" not in figures
    half = 0.5 / 2.0e9
    figures = lanes.runt_figures([part_figures(k) for k in range(3)], ghz=2.0)
    assert figures["min_pulse_pct"] == pytest.approx(100 * 200e-12 / half)


def test_runt_figures_see_a_lost_part(monkeypatch):
    monkeypatch.setattr(lanes, "RUNT_PARTS", 3)
    parts = [part_figures(k) for k in range(3)]
    with pytest.raises(MeasureError):
        lanes.runt_figures(parts[:2])
    parts[2]["opening_phases"] = parts[1]["opening_phases"]
    parts[2]["closing_phases"] = parts[1]["closing_phases"]
    figures = lanes.runt_figures(parts)
    assert figures["offset_gap_pct"] > 30
    assert any("gap" in reason for reason in lanes.sweep_errors(figures))


def test_sweep_errors_name_each_check(monkeypatch):
    monkeypatch.setattr(lanes, "RUNT_PARTS", 3)
    figures = lanes.runt_figures([part_figures(k, rest_errors=1 if k == 2 else 0,
                                               late=2 if k == 0 else 0) for k in range(3)])
    reasons = lanes.sweep_errors(figures)
    assert len(reasons) == 2
    assert "1 lanes not at rest" in reasons[0] and "2 lanes not open" in reasons[1]


def test_failed_sweep_fails_only_a_clean_count(monkeypatch):
    monkeypatch.setattr(lanes, "RUNT_PARTS", 3)
    clean = lanes.runt_figures([part_figures(k) for k in range(3)])
    clean["swallowed_pulses"] = clean["runt_pulses"] = 0
    assert lanes.sweep_failure(clean) is None
    late = dict(clean, rest_errors=9)
    assert "9 lanes not at rest" in lanes.sweep_failure(late)
    assert lanes.sweep_failure(dict(late, runt_pulses=516)) is None
    assert "gap" in lanes.sweep_failure(dict(clean, offset_gap_pct=4.0))


def test_sweep_error_count_adds_every_check(monkeypatch):
    monkeypatch.setattr(lanes, "RUNT_PARTS", 3)
    clean = lanes.runt_figures([part_figures(k) for k in range(3)])
    assert lanes.sweep_error_count(clean) == 0
    late = dict(clean, rest_errors=94, late_openings=36)
    assert lanes.sweep_error_count(late) == 130
    assert lanes.sweep_error_count(dict(late, offset_gap_pct=4.0)) == 131


def test_workers_from_the_environment(monkeypatch):
    monkeypatch.delenv("LANES_WORKERS", raising=False)
    assert lanes.workers() == lanes.WORKERS
    monkeypatch.setenv("LANES_WORKERS", "1")
    assert lanes.workers() == 1
    for bad in ("0", "two"):
        monkeypatch.setenv("LANES_WORKERS", bad)
        with pytest.raises(MeasureError):
            lanes.workers()


# ------------------------------------------------------------------------------
#  Hysteresis
# ------------------------------------------------------------------------------
def schmitt(vin, upper, lower):
    out, state = np.zeros_like(vin), 0.0
    for k, value in enumerate(vin):
        if state == 0.0 and value > upper:
            state = VDD
        elif state == VDD and value < lower:
            state = 0.0
        out[k] = state
    return out


def triangle():
    t = np.linspace(0.0, 200e-9, 20001)
    return t, np.interp(t, [0.0, 100e-9, 200e-9], [0.0, VDD, 0.0])


def test_hysteresis_known():
    t, vin = triangle()
    upper, lower, width = lanes.hysteresis(t, vin, schmitt(vin, 0.66, 0.56), VDD)
    assert upper == pytest.approx(0.66, abs=2e-3)
    assert lower == pytest.approx(0.56, abs=2e-3)
    assert width == pytest.approx(0.10, abs=2e-3)


def test_hysteresis_inverted_output_fails():
    t, vin = triangle()
    with pytest.raises(MeasureError):
        lanes.hysteresis(t, vin, VDD - schmitt(vin, 0.66, 0.56), VDD)


def test_hysteresis_no_switching_fails():
    t, vin = triangle()
    with pytest.raises(MeasureError):
        lanes.hysteresis(t, vin, np.zeros_like(vin), VDD)


# ------------------------------------------------------------------------------
#  Start-up
# ------------------------------------------------------------------------------
def test_settling_known():
    tau, begin = 100e-9, 50e-9
    t = np.linspace(0.0, 2e-6, 20001)
    value = np.where(t < begin, 0.0, 20e-6 * (1 - np.exp(-(t - begin) / tau)))
    assert lanes.settling_time(t, value, begin, 20e-6) == pytest.approx(tau * np.log(20),
                                                                       rel=0.01)


def test_settling_never_fails():
    t = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        lanes.settling_time(t, np.zeros_like(t), 0.0, 20e-6)
    with pytest.raises(MeasureError):
        lanes.settling_time(t, np.ones_like(t), 0.0, 0.0)


# ------------------------------------------------------------------------------
#  Planted gate fault
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parents[1]


def clock_pair_gates(path):
    gates = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] in ("Xnda", "Xndb"):
            gates[words[0]] = words[2]
    return gates


def test_clean_gate_clocks_on_the_falling_edge():
    assert clock_pair_gates(ROOT / "circuits/out_gate.sp") == {"Xnda": "inn", "Xndb": "inp"}


def test_wrong_phase_patch_swaps_the_clock_pair(patched_copy):
    patched = patched_copy("lanes_gate_wrong_phase.patch", "out_gate.sp")
    assert clock_pair_gates(patched) == {"Xnda": "inp", "Xndb": "inn"}
