# ==============================================================================
#  pump.py              PFD, PW_DET, CP, LF and VT_WIN bench
# ==============================================================================
import math
import resource
import sys

import numpy as np

from . import common, preset

from .pump_deck import (F_REF, PERIOD, START, clock_events, deck, driver, loop_core, pwl,
                        run_dc, vtune_loads)

KVCO = 250e6
MAX_STEP = 20e-12

CHARGE_SKEWS_PS = (-20.0, -10.0, 0.0, 10.0, 20.0)
CHARGE_CYCLES = 2
WARM_CYCLES = 2
SPUR_CYCLES = 16
SPUR_FIT_PERIODS = 10
LOSS_CYCLES = 1
LOSS_TAIL = 10e-9
RAMP = 2e-9
PRESET_END = 200e-9
FREEZE_LENGTH = 1e-6
RELEASE_PHASE = 3e-9
RELEASE_CYCLES = 6
DUMMY_FROM = 80e-9
IDLE_LEAD = 1e-9
WORKERS = 2
LOCK_VECTORS = "v(vtune) v(up) v(dn) v(wide) i(vdut)"


# ------------------------------------------------------------------------------
#  Waveform measurements
# ------------------------------------------------------------------------------
def high_intervals(t, v, level):
    """(start, end) of every complete high pulse of V about LEVEL."""
    rises = common.crossings(t, v, level, "rise")
    falls = common.crossings(t, v, level, "fall")
    intervals = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            intervals.append((start, later[0]))
    return intervals


def pulse_widths(t, v, level):
    """Width of every complete high pulse."""
    return np.array([end - start for start, end in high_intervals(t, v, level)])


def overlaps(t, up, dn, level):
    """Duration of every interval in which UP and DN are both high."""
    result = []
    dn_intervals = high_intervals(t, dn, level)
    for up_start, up_end in high_intervals(t, up, level):
        for dn_start, dn_end in dn_intervals:
            length = min(up_end, dn_end) - max(up_start, dn_start)
            if length > 0:
                result.append(length)
    return np.array(result)


def cycle_charges(t, current, starts, period):
    """Charge of CURRENT over one PERIOD from each start time."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    if t.shape != current.shape or t.size < 2:
        raise common.MeasureError("current waveform too short or ragged")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    result = []
    for start in starts:
        if start < t[0] or start + period > t[-1]:
            raise common.MeasureError(f"cycle at {start:g} s lies outside the run")
        ends = np.interp([start, start + period], t, charge)
        result.append(ends[1] - ends[0])
    return np.array(result)


def zero_skew(skews, charges):
    """Skew at which the fitted net charge per cycle is zero."""
    skews = np.asarray(skews, float)
    charges = np.asarray(charges, float)
    if skews.size < 2 or skews.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise common.MeasureError("charge sweep missing or garbled")
    slope, offset = np.polyfit(skews, charges, 1)
    if not slope > 0:
        raise common.MeasureError("net charge does not rise with the fb delay")
    return -offset / slope


def flag_threshold(widths, flags):
    """Shortest width from which every longer pulse set the flag."""
    widths = np.asarray(widths, float)
    flags = np.asarray(flags, bool)
    if widths.size == 0 or widths.shape != flags.shape:
        raise common.MeasureError("pulse sweep missing or garbled")
    order = np.argsort(widths)
    widths, flags = widths[order], flags[order]
    if not flags[-1] or flags[0]:
        raise common.MeasureError("pulse sweep does not bracket the flag threshold")
    last_clear = np.nonzero(~flags)[0][-1]
    return float(widths[last_clear + 1])


def tone_amplitude(t, v, freq, periods):
    """Peak amplitude at FREQ over the last PERIODS whole periods, with a line removed."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    span = periods / freq
    if t.shape != v.shape or t.size < 2 or t[-1] - t[0] < span or not np.all(np.isfinite(v)):
        raise common.MeasureError("ripple waveform too short or garbled")
    grid = np.linspace(t[-1] - span, t[-1], 64 * periods * 16, endpoint=False)
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * freq * grid
    basis = np.column_stack([np.ones_like(grid), grid - grid[0], np.cos(phase), np.sin(phase)])
    coef = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return float(math.hypot(coef[2], coef[3]))


