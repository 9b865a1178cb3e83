# ==============================================================================
#  test_loop.py         lock judgement of the loop bench
# ==============================================================================
import numpy as np
import pytest

from meas import loop, preset
from meas.common import MeasureError

T = loop.T_REF


def edges(count, start=10e-9, period=T):
    return start + period * np.arange(count)


# ------------------------------------------------------------------------------
#  Phase errors
# ------------------------------------------------------------------------------
def test_phase_error_sign_is_feedback_minus_reference():
    ref = edges(5)
    times, errors = loop.phase_errors(ref, ref + 30e-12)
    assert errors == pytest.approx([30e-12] * 5)
    times, errors = loop.phase_errors(ref + 30e-12, ref)
    assert errors == pytest.approx([-30e-12] * 5)


def test_phase_error_skips_far_edges_and_needs_some():
    ref = edges(4)
    times, errors = loop.phase_errors(ref, np.array([ref[1] + 5e-12]))
    assert times == pytest.approx([ref[1]])
    with pytest.raises(MeasureError):
        loop.phase_errors(ref, np.array([]))
    with pytest.raises(MeasureError):
        loop.phase_errors(np.array([0.0]), np.array([T * 0.5 + 1e-9]))


# ------------------------------------------------------------------------------
#  Lock verdict
# ------------------------------------------------------------------------------
def verdict(error_ps, ppm, cycles=40):
    ref = edges(cycles)
    times, errors = loop.phase_errors(ref, ref + error_ps * 1e-12)
    out = np.arange(0.0, ref[-1], 1 / (loop.N_DIV * loop.F_REF * (1 + ppm * 1e-6)))
    return loop.lock_verdict(times, errors, out, loop.N_DIV * loop.F_REF, ref[-1] + 1e-12)


def test_lock_needs_phase_and_frequency():
    assert verdict(10, 0)[0] == 1
    assert verdict(25, 0)[0] == 0
    assert verdict(-25, 0)[0] == 0
    assert verdict(10, 150)[0] == 0
    assert verdict(10, -150)[0] == 0


def test_lock_reports_worst_error_and_ppm():
    locked, worst, ppm = verdict(-12, 40)
    assert worst == pytest.approx(12e-12)
    assert ppm == pytest.approx(40, abs=5)


def test_short_run_is_not_locked():
    locked, worst, ppm = verdict(0, 0, cycles=10)
    assert locked == 0 and np.isnan(worst)


# ------------------------------------------------------------------------------
#  Cycle-by-cycle judgement
# ------------------------------------------------------------------------------
CLOCK = 1 / (loop.N_DIV * loop.F_REF)
CLK_TO_OUT = 120e-12
DTC = 400e-12


def divider_run(lengths, start=5e-9):
    """Divider edges, MMD edges after the given cycle lengths, and clk_ref edges
    placed so that clk_fb lands 30 ps late on every one."""
    clock = start + CLOCK * np.arange(sum(lengths) + 40)
    marks = np.concatenate([[0], np.cumsum(lengths)])
    out = clock[marks] + CLK_TO_OUT
    fb = out + DTC
    return clock, out, fb, fb - 30e-12


def test_reference_cycles_take_the_first_after_release():
    ref = edges(14)
    refs, errors = loop.reference_cycles(ref, ref + 30e-12, ref[2] + 1e-9, 10)
    assert refs == pytest.approx(ref[3:13])
    assert errors == pytest.approx([30e-12] * 10)
    refs, errors = loop.reference_cycles(ref + 30e-12, ref, 0.0, 4)
    assert errors == pytest.approx([-30e-12] * 4)


def test_reference_cycle_without_feedback_edge_is_nan():
    ref = edges(6)
    fb = np.delete(ref + 20e-12, 3)
    _, errors = loop.reference_cycles(ref, fb, 0.0, 6)
    assert np.isnan(errors[3]) and np.count_nonzero(np.isnan(errors)) == 1
    with pytest.raises(MeasureError):
        loop.reference_cycles(ref, ref, ref[-3], 10)
    with pytest.raises(MeasureError):
        loop.reference_cycles(ref, [], 0.0, 3)


def test_moduli_from_levels():
    assert list(loop.moduli([0, 1, 0], [0, 0, 1])) == [16, 15, 17]
    with pytest.raises(MeasureError):
        loop.moduli([1], [1])
    with pytest.raises(MeasureError):
        loop.moduli([1, 0], [0])


def test_exact_counts_pass():
    lengths = [16, 16, 16, 17] * 4
    clock, out, fb, ref = divider_run(lengths)
    commands = lengths + [16]
    counts, wanted = loop.mmd_cycles(ref[1:13], out, clock, commands)
    assert list(counts) == lengths[:12]
    assert list(wanted) == lengths[:12]
    assert loop.count_errors(counts, wanted) == 0


def test_cycle_one_period_short_is_caught():
    lengths = [16, 16, 16, 17] * 4
    actual = list(lengths)
    actual[5] -= 1
    clock, out, fb, ref = divider_run(actual)
    counts, wanted = loop.mmd_cycles(ref[1:13], out, clock, lengths + [16])
    assert counts[5] == 15 and wanted[5] == 16
    assert loop.count_errors(counts, wanted) == 1


def test_cycle_one_period_long_is_caught():
    lengths = [16, 16, 16, 17] * 4
    actual = list(lengths)
    actual[7] -= 1
    actual[8] += 1
    clock, out, fb, ref = divider_run(actual)
    counts, wanted = loop.mmd_cycles(ref[1:13], out, clock, lengths + [16])
    assert counts[7] == 16 and wanted[7] == 17
    assert counts[8] == 17 and wanted[8] == 16
    assert loop.count_errors(counts, wanted) == 2


