# ==============================================================================
#  model.py             block parameters and the real-number model
# ==============================================================================
import math
import os
import re
import subprocess
import sys
import time
from functools import partial

import numpy as np

from . import bbdecision, common, divider, dtc, isf, lanes, mmd, pump, pump_deck, vco
from . import jitter as loop_noise
from .common import MeasureError

F_REF = 125e6
FRACTION_BITS = 16
LOCK_FREQUENCY = vco.LOCK_FREQUENCY

# The model needs the band curves over the whole pump compliance, so the
# window is wider than the vco bench's VT_WIN window, with fewer points.
VCO_POINTS = 4
VCO_MARGIN = 0.3

LF_FREQUENCIES = np.logspace(3, 8, 26)
LF_FIT_TOLERANCE = 0.01

MMD_FREQUENCY = 2.05e9

# The model bench sweeps the lines in shorter periods than the dtc bench. BB_TRIM
# takes its code 1.5 ns after the input edge, once the output edge has passed, and
# still has 3.5 ns to settle before the next edge (period, input high, code change).
# The DTC must take its code while its loaded nodes are held low, which lasts until
# 4.7 ns after the edge at slow, so its period is shortened at tt and fast only.
# Corners not listed keep the dtc bench's 8 ns.
TRIM_TIMING = (5e-9, 2e-9, 1.5e-9)
DTC_PERIODS = {"tt": 6e-9, "fast": 6e-9}

# Threads that run the independent simulator runs, each one ngspice or vvp at a time.
WORKERS = 4


# ------------------------------------------------------------------------------
#  CPU time by part
# ------------------------------------------------------------------------------
class Timer(common.Timer):
    def __init__(self):
        super().__init__(WORKERS)


# ------------------------------------------------------------------------------
#  Parameter file
# ------------------------------------------------------------------------------
NAMES = ("vdd", *(f"vco_band{band}" for band in range(8)), "vco_amplitude", "div_sense",
         "div_fso", "amp_trip", "amp_release", "ref_rx_delay", "mmd_delay", "dtc_delay",
         "trim_delay", "bb_offset", "pfd_overlap", "pump_up", "pump_dn", "release_step",
         "lf_c1", "lf_r", "lf_c2", "vt_low_threshold", "vt_high_threshold", "pw_threshold",
         "bias_start")


class Parameters:
    """Model parameters in SI units, each with the run that measured it."""

    def __init__(self):
        self.entries = {}
        self.lock = None
        self.vco_noise = None

    def add(self, name, values, run):
        if name not in NAMES:
            raise MeasureError(f"unknown model parameter {name!r}")
        values = np.atleast_1d(np.asarray(values, float)).ravel()
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError(f"parameter {name} is empty or not finite")
        if not run or "\n" in run:
            raise MeasureError(f"parameter {name} needs a one-line run")
        self.entries[name] = (values, run)

    def text(self, title):
        lines = [f"# {title}"]
        for name in NAMES:
            if name in self.entries:
                values, run = self.entries[name]
                lines.append(f"{name} {' '.join(f'{v:.9g}' for v in values)}  # {run}")
        return "\n".join(lines) + "\n"

    def missing(self):
        return [name for name in NAMES if name not in self.entries]


def read_parameters(text):
    """Name and values of each line of a parameter file, comments dropped."""
    result = {}
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].split()
        if not body:
            continue
        name, words = body[0], body[1:]
        if name not in NAMES or not words or name in result:
            raise MeasureError(f"parameter line {number} unreadable: {line!r}")
        try:
            result[name] = [float(w) for w in words]
        except ValueError:
            raise MeasureError(f"parameter line {number} unreadable: {line!r}") from None
    return result


def pairs(xs, ys):
    """Interleaved (x, y) pairs with x rising."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if xs.shape != ys.shape or xs.size < 2 or np.any(np.diff(xs) <= 0):
        raise MeasureError("pairs need two or more points with x rising")
    return np.column_stack([xs, ys]).ravel()


# ------------------------------------------------------------------------------
#  Loop filter from its admittance
# ------------------------------------------------------------------------------
def filter_admittance(omega, c1, r, c2):
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


def fit_filter(frequencies, admittance, guess=(26e-12, 11e3, 2.2e-12), steps=40):
    """C1, R and C2 of a series R-C1 branch beside C2, fitted to the admittance.

    Gauss-Newton on the logarithms of the values, so that each stays positive.
    Returns the values and the worst relative misfit.
    """
    omega = 2 * np.pi * np.asarray(frequencies, float)
    admittance = np.asarray(admittance, complex)
    if omega.size < 4 or omega.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise MeasureError("filter admittance missing or garbled")
    logs = np.log(np.asarray(guess, float))

    def residual(values):
        model = filter_admittance(omega, *np.exp(values))
        ratio = model / admittance - 1
        return np.concatenate([ratio.real, ratio.imag])

    for _ in range(steps):
        base = residual(logs)
        jacobian = np.column_stack([(residual(logs + 1e-6 * np.eye(3)[k]) - base) / 1e-6
                                    for k in range(3)])
        step = np.linalg.lstsq(jacobian, -base, rcond=None)[0]
        logs = logs + np.clip(step, -1, 1)
        if np.max(np.abs(step)) < 1e-10:
            break
    model = filter_admittance(omega, *np.exp(logs))
    misfit = float(np.max(np.abs(model / admittance - 1)))
    return tuple(float(v) for v in np.exp(logs)), misfit


def filter_deck():
    decade = round((LF_FREQUENCIES.size - 1) / math.log10(LF_FREQUENCIES[-1] / LF_FREQUENCIES[0]))
    return f"""* loop filter admittance
{common.header_text()}
{common.netlist_text(["circuits/lf.sp"])}

