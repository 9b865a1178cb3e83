# ==============================================================================
#  test_jitter_budget.py  loop transfers, folding and integration
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import jitter_budget as budget  # noqa: E402
from meas import jitter  # noqa: E402

LOOP = budget.loop_values()
NO_DELAY = budget.loop_values(delay=0.0)


# ------------------------------------------------------------------------------
#  Loop
# ------------------------------------------------------------------------------
def test_filter_impedance_limits():
    low, high = 10.0, 1e11
    total = LOOP["c1"] + budget.shunt_capacitance(LOOP)
    assert abs(budget.filter_impedance(low, LOOP)) == pytest.approx(
        1 / (2 * math.pi * low * total), rel=1e-3)
    assert abs(budget.filter_impedance(high, LOOP)) == pytest.approx(
        1 / (2 * math.pi * high * budget.shunt_capacitance(LOOP)), rel=1e-3)


def test_open_loop_matches_the_model_check_form():
    f = 1.3e6
    s = 2j * math.pi * f
    c1, c2, r = LOOP["c1"], budget.shunt_capacitance(LOOP), LOOP["r"]
    tau = r * c1 * c2 / (c1 + c2)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * tau))
    expected = (budget.pump_current(LOOP) * LOOP["kvco"] * impedance / (s * LOOP["division"])
                * np.exp(-s * LOOP["delay"]))
    assert budget.open_loop(f, LOOP) == pytest.approx(expected, rel=1e-9)


def test_crossover_and_margin_of_the_loop():
    assert abs(budget.open_loop(budget.crossover(LOOP), LOOP)) == pytest.approx(1, rel=1e-9)
    assert 1.5e6 < budget.crossover(LOOP) < 2.5e6
    assert budget.phase_margin(NO_DELAY) > budget.phase_margin(LOOP) > 45


def test_architecture_loop_gives_its_crossover_and_margin():
    # 160 uA, 250 MHz/V, division 32 and no varactor: 2 MHz and 56 deg
    loop = budget.loop_values(pump_up=160e-6, pump_dn=160e-6, kvco=250e6, division=32,
                              varactor=1e-18)
    assert budget.crossover(loop) == pytest.approx(2.0e6, rel=0.01)
    assert budget.phase_margin(loop) == pytest.approx(56.0, abs=0.5)


def test_margin_of_a_type_two_loop_without_pole():
    # C2 and the varactor far below C1: margin is atan(fc / fz), fc from |G| = 1
    loop = budget.loop_values(c2=1e-18, varactor=1e-18, delay=0.0)
    fz = 1 / (2 * math.pi * loop["r"] * loop["c1"])
    fc = budget.crossover(loop)
    assert budget.phase_margin(loop) == pytest.approx(math.degrees(math.atan(fc / fz)), abs=0.01)


# ------------------------------------------------------------------------------
#  Transfers at low and high frequency
# ------------------------------------------------------------------------------
def test_reference_side_limits():
    n_out = LOOP["division"] / LOOP["output_division"]
    assert abs(budget.reference_transfer(10.0, LOOP)) == pytest.approx(n_out, rel=1e-6)
    high = 1e10
    expected = n_out * abs(budget.open_loop(high, LOOP))
    assert abs(budget.reference_transfer(high, LOOP)) == pytest.approx(expected, rel=1e-3)
    assert abs(budget.reference_transfer(high, LOOP)) < 1e-4


def test_pump_limit_is_charge_to_phase():
    n_out = LOOP["division"] / LOOP["output_division"]
    expected = 2 * math.pi / budget.pump_current(LOOP) * n_out
    assert abs(budget.pump_transfer(10.0, LOOP)) == pytest.approx(expected, rel=1e-6)


def test_vco_limits():
    assert abs(budget.vco_transfer(10.0, LOOP)) < 1e-6
    assert abs(budget.vco_transfer(1e10, LOOP)) == pytest.approx(1, rel=1e-3)