def test_command_belongs_to_the_cycle_it_starts():
    # the 17 commanded at the third MMD edge must be counted in the third cycle
    lengths = [16, 16, 17, 16, 16, 16]
    clock, out, fb, ref = divider_run(lengths)
    counts, wanted = loop.mmd_cycles(ref[1:6], out, clock, lengths + [16])
    assert list(wanted) == [16, 16, 17, 16, 16]
    shifted = [16] + lengths
    counts, wanted = loop.mmd_cycles(ref[1:6], out, clock, shifted)
    assert loop.count_errors(counts, wanted) == 2


def test_missing_or_doubled_mmd_edge_is_a_count_error():
    lengths = [16] * 8
    clock, out, fb, ref = divider_run(lengths)
    counts, wanted = loop.mmd_cycles(ref[1:7], np.delete(out, 3), clock, lengths)
    assert np.isnan(counts[2]) and loop.count_errors(counts, wanted) >= 1
    doubled = np.sort(np.append(out, out[4] + 2e-9))
    counts, wanted = loop.mmd_cycles(ref[1:7], doubled, clock, lengths + [16, 16])
    assert loop.count_errors(counts, wanted) >= 1


def test_mmd_cycles_reject_garbled_input():
    lengths = [16] * 8
    clock, out, fb, ref = divider_run(lengths)
    with pytest.raises(MeasureError):
        loop.mmd_cycles(ref[1:7], out, clock, lengths[:-1])
    with pytest.raises(MeasureError):
        loop.mmd_cycles(ref[1:7], out[::-1], clock, lengths + [16])
    with pytest.raises(MeasureError):
        loop.mmd_cycles(ref[1:7], out, clock[clock > out[3]], lengths + [16])
    with pytest.raises(MeasureError):
        loop.count_errors([], [])
    with pytest.raises(MeasureError):
        loop.count_errors([16, 16], [16])


def test_cycle_charge_known_answer():
    t = np.linspace(0, 60e-9, 6001)
    vtune = 0.6 + 1e6 * t
    mid = np.full_like(t, 0.6)
    refs = np.array([20e-9, 36e-9])
    assert loop.cycle_charges(t, vtune, mid, refs) == pytest.approx([loop.C_RIPPLE * 8e-3] * 2)
    charges = loop.cycle_charges(t, mid, 0.6 - 1e6 * t, refs)
    assert charges == pytest.approx([-loop.C_INTEGRATING * 8e-3] * 2)
    with pytest.raises(MeasureError):
        loop.cycle_charges(t, vtune, mid, np.array([58e-9]))