vac vtune 0 dc 0.6 ac 1
xlf vtune 0 lf

.control
ac dec {decade} {LF_FREQUENCIES[0]:.6g} {LF_FREQUENCIES[-1]:.6g}
wrdata lf_ac.txt real(i(vac)) imag(i(vac))
.endc
.end
"""


def measure_filter(workdir):
    common.run_ngspice(filter_deck(), workdir, "lf_ac")
    path = workdir / "lf_ac.txt"
    if not path.exists():
        raise MeasureError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 4:
        raise MeasureError(f"{path}: unexpected shape {data.shape}")
    frequency = data[:, 0]
    # the source current flows into its positive node, so the filter draws -i
    admittance = -(data[:, 1] + 1j * data[:, 3])
    values, misfit = fit_filter(frequency, admittance)
    if misfit > LF_FIT_TOLERANCE:
        raise MeasureError(f"filter fit misses the admittance by {100 * misfit:.1f} %")
    return values, misfit


# ------------------------------------------------------------------------------
#  Block measurements
# ------------------------------------------------------------------------------
def measure_vco(vdd, corner):
    """Band table at VCO_POINTS vtune levels and the swing at the lock point."""
    window = vco.tuning_window(vdd, VCO_MARGIN, vdd - VCO_MARGIN, 0.0)
    segments = vco.schedule(window, points=VCO_POINTS)
    deck, label, has_divider = vco.deck_text(f"model bench vco, {corner}", vdd, segments)
    workdir = common.work_dir("model")
    wave = workdir / "vco_wave.txt"
    if wave.exists():
        wave.unlink()
    common.run_ngspice(deck, workdir, "model_vco")
    t, columns = common.read_wrdata(wave, 6 if has_divider else 4)
    outp, outn, supply, tail = columns[:4]
    records = []
    for band, tune, start, stop in segments:
        figures = vco.window_figures(t, outp, outn, -supply, start, stop, tail)
        records.append((band, tune, figures["frequency"], figures["swing"]))
    table = vco.check_table([(b, v, f) for b, v, f, _ in records])
    band, tune = vco.tuning_point([(b, v, f) for b, v, f, _ in records], LOCK_FREQUENCY,
                                  0.5 * (window[0] + window[1]))
    own = sorted((v, s) for b, v, _, s in records if b == band)
    swing = float(np.interp(tune, [v for v, _ in own], [s for _, s in own]))
    return table, swing, (band, tune), label


def measure_divider():
    """The divider's runs, each an independent call: the minimum input at each of
    FREQUENCIES, the self-oscillation and the detector. Returns (key, call) pairs."""
    workdir = common.work_dir("model")
    return ([(f"sense {f:g}", partial(divider.minimum_input, workdir, f))
             for f in divider.FREQUENCIES]
            + [("fso", partial(divider.self_oscillation, workdir)),
               ("detector", partial(divider.detector, workdir))])


def dtc_period():
    return DTC_PERIODS.get(common.corner()[0], dtc.PERIOD)


def measure_lines():
    """The DTC and BB_TRIM sweeps as independent calls; (key, call) pairs."""
    return [("dtc", partial(dtc.sweep, "dtc", dtc.DTC_ORDER, dtc_period())),
            ("bb_trim", partial(dtc.sweep, "bb_trim", dtc.TRIM_ORDER, *TRIM_TIMING))]


def pump_transients(vdd):
    workdir = common.work_dir("model")
    offset_ps, overlap, _ = pump.run_charge(workdir, vdd)
    lock = pump.run_lock(workdir, vdd, offset_ps)
    release_step, _ = pump.run_release(workdir, vdd, offset_ps)
    return overlap, lock["freeze_ps"] * 1e-12, release_step


def measure_pump(vdd):
    """The pump's DC sweep and its transient runs, which follow one another, as two
    independent calls; (key, call) pairs."""
    return [("pump_dc", partial(pump_deck.run_dc, common.work_dir("model"), vdd)),
            ("pump_transients", partial(pump_transients, vdd))]


def measure_mmd():
    period = 1 / MMD_FREQUENCY
    stop = (mmd.ANCHOR + 2) * 16 * period + 2e-9
    t, clk, out, _, _, _, vdd = mmd.simulate(MMD_FREQUENCY, stop, [], [], "model_mmd")
    clk_edges = common.crossings(t, clk, vdd / 2, "rise")
    out_edges = common.crossings(t, out, vdd / 2, "rise")
    if out_edges.size <= mmd.ANCHOR + 1:
        raise MeasureError(f"only {out_edges.size} MMD output edges")
    counts = mmd.cycle_counts(clk_edges, out_edges[mmd.ANCHOR:])
    if np.any(counts != 16):
        raise MeasureError(f"MMD divides by {sorted(set(counts.tolist()))}, not 16")
    return float(np.mean(mmd.delays_after(clk_edges, out_edges[mmd.ANCHOR:])))


# Timer parts of the block runs, in the order of the serial bench
BLOCK_PARTS = ("vco", "divider", "dtc", "pump", "bbdecision", "filter", "ref_rx", "bias", "mmd",
               "vco noise")
# block runs started first, longest first, so that the pool's threads end together
# (about 320, 310, 280, 200, 155 and 90 s of CPU at tt); the rest follow in block order
LONG_FIRST = ("vco", "isf", "pump_transients", "dtc", "bbdecision", "bb_trim")


def vco_noise(workdir):
    return isf.measure("model_isf", workdir / "isf")


def block_calls(vdd, corner, noise=False):
    """(part, key, call) of every independent block run at this corner; NOISE adds the
    VCO's phase noise."""
    workdir = common.work_dir("model")
    calls = [("vco", "vco", partial(measure_vco, vdd, corner))]
    calls += [("divider", key, call) for key, call in measure_divider()]
    calls += [("dtc", key, call) for key, call in measure_lines()]
    calls += [("pump", key, call) for key, call in measure_pump(vdd)]
    calls += [("bbdecision", "bbdecision", partial(bbdecision.measure, workdir, False)),
              ("filter", "filter", partial(measure_filter, workdir)),
              ("ref_rx", "ref_rx", lanes.ref_rx_figures),
              ("bias", "bias", lanes.bias_figures),
              ("mmd", "mmd", measure_mmd)]
    if noise:
        calls.append(("vco noise", "isf", partial(vco_noise, workdir)))
    return calls


