# ==============================================================================
#  vco.py               VCO band table, overlap and tank figures
# ==============================================================================
import resource
import re
from functools import partial

import numpy as np

from . import common, pump_deck
from .common import MeasureError

VCO = "circuits/vco.sp"
COIL = "circuits/vco_coil.sp"
DIVIDER = "circuits/cml_div2.sp"
DETECTOR = "circuits/amp_det.sp"

BANDS = tuple(range(8))
POINTS = 5                   # vtune points per band
WINDOW_LOW = 0.35            # V, VT_WIN low threshold
WINDOW_HIGH_MARGIN = 0.35    # V below vdd, VT_WIN high threshold
WINDOW_OFFSET = 0.02         # V comparator offset allowance on each side
BIAS_CURRENT = 20e-6
LOCK_FREQUENCY = 4.0625e9    # Hz, N = 16.25 from 125 MHz, times 2

MAX_STEP = 4e-12             # s, 58 points a cycle at 4.3 GHz
MIN_POINTS_PER_CYCLE = 50
START_SETTLE = 40e-9         # s from the kick to the first window
BAND_SETTLE = 18e-9          # s after a band change
TUNE_SETTLE = 11e-9          # s after a vtune step
WINDOW = 2.5e-9              # s judged at the end of every segment
EDGE = 50e-12                # s, band and vtune source edges
TABLE_WINDOW = 1.75e-9       # s, three edges of the divided output down to 1.71 GHz
TABLE_HALVES = (BANDS[:4], BANDS[4:])   # bands of the two decks
WORKERS = 2                  # the two decks run side by side
# drain current of the tail device, through the kit's device inside the instance
TAIL_PROBE = "@n.xvco.xmtl.nsg13_lv_nmos[ids]"


# ------------------------------------------------------------------------------
#  Window and schedule
# ------------------------------------------------------------------------------
def tuning_window(vdd, low=WINDOW_LOW, high=None, offset=WINDOW_OFFSET):
    """vtune range judged: the VT_WIN thresholds pulled in by the offset allowance."""
    high = vdd - WINDOW_HIGH_MARGIN if high is None else high
    bottom, top = low + offset, high - offset
    if not (np.isfinite(bottom) and np.isfinite(top)) or top <= bottom:
        raise MeasureError(f"empty tuning window {bottom!r} .. {top!r}")
    return bottom, top


def band_bits(band):
    """b0, b1, b2 of a band code; band 0 has every MIM unit switched in."""
    if band not in BANDS:
        raise MeasureError(f"no band {band!r}")
    return tuple((band >> k) & 1 for k in range(3))


def schedule(window, bands=BANDS, points=POINTS, width=WINDOW):
    """Segments (band, vtune, start, stop) of one transient. vtune snakes up and down
    so that a band change keeps vtune where it was."""
    levels = np.linspace(window[0], window[1], points)
    segments = []
    time = 0.0
    for index, band in enumerate(bands):
        order = levels if index % 2 == 0 else levels[::-1]
        for k, vtune in enumerate(order):
            if not segments:
                settle = START_SETTLE
            else:
                settle = BAND_SETTLE if k == 0 else TUNE_SETTLE
            segments.append((band, float(vtune), time + settle, time + settle + width))
            time += settle + width
    return segments


# ------------------------------------------------------------------------------
#  Waveform figures
# ------------------------------------------------------------------------------
def window_figures(t, outp, outn, supply, start, stop, tail=None):
    """Frequency, differential peak, mean supply current and tank common mode of
    one window, currents averaged over whole cycles; also the mean TAIL current
    where that waveform is given."""
    t = np.asarray(t, float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4 or t[0] > start or t[-1] < stop - 1e-13:
        raise MeasureError(f"window {start:g} .. {stop:g} s lies outside the waveform")
    tw = t[inside]
    p = np.asarray(outp, float)[inside]
    n = np.asarray(outn, float)[inside]
    i = np.asarray(supply, float)[inside]
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(n)) and np.all(np.isfinite(i))):
        raise MeasureError("non-finite samples in a window")
    diff = p - n
    edges = common.crossings(tw, diff, 0.0, "rise")
    if edges.size < 4:
        raise MeasureError(f"only {edges.size} rising edges in {start:g} .. {stop:g} s")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    points = np.count_nonzero((tw >= edges[0]) & (tw < edges[-1])) / (edges.size - 1)
    if points < MIN_POINTS_PER_CYCLE:
        raise MeasureError(f"{points:.0f} time points a cycle, fewer than "
                           f"{MIN_POINTS_PER_CYCLE}")
    whole = (tw >= edges[0]) & (tw <= edges[-1])
    span = tw[whole][-1] - tw[whole][0]
    figures = dict(frequency=float(frequency),
                   swing=float(0.5 * (diff.max() - diff.min())),
                   current=float(np.trapezoid(i[whole], tw[whole]) / span),
                   common_mode=float(np.mean(0.5 * (p + n))))
    if tail is not None:
        tail = np.asarray(tail, float)[inside][whole]
        if not np.all(np.isfinite(tail)):
            raise MeasureError("non-finite tail current in a window")
        figures["tail"] = float(np.trapezoid(tail, tw[whole]) / span)
    return figures