def test_resistor_limits():
    # far below the loop, the loop cancels the VCO's response; far above, the
    # shunt capacitance shorts the resistor and the VCO integrates it
    assert abs(budget.resistor_transfer(10.0, LOOP)) < 1e-3 * abs(
        budget.resistor_transfer(1e6, LOOP))
    high = 1e10
    c1, shunt = LOOP["c1"], budget.shunt_capacitance(LOOP)
    expected = (LOOP["kvco"] / high / (2 * math.pi * high * LOOP["r"] * shunt)
                / LOOP["output_division"])
    assert abs(budget.resistor_transfer(high, LOOP)) == pytest.approx(expected, rel=1e-2)
    assert abs(budget.resistor_divider(1.0, LOOP)) == pytest.approx(c1 / (c1 + shunt), rel=1e-6)


def test_vco_and_reference_transfers_add_to_one():
    f = np.logspace(3, 9, 50)
    n_out = LOOP["division"] / LOOP["output_division"]
    summed = budget.vco_transfer(f, LOOP) + budget.reference_transfer(f, LOOP) / n_out
    assert np.allclose(summed, 1)


# ------------------------------------------------------------------------------
#  Integration
# ------------------------------------------------------------------------------
def test_flat_phase_noise_integral():
    density = 1e-14
    f = budget.grid()
    expected = math.sqrt(density * (budget.BAND[1] - budget.BAND[0]))
    expected /= 2 * math.pi * budget.output_frequency(LOOP)
    assert budget.rms_jitter(f, np.full_like(f, density), LOOP) == pytest.approx(expected,
                                                                                 rel=1e-6)


def test_one_over_f_squared_integral():
    # S = a / f^2 integrates to a (1 / f1 - 1 / f2)
    a = 1e-2
    f = budget.grid(points=20001)
    expected = math.sqrt(a * (1 / budget.BAND[0] - 1 / budget.BAND[1]))
    expected /= 2 * math.pi * budget.output_frequency(LOOP)
    assert budget.rms_jitter(f, a / f ** 2, LOOP) == pytest.approx(expected, rel=1e-4)


def test_white_reference_through_a_first_order_loop():
    # a brick of white phase through N G / (1 + G) with G = wc / s integrates to
    # N^2 S fc (atan(f2 / fc) - atan(f1 / fc))
    fc, density = 2e6, 1e-16
    f = budget.grid(points=20001)
    n_out = 16.25
    transfer = n_out / (1 + 1j * f / fc)
    expected = math.sqrt(n_out ** 2 * density * fc * (math.atan(budget.BAND[1] / fc)
                                                      - math.atan(budget.BAND[0] / fc)))
    expected /= 2 * math.pi * budget.output_frequency(LOOP)
    got = budget.rms_jitter(f, np.abs(transfer) ** 2 * density, LOOP)
    assert got == pytest.approx(expected, rel=1e-4)


def test_total_is_root_sum_square():
    assert budget.total([3e-13, 4e-13]) == pytest.approx(5e-13)


# ------------------------------------------------------------------------------
#  Folding of gated and sampled noise
# ------------------------------------------------------------------------------
FREQS = np.logspace(2, 12, 101)


def test_gated_white_noise_keeps_the_duty():
    on = np.full_like(FREQS, 4e-24)
    off = np.zeros_like(FREQS)
    got = budget.gated_pump_psd(np.array([1e5, 1e7]), FREQS, on, off, 0.05, 125e6, order=4000)
    assert got == pytest.approx([0.05 * 4e-24] * 2, rel=2e-3)


def test_gated_slow_noise_takes_the_duty_squared():
    # noise confined far below the reference passes only the window's mean
    on = np.where(FREQS < 1e6, 1e-20, 1e-40)
    got = budget.gated_pump_psd(np.array([1e4]), FREQS, on, np.zeros_like(FREQS), 0.05, 125e6)
    assert got[0] == pytest.approx(0.05 ** 2 * 1e-20, rel=1e-3)


def test_gated_states_share_the_period():
    white = np.full_like(FREQS, 1e-24)
    got = budget.gated_pump_psd(np.array([1e6]), FREQS, white, white, 0.3, 125e6, order=4000)
    assert got[0] == pytest.approx(1e-24, rel=2e-3)


