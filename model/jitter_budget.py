#!/usr/bin/env python3
# ==============================================================================
#  jitter_budget.py     loop noise transfers and integrated jitter
# ==============================================================================
import math
import sys
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23
TRAPEZOID = getattr(np, "trapezoid", None) or np.trapz
BAND = (10e3, 30e6)
POINTS = 4001

# Loop at tt, datasheet section 3. The varactor load on vtune is the one that
# the datasheet's loop section names; the half-period delay is the PFD's, as in
# the architecture's phase margin.
LOOP_TT = {
    "source":          "datasheet section 3 at tt (pump bench, vco bench, lf.sp)",
    "pump_up":         164.5e-6,
    "pump_dn":         163.5e-6,
    "kvco":            242e6,
    "f_ref":           125e6,
    "division":        32.5,
    "output_division": 2,
    "c1":              26.3e-12,
    "r":               10.9e3,
    "c2":              2.2e-12,
    "varactor":        0.75e-12,
    "delay":           0.5 / 125e6,
    "temperature":     27.0,
}

# The loop bench's estimate of the varactor load that the VCO puts on vtune. No
# bench measures it at each corner, so every loop built from measured parameters
# carries this one value.
LOOP_BENCH_VARACTOR = 0.75e-12

# The VCO is not measured here. This is the architecture's allocation for the
# VCO above the loop bandwidth, carried only so that the total has its place.
VCO_PLACEHOLDER_PS = 0.35


# ------------------------------------------------------------------------------
#  Loop
# ------------------------------------------------------------------------------
def loop_values(**changes):
    """LOOP_TT with CHANGES; an unknown name fails."""
    unknown = set(changes) - set(LOOP_TT)
    if unknown:
        raise KeyError(f"unknown loop parameters: {sorted(unknown)}")
    loop = dict(LOOP_TT, **changes)
    for name, value in loop.items():
        if name in ("source", "temperature", "delay"):
            continue
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"loop parameter {name} = {value!r} must be positive")
    return loop


def loop_from_parameters(parameters, kvco, division, f_ref=125e6, output_division=2,
                         varactor=LOOP_BENCH_VARACTOR, temperature=27.0,
                         source="model bench parameters"):
    """Loop dict from the model bench's names (pump_up, pump_dn in A, lf_c1, lf_r,
    lf_c2), with KVCO (Hz/V) and DIVISION given by the caller, the PFD's delay half
    a reference period."""
    values = {}
    for name in ("pump_up", "pump_dn", "lf_c1", "lf_r", "lf_c2"):
        if name not in parameters:
            raise KeyError(f"loop parameter {name} missing")
        value = np.atleast_1d(np.asarray(parameters[name], float))
        if value.size != 1:
            raise ValueError(f"loop parameter {name} holds {value.size} values, not one")
        values[name] = float(value[0])
    return loop_values(source=source, pump_up=abs(values["pump_up"]),
                       pump_dn=abs(values["pump_dn"]), kvco=kvco, f_ref=f_ref,
                       division=division, output_division=output_division,
                       c1=values["lf_c1"], r=values["lf_r"], c2=values["lf_c2"],
                       varactor=varactor, delay=0.5 / f_ref, temperature=temperature)


def pump_current(loop):
    return 0.5 * (loop["pump_up"] + loop["pump_dn"])


def output_frequency(loop):
    return loop["division"] * loop["f_ref"] / loop["output_division"]


def shunt_capacitance(loop):
    return loop["c2"] + loop["varactor"]


def filter_impedance(f, loop):
    """Z of R in series with C1, beside C2 and the varactor."""
    s = 2j * math.pi * np.asarray(f, float)
    series = loop["r"] + 1.0 / (s * loop["c1"])
    shunt = 1.0 / (s * shunt_capacitance(loop))
    return series * shunt / (series + shunt)


def open_loop(f, loop):
    """G(s) = Icp / 2 pi * Z(s) * 2 pi Kvco / s / N, with the PFD's delay."""
    s = 2j * math.pi * np.asarray(f, float)
    gain = (pump_current(loop) / (2 * math.pi) * filter_impedance(f, loop)
            * 2 * math.pi * loop["kvco"] / s / loop["division"])
    return gain * np.exp(-s * loop["delay"])