def divided_frequency(t, out):
    """Frequency of the divider output in a window, or NaN when it does not toggle."""
    edges = common.crossings(t, out, 0.0, "rise")
    if edges.size < 3:
        return float("nan")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


# ------------------------------------------------------------------------------
#  Band table
# ------------------------------------------------------------------------------
def check_table(table):
    """Rows (band, vtune, f) as a dict band -> (vtune array, f array), vtune sorted.
    Every band needs two finite points at distinct vtune and a positive frequency."""
    rows = list(table)
    if not rows:
        raise MeasureError("empty band table")
    bands = {}
    for row in rows:
        if len(row) != 3:
            raise MeasureError(f"band table row {row!r} is not (band, vtune, f)")
        band, vtune, frequency = row
        if not (np.isfinite(vtune) and np.isfinite(frequency)) or frequency <= 0:
            raise MeasureError(f"bad band table row {row!r}")
        bands.setdefault(int(band), []).append((float(vtune), float(frequency)))
    result = {}
    for band, points in bands.items():
        points.sort()
        vtune = np.array([p[0] for p in points])
        frequency = np.array([p[1] for p in points])
        if vtune.size < 2 or np.any(np.diff(vtune) <= 0):
            raise MeasureError(f"band {band} needs two points at distinct vtune")
        result[band] = (vtune, frequency)
    order = sorted(result)
    if order != list(range(order[0], order[-1] + 1)):
        raise MeasureError(f"band table skips a band: {order}")
    return result


def band_ranges(table):
    """Lowest and highest frequency of each band inside the judged window."""
    return {band: (float(f.min()), float(f.max()))
            for band, (_, f) in check_table(table).items()}


def band_overlaps(table):
    """Overlap of each adjacent band pair as a percentage of the narrower band;
    a gap between the bands gives a negative value."""
    ranges = band_ranges(table)
    bands = sorted(ranges)
    if len(bands) < 2:
        raise MeasureError("an overlap needs two bands")
    overlaps = []
    for lower, upper in zip(bands, bands[1:]):
        (a_low, a_high), (b_low, b_high) = ranges[lower], ranges[upper]
        narrower = min(a_high - a_low, b_high - b_low)
        if narrower <= 0:
            raise MeasureError(f"band {lower} or {upper} does not tune")
        shared = min(a_high, b_high) - max(a_low, b_low)
        overlaps.append((lower, upper, 100.0 * shared / narrower))
    return overlaps


def least_overlap(table):
    return min(pct for _, _, pct in band_overlaps(table))


def tuning_gain(table, band, centre):
    """Slope df/dvtune at CENTRE from the two points either side of it."""
    vtune, frequency = check_table(table)[band]
    below = np.nonzero(vtune < centre)[0]
    above = np.nonzero(vtune > centre)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError(f"band {band} has no points on both sides of {centre:g} V")
    a, b = below[-1], above[0]
    return float((frequency[b] - frequency[a]) / (vtune[b] - vtune[a]))


def tuning_point(table, target, centre):
    """Band and vtune that give TARGET, picking the band whose solution lies nearest
    CENTRE; the band's curve must be monotonic where it crosses."""
    best = None
    for band, (vtune, frequency) in check_table(table).items():
        for k in range(vtune.size - 1):
            f0, f1 = frequency[k], frequency[k + 1]
            if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
                v = vtune[k] + (target - f0) * (vtune[k + 1] - vtune[k]) / (f1 - f0)
                if best is None or abs(v - centre) < abs(best[1] - centre):
                    best = (band, float(v))
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e9:.4f} GHz")
    return best


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def has_subckt(netlist, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.M | re.I) is not None