def run_blocks(timer, calls, workers=None):
    """Run the block CALLS on the pool, longest first; returns their Outcomes by key."""
    timer.reserve(*(part for part in BLOCK_PARTS if any(call[0] == part for call in calls)))
    ranked = sorted(calls, key=lambda c: LONG_FIRST.index(c[1]) if c[1] in LONG_FIRST
                    else len(LONG_FIRST))
    outcomes = common.concurrently(
        [partial(timer.run, part, call) for part, _, call in ranked], workers or WORKERS)
    return {key: outcome for (_, key, _), outcome in zip(ranked, outcomes)}


def measure_all(timer, workers=None, noise=False):
    """Every block at this corner; returns the parameters and the VCO's load label.
    The parameters also carry the VCO's lock point (band, vtune) as lock and, with
    NOISE, its phase-noise estimate as vco_noise.
    The block runs go concurrently; their results, and anything they print, are
    taken in the order of the serial bench, so that its first failure is the one
    raised."""
    corner, vdd, temp = common.corner()
    where = f"{corner}, schematic"
    divider_where = f"{corner}, {common.divider_view()} divider"
    params = Parameters()
    params.add("vdd", vdd, f"corner {corner}, {temp:g} C")
    result = run_blocks(timer, block_calls(vdd, corner, noise), workers)

    table, swing, lock, label = result["vco"].get()
    params.lock = lock
    for band, (tunes, freqs) in sorted(table.items()):
        params.add(f"vco_band{band}", pairs(tunes, freqs),
                   f"deck model_vco, vco bench measurement, {VCO_POINTS} points, {where}")
    params.add("vco_amplitude", swing,
               f"deck model_vco, band {lock[0]} at {lock[1]:.3f} V, {where}")

    minimum = {f: result[f"sense {f:g}"].get() for f in divider.FREQUENCIES}
    fso, _ = result["fso"].get()
    if fso is None:
        raise MeasureError("divider does not self-oscillate without input")
    trip, release = result["detector"].get()
    frequencies = sorted(minimum)
    params.add("div_sense", pairs(frequencies, [minimum[f] for f in frequencies]),
               f"decks sense_*, divider bench bisection, {divider_where}")
    params.add("div_fso", fso, f"deck fso, divider bench, {divider_where}")
    params.add("amp_trip", trip, f"deck detector, divider bench, {divider_where}")
    params.add("amp_release", release, f"deck detector, divider bench, {divider_where}")

    dtc_delay, trim_delay = result["dtc"].get() * 1e-12, result["bb_trim"].get() * 1e-12
    params.add("dtc_delay", dtc_delay,
               f"deck dtc, dtc bench sweep at {dtc_period() * 1e9:g} ns a code, {where}")
    params.add("trim_delay", trim_delay,
               f"deck bb_trim, dtc bench sweep at {TRIM_TIMING[0] * 1e9:g} ns a code, {where}")

    _, (up, dn), _, thresholds = result["pump_dc"].get()
    overlap, freeze, release_step = result["pump_transients"].get()
    params.add("pump_up", up, f"deck pump_dc at vdd/2, pump bench, {where}")
    params.add("pump_dn", dn, f"deck pump_dc at vdd/2, pump bench, {where}")
    params.add("vt_low_threshold", thresholds["vt_low_down"],
               f"deck pump_dc, falling sweep, pump bench, {where}")
    params.add("vt_high_threshold", thresholds["vt_high_up"],
               f"deck pump_dc, rising sweep, pump bench, {where}")
    params.add("pfd_overlap", overlap, f"deck pump_charge, pump bench, {where}")
    params.add("pw_threshold", freeze,
               f"deck pump_lock, DN rise to wide on a reference loss, pump bench, {where}")
    params.add("release_step", release_step,
               f"deck pump_release, vtune step after 1 us frozen, pump bench, {where}")

    bb = result["bbdecision"].get()
    params.add("bb_offset", (bb["point"] - bb["zero"]) * 1e-12,
               f"decks bb_coarse, bb_fine1 and bb_fine2, bbdecision bench, mean of the "
               f"rising and falling thresholds at trim code 0, {where}")

    (c1, r, c2), misfit = result["filter"].get()
    run = f"deck lf_ac, admittance fit within {100 * misfit:.2f} %, {where}"
    params.add("lf_c1", c1, run)
    params.add("lf_r", r, run)
    params.add("lf_c2", c2, run)

    _, _, _, rx_delay = result["ref_rx"].get()
    params.add("ref_rx_delay", rx_delay,
               f"deck ref_rx, gate bench, larger of rise and fall, {where}")
    bias = result["bias"].get()
    params.add("bias_start", bias[4], f"deck bias, gate bench, {where}")

    delay = result["mmd"].get()
    params.add("mmd_delay", delay,
               f"deck model_mmd, mmd bench, divide by 16 at {MMD_FREQUENCY / 1e9:g} GHz, {where}")
    if noise:
        params.vco_noise = result["isf"].get()
    return params, label


