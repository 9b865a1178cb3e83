# ==============================================================================
#  test_model.py        checks of the model bench
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from meas import model  # noqa: E402
from meas.common import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 125e6


# ------------------------------------------------------------------------------
#  Spur
# ------------------------------------------------------------------------------
def tone(count, cycles_per_line, peak, phase=0.3):
    n = np.arange(count)
    return peak * np.sin(2 * np.pi * n / cycles_per_line + phase)


def test_one_picosecond_at_2p05_ghz_is_minus_44_dbc():
    assert model.spur_dbc(1e-12, 2.05e9) == pytest.approx(-43.82, abs=0.01)


def test_known_line_between_bins():
    # F = 64 puts the residue tone every 1024 reference cycles, off the bin grid here
    errors = tone(10000, 1024, 1e-12)
    deviation, frequency, resolution = model.worst_line(errors)
    assert deviation == pytest.approx(1e-12, rel=0.01)
    assert frequency == pytest.approx(F_REF / 1024, rel=0.01)
    assert resolution == pytest.approx(F_REF / 10000)
    assert model.spur_dbc(deviation, 2.05e9) == pytest.approx(-43.82, abs=0.1)


def test_drift_and_offset_are_removed():
    n = np.arange(8192)
    errors = 5e-12 + 1e-15 * n + tone(8192, 37.3, 0.2e-12)
    deviation, frequency, _ = model.worst_line(errors)
    assert deviation == pytest.approx(0.2e-12, rel=0.01)
    assert frequency == pytest.approx(F_REF / 37.3, rel=0.005)


@pytest.mark.parametrize("first, second", [(0.5e-12, 0.1e-12), (0.1e-12, 0.5e-12)])
def test_worst_of_two_lines_in_either_order(first, second):
    errors = tone(8192, 200.0, first) + tone(8192, 13.0, second, 1.1)
    deviation, frequency, _ = model.worst_line(errors)
    assert deviation == pytest.approx(max(first, second), rel=0.01)
    expected = F_REF / 200.0 if first > second else F_REF / 13.0
    assert frequency == pytest.approx(expected, rel=0.005)


def test_line_inside_the_dc_lobe_is_not_reported():
    errors = tone(1000, 400.0, 1e-12) + tone(1000, 10.0, 0.01e-12)
    deviation, _, _ = model.worst_line(errors)
    assert deviation == pytest.approx(0.01e-12, rel=0.05)


def test_skirt_of_an_unresolved_line_is_not_a_line():
    errors = tone(4096, 4096 / 4.5, 1e-12) + tone(4096, 40.96, 0.02e-12, 1.3)
    deviation, frequency, _ = model.worst_line(errors)
    assert deviation == pytest.approx(0.02e-12, rel=0.05)
    assert frequency == pytest.approx(F_REF / 40.96, rel=0.005)


def test_straight_record_has_no_line():
    deviation, _, _ = model.worst_line(1e-15 * np.arange(1000) - 3e-12)
    assert deviation == 0


@pytest.mark.parametrize("errors", [np.zeros(10), np.full(500, np.nan),
                                    np.ones((100, 2)), []])
def test_garbled_sequence_fails(errors):
    with pytest.raises(MeasureError):
        model.worst_line(errors)


def test_spur_needs_a_positive_deviation():
    with pytest.raises(MeasureError):
        model.spur_dbc(0.0, 2e9)
    with pytest.raises(MeasureError):
        model.spur_dbc(-1e-12, 2e9)


def test_output_frequency_from_the_fraction():
    assert model.output_frequency(26214) == pytest.approx(2.049998e9, rel=1e-6)
    assert model.output_frequency(-26214) == pytest.approx(1.950002e9, rel=1e-6)


def test_fraction_set_at_the_typical_gain():
    fractions = model.fraction_set(60.43)
    assert len(fractions) == 19
    for f in (0, 64, -64, 655, -655, 16384, -16384, 26214, -26214):
        assert f in fractions
    # 65536 / 60.43 = 1084.5 and 2 x 65536 / 60.43 = 2169.0
    assert {1083, 1085, 2168, 2170} <= set(fractions)