def pwl(levels, segments, edge=EDGE):
    """PWL source text from per-segment levels, switched at segment boundaries."""
    points = [(0.0, levels[0])]
    for k in range(1, len(segments)):
        if levels[k] != levels[k - 1]:
            start = segments[k - 1][3]
            points += [(start, levels[k - 1]), (start + edge, levels[k])]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def control_text(vdd, segments, edge=EDGE):
    """Enable, band bits and vtune of a segment schedule, as the sequencer and the loop
    filter drive them."""
    bits = [[band_bits(s[0])[k] * vdd for s in segments] for k in range(3)]
    tune = [s[1] for s in segments]
    return f"""* controls through 1 kOhm
ven en_s vss {{vdd}}
xren en_s en vss rppd w=0.5u l=1.9u
vb0 b0_s vss {pwl(bits[0], segments, edge)}
vb1 b1_s vss {pwl(bits[1], segments, edge)}
vb2 b2_s vss {pwl(bits[2], segments, edge)}
xrb0 b0_s b0 vss rppd w=0.5u l=1.9u
xrb1 b1_s b1 vss rppd w=0.5u l=1.9u
xrb2 b2_s b2 vss rppd w=0.5u l=1.9u

* vtune: loop filter C2 fed through 200 Ohm
vvt vt_s vss {pwl(tune, segments, edge)}
xrvt vt_s vtune vss rppd w=2u l=1.5u
xc2 vtune vss cap_cmim w=38u l=38u
"""


def load_text(netlist, vdd):
    """The tank's loads: the divider and the detector where their subcircuits are in
    the netlist, else a replica of their inputs. Returns the text, a label and
    whether the real divider is there."""
    lines = []
    labels = []
    divider = has_subckt(netlist, "cml_div2")
    if divider:
        lines += ["* divider, outputs loaded as by OUT_GATE and C2C plus route",
                  "xdiv outp outn dip din dqp dqn ibdiv vddl vss cml_div2",
                  "iibdiv vddl ibdiv 20u"]
        lines += [f"cload_{pin} {pin} vss 26f" for pin in ("dip", "din", "dqp", "dqn")]
        # tank to divider route, kept out of the drawn cell as in synth_core
        lines += ["cw_div_p outp vss 10f", "cw_div_n outn vss 10f"]
        # the latches are symmetric too and stay balanced unless started apart
        lines += [f".ic v(dip)={0.85 * vdd:.3f} v(din)={0.65 * vdd:.3f}"]
        labels.append("cml_div2")
    else:
        # divider input: coupling cap and clock gate, 20 fF a side
        lines += ["xrdivp outp vss cap_cmim w=3.6u l=3.6u",
                  "xrdivn outn vss cap_cmim w=3.6u l=3.6u"]
        labels.append("divider replica")
    if has_subckt(netlist, "amp_det"):
        lines += ["xdet outp outn amp_ok ibdet vddl vss amp_det",
                  "iibdet vddl ibdet 20u",
                  "cload_amp amp_ok vss 5f"]
        labels.append("amp_det")
    else:
        # detector input, 20 fF a side, and its 25 um of route
        lines += ["xrdetp outp vss cap_cmim w=3.6u l=3.6u",
                  "xrdetn outn vss cap_cmim w=3.6u l=3.6u",
                  "cw_detp outp vss 5f",
                  "cw_detn outn vss 5f"]
        labels.append("detector replica")
    return "\n".join(lines), " and ".join(labels), divider


def supply_text():
    return f""".options method=trap

* supplies and bias
vvco vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
vss vss 0 0
iib vdd ib {BIAS_CURRENT}"""


def deck_text(title, vdd, segments, wave="vco_wave.txt", schematic_divider=False):
    netlist = common.netlist_text([VCO, COIL] + [f for f in (DIVIDER, DETECTOR)
                                                 if (common.ROOT / f).exists()])
    if schematic_divider:
        netlist = common.with_schematic_divider(netlist)
    loads, label, divider = load_text(netlist, vdd)
    probes = f"v(outp) v(outn) i(vvco) {TAIL_PROBE}" + (" v(dip) v(din)" if divider else "")
    stop = segments[-1][3] + 0.1e-9
    record = segments[0][2] - 1e-9
    text = f"""* {title}
{common.header_text()}
{netlist}

{supply_text()}

{control_text(vdd, segments)}

* oscillator and coil
xvco outp outn vtune b0 b1 b2 en ib vdd vss vco
xcoil outp outn vss vco_coil

* loads
{loads}

* start-up kick, 50 fC into one side, since the deck is otherwise symmetric
ikick vss outp pulse(0 1m 0 20p 20p 30p 1)

.control
save {probes}
tran {MAX_STEP} {stop} {record} {MAX_STEP}
wrdata {wave} {probes}
.endc
.end
"""
    return text, label, divider


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------
def run_segments(title, segments, name, folder="vco"):
    """One transient over SEGMENTS in FOLDER; returns the time, the waveform columns,
    the load label and whether the divider loads the tank."""
    _, vdd, _ = common.corner()
    wave_name = f"{name}_wave.txt"
    deck, label, divider = deck_text(title, vdd, segments, wave_name)
    workdir = common.work_dir(folder)
    wave = workdir / wave_name
    if wave.exists():
        wave.unlink()
    common.run_ngspice(deck, workdir, name)
    t, columns = common.read_wrdata(wave, 6 if divider else 4)
    return t, columns, label, divider