# ------------------------------------------------------------------------------
#  Spur from the phase error sequence
# ------------------------------------------------------------------------------
def blackman_harris(count):
    n = np.arange(count)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    x = 2 * np.pi * n / count
    return a[0] - a[1] * np.cos(x) + a[2] * np.cos(2 * x) - a[3] * np.cos(3 * x)


# the window's main lobe reaches 4 bins either side of a line
MAIN_LOBE_BINS = 4
PAD = 8
# a record within 1 as of a straight line carries no line worth a figure
FLOOR = 1e-18


def worst_line(errors, f_ref=F_REF):
    """Largest line of a time-error sequence sampled once per reference cycle.

    Returns the peak time deviation of that line (s), its frequency (Hz) and the
    resolution (Hz). The mean and a straight line are removed first, and lines
    inside the window's main lobe around DC are not resolved.
    """
    x = np.asarray(errors, float)
    if x.ndim != 1 or x.size < 64 or not np.all(np.isfinite(x)):
        raise MeasureError("phase error sequence too short or garbled")
    n = np.arange(x.size)
    x = x - np.polyval(np.polyfit(n, x, 1), n)
    resolution = f_ref / x.size
    if np.max(np.abs(x)) < FLOOR:
        return 0.0, float("nan"), resolution
    window = blackman_harris(x.size)
    size = PAD * (1 << int(math.ceil(math.log2(x.size))))
    spectrum = np.abs(np.fft.rfft(x * window, size)) * 2 / window.sum()
    frequencies = np.fft.rfftfreq(size, 1 / f_ref)
    # only local maxima count, so the skirt of the lobe around DC is never taken for a line
    inner = spectrum[1:-1]
    peaks = 1 + np.nonzero((inner > spectrum[:-2]) & (inner >= spectrum[2:]))[0]
    peaks = peaks[frequencies[peaks] > (MAIN_LOBE_BINS + 1) * resolution]
    if peaks.size == 0:
        raise MeasureError("no resolvable line")
    peak = peaks[np.argmax(spectrum[peaks])]
    return float(spectrum[peak]), float(frequencies[peak]), resolution


JITTER_BAND = (10e3, 30e6)


def band_jitter(errors, band=JITTER_BAND, f_ref=F_REF):
    """rms of a time-error sequence, sampled once per reference cycle, over BAND.

    The mean and a straight line are removed, and a Hann window is normalised to
    the record's power, so that white errors of variance v give v over the whole
    Nyquist band.
    """
    x = np.asarray(errors, float)
    if x.ndim != 1 or x.size < 64 or not np.all(np.isfinite(x)):
        raise MeasureError("phase error sequence too short or garbled")
    if not 0 < band[0] < band[1] <= f_ref / 2:
        raise MeasureError(f"band {band!r} outside 0 .. f_ref / 2")
    n = np.arange(x.size)
    x = x - np.polyval(np.polyfit(n, x, 1), n)
    window = np.hanning(x.size)
    spectrum = np.abs(np.fft.rfft(x * window)) ** 2 * 2 / np.sum(window ** 2) / x.size
    frequencies = np.fft.rfftfreq(x.size, 1 / f_ref)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    return float(math.sqrt(np.sum(spectrum[inside])))