def closed_loop(f, loop):
    g = open_loop(f, loop)
    return g / (1 + g)


def error_transfer(f, loop):
    return 1 / (1 + open_loop(f, loop))


# ------------------------------------------------------------------------------
#  Source transfers to the output clock's phase
# ------------------------------------------------------------------------------
def output_count(loop):
    """Output cycles per reference cycle."""
    return loop["division"] / loop["output_division"]


def reference_transfer(f, loop):
    """Phase at the PFD's reference input, rad, to output phase."""
    return output_count(loop) * closed_loop(f, loop)


def pump_transfer(f, loop):
    """Pump output current, A, to output phase."""
    return 2 * math.pi / pump_current(loop) * reference_transfer(f, loop)


def resistor_divider(f, loop):
    """vtune over a noise voltage in series with R, the pump open."""
    s = 2j * math.pi * np.asarray(f, float)
    c1, shunt = loop["c1"], shunt_capacitance(loop)
    return c1 / (c1 + shunt + s * loop["r"] * c1 * shunt)


def resistor_transfer(f, loop):
    """Noise voltage in series with R, V, to output phase."""
    s = 2j * math.pi * np.asarray(f, float)
    vco_phase = 2 * math.pi * loop["kvco"] / s * resistor_divider(f, loop)
    return vco_phase / loop["output_division"] * error_transfer(f, loop)


def vco_transfer(f, loop):
    """Free-running phase, referred to the output clock, to output phase."""
    return error_transfer(f, loop)


# ------------------------------------------------------------------------------
#  Source spectra
# ------------------------------------------------------------------------------
def resample(f, freqs, psd):
    """PSD at F, log-log interpolated, held flat outside the swept range."""
    freqs = np.asarray(freqs, float)
    psd = np.asarray(psd, float)
    if freqs.ndim != 1 or freqs.shape != psd.shape or freqs.size < 2:
        raise ValueError("spectrum needs matching frequency and density arrays")
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0 or np.any(psd < 0):
        raise ValueError("spectrum frequencies must rise from above zero, densities >= 0")
    floor = np.maximum(psd, 1e-300)
    where = np.clip(np.log(np.maximum(np.asarray(f, float), 1e-300)),
                    math.log(freqs[0]), math.log(freqs[-1]))
    return np.exp(np.interp(where, np.log(freqs), np.log(floor)))


def folded(f, freqs, psd, weights, f_ref):
    """One-sided PSD at F of a spectrum multiplied by a periodic window whose
    power at harmonic k is WEIGHTS[k] (k = -K .. K, index K is k = 0)."""
    f = np.asarray(f, float)
    weights = np.asarray(weights, float)
    order = (weights.size - 1) // 2
    harmonics = np.arange(-order, order + 1) * f_ref
    shifted = np.abs(f[:, None] + harmonics[None, :])
    return resample(shifted, freqs, psd) @ weights


def gate_weights(duty, order):
    """Power of a 0/1 window of DUTY at harmonics -ORDER .. ORDER."""
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty!r} outside 0 .. 1")
    k = np.arange(-order, order + 1)
    return (duty * np.sinc(k * duty)) ** 2


def gated_pump_psd(f, freqs, on_psd, off_psd, duty, f_ref, order=800):
    """Pump output current PSD over a reference period: the on-state noise for
    DUTY of each period, the off-state noise for the rest. Both states' own
    noise is taken as uncorrelated."""
    on = gate_weights(duty, order)
    off = on.copy()
    off[order] = (1 - duty) ** 2
    return folded(f, freqs, on_psd, on, f_ref) + folded(f, freqs, off_psd, off, f_ref)


def edge_time_psd(f, freqs, current_psd, current, window, f_ref, order=800):
    """One-sided PSD of an edge's time at F, s2/Hz, for a node charged by CURRENT
    whose noise current (CURRENT_PSD) is integrated over WINDOW before each
    crossing, edges sampled once a reference period."""
    if not (current > 0 and window > 0):
        raise ValueError("edge needs a positive current and window")
    k = np.arange(-order, order + 1)
    f = np.asarray(f, float)
    shifted = np.abs(f[:, None] + k[None, :] * f_ref)
    shape = (window * np.sinc(shifted * window)) ** 2
    return np.sum(resample(shifted, freqs, current_psd) * shape, axis=1) / current ** 2


