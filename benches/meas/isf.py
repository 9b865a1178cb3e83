# ==============================================================================
#  isf.py               VCO impulse sensitivity and phase-noise estimate
# ==============================================================================
import re
from pathlib import Path

import numpy as np

from . import common, preset, vco
from .common import MeasureError

LOCK_FREQUENCY = vco.LOCK_FREQUENCY
BOLTZMANN = 1.380649e-23
OUTPUT_DIVIDE = 2            # the output clock is the VCO halved

# kicks
KICKS = 20                   # into outp, spread over one cycle
TAIL_KICKS = 14              # into the tail node
CHECKS = (0, 1, 2, 3)        # outp kicks repeated at twice the charge
NULLS = 2                    # stretches without a kick
CHARGE = 10e-15              # C a kick into outp
TAIL_CHARGE = 10e-15         # C a kick into the tail
KICK_EDGE = 1e-12            # s
KICK_FLAT = 4e-12            # s, so a kick carries its current for 5 ps
SETTLE = 60e-9               # s before the first lone kick
RECORD = 50e-9               # s, start of the saved waveforms
SPACING = 4e-9               # s read after a kick
QUIET = 2.5e-9               # s after a kick before its crossings count
BEFORE = 1.5e-9              # s of the stretch before a kick read as its start
SLOW_WAIT = 45e-9            # s after each of the two lone kicks
LONE_STOP = SETTLE + 2 * SLOW_WAIT + SPACING + 0.2e-9    # s, end of the lone-kick run
KICKS_FROM = LONE_STOP + 1e-9                            # s, first stretch of the kick run
REFERENCE_SPAN = 10e-9       # s of unkicked cycles fitted before the first kick
MAX_STEP = 2e-12             # s, 120 points a cycle
GOLDEN = 0.5 * (np.sqrt(5) - 1)

# device noise
BIAS_POINTS = 16             # bias points over one settled cycle
DECADES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)         # Hz, offsets of the printed tables
OFFSETS = np.logspace(3, 8, 51)                    # Hz, offsets of the returned densities
NOISE_STEPS = 5              # .noise points a decade
WHITE_FROM = 1e9             # Hz, lowest frequency read as white
SHARE_OFFSET = 1e6           # Hz
TAIL_NODE = "xvco.tail"
SOURCE_NAMES = {"tail": "tail and mirror", "bias": "bias block through the mirror",
                "nmos": "cross-coupled NMOS", "pmos": "cross-coupled PMOS",
                "coil": "coil loss (series and substrate)"}

# bias block
BIAS_BLOCK = "circuits/bias.sp"
BIAS_OUTPUTS = 8             # outputs of a bias block, one a bias point
BIAS_RANGE = (10e-6, 30e-6)  # A, a bias output outside it has not started
FLOOR_BAND = (1e3, 1e6)      # Hz, where the bias block's density is fitted as a / f + b


# ------------------------------------------------------------------------------
#  Impulse sensitivity from crossings
# ------------------------------------------------------------------------------
def kick_shift(edges, reference, kick, before, after, quiet=QUIET):
    """Phase shift (rad, positive for an advance) that a kick at KICK leaves on the
    rising crossings EDGES against those of a run without kicks, REFERENCE: the mean
    phase over KICK + QUIET .. KICK + AFTER less the line fitted over
    KICK - BEFORE .. KICK, taken at the same time. Also returns the phase slope
    (rad/s) left in the later window."""
    edges = np.asarray(edges, float)
    reference = np.asarray(reference, float)
    count = min(edges.size, reference.size)
    if count < 8 or abs(edges[0] - reference[0]) > 1e-12:
        raise MeasureError("kicked and reference crossings do not start together")
    edges, reference = edges[:count], reference[:count]
    period = np.gradient(reference)
    phase = -2 * np.pi * (edges - reference) / period
    early = (reference >= kick - before) & (reference < kick)
    late = (reference >= kick + quiet) & (reference <= kick + after)
    if np.count_nonzero(early) < 3 or np.count_nonzero(late) < 3:
        raise MeasureError(f"too few crossings around the kick at {kick:g} s")

    # earlier kicks still drift slowly, so the run-up is carried forward as a line
    trend = np.polyfit(reference[early] - kick, phase[early], 1)
    expected = np.polyval(trend, reference[late].mean() - kick)
    slope = np.polyfit(reference[late], phase[late], 1)[0]
    return float(phase[late].mean() - expected), float(slope)


def kick_phase(edges, kick):
    """Phase (rad, 0 .. 2 pi) of the cycle at KICK, zero at the rising crossing before
    it, over the period before that crossing, which the kick cannot have moved."""
    edges = np.asarray(edges, float)
    k = np.searchsorted(edges, kick) - 1
    if k < 1 or k + 1 >= edges.size:
        raise MeasureError(f"kick at {kick:g} s lies outside the crossings")
    return float(2 * np.pi * (kick - edges[k]) / (edges[k] - edges[k - 1]))


def periodic_reference(edges, start, stop):
    """Crossings of an unkicked oscillator, continued from EDGES: the period fitted
    over START .. STOP, counted from the first crossing."""
    edges = np.asarray(edges, float)
    index = np.flatnonzero((edges >= start) & (edges < stop))
    if index.size < 8:
        raise MeasureError(f"too few crossings from {start:g} to {stop:g} s to fit the period")
    period = np.polyfit(index, edges[index], 1)[0]
    return edges[0] + period * np.arange(edges.size)