def ref_spur_dbc(amplitude, kvco=KVCO, f_ref=F_REF):
    """Reference spur on the output clock (VCO / 2) from the vtune tone at f_ref."""
    if not (amplitude > 0 and kvco > 0 and f_ref > 0):
        raise common.MeasureError("spur needs a positive ripple, gain and frequency")
    beta = kvco * amplitude / f_ref
    return 20.0 * math.log10(beta / 2.0 / 2.0)


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------
def offset_holds(vdd):
    """vtune levels for the static offset besides vdd / 2, inside the VT_WIN window."""
    return (0.45, vdd - 0.45)


def run_charge(workdir, vdd, hold=None, tag="mid"):
    """Net charge per cycle against the fb delay, vtune held at HOLD (default vdd / 2).
    TAG names the deck and its data, one for each hold level."""
    hold = vdd / 2 if hold is None else hold
    ref_rises, fb_rises, groups = [], [], []
    cycle = 0
    for skew in [0.0] * WARM_CYCLES + [s for s in CHARGE_SKEWS_PS for _ in range(CHARGE_CYCLES)]:
        ref_rises.append(START + cycle * PERIOD)
        fb_rises.append(START + cycle * PERIOD + skew * 1e-12)
        groups.append(skew)
        cycle += 1
    stop = START + cycle * PERIOD
    vectors = "v(up) v(dn) i(vhold) v(wide)"
    body = "\n".join([
        loop_core(ref_rises, fb_rises),
        f"vhold vtune 0 {hold:.4f}",
        f".save {vectors}",
    ])
    control = "\n".join([
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata pump_charge_{tag}.txt {vectors}",
    ])
    common.run_ngspice(deck(f"* pump charge, vtune {hold:.3f} V", body, control), workdir,
                       f"pump_charge_{tag}")
    t, (up, dn, current, wide) = common.read_wrdata(workdir / f"pump_charge_{tag}.txt", 4)

    starts = np.array(ref_rises) - 2e-9
    charges = cycle_charges(t, current, starts[WARM_CYCLES:], PERIOD)
    skews = np.array(groups[WARM_CYCLES:])
    offset_ps = zero_skew(skews, charges)

    level = vdd / 2
    zero = [i for i, s in enumerate(groups) if s == 0.0 and i >= WARM_CYCLES]
    window = (t >= ref_rises[zero[0]] - 2e-9) & (t <= ref_rises[zero[-1]] + PERIOD - 2e-9)
    both = overlaps(t[window], up[window], dn[window], level)
    if both.size != len(zero):
        raise common.MeasureError(f"{both.size} overlaps in {len(zero)} zero-skew cycles")
    return offset_ps, float(np.mean(both)), float(np.max(wide[t >= START])) > level


def run_lock(workdir, vdd, offset_ps):
    """Loop in lock at the zero-charge skew, then one missing reference edge."""
    ref_rises = [START + k * PERIOD for k in range(SPUR_CYCLES)]
    fb_rises = [START + k * PERIOD + offset_ps * 1e-12 for k in range(SPUR_CYCLES + LOSS_CYCLES)]
    loss = fb_rises[SPUR_CYCLES]
    stop = loss + LOSS_TAIL

    body = "\n".join([
        loop_core(ref_rises, fb_rises, preset_release=START - 1.5e-9),
        vtune_loads(),
        f".save {LOCK_VECTORS}",
    ])
    control = "\n".join([
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata pump_lock.txt {LOCK_VECTORS}",
    ])
    common.run_ngspice(deck("* pump lock", body, control), workdir, "pump_lock")
    t, (vtune, up, dn, wide, i_supply) = common.read_wrdata(workdir / "pump_lock.txt", 5)
    level = vdd / 2

    lock_end = START + SPUR_CYCLES * PERIOD - 2e-9
    lock = t <= lock_end
    amplitude = tone_amplitude(t[lock], vtune[lock], F_REF, SPUR_FIT_PERIODS)
    first = START + (SPUR_CYCLES - SPUR_FIT_PERIODS) * PERIOD - 2e-9
    span = (t >= first) & lock
    charge = cycle_charges(t, -i_supply, [first], SPUR_FIT_PERIODS * PERIOD)[0]
    power_w = vdd * charge / (SPUR_FIT_PERIODS * PERIOD)
    drift = (vtune[span][-1] - vtune[span][0])

    before = np.interp(loss - 1e-9, t, vtune)
    after = (t >= loss) & (t <= loss + LOSS_TAIL)
    excursion = float(np.max(np.abs(vtune[after] - before)))
    dn_rise = common.crossings(t[after], dn[after], level, "rise")
    wide_rise = common.crossings(t[after], wide[after], level, "rise")
    if dn_rise.size != 1 or wide_rise.size != 1:
        raise common.MeasureError("reference loss: DN or wide did not rise exactly once")
    freeze_ps = (wide_rise[0] - dn_rise[0]) * 1e12

    return dict(amplitude=amplitude, power=power_w, excursion=excursion, freeze_ps=freeze_ps,
                lock_wide=float(np.max(wide[lock & (t >= START)])) > level, drift=drift)