def spur_dbc(deviation, f_out):
    """Line in dBc on a clock at F_OUT from a sinusoidal time deviation of DEVIATION peak."""
    if not (deviation > 0 and f_out > 0):
        raise MeasureError("spur needs a positive deviation and frequency")
    phi = 2 * np.pi * f_out * deviation
    return 20 * math.log10(phi / 2)


def output_frequency(fraction, f_ref=F_REF):
    return (16 + fraction / (1 << FRACTION_BITS)) * f_ref


def fraction_set(gain):
    """Fractions of the spur row: the fixed set and the near-integer pairs at GAIN codes
    per MMD input period."""
    if not (np.isfinite(gain) and gain > 0):
        raise MeasureError(f"bad DTC gain {gain!r}")
    fixed = [0]
    for f in (64, 256, 512, 655, 1024, 16384, 26214):
        fixed += [f, -f]
    for m in (1, 2):
        centre = round((1 << FRACTION_BITS) * m / gain)
        fixed += [centre - 1, centre + 1]
    return sorted(set(fixed), key=lambda f: (abs(f), f))


# ------------------------------------------------------------------------------
#  Model output
# ------------------------------------------------------------------------------
def figure(text, name):
    """The one NAME = value line of a model run."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines of {name} in the model output, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} unreadable: {found[0]!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def failure_count(text):
    value = figure(text, "invariant_failures")
    if value < 0 or value != int(value):
        raise MeasureError(f"invariant_failures {value!r} is not a count")
    return int(value)


def phase_record(text):
    """Output time errors of a spur run, from its "phase INDEX SECONDS" lines."""
    found = re.findall(r"^phase\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not found:
        raise MeasureError("no phase lines in the spur run")
    try:
        index = np.array([int(i) for i, _ in found])
        errors = np.array([float(v) for _, v in found])
    except ValueError:
        raise MeasureError("phase line unreadable") from None
    if not np.array_equal(index, np.arange(index.size)) or not np.all(np.isfinite(errors)):
        raise MeasureError("phase record has gaps, repeats or non-finite values")
    return errors


def frequency_error(errors):
    """Fractional frequency error of the output over the record, from its phase slope."""
    n = np.arange(len(errors))
    return float(np.polyfit(n, errors, 1)[0] * F_REF)


# ------------------------------------------------------------------------------
#  Model runs
# ------------------------------------------------------------------------------
MODEL_DIR = common.ROOT / "model"
SOURCES = "model/sources.f"
LOGIC_BENCH = "tests/logic/bench_ip.sv"

# F = 0 and the ends of the range, and two fractions whose residue wraps every 20
# and 10 reference cycles, where the LMS must pull the gain in from the reset
# preset within CALIBRATE
LOCK_FRACTIONS = (0, -26214, 26214, 3277, 6554)
# three fractions at the low end of the brisk pull-in, whose residue wraps every
# 31 to 32 reference cycles, where the LMS gets the fewest updates of that range;
# each is a row of its own
EDGE_FRACTIONS = (2048, 2100, -2048)
COLD_STARTS = LOCK_FRACTIONS + EDGE_FRACTIONS
# twice the lock_time row, so a missing lock prints a figure that fails it
LOCK_STOP = 40e-6
SPUR_SETTLE = 20e-6
SPUR_CYCLES = 16384
MAX_FREQUENCY_ERROR = 1e-7


def model_files():
    needed = [MODEL_DIR / "sources.f", MODEL_DIR / "coldstart_tb.sv",
              MODEL_DIR / "spur_tb.sv", common.ROOT / LOGIC_BENCH,
              common.ROOT / "rtl/synth_logic.sv"]
    missing = [os.path.relpath(p, common.ROOT) for p in needed if not p.exists()]
    if missing:
        raise MeasureError("the model or its benches are missing: " + ", ".join(missing))


def compile_top(workdir, top, files):
    image = workdir / f"{top}.vvp"
    rtl = sorted(str(p.relative_to(common.ROOT)) for p in (common.ROOT / "rtl").glob("*.sv"))
    # file order as the model's and the logic bench's own command lines give it
    ordered = [*rtl, *files] if files[0].startswith("model/") else [*files, *rtl]
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top, "-c", SOURCES, *ordered]
    log = workdir / f"{top}.compile.log"
    with open(log, "w") as out:
        returncode = common.run_process(command, cwd=common.ROOT, stdout=out,
                                        stderr=subprocess.STDOUT)
    if returncode != 0 or not image.exists():
        raise MeasureError(f"{top} did not compile, see {log}")
    return image


def run_image(workdir, image, name, plusargs, stops=("ERROR", "FATAL", "FAIL")):
    """Run a compiled model bench; a nonzero exit or a line holding one of STOPS fails."""
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        returncode = common.run_process(["vvp", "-n", str(image), *plusargs],
                                        cwd=common.ROOT, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    pattern = re.compile("|".join(stops))
    bad = [line for line in text.splitlines() if pattern.search(line)]
    if returncode != 0 or bad:
        raise MeasureError(f"model run {name} failed (exit {returncode}): "
                           + "; ".join(bad[:3]))
    return text


def cold_start_time(text):
    """Lock time of a cold start, or the whole run after reset when lock never came.

    Returns the time (s) and whether the lock flag rose.
    """
    missed = re.findall(r"^coldstart_tb: FAIL no lock within (\S+) s of reset release\s*$",
                        text, re.M)
    others = [line for line in text.splitlines()
              if re.search("ERROR|FATAL|FAIL", line) and "FAIL no lock within" not in line]
    if others:
        raise MeasureError("cold start failed: " + "; ".join(others[:3]))
    if not missed:
        return figure(text, "lock_time"), True
    if len(missed) != 1 or re.search(r"^\s*lock_time\s*=", text, re.M):
        raise MeasureError("cold start reports both a lock and no lock")
    try:
        waited = float(missed[0])
    except ValueError:
        raise MeasureError(f"cold start time unreadable: {missed[0]!r}") from None
    if not (np.isfinite(waited) and waited > 0):
        raise MeasureError(f"cold start time {waited!r} is not a time")
    return waited, False


def lock_calls(workdir, params_path, timer):
    """Compile the cold-start bench; returns one call for each of COLD_STARTS."""
    image = timer.run("compile", compile_top, workdir, "coldstart_tb", ["model/coldstart_tb.sv"])
    # A missing lock is the figure's own failure, so only other failures stop here.
    return [partial(timer.run, f"lock {fraction}", run_image, workdir, image, f"lock_{fraction}",
                    [f"+model_params={params_path}", f"+fraction={fraction}",
                     f"+stop={LOCK_STOP:g}"], ("ERROR", "FATAL"))
            for fraction in COLD_STARTS]


def lock_report(outcomes):
    """Lock times and invariant failures of the cold starts, printed in fraction order."""
    times, failures = {}, 0
    for fraction, outcome in zip(COLD_STARTS, outcomes, strict=True):
        text = outcome.get()
        times[fraction], locked = cold_start_time(text)
        failures += failure_count(text)
        if locked:
            print(f"# cold start F = {fraction:6d}: lock after {times[fraction] * 1e6:.2f} us "
                  f"(model run lock_{fraction})")
        else:
            print(f"# cold start F = {fraction:6d}: no lock, the run stopped "
                  f"{times[fraction] * 1e6:.2f} us after reset (model run lock_{fraction})")
    return times, failures


def edge_figure(fraction):
    """Name of the lock-time figure of one of EDGE_FRACTIONS: lock_2048_us, lock_m2048_us."""
    return f"lock_{'m' if fraction < 0 else ''}{abs(fraction)}_us"


def lock_runs(workdir, params_path, timer, workers=None):
    calls = lock_calls(workdir, params_path, timer)
    return lock_report(common.concurrently(calls, workers or WORKERS))


def spur_calls(workdir, params_path, gain, timer):
    """Compile the spur bench; returns the fractions and one call for each."""
    image = timer.run("compile", compile_top, workdir, "spur_tb", ["model/spur_tb.sv"])
    fractions = fraction_set(gain)
    return fractions, [
        partial(timer.run, "spur", run_image, workdir, image, f"spur_{fraction}",
                [f"+model_params={params_path}", f"+fraction={fraction}",
                 f"+settle={SPUR_SETTLE:g}", f"+cycles={SPUR_CYCLES}"])
        for fraction in fractions]


def spur_report(fractions, outcomes):
    """Worst spur, invariant failures and the band-limited rms error of each record,
    the runs taken in fraction order."""
    worst, failures, spread = None, 0, {}
    for fraction, outcome in zip(fractions, outcomes, strict=True):
        name = f"spur_{fraction}"
        text = outcome.get()
        errors = phase_record(text)
        if errors.size != SPUR_CYCLES:
            raise MeasureError(f"{name}: {errors.size} phase lines, expected {SPUR_CYCLES}")
        drift = frequency_error(errors)
        if abs(drift) > MAX_FREQUENCY_ERROR:
            raise MeasureError(f"{name}: output {drift * 1e6:.3f} ppm off during the record")
        deviation, line, resolution = worst_line(errors)
        failures += failure_count(text)
        spread[fraction] = band_jitter(errors)
        if deviation == 0:
            print(f"# spur F = {fraction:6d}: no line, the phase record is a straight line "
                  f"(model run {name})")
            continue
        dbc = spur_dbc(deviation, output_frequency(fraction))
        print(f"# spur F = {fraction:6d}: {dbc:7.2f} dBc at {line / 1e3:9.1f} kHz, "
              f"{deviation * 1e12:.3f} ps peak (model run {name})")
        if worst is None or dbc > worst[0]:
            worst = (dbc, fraction, line)
    if worst is None:
        raise MeasureError("no spur run gave a line")
    print(f"# spur record {SPUR_CYCLES} reference cycles after {SPUR_SETTLE * 1e6:g} us, "
          f"Blackman-Harris window, resolution {F_REF / SPUR_CYCLES / 1e3:.1f} kHz, lines "
          f"below {(MAIN_LOBE_BINS + 1) * F_REF / SPUR_CYCLES / 1e3:.0f} kHz not resolved")
    return worst, failures, spread


def logic_calls(workdir, params_path, timer):
    """Compile the logic bench; returns its one call."""
    image = timer.run("compile", compile_top, workdir, "bench_ip", [LOGIC_BENCH])
    # Scenario failures are the logic bench's own figure, so only a broken run stops here.
    return [partial(timer.run, "logic bench", run_image, workdir, image, "bench_ip",
                    [f"+model_params={params_path}", "+scenario=all"], ("ERROR", "FATAL"))]


def logic_report(outcomes):
    (outcome,) = outcomes
    return failure_count(outcome.get())


MODEL_PARTS = ("lock", "spur", "logic")
# the logic bench is the longest model run, so it starts first
MODEL_START_ORDER = ("logic", "spur", "lock")


def model_runs(workdir, path, gain, timer, workers=None, noise=None):
    """Compile the three model benches and run all their runs on one pool, with the
    call NOISE, if given, started after the logic bench. Returns, for each of
    MODEL_PARTS and "noise", its runs' Outcomes or the MeasureError of its compile."""
    calls, fractions, errors = {}, None, {}
    for part in MODEL_PARTS:
        try:
            if part == "lock":
                calls[part] = lock_calls(workdir, path, timer)
            elif part == "spur":
                fractions, calls[part] = spur_calls(workdir, path, gain, timer)
            else:
                calls[part] = logic_calls(workdir, path, timer)
        except MeasureError as err:
            errors[part] = err
    # the parts' timer lines in the serial order, whichever run starts first
    if "lock" in calls:
        timer.reserve(*(f"lock {fraction}" for fraction in COLD_STARTS))
    timer.reserve(*(name for part, name in (("spur", "spur"), ("logic", "logic bench"))
                    if part in calls))
    order = MODEL_START_ORDER
    if noise is not None:
        calls["noise"] = [partial(timer.run, "loop noise", noise)]
        timer.reserve("loop noise")
        order = order[:1] + ("noise",) + order[1:]
    ordered = [(part, k) for part in order if part in calls
               for k in range(len(calls[part]))]
    outcomes = common.concurrently([calls[part][k] for part, k in ordered], workers or WORKERS)
    result = {part: [] for part in calls}
    for (part, _), outcome in zip(ordered, outcomes):
        result[part].append(outcome)
    result.update(errors)
    return result, fractions