def edge_density(f, freqs, current_psd, current, window):
    """Edge time PSD, s2/Hz, at F before sampling, for a node charged by CURRENT
    whose noise current (CURRENT_PSD) is integrated over WINDOW."""
    if not (current > 0 and window > 0):
        raise ValueError("edge needs a positive current and window")
    f = np.asarray(f, float)
    return resample(f, freqs, current_psd) * (window * np.sinc(f * window)) ** 2 / current ** 2


def edge_grid(low=1e3, high=1e11, per_decade=1000):
    """Frequencies for an edge density. The window's sinc has a null every 1/window,
    so the grid is fine enough that log interpolation keeps each lobe."""
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * per_decade)) + 1)


def edge_variance(current_psd, current, window):
    """Edge time variance of a white CURRENT_PSD integrated over WINDOW."""
    return current_psd * window / (2 * current ** 2)


def edge_phase_psd(time_psd, loop):
    """Reference-side phase PSD, rad2/Hz, of an edge time PSD at the PFD."""
    return (2 * math.pi * loop["f_ref"]) ** 2 * np.asarray(time_psd, float)


def thermal_psd(resistance, temperature):
    return 4 * BOLTZMANN * (temperature + 273.15) * resistance


# ------------------------------------------------------------------------------
#  Integration
# ------------------------------------------------------------------------------
def grid(band=BAND, points=POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def rms_jitter(f, phase_psd, loop):
    """rms time jitter, s, of a one-sided output phase PSD over F."""
    f = np.asarray(f, float)
    variance = TRAPEZOID(np.asarray(phase_psd, float), f)
    return math.sqrt(variance) / (2 * math.pi * output_frequency(loop))


def contribution(f, source_psd, transfer, loop):
    """rms output jitter, s, of a source PSD through a transfer over F."""
    return rms_jitter(f, np.abs(transfer(f, loop)) ** 2 * source_psd, loop)


def total(contributions):
    return math.sqrt(sum(value ** 2 for value in contributions))


# ------------------------------------------------------------------------------
#  Sources around the loop
# ------------------------------------------------------------------------------
class Source(NamedTuple):
    """One noise source: its density on FREQUENCIES, in the unit that KIND names.
    PARTS are sources that it stands for, shown but not summed."""
    name: str
    kind: str
    frequencies: np.ndarray
    psd: np.ndarray
    parts: tuple = ()


# kind, unit of the density, path to the output clock's phase
KINDS = {
    "reference_edge":   "s2/Hz, edge time at the PFD before sampling, through N/2 G/(1+G)",
    "pump_current":     "A2/Hz, pump output over a reference period, through the pump transfer",
    "resistor_voltage": "V2/Hz in series with R, through the resistor transfer",
    "divider_edge":     "s2/Hz, divider edge before sampling, feedback and lanes",
    "lane_edge":        "s2/Hz, lane edge before sampling, outside the loop",
    "vco_phase":        "rad2/Hz, free-running phase at the output clock, through 1/(1+G)",
}


def sampled(f, freqs, psd, rate, skip_zero=False):
    """One-sided PSD at F of a density sampled once every 1/RATE: the sum over
    harmonics k of its value at |f + k RATE|, up to the top of FREQS. SKIP_ZERO
    leaves out k = 0, the part that lies at F itself."""
    order = int(math.ceil(np.max(freqs) / rate))
    k = np.arange(-order, order + 1)
    if skip_zero:
        k = k[k != 0]
    shifted = np.abs(np.asarray(f, float)[:, None] + k[None, :] * rate)
    return np.sum(resample(shifted, freqs, psd), axis=1)


def source_phase_psd(f, source, loop):
    """Output clock phase PSD, rad2/Hz, at F from SOURCE."""
    f = np.asarray(f, float)
    kind = source.kind
    if kind not in KINDS:
        raise ValueError(f"source {source.name}: unknown kind {kind!r}")
    rate = output_frequency(loop)
    weight = (2 * math.pi * rate) ** 2
    if kind == "reference_edge":
        density = edge_phase_psd(sampled(f, source.frequencies, source.psd, loop["f_ref"]), loop)
        return np.abs(reference_transfer(f, loop)) ** 2 * density
    if kind == "lane_edge":
        return weight * sampled(f, source.frequencies, source.psd, rate)
    if kind == "divider_edge":
        # The lanes and the feedback take the same divider edge, so its slow part
        # reaches the output through 1/(1+G). What the feedback's sampling folds down
        # goes round the loop, and what the lanes' folds down does not.
        base = resample(f, source.frequencies, source.psd)
        feedback = sampled(f, source.frequencies, source.psd, loop["f_ref"], skip_zero=True)
        lanes = sampled(f, source.frequencies, source.psd, rate, skip_zero=True)
        return weight * (np.abs(error_transfer(f, loop)) ** 2 * base
                         + np.abs(closed_loop(f, loop)) ** 2 * feedback + lanes)
    transfer = {"pump_current": pump_transfer, "resistor_voltage": resistor_transfer,
                "vco_phase": vco_transfer}[kind]
    return np.abs(transfer(f, loop)) ** 2 * resample(f, source.frequencies, source.psd)


def jitter_budget(loop, sources, vco_sources=(), band=BAND, points=POINTS):
    """Each source's rms jitter at the output clock over BAND, s, their total, and
    each one's output phase PSD on the integration grid."""
    f = grid(band, points)
    phase, jitter = {}, {}
    for source in list(sources) + list(vco_sources):
        if source.name in phase:
            raise ValueError(f"source {source.name} given twice")
        phase[source.name] = source_phase_psd(f, source, loop)
        jitter[source.name] = rms_jitter(f, phase[source.name], loop)
    return dict(frequencies=f, phase=phase, jitter=jitter, total=total(jitter.values()))


# ------------------------------------------------------------------------------
#  Loop figures
# ------------------------------------------------------------------------------
def crossover(loop, low=1e4, high=1e9):
    """Frequency where |G| falls through one, by bisection in log f."""
    if not (abs(open_loop(low, loop)) > 1 > abs(open_loop(high, loop))):
        raise ValueError("open-loop gain does not cross one inside the search range")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(open_loop(middle, loop)) > 1 else (low, middle)
    return math.sqrt(low * high)


def phase_margin(loop):
    return 180.0 + math.degrees(np.angle(open_loop(crossover(loop), loop)))


def closed_loop_bandwidth(loop, low=1e4, high=1e9):
    """-3 dB frequency of G / (1 + G) and its peaking in dB."""
    f = np.logspace(math.log10(low), math.log10(high), 20001)
    magnitude = np.abs(closed_loop(f, loop))
    peak = float(np.max(magnitude))
    beyond = np.nonzero((magnitude < math.sqrt(0.5)) & (f > f[np.argmax(magnitude)]))[0]
    if beyond.size == 0:
        raise ValueError("closed loop does not fall 3 dB inside the search range")
    k = beyond[0]
    edge = np.interp(math.sqrt(0.5), [magnitude[k], magnitude[k - 1]], [f[k], f[k - 1]])
    return float(edge), 20 * math.log10(peak)


def loop_lines(loop):
    no_delay = dict(loop, delay=0.0)
    bandwidth, peaking = closed_loop_bandwidth(loop)
    return [
        f"# loop from {loop['source']}",
        f"# Icp {pump_current(loop) * 1e6:.1f} uA, Kvco {loop['kvco'] / 1e6:.0f} MHz/V, "
        f"N {loop['division']:g}, C1 {loop['c1'] * 1e12:.1f} pF, R {loop['r'] / 1e3:.2f} kOhm, "
        f"C2 {loop['c2'] * 1e12:.2f} pF + varactor {loop['varactor'] * 1e12:.2f} pF",
        f"# crossover {crossover(loop) / 1e6:.3f} MHz, phase margin {phase_margin(loop):.1f} deg "
        f"with the PFD's half-period delay, {phase_margin(no_delay):.1f} deg without",
        f"# closed-loop -3 dB bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB",
    ]


def main(argv):
    loop = loop_values()
    for line in loop_lines(loop):
        print(line)
    print(f"# VCO placeholder {VCO_PLACEHOLDER_PS:.2f} ps rms, the architecture's "
          "allocation, not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