def test_sampled_white_edge_noise_spreads_its_variance():
    # white current noise over the window, one edge a period: the edge variance
    # spread evenly over 0 .. f_ref / 2
    psd, current, window, f_ref = 1e-23, 100e-6, 200e-12, 125e6
    got = budget.edge_time_psd(np.array([1e5, 2e7]), FREQS, np.full_like(FREQS, psd), current,
                               window, f_ref, order=4000)
    expected = budget.edge_variance(psd, current, window) / (f_ref / 2)
    assert got == pytest.approx([expected] * 2, rel=5e-3)


def test_slow_edge_noise_is_a_delay_modulation():
    current, window = 100e-6, 200e-12
    slow = np.where(FREQS < 1e6, 1e-20, 1e-40)
    got = budget.edge_time_psd(np.array([1e4]), FREQS, slow, current, window, 125e6)
    assert got[0] == pytest.approx(1e-20 * (window / current) ** 2, rel=1e-3)


def test_resample_holds_the_ends():
    freqs = np.array([1e3, 1e6])
    psd = np.array([1e-20, 1e-23])
    assert budget.resample(np.array([1.0, 1e3 ** 1.5, 1e9]), freqs, psd) == pytest.approx(
        [1e-20, math.sqrt(1e-20 * 1e-23), 1e-23])


def test_bad_parameters_fail():
    with pytest.raises(KeyError):
        budget.loop_values(kvc0=1.0)
    with pytest.raises(ValueError):
        budget.loop_values(r=-1.0)
    with pytest.raises(ValueError):
        budget.gate_weights(1.5, 3)


# ------------------------------------------------------------------------------
#  Bench helpers
# ------------------------------------------------------------------------------
def test_probe_subcircuit_adds_ports_once():
    text = ".subckt cell in out vdd vss\nxa mid in vdd vss inv\nxb out mid vdd vss inv\n.ends cell\n"
    probe, extra = jitter.probe_subcircuit(text, "cell", ["mid", "out"])
    assert extra == ["mid"]
    assert probe.startswith(".subckt cell_probe in out vdd vss mid\n")
    assert "xb out mid vdd vss inv" in probe and probe.rstrip().endswith(".ends cell_probe")


def test_path_crossings_follow_the_chain():
    t = np.linspace(0, 1e-9, 2001)
    ramp = lambda start: 1.2 * np.clip((t - start) / 100e-12, 0, 1)   # noqa: E731
    waves = {"in": ramp(100e-12), "a": 1.2 - ramp(180e-12), "b": ramp(260e-12)}
    rows = jitter.path_crossings(t, waves, [("a", "in"), ("b", "a")], 140e-12, 0.6)
    assert [row["time"] for row in rows] == pytest.approx([230e-12, 310e-12], abs=1e-13)
    assert rows[0]["slope"] == pytest.approx(-12e9, rel=1e-3)
    assert rows[1]["delay"] == pytest.approx(80e-12, abs=1e-13)
    assert rows[1]["driver_level"] == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
#  Edge densities and sampling
# ------------------------------------------------------------------------------
def test_sampled_edge_density_matches_the_direct_fold():
    f = budget.grid(points=401)
    freqs = np.logspace(3, 11, 81)
    current_psd = 1e-23 * (1 + 1e6 / freqs)
    for window in (30e-12, 360e-12):
        direct = budget.edge_time_psd(f, freqs, current_psd, 150e-6, window, 125e6)
        grid = budget.edge_grid()
        density = budget.edge_density(grid, freqs, current_psd, 150e-6, window)
        assert np.allclose(budget.sampled(f, grid, density, 125e6), direct, rtol=2e-4)


def test_sampled_without_zero_drops_the_baseband():
    freqs = np.logspace(3, 11, 801)
    slow = np.where(freqs < 1e6, 1e-30, 1e-60)
    f = np.array([1e4, 1e5])
    assert np.allclose(budget.sampled(f, freqs, slow, 125e6), 1e-30, rtol=1e-6)
    assert np.all(budget.sampled(f, freqs, slow, 125e6, skip_zero=True) < 1e-50)


def source(kind, density, freqs=np.logspace(3, 11, 801), name="s"):
    return budget.Source(name, kind, freqs, density)