# ------------------------------------------------------------------------------
#  Jitter budget
# ------------------------------------------------------------------------------
# short names of the loop's noise sources, in the order that the jitter bench gives them
LOOP_SOURCE_LABELS = ("pump", "filter_r", "ref_rx", "dtc", "c2c_fb_mmd", "cml_div2", "lanes")
PN_OFFSETS = np.logspace(4, math.log10(30e6), 22)


def tuning_gain(entries, lock):
    """VCO gain, Hz/V, of the lock band at the lock point, from the band table."""
    band, vtune = lock
    values = np.asarray(entries[f"vco_band{band}"][0], float)
    tunes, freqs = values[0::2], values[1::2]
    return float(np.interp(vtune, tunes, np.gradient(freqs, tunes)))


def loop_sources(workdir, params):
    overlap = float(params.entries["pfd_overlap"][0][0])
    folder = workdir / "noise"
    folder.mkdir(exist_ok=True)
    return loop_noise.measure_sources("model_noise", folder, params.lock[1], overlap)


def phase_noise_dbc(frequencies, phase, offsets=PN_OFFSETS):
    """Single-sideband phase noise, dBc/Hz, at OFFSETS of a one-sided phase PSD."""
    level = np.interp(np.log(offsets), np.log(frequencies), np.log(np.maximum(phase, 1e-300)))
    return 10 * np.log10(np.exp(level) / 2)