def test_fraction_set_needs_a_gain():
    with pytest.raises(MeasureError):
        model.fraction_set(0.0)


# ------------------------------------------------------------------------------
#  Model output
# ------------------------------------------------------------------------------
def test_lock_time_and_failures_read():
    text = (CASES / "model_bench_lock.txt").read_text()
    assert model.figure(text, "lock_time") == pytest.approx(12.875e-6)
    assert model.failure_count(text) == 0


def test_garbled_lock_time_fails():
    text = (CASES / "model_bench_garbled.txt").read_text()
    with pytest.raises(MeasureError):
        model.figure(text, "lock_time")


@pytest.mark.parametrize("text", ["", "lock_time = 1e-5\nlock_time = 2e-5\n",
                                  "lock_time = nan\n", "lock_time =\n"])
def test_missing_or_repeated_lock_time_fails(text):
    with pytest.raises(MeasureError):
        model.figure(text, "lock_time")


def test_cold_start_time_of_a_lock():
    text = (CASES / "model_bench_lock.txt").read_text()
    assert model.cold_start_time(text) == (pytest.approx(12.875e-6), True)


def test_missing_lock_gives_the_whole_run_as_a_failing_figure():
    text = (CASES / "model_bench_no_lock.txt").read_text()
    waited, locked = model.cold_start_time(text)
    assert not locked
    assert waited == pytest.approx(39.9e-6)
    assert waited > 20e-6
    assert model.failure_count(text) == 0


@pytest.mark.parametrize("text", [
    "coldstart_tb: FAIL no lock within 3.99e-05 s of reset release\nlock_time = 1e-5\n",
    "coldstart_tb: FAIL no lock within 4e-5x s of reset release\n",
    "coldstart_tb: FAIL no lock within -4e-05 s of reset release\n",
    "lock_time = 1e-5\ncoldstart_tb: FAIL stop time reached during the hold or the outage\n",
    "lock_time = 1e-5\ncoldstart_tb: ERROR register 1 reads 0000\n",
    "# cold start with no figure\n"])
def test_garbled_cold_start_fails(text):
    with pytest.raises(MeasureError):
        model.cold_start_time(text)


def test_cold_start_without_lock_prints_a_failing_time(tmp_path, capsys):
    # every band 500 MHz low, so the band search ends in FAULT at each fraction
    params = CASES / "model_bench_params_low_bands.txt"
    times, failures = model.lock_runs(tmp_path, params, model.Timer())
    assert sorted(times) == sorted(model.COLD_STARTS)
    for waited in times.values():
        assert 20e-6 < waited <= model.LOCK_STOP
    assert failures >= 0
    assert capsys.readouterr().out.count("no lock") == len(model.COLD_STARTS)


def test_edge_cold_starts_have_figures_of_their_own():
    names = [model.edge_figure(fraction) for fraction in model.EDGE_FRACTIONS]
    assert names == ["lock_2048_us", "lock_2100_us", "lock_m2048_us"]
    assert not set(model.EDGE_FRACTIONS) & set(model.LOCK_FRACTIONS)


@pytest.mark.parametrize("text", ["invariant_failures = 1.5\n", "invariant_failures = -1\n",
                                  "no count here\n"])
def test_bad_failure_count_fails(text):
    with pytest.raises(MeasureError):
        model.failure_count(text)


def test_failure_count_is_read_as_given():
    assert model.failure_count("x = 1\ninvariant_failures = 3\n") == 3


def test_phase_record_read_in_order():
    errors = model.phase_record((CASES / "model_bench_spur.txt").read_text())
    assert list(errors) == pytest.approx([0.0, 0.125e-12, -0.025e-12, 0.3e-12])


def test_phase_record_with_a_gap_fails():
    with pytest.raises(MeasureError):
        model.phase_record((CASES / "model_bench_spur_gap.txt").read_text())


@pytest.mark.parametrize("text", ["", "phase 0 nan\nphase 1 0\n", "phase 0 1e-12x\n",
                                  "phase 1 0\nphase 0 0\n"])