def test_window_means_known_answer():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.5 + 2e8 * t
    assert loop.window_means(t, v, [2e-9, 5e-9], 1e-9) == pytest.approx([0.9, 1.5])
    assert loop.window_means(t, v[::-1], [2e-9, 5e-9], 1e-9) == pytest.approx([2.1, 1.5])
    with pytest.raises(MeasureError):
        loop.window_means(t, v, [9.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        loop.window_means(t, v[:-1], [5e-9], 1e-9)


def test_tank_ripple_does_not_decide_the_sign():
    # 22 mV of 4.06 GHz ripple on vtune, as the transistor deck shows, and a
    # +2 fC step on the ripple capacitor at 20 ns that point samples would miss
    t = np.arange(0.0, 40e-9, 2e-12)
    ripple = 0.011 * np.sin(2 * np.pi * 4.0625e9 * t + 0.4)
    vtune = 0.6 + 2e-15 / loop.C_RIPPLE * (t > 20e-9) + ripple
    mid = np.full_like(t, 0.6)
    charges = loop.cycle_charges(t, vtune, mid, np.array([12e-9, 20e-9, 28e-9]))
    assert charges == pytest.approx([0.0, 2e-15, 0.0], abs=0.3e-15)
    charges = loop.cycle_charges(t, 1.2 - vtune, mid, np.array([20e-9]))
    assert charges == pytest.approx([-2e-15], abs=0.3e-15)


ERRORS = [100e-12, 80e-12, 45e-12, 20e-12, 3e-12, -10e-12, -25e-12, -8e-12]
CHARGES = [16e-15, 12e-15, 7e-15, 3e-15, -1e-15, -2e-15, -4e-15, -1e-15]


def test_correction_sign_every_cycle():
    assert loop.correction_right(ERRORS, CHARGES) == 1
    # the release cycle is judged as well
    wrong_first = [-20e-15] + CHARGES[1:]
    assert loop.correction_right(ERRORS, wrong_first) == 0
    wrong_late = CHARGES[:6] + [4e-15, -1e-15]
    assert loop.correction_right(ERRORS, wrong_late) == 0
    assert loop.correction_right([-e for e in ERRORS], CHARGES) == 0
    assert loop.correction_right([-e for e in ERRORS], [-q for q in CHARGES]) == 1


def test_correction_ignores_the_floor_and_fails_a_lost_cycle():
    near = CHARGES[:4] + [5e-15] + CHARGES[5:]
    assert loop.correction_right(ERRORS, near) == 1
    lost = ERRORS[:3] + [np.nan] + ERRORS[4:]
    assert loop.correction_right(lost, CHARGES) == 0
    with pytest.raises(MeasureError):
        loop.correction_right(ERRORS, CHARGES[:-1])
    with pytest.raises(MeasureError):
        loop.correction_right([1e-12] * 8, CHARGES)


def test_ten_cycle_errors_must_stay_bounded():
    assert loop.ten_bounded([100e-12, 90e-12, -60e-12]) == 1
    assert loop.ten_bounded([100e-12, 650e-12, 30e-12]) == 0
    assert loop.ten_bounded([-250e-12, 10e-12]) == 0
    assert loop.ten_bounded([100e-12, np.nan]) == 0
    with pytest.raises(MeasureError):
        loop.ten_bounded([])


def test_worst_error_counts_a_lost_cycle_as_half_a_period():
    assert loop.worst_error([-80e-12, 50e-12]) == pytest.approx(80e-12)
    assert loop.worst_error([50e-12, -80e-12]) == pytest.approx(80e-12)
    assert loop.worst_error([10e-12, np.nan]) == pytest.approx(T / 2)


def square(t, rises, width, vdd=1.2, edge=20e-12):
    """Logic wave that is high for WIDTH after each rise."""
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / edge, 0, 1) - np.clip((t - r - width) / edge, 0, 1)
    return vdd * v


def test_transistor_run_judged_from_waveforms():
    lengths = [16, 16, 16, 17] * 4
    clock, out, fb, ref = divider_run(lengths)
    t = np.arange(0.0, out[-1] + 2e-9, 5e-12)
    mod17 = np.zeros_like(t)
    for k in range(len(lengths) - 1):
        if lengths[k + 1] == 17:
            mod17[(t > fb[k] + 50e-12) & (t < fb[k + 1] + 50e-12)] = 1.2
    vtune = 0.6 + 5e3 * np.maximum(0, t - 20e-9)
    waves = [square(t, ref, 4e-9), square(t, fb, 4e-9), vtune, square(t, clock, CLOCK / 2),
             np.zeros_like(t), np.full_like(t, 0.6), square(t, out, 1e-9),
             square(t, clock, CLOCK / 2), np.zeros_like(t), mod17]
    run = loop.judge_transistor_run(t, waves, ref[1] + 1e-9, 1.2, 10, "case")
    assert run["errors"] == pytest.approx([30e-12] * 10, abs=1e-13)
    assert list(run["commands"]) == lengths[1:11]
    assert loop.count_errors(run["counts"], run["commands"]) == 0
    assert np.all(run["charges"] > 0)

    # a 17 that the divider never counted
    late = list(lengths)
    late[3], late[4] = 16, 17
    _, out2, _, _ = divider_run(late)
    waves[6] = square(t, out2, 1e-9)
    run = loop.judge_transistor_run(t, waves, ref[1] + 1e-9, 1.2, 10, "case")
    assert loop.count_errors(run["counts"], run["commands"]) == 2


def test_supply_power_known_answer():
    t = np.linspace(0, 10e-9, 101)
    isup = np.full_like(t, -15e-3)
    assert loop.supply_power(t, isup, 1.2, 2e-9) == pytest.approx(18e-3)
    with pytest.raises(MeasureError):
        loop.supply_power(t, isup, 1.2, 20e-9)


def test_release_time_read_from_log():
    assert loop.release_time("trel = 9.25e-08\n") == pytest.approx(92.5e-9)
    with pytest.raises(MeasureError):
        loop.release_time("nothing here\n")


def test_core_ports_run_from_bit_zero():
    assert loop.CORE_CODE_PORTS[2:9] == [f"d{k}" for k in range(7)]
    assert loop.LOGIC_OUTPUTS[2:9] == [f"d{k}" for k in range(6, -1, -1)]


# ------------------------------------------------------------------------------
#  Start of every deck
# ------------------------------------------------------------------------------
def test_behavioural_deck_uses_the_common_start(tmp_path):
    deck = loop.behavioural_deck(tmp_path / "beh_top.vvp", 1.2, 4.0625e9, 250e6, 0.6, 1e-6)
    assert "alter @vtd[dc] = td" in deck and "alter @vfreeze[dc] = 0" in deck
    assert deck.count("resume") == 2
    assert "pulse(" not in deck and "v(run)" not in deck
    assert "v(freeze)" in deck.split("bcp", 1)[1].splitlines()[0]
    assert "rref ref_src clk_ref 50" in deck
    assert not hasattr(loop, "reference_delay") and not hasattr(loop, "PUMP_RELEASE")


def test_reference_pad_defaults_to_the_receiver_input():
    assert "rref ref_src ref_in 50" in loop.reference_lines(1.2)


# ------------------------------------------------------------------------------
#  Preset
# ------------------------------------------------------------------------------
def fake_fit(spans):
    def fit(band, folder):
        low, high = spans[band]
        return [(0.37 + 0.115 * k, low + (high - low) * k / 4) for k in range(5)]
    return fit


def test_preset_takes_the_first_band_that_reaches(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    spans = {5: (4.10e9, 4.20e9), 4: (4.00e9, 4.10e9), 6: (4.20e9, 4.30e9),
             3: (3.90e9, 4.00e9), 7: (4.30e9, 4.40e9)}
    point, table = preset.corner_preset(fit=fake_fit(spans))
    assert point["band"] == 4
    assert point["vtune"] == pytest.approx(0.37 + 0.46 * 0.625)
    assert point["gain"] == round(16 * preset.DTC_CODES_PER_PERIOD["tt"])
    spans[5] = (4.00e9, 4.10e9)
    assert preset.corner_preset(fit=fake_fit(spans))[0]["band"] == 5


def test_preset_fails_without_a_band_or_a_gain(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    spans = {b: (4.2e9, 4.3e9) for b in range(8)}
    with pytest.raises(MeasureError):
        preset.corner_preset(fit=fake_fit(spans))
    with pytest.raises(MeasureError):
        preset.gain_preset("nocorner")


def test_fit_must_rise_with_vtune():
    assert preset.monotonic_table([(0.8, 4.1e9), (0.4, 4.0e9)])[0] == (0.4, 4.0e9)
    with pytest.raises(MeasureError):
        preset.monotonic_table([(0.4, 4.1e9), (0.8, 4.0e9)])
    with pytest.raises(MeasureError):
        preset.monotonic_table([(0.4, 4.1e9)])
    assert preset.lock_point([(0.4, 4.0e9), (0.8, 4.1e9)], 4.2e9) is None


def test_loop_keeps_corner_preset_for_the_pump_bench():
    assert loop.corner_preset is preset.corner_preset


# ------------------------------------------------------------------------------
#  Model comparison
# ------------------------------------------------------------------------------
MODEL_OUTPUT = """# settle fraction 16384 band 5 vtune 0.6331 gain 967 trim 64 lead 1.000e-10
cycle 1.881480000e-07 9.500000e-11 0.633100
# release 1.963250e-07
cycle 2.001480000e-07 9.400000e-11 0.634800
cycle 2.081480000e-07 8.000000e-11 0.639600
cycle 2.161480000e-07 -2.000000e-12 0.642900
invariant_1_failures = 0
"""


def test_model_cycles_after_release():
    release, times, errors, vtunes = loop.model_cycles(MODEL_OUTPUT)
    assert release == pytest.approx(196.325e-9)
    assert times == pytest.approx([200.148e-9, 208.148e-9, 216.148e-9])
    assert errors == pytest.approx([94e-12, 80e-12, -2e-12])
    assert vtunes == pytest.approx([0.6348, 0.6396, 0.6429])


def test_model_output_garbled_or_missing_fails():
    with pytest.raises(MeasureError):
        loop.model_cycles(MODEL_OUTPUT.replace("# release ", "# released "))
    with pytest.raises(MeasureError):
        loop.model_cycles(MODEL_OUTPUT.replace("8.000000e-11", "eighty"))
    with pytest.raises(MeasureError):
        loop.model_cycles(MODEL_OUTPUT.replace(" 0.639600", ""))
    with pytest.raises(MeasureError):
        loop.model_cycles(MODEL_OUTPUT.split("# release")[0] + "# release 1e-6\n")
    with pytest.raises(MeasureError):
        loop.model_cycles("")


def test_model_error_share_of_the_start():
    transistors = np.array([100e-12, 60e-12, 20e-12, -5e-12])
    model = np.array([100e-12, 50e-12, 35e-12, -5e-12, 0.0])
    assert loop.model_error_pct(model, transistors) == pytest.approx(15.0)
    assert loop.model_error_pct(transistors, model[:4]) == pytest.approx(15.0)
    # the worst cycle, wherever it is and whichever sign
    later = np.array([100e-12, 60e-12, 20e-12, -45e-12, 0.0])
    assert loop.model_error_pct(later, transistors) == pytest.approx(40.0)
    assert loop.model_error_pct(model, -transistors) == pytest.approx(200.0)


def test_model_error_needs_every_cycle():
    transistors = np.array([100e-12, 60e-12, np.nan])
    assert loop.model_error_pct([100e-12, 60e-12, 0.0], transistors) == pytest.approx(4000.0)
    with pytest.raises(MeasureError):
        loop.model_error_pct([100e-12, 60e-12], [100e-12, 60e-12, 20e-12])
    with pytest.raises(MeasureError):
        loop.model_error_pct([100e-12, np.nan, 0.0], [100e-12, 60e-12])
    with pytest.raises(MeasureError):
        loop.model_error_pct([1e-12], [])


def test_model_parameters_carry_the_fit_and_the_dtc_step():
    table = [(0.485, 4.0231e9), (0.37, 3.9979e9), (0.6, 4.0541e9)]
    text = loop.model_parameters(1.14, 4, table, 36.22, "slow")
    lines = {line.split()[0]: line.split("#")[0].split()[1:] for line in text.splitlines()
             if line and not line.startswith("#")}
    assert [float(v) for v in lines["vco_band4"]] == pytest.approx(
        [0.37, 3.9979e9, 0.485, 4.0231e9, 0.6, 4.0541e9])
    delays = np.array([float(v) for v in lines["dtc_delay"]])
    assert delays.size == 128
    assert np.diff(delays) == pytest.approx([1 / (loop.N_DIV * loop.F_REF) / 36.22] * 127)
    assert float(lines["vdd"][0]) == 1.14
    with pytest.raises(MeasureError):
        loop.model_parameters(1.2, 5, [(0.6, 4.1e9), (0.4, 4.2e9)], 60.43, "tt")


def test_model_runs_from_the_settling_start(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    table = [(0.37, 3.9979e9), (0.485, 4.0231e9), (0.6, 4.0541e9), (0.715, 4.0834e9),
             (0.83, 4.1073e9)]
    point = dict(band=5, vtune=0.6331, gain=967, trim=64)
    release, times, errors, vtunes = loop.run_model(point, table, 1.2, 40 * T)
    assert loop.MODEL_RELEASE - T < release <= loop.MODEL_RELEASE
    assert times.size >= 40
    assert np.all(np.diff(times) == pytest.approx(T, rel=1e-3))
    # started 100 ps late at the PFD and pulled in, never pushed further out
    assert 60e-12 < errors[0] < 110e-12
    assert np.max(errors) < 120e-12 and abs(errors[-1]) < 40e-12


# ------------------------------------------------------------------------------
#  Lock point of the whole deck
# ------------------------------------------------------------------------------
def test_window_frequency_known_answer():
    t = np.arange(0.0, 60e-9, 2e-12)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * 2.03e9 * t)
    assert loop.window_frequency(t, clock, 0.6, 20e-9, 50e-9) == pytest.approx(4.06e9, rel=1e-4)
    assert loop.window_frequency(t, clock, 0.6, 20e-9, 50e-9, factor=1) == pytest.approx(
        2.03e9, rel=1e-4)
    with pytest.raises(MeasureError):
        loop.window_frequency(t, clock, 0.6, 50e-9, 70e-9)
    with pytest.raises(MeasureError):
        loop.window_frequency(t, np.zeros_like(t), 0.6, 20e-9, 50e-9)


def test_whole_deck_holds_the_pump_until_the_release(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    point = dict(band=6, vtune=0.5352, gain=580, trim=64)
    deck = loop.WholeRun(point, 10).deck(tmp_path / "cosim_top.vvp")
    assert "vfreeze freeze 0 dc 1.14" in deck
    assert ".ic v(vtune)=0.5352" in deck
    assert "stop when time > 1.48e-07" in deck and "wrdata frozen.txt v(xcore.mmd_clk)" in deck
    assert deck.index("alter @vpreset[dc] = 1") < deck.index("alter @vfreeze[dc] = 0")
    # probe one period after the frozen stop, then three periods and ten cycles
    assert "tran 1p 2.600000e-07 0 4.5e-12 uic" in deck
    plain = loop.transistor_deck(tmp_path / "cosim_top.vvp", 1.14, point, 148e-9, "full")
    assert "alter @vfreeze[dc] = 0" in plain and "stop when time > 1.4e-07" in plain
    assert "vpreset" not in plain


def test_deck_preset_moves_vtune_against_the_frequency_error():
    table = [(0.37, 4.0213e9), (0.47, 4.0446e9), (0.57, 4.0721e9), (0.67, 4.0980e9)]
    point = dict(band=6, vtune=0.5352, gain=580, trim=64)
    slow, moved = loop.deck_preset(point, table, preset.LOCK_FREQUENCY - 11e6)
    assert slow["vtune"] == pytest.approx(0.5352 + 11e6 / 275e6, rel=1e-6)
    assert slow["band"] == 6 and slow["gain"] == 580 and point["vtune"] == 0.5352
    assert moved[1][0] == pytest.approx(0.47 + 11e6 / 275e6)
    fast, _ = loop.deck_preset(point, table, preset.LOCK_FREQUENCY + 5.5e6)
    assert fast["vtune"] == pytest.approx(0.5352 - 5.5e6 / 275e6, rel=1e-6)


# ------------------------------------------------------------------------------
#  Start of a transistor run
# ------------------------------------------------------------------------------
def test_fb_edges_counted_from_reset_to_probe():
    fb = 3e-9 + T * np.arange(20)
    release = fb[9] + 2.5 * T
    # edges at 3, 11, 19 and 27 ns precede the reset at 30 ns
    assert loop.fb_edges_to_probe(fb, release) == 6
    assert loop.fb_edges_to_probe(fb, fb[12] + 2.5 * T) == 9
    with pytest.raises(MeasureError):
        loop.fb_edges_to_probe(fb, release + 1e-9)
    with pytest.raises(MeasureError):
        loop.fb_edges_to_probe(fb, fb[2] + 2.5 * T)


def test_release_step_sign_and_size():
    t = np.arange(0.0, 20e-9, 10e-12)
    vtune = np.where(t < 10e-9, 0.600, 0.603)
    assert loop.release_step(t, vtune, 10e-9) == pytest.approx(3e-3)
    assert loop.release_step(t, 1.203 - vtune, 10e-9) == pytest.approx(-3e-3)
    with pytest.raises(MeasureError):
        loop.release_step(t, vtune, 19e-9)


def test_settle_start_from_waveforms():
    t = np.arange(0.0, 160e-9, 5e-12)
    fb_edges = 2e-9 + T * np.arange(20)
    fb = square(t, fb_edges, T / 2)
    # square() crosses half supply half an edge after each rise
    release = fb_edges[9] + 10e-12 + 2.5 * T
    vtune = np.where(t < release, 0.5300 + 1e-5 * (t - release) / T, 0.5320)
    start = loop.settle_start(t, fb, vtune, release, 1.2)
    assert start["fb_edges"] == 6
    assert start["vtune"] == pytest.approx(0.5300 - 1.25e-5, abs=2e-7)
    assert start["step"] == pytest.approx(2.0e-3, abs=2e-5)


def test_transistor_start_from_the_held_frequency():
    table = [(0.37, 4.0213e9), (0.47, 4.0446e9), (0.57, 4.0721e9), (0.67, 4.0980e9)]
    t = np.arange(0.0, 160e-9, 2e-12)
    fb_edges = 2e-9 + T * np.arange(20)
    release = fb_edges[12] + 10e-12 + 2.5 * T
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * 4.0583e9 / 2 * t)
    vtune = np.full_like(t, 0.9)
    waves = [np.zeros_like(t), square(t, fb_edges, T / 2), vtune] + [np.zeros_like(t)] * 4 \
        + [clock, np.zeros_like(t), np.zeros_like(t)]
    start = loop.transistor_start(t, waves, release, 1.2, table)
    assert start["frequency"] == pytest.approx(4.0583e9, rel=2e-5)
    assert start["vtune"] == pytest.approx(0.52, abs=1e-3)
    assert start["fb_edges"] == 9 and start["step"] == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        loop.transistor_start(t, waves, release, 1.2, [(0.37, 4.0e9), (0.47, 4.05e9)])


# ------------------------------------------------------------------------------
#  Pump and filter for the model
# ------------------------------------------------------------------------------
def test_pump_currents_give_gain_and_zero_charge_skew():
    skews = np.array([0, 10, 20, 50, 0, -10, -20, -50, 0]) * 1e-12
    gain, overlap = 200e-6, 400e-12
    charges = gain * (skews + 3e-12)
    up, dn = loop.pump_currents(skews, charges, overlap)
    assert up == pytest.approx(200e-6)
    # the model then balances at -3 ps: up (e + ov) = dn ov
    assert dn == pytest.approx(up * (1 - 3e-12 / overlap))
    assert up * (-3e-12 + overlap) == pytest.approx(dn * overlap)
    up, dn = loop.pump_currents(skews, gain * (skews - 3e-12), overlap)
    assert dn > up and up * (3e-12 + overlap) == pytest.approx(dn * overlap)


def test_pump_currents_reject_poor_input():
    skews = np.array([0, 10, 20, -10, -20]) * 1e-12
    with pytest.raises(MeasureError):
        loop.pump_currents(skews, -200e-6 * skews, 400e-12)
    with pytest.raises(MeasureError):
        loop.pump_currents(skews[:3], 200e-6 * skews[:3], 400e-12)
    with pytest.raises(MeasureError):
        loop.pump_currents(skews, 200e-6 * skews, 0.0)
    with pytest.raises(MeasureError):
        loop.pump_currents(skews, 200e-6 * skews[:4], 400e-12)


def impedance(r, c1, c2, f):
    s = 2j * np.pi * f
    return 1 / (s * c2 + 1 / (r + 1 / (s * c1)))


def test_filter_values_from_impedance():
    r, c1, c2 = 12.2e3, 28.9e-12, 2.43e-12
    values = loop.filter_from_impedance(impedance(r, c1, c2, 1e4), 1e4,
                                        impedance(r, c1, c2, 1e9), 1e9)
    assert values == pytest.approx((r, c1, c2), rel=1e-3)
    # C1 and C2 swapped gives a different answer, not the same one
    swapped = loop.filter_from_impedance(impedance(r, c2, c1, 1e4), 1e4,
                                         impedance(r, c2, c1, 1e9), 1e9)
    assert swapped[2] == pytest.approx(c1, rel=1e-3)
    with pytest.raises(MeasureError):
        loop.filter_from_impedance(-impedance(r, c1, c2, 1e4), 1e4,
                                   impedance(r, c1, c2, 1e9), 1e9)


def test_model_parameters_carry_measured_lines():
    table = [(0.37, 3.9979e9), (0.6, 4.0541e9)]
    measured = [("pump_up", 2.1e-4, "pump charge deck"), ("lf_r", 12.2e3, "filter impedance")]
    text = loop.model_parameters(1.14, 6, table, 36.22, "slow", measured)
    lines = {line.split()[0]: line.split("#")[0].split()[1:] for line in text.splitlines()
             if line and not line.startswith("#")}
    assert float(lines["pump_up"][0]) == pytest.approx(2.1e-4)
    assert float(lines["lf_r"][0]) == pytest.approx(12.2e3)
    assert "pump_dn" not in lines


def test_model_probes_after_the_deck_edge_count(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    table = [(0.37, 3.9979e9), (0.485, 4.0231e9), (0.6, 4.0541e9), (0.715, 4.0834e9),
             (0.83, 4.1073e9)]
    point = dict(band=5, vtune=0.6331, gain=967, trim=64)
    runs = {}
    for edges in (6, 9):
        start = dict(vtune=0.6331, fb_edges=edges, step=0.0)
        runs[edges] = loop.run_model(point, table, 1.2, 20 * T, start, tag=f"m{edges}")
    # three more clk_fb edges after the reset move the release by three periods
    assert runs[9][0] - runs[6][0] == pytest.approx(3 * T, rel=1e-3)
    assert loop.MODEL_RESET + 6 * T < runs[6][0] < loop.MODEL_RESET + 9 * T
    assert 60e-12 < runs[6][2][0] < 110e-12
    with pytest.raises(MeasureError):
        loop.run_model(point, table, 1.2, 20 * T, dict(vtune=0.6331, fb_edges=0, step=0.0))


# ------------------------------------------------------------------------------
#  Saved runs
# ------------------------------------------------------------------------------
def test_saved_run_read_back_only_for_the_same_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "REPLAY", True)
    (tmp_path / "settle.sp").write_text("settle deck\n.end\n")
    (tmp_path / "settle.log").write_text("trel = 1.2e-07\nsimulation interrupted\n")
    (tmp_path / "settle.txt").write_text("0 0\n")
    log = loop.simulate("settle deck\n.end\n", tmp_path, "settle", data=("settle.txt",),
                        may_fail=loop.STOP_MESSAGES)
    assert loop.release_time(log) == pytest.approx(1.2e-7)
    assert (tmp_path / "settle.txt").exists()
    with pytest.raises(MeasureError, match="not the deck"):
        loop.simulate("settle deck, other start\n.end\n", tmp_path, "settle",
                      may_fail=loop.STOP_MESSAGES)
    with pytest.raises(MeasureError, match="failed"):
        loop.simulate("settle deck\n.end\n", tmp_path, "settle")
    with pytest.raises(MeasureError, match="lacks"):
        loop.simulate("settle deck\n.end\n", tmp_path, "settle", data=("loop.txt",),
                      may_fail=loop.STOP_MESSAGES)
    with pytest.raises(MeasureError, match="no saved run"):
        loop.simulate("ten deck\n", tmp_path, "loop_ten")


def test_fresh_run_clears_old_data_first(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "REPLAY", False)
    seen = []
    monkeypatch.setattr(loop.common, "run_ngspice", lambda deck, workdir, name, may_fail=(): (
        seen.append((workdir / "loop.txt").exists()) or "log"))
    (tmp_path / "loop.txt").write_text("stale\n")
    assert loop.simulate("deck\n", tmp_path, "loop_ten", data=("loop.txt",)) == "log"
    assert seen == [False]


def test_charge_deck_clocks_the_pfd_as_the_loop_does():
    deck = loop.charge_deck(1.2, 0.5941, 30, [4e-9, 12e-9], [3.9e-9, 11.9e-9], 19e-9,
                            "charge_loop.txt")
    assert "xrefrx ref_in clk_ref vdd 0 ref_rx" in deck
    assert "xdtc mmd_out clk_fb 0 vdd vdd vdd vdd 0 0 vdd 0 dtc" in deck
    assert "xpfd clk_ref clk_fb up upb dn dnb vdd 0 pfd" in deck
    assert "xcp up upb dn dnb vtune 0 0 ib_cp vdd 0 cp" in deck
    assert "vhold vtune 0 0.5941" in deck
    assert "wrdata charge_loop.txt v(clk_ref) v(clk_fb) i(vhold) v(up) v(dn)" in deck
    source = loop.edge_source("vref", "ref_src", [4e-9], 200e-12, 1.2)
    assert source == "vref ref_src 0 pwl(0 0 4.000000e-09 0 4.200000e-09 1.2 " \
                     "8.000000e-09 1.2 8.200000e-09 0)"
    # the MMD output is a two-period pulse, as the DTC sees it in the loop
    assert loop.MMD_HIGH == pytest.approx(0.985e-9, rel=1e-3)
    assert "vmmd mmd_dac 0 pwl(0 0 3.900000e-09 0 3.925000e-09 1.2 4.884615e-09 1.2" in deck


def test_pump_currents_take_measured_skews_near_zero():
    skews = np.array([0.4, 10.9, 21.4, 50.3, -0.3, -10.2, -19.9, -49.3, 0.2]) * 1e-12
    up, dn = loop.pump_currents(skews, 200e-6 * (skews + 4.5e-12), 340e-12)
    assert up == pytest.approx(200e-6, rel=1e-6)
    assert up * (-4.5e-12 + 340e-12) == pytest.approx(dn * 340e-12, rel=1e-6)


# ------------------------------------------------------------------------------
#  Whole deck: frozen stop, preset and release in one run
# ------------------------------------------------------------------------------
# A small deck with the whole deck's node names: a 2.03 GHz square wave as the
# MMD clock, the filter with its plates behind 55 mOhm, and clk_fb as a 125 MHz
# clock. It runs the whole deck's control script through real ngspice.
TOY_VCO = 2.03e9


def toy_deck(vdd=1.2, stop=None):
    half = 0.5 / TOY_VCO
    return "\n".join([
        "toy whole deck",
        ".subckt plate a b",
        "r1 a 1 0.055",
        "c1 1 b 26.3p",
        ".ends",
        ".subckt plate2 a b",
        "r1 a 1 0.055",
        "c1 1 b 2.2p",
        ".ends",
        ".subckt toy_lf vtune vss",
        "r1 vtune mid 10.9k",
        "xc1 mid vss plate",
        "xc2 vtune vss plate2",
        ".ends",
        ".subckt toy_core vtune",
        "xlf vtune 0 toy_lf",
        f"vclk mmd_clk 0 pulse(0 {vdd} 0 10p 10p {half - 10e-12:.6e} {2 * half:.6e})",
        "rclk mmd_clk 0 1k",
        ".ends",
        "xcore vtune toy_core",
        "* the pump: a small leak toward 0.6 V while unfrozen",
        f"bpump vtune 0 i = (1 - v(freeze) / {vdd}) * (v(vtune) - 0.6) * 1u",
        *loop.reference_lines(vdd),
        "rrx ref_in clk_ref 10",
        f"vfb clk_fb 0 pulse(0 {vdd} 3n 20p 20p 3.98n 8n)",
        "vsup vdd 0 dc 1.2",
        "rsup vdd 0 1k",
        "rmmd xcore.mmd_out 0 1k",
        "vmod15 mod15 0 dc 0",
        "vmod17 mod17 0 dc 0",
        "rclki clk_i 0 1k",
        ".ic v(vtune)=0.55 v(xcore.xlf.mid)=0.55 v(xcore.xlf.xc1.1)=0.55 v(xcore.xlf.xc2.1)=0.55",
        *loop.whole_control(vdd, "tt", stop or loop.whole_probe("tt") + 4 * T),
    ])


@pytest.fixture
def toy_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(loop, "REPLAY", False)
    monkeypatch.setattr(loop.cosim, "build", lambda *args: tmp_path / "none.vvp")
    monkeypatch.setattr(loop.WholeRun, "POLL", 0.05)
    return tmp_path


def test_whole_control_reads_its_preset_and_releases():
    control = "\n".join(loop.whole_control(1.2, "slow", 300e-9))
    assert "stop when time > 1.48e-07" in control
    assert "wrdata frozen.txt v(xcore.mmd_clk) v(vtune) v(xcore.xlf.mid) " \
           "v(xcore.xlf.xc1.1) v(xcore.xlf.xc2.1)" in control
    assert control.index("echo written > frozen.done") < control.index('set preset_ok = "$<"')
    assert "stop when time > 1.56e-07" in control
    assert control.index("alter @vpreset[dc] = 0") < control.index("alter @vfreeze[dc] = 0")
    assert "bpreset1 xcore.xlf.mid 0 i = 1 * v(preset_on) * (v(xcore.xlf.mid) - v(preset_1))" \
        in control


def test_preset_answer_and_echo_read_back():
    text = loop.preset_answer([0.61, 0.605, 0.6049, 0.6101], -0.03)
    assert text.splitlines() == ["1", "0.580000000", "0.575000000", "0.574900000", "0.580100000"]
    log = "x\npreset targets 0.580000000 0.575000000 0.574900000 0.580100000\ny\n"
    assert loop.echoed_targets(log) == pytest.approx([0.58, 0.575, 0.5749, 0.5801])
    with pytest.raises(MeasureError):
        loop.echoed_targets("preset targets 0.58 0.575\n")
    with pytest.raises(MeasureError):
        loop.echoed_targets("preset targets 0.58 0.575 x 0.5801\n")
    with pytest.raises(MeasureError):
        loop.echoed_targets(log + log)
    with pytest.raises(MeasureError):
        loop.echoed_targets("")


def test_frozen_state_known_answer():
    t = np.arange(0.0, 110e-9, 2e-12)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * 2.03e9 * t)
    vtune = np.where(t < 100e-9, 0.60, 0.62)
    mid = np.full_like(t, 0.59)
    frequency, mean_vtune, held = loop.frozen_state(t, clock, [vtune, mid], 1.2, 108e-9)
    assert frequency == pytest.approx(4.06e9, rel=1e-4)
    # 16 of the window's 24 ns at 0.60 V, the last 8 at 0.62 V
    assert mean_vtune == pytest.approx(0.60 + 0.02 / 3, abs=2e-4)
    assert held == pytest.approx([0.62, 0.59])
    with pytest.raises(MeasureError):
        loop.frozen_state(t, clock, [vtune, mid], 1.2, 112e-9)


def test_whole_run_moves_the_filter_and_releases(toy_run, monkeypatch):
    table = [(0.37, 3.98e9), (0.6, 4.03e9), (0.83, 4.08e9)]
    point = dict(band=5, vtune=0.55, gain=967, trim=64)
    whole = loop.WholeRun(point, 1)
    monkeypatch.setattr(loop, "transistor_deck", lambda *args: toy_deck())
    answer, run = common_in_order(whole, table)
    (moved, moved_table), (t, waves, release, vdd, log) = answer, run
    # the toy clock runs at 4.06 GHz against the 4.0625 GHz target, on a 217 MHz/V fit
    shift = (preset.LOCK_FREQUENCY - 2 * TOY_VCO) / (0.05e9 / 0.23)
    assert moved["vtune"] == pytest.approx(0.55 + shift, rel=1e-3)
    assert moved_table[1][0] == pytest.approx(0.6 + shift, rel=1e-3)
    whole.check(log)
    ref, fb, vtune, _, _, mid = waves[:6]
    before = (t > loop.frozen_stop("tt") - 2e-9) & (t < loop.frozen_stop("tt"))
    after = (t > loop.frozen_stop("tt") + 1e-9) & (t < loop.frozen_stop("tt") + 3e-9)
    assert np.mean(vtune[after]) - np.mean(vtune[before]) == pytest.approx(shift, abs=2e-4)
    assert np.mean(mid[after]) - np.mean(mid[before]) == pytest.approx(shift, abs=2e-4)
    probe = loop.whole_probe("tt")
    assert probe - T < release - 2.5 * T <= probe


def common_in_order(whole, table):
    from meas import common
    answer, run = common.concurrently([lambda: whole.answer(table), whole.run], 2)
    return answer.get(), run.get()


def test_whole_run_stops_when_the_preset_fails(toy_run, monkeypatch):
    # a fit that falls with vtune moves nothing
    table = [(0.37, 4.1e9), (0.6, 4.0e9)]
    point = dict(band=5, vtune=0.55, gain=967, trim=64)
    whole = loop.WholeRun(point, 1)
    monkeypatch.setattr(loop, "transistor_deck", lambda *args: toy_deck())
    from meas import common
    answer, run = common.concurrently([lambda: whole.answer(table), whole.run], 2)
    assert isinstance(answer.error, MeasureError) and run.error is not None
    assert not (toy_run / "loop.txt").exists()
    with pytest.raises(MeasureError):
        whole.preset()


def test_whole_run_ended_early_fails_the_wait(toy_run, monkeypatch):
    point = dict(band=5, vtune=0.55, gain=967, trim=64)
    whole = loop.WholeRun(point, 1)
    monkeypatch.setattr(loop, "transistor_deck", lambda *args: toy_deck().replace(
        "echo written > frozen.done", "quit"))
    from meas import common
    answer, run = common.concurrently(
        [lambda: whole.answer([(0.37, 3.98e9), (0.83, 4.08e9)]), whole.run], 2)
    assert "before its frozen stop" in str(answer.error)