def jitter_report(params, measured, spread, corner, temp):
    """Print the budget at this corner and return jitter_ps: the sources' device noise
    through the loop, with the model's deterministic error added in power."""
    budget = loop_noise.budget
    noise = params.vco_noise
    if noise is None or params.lock is None:
        raise MeasureError("jitter budget without the VCO's noise or lock point")
    if len(measured.sources) != len(LOOP_SOURCE_LABELS):
        raise MeasureError(f"{len(measured.sources)} loop noise sources, "
                           f"expected {len(LOOP_SOURCE_LABELS)}")
    band, vtune = params.lock
    kvco = tuning_gain(params.entries, params.lock)
    entries = {name: params.entries[name][0]
               for name in ("pump_up", "pump_dn", "lf_c1", "lf_r", "lf_c2")}
    loop = budget.loop_from_parameters(
        entries, kvco, LOCK_FREQUENCY / F_REF, f_ref=F_REF, temperature=temp,
        source=f"model bench at {corner}: pump_dc, lf_ac, VCO band {band} at {vtune:.3f} V")
    vco_sources = [budget.Source(f"VCO {name}", "vco_phase", noise["offsets"], density)
                   for name, density in noise["sources"].items()]
    result = budget.jitter_budget(loop, measured.sources, vco_sources)
    labels = list(LOOP_SOURCE_LABELS) + [f"vco_{name}" for name in noise["sources"]]
    names = list(result["jitter"])

    worst = max(spread, key=spread.get)
    quantisation = spread[worst]
    random = result["total"]
    total = math.hypot(random, quantisation)

    for line in noise["comments"] + measured.lines + budget.loop_lines(loop):
        print(line if line.startswith("#") else f"# {line}")
    print(f"# jitter budget at {corner}, 10 kHz to 30 MHz at the output clock, estimate from "
          ".noise and the VCO's ISF (schematic blocks)")
    print("# source                              ps rms   share of the total, %")
    for label, name in zip(labels, names, strict=True):
        value = result["jitter"][name]
        print(f"# {label:12s} {name[:24]:24s} {value * 1e12:7.4f}  {100 * (value / total) ** 2:6.2f}")
    print(f"# device noise together              {random * 1e12:7.4f}  "
          f"{100 * (random / total) ** 2:6.2f}")
    print(f"# model's deterministic error, F = {worst:6d} {quantisation * 1e12:7.4f}  "
          f"{100 * (quantisation / total) ** 2:6.2f}  (DTC quantisation after error feedback and "
          "the LMS's residue, noiseless spur record, worst of the fractions)")
    print("# the deterministic error of each spur record, ps: " + ", ".join(
        f"F = {fraction} {value * 1e12:.3f}" for fraction, value in sorted(spread.items())))

    print("# pn_sources " + " ".join(["total"] + labels))
    columns = [phase_noise_dbc(result["frequencies"], sum(result["phase"].values()))]
    columns += [phase_noise_dbc(result["frequencies"], result["phase"][name]) for name in names]
    for k, offset in enumerate(PN_OFFSETS):
        print(f"# pn {offset:.4e} " + " ".join(f"{column[k]:7.2f}" for column in columns))
    return total * 1e12