def measure_bands(bands, window, name):
    """Records of BANDS at POINTS vtune levels in one transient, and the load label."""
    corner, _, _ = common.corner()
    segments = schedule(window, bands=bands, width=TABLE_WINDOW)
    t, columns, label, divider = run_segments(f"vco bands {bands[0]} to {bands[-1]}, {corner}",
                                              segments, name)
    outp, outn, supply, tail = columns[:4]
    records = []
    for band, vtune, start, stop in segments:
        figures = window_figures(t, outp, outn, -supply, start, stop, tail)
        figures["divided"] = float("nan")
        if divider:
            inside = (t >= start) & (t <= stop)
            figures["divided"] = divided_frequency(t[inside], (columns[4] - columns[5])[inside])
        records.append(dict(band=band, vtune=vtune, **figures))
    return records, label


def measure(thresholds=None, offset=WINDOW_OFFSET, name="vco"):
    """Run every band at POINTS vtune levels, inside the window set by the VT_WIN
    THRESHOLDS (low, high; default the design values) less OFFSET. The lower and
    the upper four bands are two transients that run side by side. Returns the
    records, the window and the load label."""
    _, vdd, _ = common.corner()
    low, high = (WINDOW_LOW, vdd - WINDOW_HIGH_MARGIN) if thresholds is None else thresholds
    window = tuning_window(vdd, low, high, offset)
    halves = common.in_order([partial(measure_bands, bands, window, f"{name}_{part}")
                              for bands, part in zip(TABLE_HALVES, ("low", "high"))], WORKERS)
    records = [record for part, _ in halves for record in part]
    return records, window, halves[0][1]


def main():
    corner, vdd, temp = common.corner()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    # count only where VT_WIN reads inside at this corner: above the low
    # comparator's release point and below the high comparator's release point
    _, _, _, edges = pump_deck.run_dc(common.work_dir("vco"), vdd)
    thresholds = (edges["vt_low_up"], edges["vt_high_down"])
    print(f"# VT_WIN at this corner: {thresholds[0]:.4f} .. {thresholds[1]:.4f} V")
    records, window, label = measure(thresholds=thresholds)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    table = [(r["band"], r["vtune"], r["frequency"]) for r in records]
    ranges = band_ranges(table)
    centre = 0.5 * (window[0] + window[1])
    middle = min(records, key=lambda r: (r["band"] != 3, abs(r["vtune"] - centre)))

    print(f"# vco bench, {corner}, vdd {vdd:g} V, {temp:g} C, load: {label}")
    print(f"# window {window[0]:.3f} .. {window[1]:.3f} V, ngspice CPU {cpu:.1f} s")
    print("# band  vtune_v  fvco_ghz  fdiv_ghz  swing_vpk  supply_ma  tail_ma  tank_cm_v")
    for r in sorted(records, key=lambda r: (r["band"], r["vtune"])):
        print(f"# {r['band']:4d}  {r['vtune']:7.3f}  {r['frequency'] / 1e9:8.4f}  "
              f"{r['divided'] / 1e9:8.4f}  {r['swing']:9.3f}  {r['current'] * 1e3:9.3f}  "
              f"{r['tail'] * 1e3:7.3f}  {r['common_mode']:9.3f}")
    if "cml_div2" in label:
        wrong = [r for r in records
                 if not abs(r["divided"] / (0.5 * r["frequency"]) - 1) < 0.005]
        print(f"# divider output at fvco/2 within 0.5 %: {len(records) - len(wrong)} of "
              f"{len(records)} points")
    for lower, upper, pct in band_overlaps(table):
        low, high = ranges[lower], ranges[upper]
        print(f"# bands {lower}-{upper}: step {(high[0] - low[0]) / 1e6:6.1f} MHz, "
              f"overlap {pct:6.1f} %")
    try:
        band, vtune = tuning_point(table, LOCK_FREQUENCY, centre)
        print(f"# {LOCK_FREQUENCY / 1e9:.4f} GHz: band {band}, vtune {vtune:.3f} V")
    except MeasureError as err:
        print(f"# {err}")
    print(f"# tank common mode {middle['common_mode']:.3f} V (band 3, mid window)")

    common.emit("fout_min_ghz", min(r[0] for r in ranges.values()) / 2e9)
    common.emit("fout_max_ghz", max(r[1] for r in ranges.values()) / 2e9)
    common.emit("band_overlap_pct", least_overlap(table))
    common.emit("kvco_mhz_per_v", tuning_gain(table, 3, centre) / 1e6)
    common.emit("swing_vpk", min(r["swing"] for r in records))
    common.emit("tail_ma", middle["tail"] * 1e3)
    common.emit("power_mw", vdd * (middle["current"] + BIAS_CURRENT) * 1e3)