def isf_value(shift, charge, qmax):
    return qmax * shift / charge


def on_grid(phases, values, points):
    """VALUES at PHASES interpolated, periodically, onto POINTS equal steps of a cycle."""
    phases = np.mod(np.asarray(phases, float), 2 * np.pi)
    order = np.argsort(phases)
    grid = 2 * np.pi * np.arange(points) / points
    return np.interp(grid, phases[order], np.asarray(values, float)[order], period=2 * np.pi)


def isf_moments(phases, values, points=256):
    """DC and rms of an ISF sampled at PHASES over one cycle."""
    grid = on_grid(phases, values, points)
    return float(np.mean(grid)), float(np.sqrt(np.mean(grid ** 2)))


def harmonic_powers(values):
    """Mean-square content of each harmonic (0 first) of a cycle sampled on an even
    grid; their sum is the mean square."""
    values = np.asarray(values, float)
    spectrum = np.fft.rfft(values) / values.size
    powers = 2 * np.abs(spectrum) ** 2
    powers[0] = np.abs(spectrum[0]) ** 2
    if values.size % 2 == 0:
        powers[-1] = np.abs(spectrum[-1]) ** 2
    return powers


# ------------------------------------------------------------------------------
#  Phase noise
# ------------------------------------------------------------------------------
def phase_noise(weighted, qmax, offset):
    """L(offset) in dBc/Hz for a noise density already weighted by the ISF squared
    (A^2/Hz), after Hajimiri and Lee."""
    return float(10 * np.log10(weighted / (qmax ** 2 * 8 * np.pi ** 2 * offset ** 2)))


def cyclostationary(isf, white, flicker):
    """ISF-weighted density (A^2/Hz) of a source whose white density WHITE and flicker
    density FLICKER at one offset are given at the same even grid of the cycle as ISF.
    White noise reaches the phase through the whole ISF, flicker through its mean."""
    isf = np.asarray(isf, float)
    white = np.asarray(white, float)
    flicker = np.clip(np.asarray(flicker, float), 0.0, None)
    return float(np.mean(isf ** 2 * white) + np.mean(isf * np.sqrt(flicker)) ** 2)


def stationary(isf, density):
    """ISF-weighted density of a stationary source, DENSITY(f) giving A^2/Hz at each
    harmonic of the cycle. The DC term is left out: see the coil."""
    powers = harmonic_powers(isf)
    harmonics = np.arange(1, powers.size)
    return float(sum(powers[n] * density(n) for n in harmonics))


def corner_offset(offsets, flicker, white):
    """Offset where the flicker part of L equals the white part, interpolated on log
    scales, or NaN when they do not cross inside OFFSETS."""
    ratio = np.log10(np.asarray(flicker, float) / np.asarray(white, float))
    for k in range(ratio.size - 1):
        if ratio[k] >= 0 > ratio[k + 1]:
            x = np.log10(offsets[k]) + ratio[k] / (ratio[k] - ratio[k + 1]) * \
                (np.log10(offsets[k + 1]) - np.log10(offsets[k]))
            return float(10 ** x)
    return float("nan")


# ------------------------------------------------------------------------------
#  Kick transient
# ------------------------------------------------------------------------------
def kick_plan(period, kicks=KICKS, tail_kicks=TAIL_KICKS, checks=CHECKS, nulls=NULLS,
              settle=KICKS_FROM, spacing=SPACING):
    """Kicks (node, charge, phase fraction, time) of one transient, one a stretch of a
    whole number of periods. The fractions step by the golden ratio, so that every
    node's kicks spread over the cycle even where the period is a little off. A
    stretch is a cycle longer than SPACING, so the next kick never falls inside it."""
    cycles = int(np.ceil(spacing / period)) + 1
    slots = ([("outp", CHARGE, (k * GOLDEN) % 1) for k in range(kicks)]
             + [("outp", 2 * CHARGE, (k * GOLDEN) % 1) for k in checks]
             + [("tail", TAIL_CHARGE, (k * GOLDEN) % 1) for k in range(tail_kicks)]
             + [("none", 0.0, 0.0)] * nulls)
    return [(node, charge, fraction, settle + (k * cycles + fraction) * period)
            for k, (node, charge, fraction) in enumerate(slots)]


def lone_plan(settle=SETTLE, wait=SLOW_WAIT):
    """One kick into outp and one into the tail, each followed by WAIT."""
    return [("outp", CHARGE, 0.0, settle), ("tail", TAIL_CHARGE, 0.0, settle + wait + SPACING)]


def slow_shift(edges, reference, kick, wait, before=BEFORE, quiet=QUIET, after=SPACING):
    """Phase (rad) that a lone kick at KICK has gained by KICK + WAIT beyond what it
    showed in the usual window KICK + QUIET .. KICK + AFTER, against the crossings of
    a run that is identical until KICK and unkicked until KICK + WAIT."""
    count = min(len(edges), len(reference))
    edges = np.asarray(edges, float)[:count]
    reference = np.asarray(reference, float)[:count]
    if count < 8 or abs(edges[0] - reference[0]) > 1e-12:
        raise MeasureError("lone-kick and reference crossings do not start together")
    phase = -2 * np.pi * (edges - reference) / np.gradient(reference)
    short = (reference >= kick + quiet) & (reference <= kick + after)
    long = (reference >= kick + wait - before) & (reference <= kick + wait)
    if np.count_nonzero(short) < 3 or np.count_nonzero(long) < 3:
        raise MeasureError(f"too few crossings after the lone kick at {kick:g} s")
    return float(phase[long].mean() - phase[short].mean())