def test_reference_edge_source_matches_the_loop_path():
    f = budget.grid(points=201)
    freqs = np.logspace(3, 11, 801)
    density = np.full_like(freqs, 1e-33)
    got = budget.source_phase_psd(f, source("reference_edge", density), LOOP)
    time_psd = budget.sampled(f, freqs, density, LOOP["f_ref"])
    expected = (np.abs(budget.reference_transfer(f, LOOP)) ** 2
                * budget.edge_phase_psd(time_psd, LOOP))
    assert np.allclose(got, expected)


def test_slow_divider_noise_reaches_the_output_through_the_error_transfer():
    # a slow edge drift common to the lanes and the feedback is cancelled in band
    freqs = np.logspace(3, 11, 801)
    slow = np.where(freqs < 50e6, 1e-34, 1e-70)
    f = np.array([1e4, 1e5, 2e7])
    got = budget.source_phase_psd(f, source("divider_edge", slow, freqs), LOOP)
    weight = (2 * math.pi * budget.output_frequency(LOOP)) ** 2
    expected = weight * np.abs(budget.error_transfer(f, LOOP)) ** 2 * 1e-34
    assert np.allclose(got, expected, rtol=1e-6)


def test_divider_folds_follow_their_paths():
    # white noise: the feedback's folds go through G/(1+G), the lanes' pass
    freqs = np.logspace(3, 11, 801)
    white = np.full_like(freqs, 1e-36)
    f = np.array([1e4])
    got = budget.source_phase_psd(f, source("divider_edge", white, freqs), LOOP)[0]
    weight = (2 * math.pi * budget.output_frequency(LOOP)) ** 2
    feedback = budget.sampled(f, freqs, white, LOOP["f_ref"], skip_zero=True)[0]
    lanes = budget.sampled(f, freqs, white, budget.output_frequency(LOOP), skip_zero=True)[0]
    expected = weight * (abs(budget.error_transfer(1e4, LOOP)) ** 2 * 1e-36
                         + abs(budget.closed_loop(1e4, LOOP)) ** 2 * feedback + lanes)
    assert got == pytest.approx(expected, rel=1e-9)
    assert feedback == pytest.approx(1e-36 * 2 * math.ceil(1e11 / 125e6), rel=1e-6)


def test_lane_edge_is_outside_the_loop():
    freqs = np.logspace(3, 11, 801)
    slow = np.where(freqs < 50e6, 1e-34, 1e-70)
    f = np.array([1e4, 1e7])
    got = budget.source_phase_psd(f, source("lane_edge", slow, freqs), LOOP)
    assert np.allclose(got, (2 * math.pi * budget.output_frequency(LOOP)) ** 2 * 1e-34)


def test_budget_sums_sources_and_keeps_each_phase():
    freqs = np.logspace(3, 11, 81)
    pump = budget.Source("pump", "pump_current", freqs, np.full_like(freqs, 1e-23))
    vco = budget.Source("vco", "vco_phase", freqs, np.full_like(freqs, 1e-15))
    result = budget.jitter_budget(LOOP, [pump], [vco])
    f = result["frequencies"]
    assert result["total"] == pytest.approx(budget.total(result["jitter"].values()))
    assert result["jitter"]["pump"] == pytest.approx(
        budget.contribution(f, np.full_like(f, 1e-23), budget.pump_transfer, LOOP))
    assert np.allclose(result["phase"]["vco"],
                       np.abs(budget.vco_transfer(f, LOOP)) ** 2 * 1e-15)
    with pytest.raises(ValueError):
        budget.jitter_budget(LOOP, [pump, pump])
    with pytest.raises(ValueError):
        budget.jitter_budget(LOOP, [budget.Source("x", "phase", freqs, freqs)])