def test_garbled_phase_record_fails(text):
    with pytest.raises(MeasureError):
        model.phase_record(text)


def test_frequency_error_from_the_phase_slope():
    # the output gains 8 fs on an ideal clock every 8 ns: 1 ppm fast
    errors = 8e-15 * np.arange(100)
    assert model.frequency_error(errors) == pytest.approx(1e-6, rel=1e-6)
    assert model.frequency_error(-errors) == pytest.approx(-1e-6, rel=1e-6)


# ------------------------------------------------------------------------------
#  Parameter file
# ------------------------------------------------------------------------------
def test_parameter_file_reads_back():
    params = model.Parameters()
    params.add("vdd", 1.14, "corner slow")
    params.add("vco_band0", model.pairs([0.3, 0.6], [3.7e9, 3.75e9]), "deck model_vco")
    params.add("bb_offset", 112.5e-12, "decks bb_coarse and bb_fine")
    text = params.text("test")
    values = model.read_parameters(text)
    assert values["vdd"] == [1.14]
    assert values["vco_band0"] == [0.3, 3.7e9, 0.6, 3.75e9]
    assert values["bb_offset"] == [pytest.approx(112.5e-12)]
    assert "# decks bb_coarse and bb_fine" in text
    assert "vco_band1" in params.missing()


def test_hand_written_parameter_file_reads():
    values = model.read_parameters((CASES / "model_bench_params.txt").read_text())
    assert values["vco_band3"][1] == pytest.approx(3.89e9)
    assert values["div_sense"][-1] == pytest.approx(0.019)


@pytest.mark.parametrize("text", ["vco_gain 250e6\n", "vdd\n", "vdd 1.2x\n",
                                  "vdd 1.2\nvdd 1.2\n"])
def test_bad_parameter_line_fails(text):
    with pytest.raises(MeasureError):
        model.read_parameters(text)


@pytest.mark.parametrize("name, values, run", [("vco_gain", 1.0, "run"),
                                                ("vdd", float("nan"), "run"),
                                                ("vdd", [], "run"),
                                                ("vdd", 1.2, "")])
def test_bad_parameter_is_refused(name, values, run):
    with pytest.raises(MeasureError):
        model.Parameters().add(name, values, run)


def test_pairs_need_rising_x():
    assert list(model.pairs([1, 2], [5, 6])) == [1, 5, 2, 6]
    with pytest.raises(MeasureError):
        model.pairs([2, 1], [5, 6])


# ------------------------------------------------------------------------------
#  Loop filter fit
# ------------------------------------------------------------------------------
def test_filter_values_recovered():
    frequencies = np.logspace(3, 8, 26)
    admittance = model.filter_admittance(2 * np.pi * frequencies, 30e-12, 9e3, 1.8e-12)
    (c1, r, c2), misfit = model.fit_filter(frequencies, admittance)
    assert c1 == pytest.approx(30e-12, rel=1e-3)
    assert r == pytest.approx(9e3, rel=1e-3)
    assert c2 == pytest.approx(1.8e-12, rel=1e-3)
    assert misfit < 1e-4


def test_swapped_capacitors_are_not_confused():
    frequencies = np.logspace(3, 8, 26)
    admittance = model.filter_admittance(2 * np.pi * frequencies, 2.2e-12, 11e3, 26e-12)
    (c1, _, c2), misfit = model.fit_filter(frequencies, admittance)
    assert misfit > 0.01 or (c1 == pytest.approx(2.2e-12, rel=0.01)
                             and c2 == pytest.approx(26e-12, rel=0.01))


def test_garbled_admittance_fails():
    frequencies = np.logspace(3, 8, 26)
    admittance = model.filter_admittance(2 * np.pi * frequencies, 26e-12, 11e3, 2.2e-12)
    admittance[3] = np.nan
    with pytest.raises(MeasureError):
        model.fit_filter(frequencies, admittance)