def kick_source(name, node, kicks):
    """One PWL current source that carries every kick into NODE."""
    points = [(0.0, 0.0)]
    for charge, time in kicks:
        level = charge / (KICK_FLAT + KICK_EDGE)
        points += [(time - 0.5 * KICK_FLAT - KICK_EDGE, 0.0), (time - 0.5 * KICK_FLAT, level),
                   (time + 0.5 * KICK_FLAT, level), (time + 0.5 * KICK_FLAT + KICK_EDGE, 0.0)]
    wave = " ".join(f"{t:.9g} {i:.6g}" for t, i in points)
    return f"{name} vss {node} pwl({wave})"


def kick_deck(vdd, band, vtune, plan, wave, stop):
    # The schematic divider loads the tank: the drawn one's extraction triples the
    # cost of this deck at its 2 ps step.
    netlist = common.netlist_text([vco.VCO, vco.COIL] + [f for f in (vco.DIVIDER, vco.DETECTOR)
                                                         if (common.ROOT / f).exists()])
    netlist = common.with_schematic_divider(netlist)
    loads, label, _ = vco.load_text(netlist, vdd)
    sources = []
    for node, name in (("outp", "ikick_tank"), (TAIL_NODE, "ikick_tail")):
        wanted = [(q, t) for n, q, _, t in plan
                  if q > 0 and n == ("outp" if node == "outp" else "tail")]
        if wanted:
            sources.append(kick_source(name, node, wanted))
    probes = f"v(outp) v(outn) v({TAIL_NODE}) v(ib)"
    kicks = "\n".join(sources)
    text = f"""* vco impulse sensitivity, band {band}
{common.header_text()}
{netlist}

{vco.supply_text()}

{vco.control_text(vdd, [(band, vtune, 0.0, stop)])}

* oscillator and coil
xvco outp outn vtune b0 b1 b2 en ib vdd vss vco
xcoil outp outn vss vco_coil

* loads
{loads}

* start-up kick, as in the vco bench
ikick vss outp pulse(0 1m 0 20p 20p 30p 1)

* charge kicks
{kicks}

.control
save {probes}
tran {MAX_STEP} {stop:.6g} {RECORD:.6g} {MAX_STEP}
wrdata {wave} {probes}
.endc
.end
"""
    return text, label


def run_kicks(workdir, vdd, band, vtune, plan, name, stop=None):
    """One transient of PLAN; returns the time and the four probes."""
    stop = plan[-1][3] + SPACING if stop is None else stop
    wave = f"{name}_wave.txt"
    deck, label = kick_deck(vdd, band, vtune, plan, wave, stop)
    (workdir / wave).unlink(missing_ok=True)
    common.run_ngspice(deck, workdir, name)
    t, columns = common.read_wrdata(workdir / wave, 4)
    return t, columns, label


def read_kicks(plan, edges):
    """Phase and shift of every kick, from the rising crossings of the tank read
    against the period of the unkicked cycles just before the first kick."""
    first = min(time for *_, time in plan)
    base = periodic_reference(edges, first - REFERENCE_SPAN, first - 0.1e-9)
    results = []
    for node, charge, _, time in plan:
        shift, slope = kick_shift(edges, base, time, BEFORE, SPACING)
        results.append(dict(node=node, charge=charge, time=time, slope=slope,
                            phase=kick_phase(edges, time), shift=shift))
    return results


# ------------------------------------------------------------------------------
#  Device noise at bias points of the cycle
# ------------------------------------------------------------------------------
def cycle_samples(t, columns, start, points=BIAS_POINTS):
    """Node voltages at POINTS equal phases of the first whole cycle after START,
    phase zero at the rising crossing of outp - outn."""
    outp, outn = columns[0], columns[1]
    edges = common.crossings(t, outp - outn, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"no whole cycle after {start:g} s")
    times = edges[0] + (edges[1] - edges[0]) * np.arange(points) / points
    return [np.interp(times, t, column) for column in columns]