def release_figures(t, vtune, dummy, release, ref_rises, dummy_from, cycles=RELEASE_CYCLES):
    """vtune step over the CYCLES after RELEASE, and the worst dummy-to-vtune gap from
    DUMMY_FROM to the last of them. Both are sampled IDLE_LEAD before each reference edge,
    where the pump is idle; the steering glitches on the dummy are left out."""
    t, vtune, dummy = (np.asarray(x, float) for x in (t, vtune, dummy))
    if t.shape != vtune.shape or t.shape != dummy.shape or t.size < 2:
        raise common.MeasureError("release waveforms too short or ragged")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(dummy))):
        raise common.MeasureError("release waveforms hold non-finite samples")
    samples = np.asarray(ref_rises, float) - IDLE_LEAD
    before = samples[samples < release]
    after = samples[samples > release][:cycles]
    if before.size == 0 or after.size < cycles or after[-1] > t[-1] or dummy_from < t[0]:
        raise common.MeasureError("release case does not cover the cycles around the release")
    steps = np.interp(after, t, vtune) - np.interp(before[-1], t, vtune)
    step = float(steps[np.argmax(np.abs(steps))])
    held = samples[(samples >= dummy_from) & (samples <= after[-1])]
    gap = np.interp(held, t, dummy) - np.interp(held, t, vtune)
    return step, float(gap[np.argmax(np.abs(gap))])


def run_release(workdir, vdd, offset_ps):
    """From power-up: preset, 1 us frozen in lock, release; BIAS feeds the pump."""
    release_cycle = int(np.ceil((PRESET_END + FREEZE_LENGTH - START) / PERIOD))
    release = START + release_cycle * PERIOD + RELEASE_PHASE
    cycles = release_cycle + RELEASE_CYCLES + 1
    ref_rises = [START + k * PERIOD for k in range(cycles)]
    fb_rises = [r + offset_ps * 1e-12 for r in ref_rises]
    stop = ref_rises[-1]
    supply = "\n".join([
        f"vdut vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        f"vdb  vdb 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "xbias vdd ib_cp ib_vt ib_3 ib_4 ib_5 ib_6 ib_7 ib_8 vdd 0 bias",
        "* unused BIAS outputs into diode loads",
        *[f"xib{k} ib_{k} ib_{k} 0 0 sg13_lv_nmos w=2u l=1u" for k in range(3, 9)],
    ])
    body = "\n".join([
        pwl("vref_s", "ref_s", clock_events(ref_rises)),
        pwl("vfb_s", "fb_s", clock_events(fb_rises)),
        driver("ref", "ref_s"),
        driver("fb", "fb_s"),
        "xbb bb_q bb_qn fb ref_l vdb vdb 0 sg13g2_dfrbp_1",
        "xbt ref_l ref vdb 0 sg13g2_inv_1",
        "cw_ref ref 0 20f",
        "cw_fb fb 0 20f",
        pwl("vpre_s", "pre_s", [(PRESET_END, 0)], initial=1),
        driver("preset", "pre_s"),
        pwl("vfz_s", "fz_s", [(release, 0)], initial=1),
        driver("freeze", "fz_s"),
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xpw up dn 0 wide vdd 0 pw_det",
        "xcp up upb dn dnb vtune freeze preset ib_cp vdd 0 cp",
        "cw_wide wide 0 4f",
        vtune_loads(),
        "* The filter starts at the preset level, as the preset leaves it. The kit MIM",
        "* hides its plate behind node 1, so that node is set as well.",
        ".ic v(vtune)={vdd/2} v(xlf.mid)={vdd/2} v(xlf.xc1.1)={vdd/2} v(xlf.xc2.1)={vdd/2}",
        ".save v(vtune) v(xcp.dum)",
    ])
    control = "\n".join([
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic",
        "wrdata pump_release.txt v(vtune) v(xcp.dum)",
    ])
    common.run_ngspice(deck("* pump release", body, control, supply), workdir, "pump_release")
    t, (vtune, dummy) = common.read_wrdata(workdir / "pump_release.txt", 2)
    return release_figures(t, vtune, dummy, release, ref_rises, DUMMY_FROM)