# ------------------------------------------------------------------------------
#  Loop from measured parameters
# ------------------------------------------------------------------------------
def test_loop_from_the_model_bench_names():
    parameters = {"pump_up": [164.5e-6], "pump_dn": 163.5e-6, "lf_c1": 26.3e-12,
                  "lf_r": [10.9e3], "lf_c2": 2.2e-12, "vco_band0": [0.1, 2e9, 0.9, 2.1e9]}
    loop = budget.loop_from_parameters(parameters, 242e6, 32.5, temperature=27.0)
    for name in ("pump_up", "pump_dn", "c1", "r", "c2", "kvco", "division", "f_ref",
                 "varactor", "delay", "output_division"):
        assert loop[name] == pytest.approx(LOOP[name])
    assert loop["varactor"] == budget.LOOP_BENCH_VARACTOR
    cold = budget.loop_from_parameters(parameters, 242e6, 32.5, temperature=-40.0)
    assert cold["temperature"] == -40.0
    with pytest.raises(KeyError):
        budget.loop_from_parameters({"pump_up": 1e-4}, 242e6, 32.5)
    with pytest.raises(ValueError):
        budget.loop_from_parameters(dict(parameters, lf_r=[1e4, 2e4]), 242e6, 32.5)


# ------------------------------------------------------------------------------
#  Chain and MMD helpers
# ------------------------------------------------------------------------------
def test_probe_subcircuit_keeps_parameters_last():
    text = ".subckt flop clk d qn vdd vss s=1\nxa y clk vdd vdd pmos w={s}\n.ends flop\n"
    probe, extra = jitter.probe_subcircuit(text, "flop", ["y"])
    assert extra == ["y"]
    assert probe.startswith(".subckt flop_probe clk d qn vdd vss y s=1\n")


def test_mmd_timed_keeps_the_retiming_path():
    text = "\n".join([
        ".subckt tspc_dff clk d qn vdd vss s=1", "xm y clk vdd vdd p w=1u", ".ends tspc_dff",
        ".subckt mmd clk mod15 mod17 out vdd vss",
        "xc1     clk    e1b    q1     vdd  vss  tspc_div23",
        "xrt     clk    m2     outn   vdd  vss  tspc_dff          $ full size",
        "xmpo    out    outn   vdd  vdd  sg13_lv_pmos w=2.0u l=0.13u  $ rise",
        "xmno    out    outn   vss  vss  sg13_lv_nmos w=1.0u l=0.13u",
        "cw_outn outn   vss  1.0f", "cw_clk  clk    vss  3.0f", ".ends mmd", ""])
    timed = jitter.mmd_timed_subcircuit(text)
    assert ".subckt tspc_dff_probe clk d qn vdd vss y s=1" in timed
    assert "xrt clk m2 outn vdd vss rt_y tspc_dff_probe" in timed
    assert ".subckt mmd_timed clk m2 outn out rt_y vdd vss" in timed
    assert "xc1" not in timed and "cw_clk" not in timed and "cw_outn outn vss 1.0f" in timed
    with pytest.raises(jitter.MeasureError):
        jitter.mmd_timed_subcircuit(text.replace("cw_outn outn   vss  1.0f\n", ""))


def test_step_rows_hold_the_pair_at_its_common_level():
    t = np.linspace(0, 2e-9, 4001)
    ramp = lambda start: np.clip((t - start) / 100e-12, 0, 1)   # noqa: E731
    waves = {"p": 0.5 + 0.4 * ramp(1e-9), "n": 0.9 - 0.4 * ramp(1e-9),
             "c": 1.2 - 1.2 * ramp(1.06e-9), "h": np.full_like(t, 1.1)}
    waves["d"] = waves["p"] - waves["n"]
    steps = [jitter.Step("pair", "d", ("p", "n"), ("h",)), jitter.Step("c", "c", ("c",), ("p",))]
    levels = {"d": 0.0, "c": 0.6}
    spans = {"d": 0.4, "c": 0.6}
    rows = jitter.step_rows(t, waves, steps, 0.9e-9, levels, spans)
    assert rows[0]["time"] == pytest.approx(1.05e-9, abs=1e-13)
    assert rows[0]["sense"] == pytest.approx({"p": 0.7, "n": 0.7})
    assert rows[0]["holds"] == pytest.approx({"h": 1.1})
    assert rows[1]["delay"] == pytest.approx(60e-12, abs=1e-13)
    assert rows[1]["holds"]["p"] == pytest.approx(0.9, abs=1e-6)
    with pytest.raises(jitter.MeasureError):
        jitter.step_rows(t, waves, steps, 0.2e-9, levels, spans)