# ------------------------------------------------------------------------------
#  CPU time
# ------------------------------------------------------------------------------
def test_timer_sums_each_part_and_keeps_failures():
    timer = model.Timer()
    assert timer.run("first", lambda: 7) == 7
    assert timer.run("first", lambda: 8) == 8
    with pytest.raises(ValueError):
        timer.run("second", lambda: math.sqrt(-1))
    assert list(timer.parts) == ["first", "second"]
    assert timer.lines()[-2].startswith("# cpu total")
    assert timer.lines()[-1].startswith("# wall total")


# ------------------------------------------------------------------------------
#  Missing model
# ------------------------------------------------------------------------------
def test_missing_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "MODEL_DIR", tmp_path / "model")
    with pytest.raises(MeasureError, match="missing"):
        model.model_files()


def test_broken_model_run_fails(tmp_path):
    script = tmp_path / "fake.vvp"
    script.write_text("#! /bin/sh\n")
    with pytest.raises((MeasureError, OSError)):
        model.run_image(tmp_path, script, "fake", [])


# ------------------------------------------------------------------------------
#  Planted fault
# ------------------------------------------------------------------------------
def test_band_bit_order_fault_patch_applies(patched_copy):
    text = patched_copy("vco_band_bit_order.patch", "vco.sp").read_text()
    assert ".subckt vco outp outn vtune b2 b1 b0 en ib vdd vss" in text
    assert ".subckt vco outp outn vtune b0 b1 b2 " not in text


def test_line_sweeps_take_the_model_timings(monkeypatch):
    calls = {}
    monkeypatch.setattr(model.dtc, "sweep", lambda line, order, *timing: calls.setdefault(
        line, (list(order), timing)))
    for corner, period in (("tt", 6e-9), ("slow", 8e-9), ("fast", 6e-9), ("slow_cold", 8e-9)):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        calls.clear()
        for _, call in model.measure_lines():
            call()
        assert calls["dtc"] == (model.dtc.DTC_ORDER, (pytest.approx(period),))
        assert calls["bb_trim"] == (model.dtc.TRIM_ORDER, (5e-9, 2e-9, 1.5e-9))
        # BB_TRIM's code moves after its output edge and settles before the next input edge
        period_trim, high, change = model.TRIM_TIMING
        assert 0 < change < period_trim and period_trim - change >= 3.5e-9


# ------------------------------------------------------------------------------
#  Band-limited rms of a record
# ------------------------------------------------------------------------------
def test_band_jitter_of_a_line_inside_the_band():
    n = np.arange(16384)
    errors = 2e-12 * np.sin(2 * np.pi * 1e6 * n / model.F_REF)
    assert model.band_jitter(errors) == pytest.approx(2e-12 / np.sqrt(2), rel=0.01)


def test_band_jitter_leaves_out_a_line_outside_the_band():
    n = np.arange(16384)
    errors = 2e-12 * np.sin(2 * np.pi * 50e6 * n / model.F_REF)
    assert model.band_jitter(errors) < 0.01 * 2e-12


def test_band_jitter_of_white_errors_is_the_band_share():
    errors = np.random.default_rng(1).normal(0, 1e-12, 65536)
    share = (30e6 - 10e3) / (model.F_REF / 2)
    assert model.band_jitter(errors) == pytest.approx(1e-12 * np.sqrt(share), rel=0.03)


def test_band_jitter_needs_a_band_below_nyquist():
    with pytest.raises(MeasureError):
        model.band_jitter(np.zeros(1000), band=(1e3, 70e6))


# ------------------------------------------------------------------------------
#  Jitter budget helpers
# ------------------------------------------------------------------------------
def test_tuning_gain_of_a_straight_band():
    entries = {"vco_band5": (model.pairs([0.3, 0.5, 0.7, 0.9], [3.9e9, 3.95e9, 4.0e9, 4.05e9]),
                             "run")}
    assert model.tuning_gain(entries, (5, 0.62)) == pytest.approx(250e6)


def test_phase_noise_of_a_flat_density():
    offsets = np.array([1e5, 1e6])
    level = model.phase_noise_dbc(np.array([1e4, 1e8]), np.array([2e-10, 2e-10]), offsets)
    assert level == pytest.approx([-100.0, -100.0])