# ------------------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------------------
def main():
    corner, vdd, temp = common.corner()
    workdir = common.work_dir("model")
    timer = Timer()
    params, label = measure_all(timer, noise=True)
    path = workdir / "model_params.txt"
    path.write_text(params.text(f"model parameters, {corner}, written by the model bench"))
    if len(read_parameters(path.read_text())) != len(params.entries):
        raise MeasureError(f"{path} does not read back")
    print(f"# model bench {corner}, vdd {vdd:g} V, {temp:g} C, blocks on the schematic, "
          f"{common.divider_view()} divider")
    print(f"# VCO loads: {label}")
    for line in path.read_text().splitlines():
        print(line if line.startswith("#") else f"# {line}")
    defaults = params.missing()
    if defaults:
        print(f"# model defaults kept for: {', '.join(defaults)}")
    sys.stdout.flush()

    # each model figure is printed as it comes, so one failing part leaves the others
    problems = []
    try:
        model_files()
        gain = dtc.codes_per_period(
            dtc.line_figures(params.entries["dtc_delay"][0] * 1e12)["slope"], 1e12 / (16 * F_REF))
        print(f"# trimmed DTC gain {gain:.2f} codes per MMD input period at N = 16")
        failures = {}
        runs, fractions = model_runs(workdir, path, gain, timer,
                                     noise=partial(loop_sources, workdir, params))
        spread = None
        for part in MODEL_PARTS:
            try:
                if isinstance(runs[part], MeasureError):
                    raise runs[part]
                if part == "lock":
                    times, failures[part] = lock_report(runs[part])
                    common.emit("lock_us", max(times[f] for f in LOCK_FRACTIONS) * 1e6)
                    for fraction in EDGE_FRACTIONS:
                        common.emit(edge_figure(fraction), times[fraction] * 1e6)
                elif part == "spur":
                    worst, failures[part], spread = spur_report(fractions, runs[part])
                    print(f"# worst spur at F = {worst[1]}, {worst[2] / 1e3:.1f} kHz")
                    common.emit("frac_spur_dbc", worst[0])
                else:
                    failures[part] = logic_report(runs[part])
            except MeasureError as err:
                problems.append(f"{part}: {err}")
        try:
            (outcome,) = runs["noise"]
            if spread is None:
                raise MeasureError("no spur records for the jitter budget's deterministic part")
            common.emit("jitter_ps", jitter_report(params, outcome.get(), spread, corner, temp))
        except (MeasureError, ValueError, KeyError) as err:
            problems.append(f"jitter: {err}")
        if len(failures) == 3:
            print(f"# invariant failures: {failures['logic']} in the logic bench, "
                  f"{failures['lock']} in the cold starts, {failures['spur']} in the spur runs")
            common.emit("invariant_failures", sum(failures.values()))
    except MeasureError as err:
        problems.append(str(err))
    finally:
        for line in timer.lines():
            print(line)
    if problems:
        raise MeasureError("; ".join(problems))