def vco_body(netlist):
    body = re.search(r"^\.subckt\s+vco\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise MeasureError("no vco subcircuit")
    return body.group(0)


def device_line(netlist, name):
    """Type and size of one device of the vco subcircuit, as drawn there."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+(.*)$", vco_body(netlist), re.M | re.I)
    if not match:
        raise MeasureError(f"no device {name} in the vco subcircuit")
    return match.group(1).strip()


def mirror_filter(netlist):
    """Resistor (ib to ibf) and capacitor (ibf to vss) of a low-pass between the
    mirror diode and the tail's gate, each as its cell and sizes, or None where the
    tail's gate is ib itself."""
    body = vco_body(netlist)
    gate = re.search(r"^xmtl\s+\S+\s+(\S+)", body, re.M | re.I)
    if not gate or gate.group(1).lower() == "ib":
        return None
    resistor = re.search(r"^\S+\s+ib\s+ibf\s+vss\s+(.*)$", body, re.M | re.I)
    capacitor = re.search(r"^\S+\s+ibf\s+vss\s+(cap_\S+.*)$", body, re.M | re.I)
    if gate.group(1).lower() != "ibf" or not resistor or not capacitor:
        raise MeasureError("the tail's gate is neither ib nor a filtered ibf")
    return resistor.group(1).strip(), capacitor.group(1).strip()


def mirror_lines(gate, drain, name, diode, tail, low_pass):
    """Diode on GATE, the low-pass if the VCO has one, and the tail on DRAIN, whose
    current is read as node sNAME through a 0 V source vsNAME. The ideal-fed copy
    keeps the node names of the earlier deck (mirror on ibK, tail current stK)."""
    node = gate
    lines = [f"xmd_{gate} {gate} {gate} 0 0 {diode}"]
    if low_pass:
        lines += [f"xrf_{gate} {gate} {gate}f 0 {low_pass[0]}", f"xcf_{gate} {gate}f 0 {low_pass[1]}"]
        node = f"{gate}f"
    return lines + [f"vs{name} {drain} d{name} 0", f"xm{name} d{name} {node} 0 0 {tail}",
                    f"hs{name} s{name} 0 vs{name} 1"]


def noise_deck(vdd, samples, netlist, files, operating="isf_noise_op.txt"):
    """Every bias point's devices in one deck, each terminal held by a source and each
    drain current read through a 1 Ohm transresistance. The tail keeps its mirror and
    the mirror's low-pass where there is one, so the diode's noise reaches it, and is
    read once more with its gate held at v(ib) (device "own") to split the diode from
    the tail device. A third copy of the mirror (device "fed") takes its 20 uA from
    an output of an enabled bias block, so the difference from the first is the bias
    block's own noise. Every output of a bias block feeds one bias point, as each
    feeds one mirror diode in the chip, so that two blocks serve the 16 points. The
    fast-start switch and the clamp are off and left out."""
    outp, outn, tail, bias = samples[:4]
    pair = device_line(netlist, "xmnp")
    top = device_line(netlist, "xmpp")
    mirror_tail = device_line(netlist, "xmtl")
    diode = device_line(netlist, "xmdio")
    low_pass = mirror_filter(netlist)
    lines = [f"vsup vdd 0 {vdd}", "vin nin 0 dc 0 ac 1", "rin nin 0 1k"]
    for k in range(len(outp)):
        lines += [f"* bias point {k}",
                  f"vd{k} d{k} 0 {outp[k]:.6f}", f"vg{k} g{k} 0 {outn[k]:.6f}",
                  f"vt{k} t{k} 0 {tail[k]:.6f}",
                  f"vsn{k} d{k} dn{k} 0", f"xmn{k} dn{k} g{k} t{k} 0 {pair}",
                  f"hsn{k} sn{k} 0 vsn{k} 1",
                  f"vsp{k} d{k} dp{k} 0", f"xmp{k} dp{k} g{k} vdd vdd {top}",
                  f"hsp{k} sp{k} 0 vsp{k} 1",
                  f"iib{k} vdd ib{k} {vco.BIAS_CURRENT}"]
        lines += mirror_lines(f"ib{k}", f"t{k}", f"t{k}", diode, mirror_tail, low_pass)
        lines += [f"vgo{k} go{k} 0 {bias[k]:.6f}",
                  f"vso{k} t{k} do{k} 0", f"xmo{k} do{k} go{k} 0 0 {mirror_tail}",
                  f"hso{k} so{k} 0 vso{k} 1",
                  f"vfb{k} ob{k} fb{k} 0"]
        lines += mirror_lines(f"fb{k}", f"t{k}", f"f{k}", diode, mirror_tail, low_pass)
    for block, outputs in enumerate(bias_outputs(len(outp))):
        lines += [f"* bias block {block}", f"vbh{block} bh{block} 0 {np.mean(bias):.6f}",
                  f"xbias{block} vdd {' '.join(outputs)} vdd 0 bias"]
    supplies = " ".join(f"i(vfb{k})" for k in range(len(outp)))
    control = ["op", f"wrdata {operating} {supplies}"]
    plot = 1
    for sense, file in files:
        control += [f"noise v({sense}) vin dec {NOISE_STEPS} {OFFSETS[0]:g} 1e10",
                    f"setplot noise{plot}", f"wrdata {file} onoise_spectrum"]
        plot += 2
    return f"""* vco device noise at bias points of the cycle
{common.header_text()}
{netlist}

{chr(10).join(lines)}

.control
{chr(10).join(control)}
.endc
.end
"""


def bias_outputs(points, outputs=BIAS_OUTPUTS):
    """Output nodes of each bias block in the .noise deck: one output feeds each bias
    point's mirror, and the outputs left over are held (bh)."""
    blocks = -(-points // outputs)
    return [[f"ob{block * outputs + k}" if block * outputs + k < points else f"bh{block}"
             for k in range(outputs)] for block in range(blocks)]


def run_noise(workdir, vdd, samples, netlist, name="isf_noise"):
    """Drain current density (A^2/Hz) of the pair NMOS, the PMOS, the tail with
    its mirror, the tail device alone and the bias-fed tail at every bias point:
    arrays [point, frequency], the frequencies, and the bias block's output
    current at each point (A)."""
    points = len(samples[0])
    files = {device: [(f"s{device[0]}{k}", f"{name}_{device}_{k}.txt") for k in range(points)]
             for device in ("nmos", "pmos", "tail", "own", "fed")}
    order = [item for device in files for item in files[device]]
    operating = f"{name}_op.txt"
    deck = noise_deck(vdd, samples, netlist, order, operating)
    for file in [operating] + [file for _, file in order]:
        (workdir / file).unlink(missing_ok=True)
    common.run_ngspice(deck, workdir, name)
    _, supplies = common.read_wrdata(workdir / operating, points)
    supplies = np.array([column[0] for column in supplies])
    low, high = BIAS_RANGE
    if np.any(supplies < low) or np.any(supplies > high):
        raise MeasureError("bias block in the .noise deck gives "
                           f"{supplies.min() * 1e6:.2f} to {supplies.max() * 1e6:.2f} uA")
    density = {}
    frequency = None
    for device, items in files.items():
        rows = []
        for _, file in items:
            f, (spectrum,) = common.read_wrdata(workdir / file, 1)
            frequency = f
            rows.append(spectrum ** 2)
        density[device] = np.array(rows)
    density["bias"] = bias_density(density["fed"], density["tail"])
    return density, frequency, supplies


def bias_density(fed, ideal):
    """The bias block's share of the tail's drain noise: the bias-fed mirror's
    density less that of the mirror fed from an ideal source. The two differ only
    in the source of the 20 uA, whose noise is independent of the diode's."""
    return np.clip(np.asarray(fed, float) - np.asarray(ideal, float), 0.0, None)


def flicker_and_floor(frequency, density, band=FLOOR_BAND):
    """Flicker coefficient a (A^2) and flat floor b (A^2/Hz) of density = a / f + b,
    fitted over BAND with each point weighted by its own density."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few noise points to split flicker from the floor")
    f, d = frequency[inside], density[inside]
    basis = np.column_stack([1 / f, np.ones_like(f)]) / d[:, None]
    (a, b), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    return float(a), float(b)


def bias_table(frequency, density, tail, supplies):
    """Printed rows of the bias block's share of the tail's drain noise at each bias
    point, against the diode's (the mirror fed from the ideal source)."""
    rows = ["# bias block through the mirror, per bias point (A2/Hz at the tail's drain)",
            "# point  v_tail_v  bias_ua  flicker_1mhz  floor      at_1mhz    at_10mhz   "
            "ideal_1mhz  ideal_10mhz"]
    at = {offset: int(np.argmin(np.abs(np.log10(frequency) - np.log10(offset))))
          for offset in (1e6, 1e7)}
    for k in range(density["bias"].shape[0]):
        a, b = flicker_and_floor(frequency, density["bias"][k])
        rows.append(f"# {k:5d}  {tail[k]:8.4f}  {supplies[k] * 1e6:7.3f}  {a / 1e6:12.3e}  "
                    f"{b:9.3e}  {density['bias'][k, at[1e6]]:9.3e}  "
                    f"{density['bias'][k, at[1e7]]:9.3e}  {density['tail'][k, at[1e6]]:10.3e}  "
                    f"{density['tail'][k, at[1e7]]:11.3e}")
    return rows


def split_density(frequency, density, offsets=OFFSETS, white_from=WHITE_FROM):
    """White density (lowest above WHITE_FROM) and flicker excess at each offset, per point."""
    frequency = np.asarray(frequency, float)
    high = frequency >= white_from
    if not np.any(high):
        raise MeasureError("no noise point above the white limit")
    white = density[:, high].min(axis=1)
    logs = np.log(np.clip(density, 1e-300, None))
    at = np.log10(np.asarray(offsets, float))
    flicker = np.exp([np.interp(at, np.log10(frequency), row) for row in logs]) - white[:, None]
    return white, np.clip(flicker, 0.0, None)


# ------------------------------------------------------------------------------
#  Coil
# ------------------------------------------------------------------------------
def coil_values(netlist):
    """Series inductance and resistance, substrate R and C of the coil's pi model."""
    body = re.search(r"^\.subckt\s+vco_coil\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise MeasureError("no vco_coil subcircuit")
    values = {}
    for element in ("lcoil", "rcoil", "rsub_p", "csub_p"):
        match = re.search(rf"^{element}\s+\S+\s+\S+\s+(\S+)", body.group(0), re.M | re.I)
        if not match:
            raise MeasureError(f"no {element} in the coil")
        values[element] = spice_number(match.group(1))
    return values


def spice_number(text):
    scale = dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3, k=1e3, meg=1e6, g=1e9)
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------
def lock_point(workdir, title):
    """Band and vtune of the lock frequency from the VCO fit at this corner, in the
    preset's band order, and the table of every band fitted. A band whose fit ends below the
    target rules out every lower band, and one that starts above it every higher
    band, since the bands rise in frequency with their code."""
    _, vdd, _ = common.corner()
    lowest, highest = min(vco.BANDS), max(vco.BANDS)
    tables = []
    for step in preset.BAND_ORDER:
        band = preset.FIRST_BAND + step
        if not lowest <= band <= highest:
            continue
        segments = vco.schedule(vco.tuning_window(vdd), bands=(band,))
        wave = f"{title}_fit_wave.txt"
        deck, _, divider = vco.deck_text(f"vco fit for the isf bench, band {band}", vdd,
                                         segments, wave=wave, schematic_divider=True)
        (workdir / wave).unlink(missing_ok=True)
        common.run_ngspice(deck, workdir, f"{title}_fit")
        t, columns = common.read_wrdata(workdir / wave, 6 if divider else 4)
        outp, outn, supply, tail = columns[:4]
        table = preset.monotonic_table(
            [(vtune, vco.window_figures(t, outp, outn, -supply, start, stop, tail)["frequency"])
             for _, vtune, start, stop in segments])
        tables.append((band, table))
        vtune = preset.lock_point(table)
        if vtune is not None:
            return band, vtune, tables
        lowest, highest = next_bands(table, band, lowest, highest)
    raise MeasureError(f"no band reaches {LOCK_FREQUENCY / 1e9:.4f} GHz inside the tuning window")


def next_bands(table, band, lowest, highest, target=LOCK_FREQUENCY):
    """Range of bands still worth a fit after BAND's TABLE missed TARGET."""
    if table[-1][1] <= target:
        return max(lowest, band + 1), highest
    return lowest, min(highest, band - 1)


def nearest(offset, offsets=OFFSETS):
    return int(np.argmin(np.abs(np.log10(offsets) - np.log10(offset))))


def phase_density(weighted, qmax, offsets=OFFSETS, divide=OUTPUT_DIVIDE):
    """One-sided phase density (rad^2/Hz) at the output clock of an ISF-weighted
    current density; twice L(offset), less the divider's square."""
    offsets = np.asarray(offsets, float)
    return np.asarray(weighted, float) / (qmax ** 2 * 4 * np.pi ** 2 * offsets ** 2) / divide ** 2


def run_transients(workdir, title, vdd, band, vtune, timer, workers):
    """The kick run and the lone-kick run, side by side when WORKERS allows."""
    plan, lone = kick_plan(1 / LOCK_FREQUENCY), lone_plan()
    timer.reserve("kicks", "lone kicks")
    kicked, lone_run = common.in_order(
        [lambda: timer.run("kicks", run_kicks, workdir, vdd, band, vtune, plan, f"{title}_kicks"),
         lambda: timer.run("lone kicks", run_kicks, workdir, vdd, band, vtune, lone,
                           f"{title}_lone", stop=LONE_STOP)], workers)
    return plan, kicked, lone, lone_run


def measure(title, workdir, workers=1, point=None):
    """Phase-noise estimate of the VCO at the lock point of this corner. TITLE prefixes
    every run's files in WORKDIR. With WORKERS of 2 the two transients run side by
    side. POINT (band, vtune) skips the VCO fit. Returns a dict:
      offsets   Hz, 1 kHz to 100 MHz, ten a decade
      sources   source -> S_phi (rad^2/Hz, one-sided) at the output clock, with the
                slow response (tail, bias, nmos, pmos, coil)
      sources_4ns, total, total_4ns, figures (name -> value), comments (summary
      lines), report (every line of the bench), cpu (part -> s)"""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    corner, vdd, temp = common.corner()
    timer = common.Timer(workers)
    report, figures = [], {}

    # lock point
    if point is None:
        band, vtune, tables = timer.run("vco fit", lock_point, workdir, title)
        report += [f"# vco fit band {fitted}: {v:.3f} V  {f / 1e9:.4f} GHz"
                   for fitted, table in tables for v, f in table]
    else:
        band, vtune = point

    # kicks and lone kicks
    plan, kicked, lone, lone_run = run_transients(workdir, title, vdd, band, vtune, timer, workers)
    t, columns, label = kicked
    outp, outn = columns[0], columns[1]
    edges = common.crossings(t, outp - outn, 0.0, "rise")
    results = read_kicks(plan, edges)
    quiet = (t >= SETTLE - 6e-9) & (t < SETTLE - 1e-9)
    frequency = vco.window_figures(t, outp, outn, np.zeros_like(t), SETTLE - 6e-9,
                                   SETTLE - 1e-9)["frequency"]
    swing = 0.5 * (np.ptp((outp - outn)[quiet]))
    netlist = common.netlist_text([vco.VCO, vco.COIL], neighbours=[BIAS_BLOCK])
    coil = coil_values(netlist)
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * coil["lcoil"])
    qmax = capacitance * swing

    report += [f"# isf bench, {corner}, vdd {vdd:g} V, {temp:g} C, load: {label}, the schematic CML_DIV2",
               "# estimate from simulated sensitivity and device noise, not a noise simulation",
               f"# band {band}, vtune {vtune:.4f} V, {frequency / 1e9:.4f} GHz, "
               f"swing {swing:.3f} V diff peak, C {capacitance * 1e12:.3f} pF, "
               f"qmax {qmax * 1e15:.1f} fC",
               "# node  charge_fc  phase_deg  shift_mrad  isf      drift_mrad_per_ns"]
    figures.update(band=band, vtune=vtune, frequency=frequency, swing=swing, qmax=qmax)
    gamma, moments = {}, {}
    for r in results:
        value = isf_value(r["shift"], r["charge"], qmax) if r["charge"] > 0 else float("nan")
        r["isf"] = value
        report.append(f"# {r['node']:4s}  {r['charge'] * 1e15:9.1f}  {np.degrees(r['phase']):9.1f}  "
                      f"{r['shift'] * 1e3:10.4f}  {value:7.4f}  {r['slope'] * 1e-6:8.4f}")
    for node in ("outp", "tail"):
        chosen = [r for r in results if r["node"] == node and r["charge"] in (CHARGE, TAIL_CHARGE)]
        phases = [r["phase"] for r in chosen]
        values = [r["isf"] for r in chosen]
        gamma[node] = on_grid(phases, values, BIAS_POINTS)
        dc, rms = isf_moments(phases, values)
        moments[node] = (rms, dc)
        report.append(f"# isf {node}: Gamma_rms {rms:.4f}, Gamma_dc {dc:.4f}")
        figures[f"gamma_rms_{node}"], figures[f"gamma_dc_{node}"] = rms, dc
        if node == "outp":
            for r in results:
                if r["node"] == "outp" and r["charge"] == 2 * CHARGE:
                    plain = on_grid(phases, values, 3600)[
                        int(round(np.degrees(r["phase"]) * 10)) % 3600]
                    report.append(f"# linearity at {np.degrees(r['phase']):6.1f} deg: isf "
                                  f"{r['isf']:.4f} at twice the charge, {plain:.4f} "
                                  "at the plain charge")
    for r in results:
        if r["node"] == "none":
            report.append(f"# no kick: apparent shift {r['shift'] * 1e3:.4f} mrad, "
                          f"{qmax * r['shift'] / CHARGE:.4f} as an isf")

    # slow part of the response, against the kick run before its first kick
    t_lone, lone_columns, _ = lone_run
    lone_edges = common.crossings(t_lone, lone_columns[0] - lone_columns[1], 0.0, "rise")
    slow = {}
    for node, charge, _, time in lone:
        slow[node] = qmax * slow_shift(lone_edges, edges, time, SLOW_WAIT) / charge
        figures[f"slow_{node}"] = slow[node]
        report.append(f"# lone kick into {node}: isf grows by {slow[node]:.4f} from "
                      f"{QUIET * 1e9:.1f}-{SPACING * 1e9:.1f} ns to {SLOW_WAIT * 1e9:.0f} ns")

    # device noise at the bias points of the settled cycle
    samples = cycle_samples(t, columns, SETTLE - 6e-9)
    density, noise_frequency, supplies = timer.run("noise", run_noise, workdir, vdd, samples,
                                                   netlist, f"{title}_noise")
    labels = {"own": "tail device alone", "fed": "tail and mirror fed by the bias block",
              "bias": "bias block through the mirror"}
    for device in density:
        white, flicker = split_density(noise_frequency, density[device])
        report.append(f"# {labels.get(device, device)}: white "
                      f"{np.mean(white):.3e} A2/Hz mean over the cycle, flicker at 1 MHz "
                      f"{np.mean(flicker[:, nearest(1e6)]):.3e} A2/Hz")
    report += bias_table(noise_frequency, density, samples[2], supplies)
    coil_noise = coil_sources(coil, frequency, temp)

    # phase noise for both reads of the ISF
    result = dict(offsets=OFFSETS.copy())
    for reading, extra, tag in (("4 ns response", 0.0, "_4ns"),
                                   ("with the slow response", 1.0, "")):
        shifted = {node: gamma[node] + extra * slow[node] for node in gamma}
        sources, white_sources = weighted_sources(shifted, density, noise_frequency, coil_noise)
        total = np.sum([sources[s] for s in sources], axis=0)
        result["sources" + tag] = {s: phase_density(sources[s], qmax) for s in sources}
        result["total" + tag] = phase_density(total, qmax)
        report += phase_noise_table(reading, sources, white_sources, total, qmax)
        white, flicker = split_density(noise_frequency, density["own"])
        own = np.array([cyclostationary(shifted["tail"], white, flicker[:, k])
                        for k in range(OFFSETS.size)])
        rest = total - np.asarray(sources["tail"]) - np.asarray(sources["bias"])
        report.append("# tail device alone, gate held at v(ib): " + ", ".join(
            f"{offset / 1e6:g} MHz {phase_noise(own[k], qmax, offset):.1f} dBc/Hz, "
            f"total with it {phase_noise(own[k] + rest[k], qmax, offset):.1f} dBc/Hz"
            for offset, k in ((1e6, nearest(1e6)), (1e7, nearest(1e7)))))
        suffix = "" if extra == 0 else "_slow"
        ideal = total - np.asarray(sources["bias"])
        for offset, name in ((1e6, "1mhz"), (1e7, "10mhz")):
            k = nearest(offset)
            level = phase_noise(total[k], qmax, offset)
            figures[f"pn_{name}_vco_dbc{suffix}"] = level
            figures[f"pn_{name}_out_dbc{suffix}"] = level - 20 * np.log10(OUTPUT_DIVIDE)
            figures[f"pn_{name}_vco_dbc_ideal_bias{suffix}"] = phase_noise(ideal[k], qmax, offset)
            figures[f"bias_share_{name}_pct{suffix}"] = 100 * sources["bias"][k] / total[k]
        report.append("# without the bias block's noise (ideal 20 uA): " + ", ".join(
            f"{offset / 1e6:g} MHz {phase_noise(ideal[nearest(offset)], qmax, offset):.1f} dBc/Hz"
            for offset in (1e6, 1e7)))

    # summary
    cpu = {name: own + child for name, (own, child) in timer.parts.items()}
    rms, dc = moments["outp"]
    tail_rms, tail_dc = moments["tail"]
    comments = [
        f"# vco phase noise {title}, {corner}: estimate from the ISF and device .noise "
        "(schematic VCO, the schematic CML_DIV2 as its load), not a noise simulation",
        f"# band {band}, vtune {vtune:.4f} V, fVCO {frequency / 1e9:.4f} GHz, "
        f"swing {swing:.3f} V diff peak",
        f"# Gamma_rms/Gamma_dc outp {rms:.3f}/{dc:.3f}, tail {tail_rms:.3f}/{tail_dc:.3f}, "
        f"slow response +{slow['outp']:.3f}/+{slow['tail']:.3f}",
        f"# L(1 MHz) {figures['pn_1mhz_vco_dbc_slow']:.1f} dBc/Hz, "
        f"L(10 MHz) {figures['pn_10mhz_vco_dbc_slow']:.1f} dBc/Hz at the VCO with the slow "
        f"response ({figures['pn_1mhz_vco_dbc']:.1f} and {figures['pn_10mhz_vco_dbc']:.1f} "
        "with the 4 ns response), 6.02 dB less at the output clock",
        f"# bias block's share {figures['bias_share_1mhz_pct_slow']:.1f} % at 1 MHz, "
        f"{figures['bias_share_10mhz_pct_slow']:.1f} % at 10 MHz; with an ideal 20 uA "
        f"L(1 MHz) {figures['pn_1mhz_vco_dbc_ideal_bias_slow']:.1f} dBc/Hz, "
        f"L(10 MHz) {figures['pn_10mhz_vco_dbc_ideal_bias_slow']:.1f} dBc/Hz",
        "# cpu " + ", ".join(f"{part} {seconds:.1f} s" for part, seconds in cpu.items())
        + f", total {sum(cpu.values()):.1f} s"]
    result.update(figures=figures, comments=comments, report=report + timer.lines(), cpu=cpu)
    return result


def phase_noise_table(title, sources, white_sources, total, qmax):
    """Printed rows of L per source at the decade offsets, the shares at 1 MHz and
    the 1/f3 corners."""
    rows = [f"# phase noise at the VCO, {title}, estimate from simulated sensitivity "
            "and device noise (dBc/Hz)",
            "# offset_hz   " + "  ".join(f"{s:>8s}" for s in sources) + "     total  at_fout"]
    decades = [nearest(offset) for offset in DECADES]
    for offset, k in zip(DECADES, decades):
        parts = [phase_noise(sources[s][k], qmax, offset) for s in sources]
        level = phase_noise(total[k], qmax, offset)
        rows.append(f"# {offset:9.0e}  " + "  ".join(f"{p:8.1f}" for p in parts)
                    + f"  {level:8.1f}  {level - 20 * np.log10(OUTPUT_DIVIDE):7.1f}")
    k = nearest(SHARE_OFFSET)
    rows.append("# share at 1 MHz: " + ", ".join(
        f"{SOURCE_NAMES[s]} {100 * sources[s][k] / total[k]:.1f} %" for s in sources))
    corners = []
    for s in list(sources) + ["total"]:
        parts = list(sources) if s == "total" else [s]
        white = sum(white_sources[p] for p in parts)
        flicker = [sum(sources[p][k] for p in parts) - white for k in decades]
        corners.append(f"{s} {corner_text(DECADES, flicker, white)}")
    rows.append("# 1/f3 corner: " + ", ".join(corners))
    return rows


def main():
    result = measure("isf", common.work_dir("isf"), workers=2)
    for line in result["report"]:
        print(line)
    for line in result["comments"]:
        print(line)
    for name, value in result["figures"].items():
        if name.startswith(("gamma", "pn_", "bias_share")):
            common.emit(name, value)


def corner_text(offsets, flicker, white):
    if white <= 0 or max(flicker) <= 1e-3 * white:
        return "no flicker"
    if flicker[-1] > white:
        return f"above {offsets[-1] / 1e6:.0f} MHz"
    if flicker[0] < white:
        return f"below {offsets[0] / 1e3:.0f} kHz"
    found = corner_offset(offsets, np.clip(flicker, 1e-60, None), [white] * len(offsets))
    return f"{found / 1e3:.0f} kHz" if found < 1e6 else f"{found / 1e6:.2f} MHz"


def coil_sources(coil, frequency, temp):
    """Current densities (A^2/Hz, at harmonic n) of the winding resistance across the
    tank and of one substrate branch into one node."""
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    omega = 2 * np.pi * frequency

    def winding(n):
        return kt4 * coil["rcoil"] / ((n * omega * coil["lcoil"]) ** 2 + coil["rcoil"] ** 2)

    def substrate(n):
        return kt4 * coil["rsub_p"] / (coil["rsub_p"] ** 2 + 1 / (n * omega * coil["csub_p"]) ** 2)

    return winding, substrate


def weighted_sources(gamma, density, frequency, coil_noise):
    """ISF-weighted density of every source at each offset, and its white part alone.
    The pair devices count twice (one a side), their noise enters outp and leaves the
    tail; the winding acts across the tank, so through outp less outn."""
    points = gamma["outp"].size
    count_offsets = len(OFFSETS)
    differential = gamma["outp"] - np.roll(gamma["outp"], -points // 2)
    sources, white_sources = {}, {}
    for device, isf, count in (("nmos", gamma["outp"] - gamma["tail"], 2),
                               ("pmos", gamma["outp"], 2), ("tail", gamma["tail"], 1),
                               ("bias", gamma["tail"], 1)):
        white, flicker = split_density(frequency, density[device])
        sources[device] = np.array([count * cyclostationary(isf, white, flicker[:, k])
                                    for k in range(count_offsets)])
        white_sources[device] = count * cyclostationary(isf, white, np.zeros_like(white))
    winding, substrate = coil_noise
    loss = stationary(differential, winding) + 2 * stationary(gamma["outp"], substrate)
    sources["coil"] = np.full(count_offsets, loss)
    white_sources["coil"] = loss
    return sources, white_sources