# ------------------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------------------
def lock_gain():
    """VCO gain at the lock point of this corner, from the loop bench's VCO fit."""
    lock_point, table = preset.corner_preset()
    volts = np.array([v for v, _ in table])
    freqs = np.array([f for _, f in table])
    slopes = np.diff(freqs) / np.diff(volts)
    mids = 0.5 * (volts[1:] + volts[:-1])
    kvco = float(np.interp(lock_point["vtune"], mids, slopes))
    print(f"# VCO gain at the lock point: {kvco / 1e6:.1f} MHz/V (band {lock_point['band']})")
    return kvco


def main(kvco=None):
    name, vdd, _ = common.corner()
    workdir = common.work_dir("pump")
    offset_ps, overlap, wide_in_sweep = run_charge(workdir, vdd)

    # The release case is the longest deck by far, so it runs beside all the others.
    def rest():
        gain = lock_gain() if kvco is None else kvco
        dc = run_dc(workdir, vdd)
        # the lock point moves over the window, and a dummy that does not follow
        # vtune shows only away from vdd / 2
        low, high = offset_holds(vdd)
        sweeps = [run_charge(workdir, vdd, low, "low"), run_charge(workdir, vdd, high, "high")]
        return gain, dc, sweeps, run_lock(workdir, vdd, offset_ps)

    (release_step, dummy_error), (gain, dc, sweeps, lock) = common.in_order(
        [lambda: run_release(workdir, vdd, offset_ps), rest], WORKERS)
    preset, (up_mid, dn_mid), mismatch, thresholds = dc
    offsets = [offset_ps] + [sweep[0] for sweep in sweeps]
    wide_in_sweep = wide_in_sweep or any(sweep[2] for sweep in sweeps)

    common.emit("overlap_ps", overlap * 1e12)
    common.emit("up_ua", up_mid * 1e6)
    common.emit("dn_ua", dn_mid * 1e6)
    common.emit("mismatch_pct", mismatch)
    common.emit("static_offset_ps", offset_ps)
    common.emit("static_offset_worst_ps", max(offsets, key=abs))
    common.emit("lock_wide", int(lock["lock_wide"] or wide_in_sweep))
    common.emit("vt_low_v", thresholds["vt_low_down"])
    common.emit("vt_low_rising_v", thresholds["vt_low_up"])
    common.emit("vt_high_v", thresholds["vt_high_up"])
    common.emit("vt_high_falling_v", thresholds["vt_high_down"])
    common.emit("ripple_mv", lock["amplitude"] * 1e3)
    common.emit("lock_drift_mv", lock["drift"] * 1e3)
    common.emit("ref_spur_dbc", ref_spur_dbc(lock["amplitude"], gain))
    common.emit("loss_vtune_mv", lock["excursion"] * 1e3)
    common.emit("loss_freeze_ps", lock["freeze_ps"])
    common.emit("preset_v", preset)
    common.emit("release_step_mv", release_step * 1e3)
    common.emit("dummy_error_mv", dummy_error * 1e3)
    common.emit("power_uw", lock["power"] * 1e6)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# pump {name}: ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s", file=sys.stderr)
