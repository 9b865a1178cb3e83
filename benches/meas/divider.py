# ==============================================================================
#  divider.py           first divider sensitivity and amplitude detector
# ==============================================================================
import numpy as np

from . import common, vco
from .common import MeasureError

VCO = "circuits/vco.sp"
COIL = "circuits/vco_coil.sp"
DIVIDER = "circuits/cml_div2.sp"
DETECTOR = "circuits/amp_det.sp"
C2C = "circuits/c2c.sp"
OUT_GATE = "circuits/out_gate.sp"

FREQUENCIES = (3.9e9, 4.0e9, 4.1e9)
NOMINAL_SWING = 0.8          # V differential peak, the VCO's design swing
TANK_COMMON_MODE = 0.9       # V
SOURCE_OHMS = 50.0
KICK_HIGH = 1.0              # V on ip and in at the start of every run
KICK_LOW = 0.8
BIAS_CURRENT = 20e-6

POINTS_PER_CYCLE = 60
SETTLE = 2.0e-9              # s before division is judged
WINDOW = 2.0e-9              # s of output judged
BISECT_STEPS = 7
AMPLITUDE_CEILING = 0.8      # V differential peak, top of the bisection
PERIOD_TOLERANCE = 0.03      # share of the output period
MIN_OUTPUT_SWING = 0.1       # V differential peak

FSO_STOP = 8e-9
FSO_START = 4e-9
# the start-up imbalance takes about 5 ns to leave the quadrature
NOMINAL_STOP = 10e-9
NOMINAL_START = 6e-9

SWING_BANDS = tuple(range(8))
SWING_START = 30e-9          # s from the kick to the first window
SWING_BAND_SETTLE = 10e-9    # s after a band change
SWING_TUNE_SETTLE = 6e-9     # s after a vtune step
SWING_WINDOW = 2e-9          # s judged at the end of every segment
SWING_STEP = 4e-12           # s, 58 points a cycle at 4.3 GHz
CONTROL_EDGE = 50e-12

RAMP_TOP = 0.8               # V differential peak at the end of the ramp
RAMP_TIME = 300e-9
HOLD_TIME = 40e-9
RELEASE_WINDOW = 160e-9
# envelope time constant of the unpowered tank, 2 Q / omega with the coil's Q of 11 at 4.054 GHz
TANK_TAU = 0.864e-9


# ------------------------------------------------------------------------------
#  Waveform judges
# ------------------------------------------------------------------------------
def divides(t, out, input_frequency, start, stop=None, tolerance=PERIOD_TOLERANCE,
            min_swing=MIN_OUTPUT_SWING):
    """True when OUT (a differential output) toggles once every two input cycles
    between START and STOP, with a steady phase and a usable swing."""
    t = np.asarray(t, float)
    out = np.asarray(out, float)
    if t.shape != out.shape or t.size < 2 or not np.all(np.isfinite(out)):
        raise MeasureError("output waveform missing, ragged or not finite")
    if input_frequency <= 0:
        raise MeasureError("input frequency must be positive")
    stop = t[-1] if stop is None else stop
    if stop - start <= 0 or t[0] > start or t[-1] < stop - 1e-15:
        raise MeasureError("judging window lies outside the waveform")

    inside = (t >= start) & (t <= stop)
    swing = 0.5 * (out[inside].max() - out[inside].min())
    if swing < min_swing:
        return False

    period = 2.0 / input_frequency
    edges = common.crossings(t, out, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    expected = int((stop - start) / period)
    if edges.size < max(expected, 2):
        return False
    if np.any(np.abs(np.diff(edges) - period) > tolerance * period):
        return False

    # phase walk catches a self-oscillation close to, but not at, f/2
    drift = edges - edges[0] - period * np.arange(edges.size)
    return bool(np.all(np.abs(drift) <= tolerance * period))


def bisect(passes, low, high, steps=BISECT_STEPS):
    """Least passing value between LOW (assumed failing) and HIGH, by STEPS halvings.
    Returns (value, bracketed); bracketed is False when HIGH itself fails."""
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low or steps < 1:
        raise MeasureError(f"bad bisection bracket {low!r} .. {high!r}")
    if not passes(high):
        return high, False
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, True


def peak_amplitude(t, diff, start, stop=None):
    """Differential peak amplitude: half the peak-to-peak between START and STOP."""
    t = np.asarray(t, float)
    diff = np.asarray(diff, float)
    stop = t[-1] if stop is None else stop
    inside = (t >= start) & (t <= stop)
    if t.shape != diff.shape or np.count_nonzero(inside) < 4:
        raise MeasureError("too few samples for an amplitude")
    return 0.5 * (diff[inside].max() - diff[inside].min())


def quadrature_error(t, i_diff, q_diff, start):
    """Phase of Q behind I less 90 degrees, from rising zero crossings after START."""
    i_edges = common.crossings(t, i_diff, 0.0, "rise")
    q_edges = common.crossings(t, q_diff, 0.0, "rise")
    i_edges = i_edges[i_edges >= start]
    q_edges = q_edges[q_edges >= start]
    if i_edges.size < 3 or q_edges.size < 2:
        raise MeasureError("too few output edges for a quadrature error")
    period = np.mean(np.diff(i_edges))
    phases = []
    for edge in q_edges:
        before = i_edges[i_edges <= edge]
        if before.size and edge - before[-1] < period:
            phases.append(360.0 * (edge - before[-1]) / period)
    if not phases:
        raise MeasureError("no Q edge follows an I edge")
    return float(np.mean(phases)) - 90.0


def worst_ratio(minimum_inputs, swings):
    """Largest ratio of minimum input to swing, over frequencies given as two dicts."""
    if not minimum_inputs or set(minimum_inputs) != set(swings):
        raise MeasureError("minimum inputs and swings cover different frequencies")
    ratios = []
    for key, value in minimum_inputs.items():
        swing = swings[key]
        if not (np.isfinite(value) and np.isfinite(swing)) or swing <= 0 or value < 0:
            raise MeasureError(f"bad amplitude at {key}: {value!r} over {swing!r}")
        ratios.append(value / swing)
    return max(ratios)


def trip_and_release(t, envelope, detect, collapse, vdd):
    """Envelope when DETECT first rises through vdd/2, and delay from the envelope's
    fall through that level after COLLAPSE to the last fall of DETECT. ENVELOPE is the
    differential peak amplitude at each sample. A fall while the amplitude holds fails."""
    t = np.asarray(t, float)
    envelope = np.asarray(envelope, float)
    rises = common.crossings(t, detect, 0.5 * vdd, "rise")
    falls = common.crossings(t, detect, 0.5 * vdd, "fall")
    rises = rises[rises < collapse]
    if rises.size == 0:
        raise MeasureError("detector never asserted before the collapse")
    trip = float(np.interp(rises[0], t, envelope))
    if np.any((falls > rises[0]) & (falls < collapse)):
        raise MeasureError("detector fell while the amplitude held")
    if np.asarray(detect)[t >= collapse][-1] > 0.5 * vdd:
        raise MeasureError("detector still asserted at the end of the run")
    falls = falls[falls >= collapse]
    if falls.size == 0:
        raise MeasureError("detector fell before the collapse and stayed low")
    below = common.crossings(t, envelope, trip, "fall")
    below = below[below > rises[0]]
    if below.size == 0:
        raise MeasureError("envelope never fell through the trip level")
    return trip, float(falls[-1] - below[0])


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------
def use_real_out_gate():
    return (common.ROOT / OUT_GATE).exists()


def output_loads():
    """Each divider pin drives an OUT_GATE input and a C2C, plus 80 um of route."""
    lines = ["* output loads"]
    if use_real_out_gate():
        lines += ["xgate_i ip in gate_ip gate_in vdd ib_gate_i vdd vss out_gate",
                  "xgate_q qp qn gate_qp gate_qn vdd ib_gate_q vdd vss out_gate",
                  f"iib_gate_i vdd ib_gate_i {BIAS_CURRENT}",
                  f"iib_gate_q vdd ib_gate_q {BIAS_CURRENT}"]
    else:
        # OUT_GATE replica: its input pair's gate, 10 fF a side
        lines += [f"cgate_{pin} {pin} vss 10f" for pin in ("ip", "in", "qp", "qn")]
    lines += ["xc2c_fb ip in mmd_clk vdd vss c2c",
              "xc2c_dm qp qn dummy_clk vdd vss c2c",
              "cload_fb mmd_clk vss 5f",
              "cload_dm dummy_clk vss 5f"]
    lines += [f"cw_{pin} {pin} vss 16f" for pin in ("ip", "in", "qp", "qn")]
    return "\n".join(lines)


def netlist(files):
    neighbours = [C2C, OUT_GATE] if use_real_out_gate() else [C2C]
    return common.netlist_text([DIVIDER, *files], neighbours=neighbours)


def sine_drive(frequency, amplitude):
    return f"""* tank drive through the source impedance
vsp sp vss sin({TANK_COMMON_MODE} {amplitude / 2} {frequency})
vsn sn vss sin({TANK_COMMON_MODE} {-amplitude / 2} {frequency})
rsp sp inp {SOURCE_OHMS}
rsn sn inn {SOURCE_OHMS}"""


def divider_deck(title, drive, control):
    """The divider on its output loads, fed by the DRIVE lines into inp and inn."""
    return f"""* {title}
{common.header_text()}
{netlist([])}

* supplies and bias
vsup vdd 0 {{vdd}}
vdiv vdd_div 0 {{vdd}}
vss vss 0 0
iib vdd ib {BIAS_CURRENT}

{drive}

xdiv inp inn ip in qp qn ib vdd_div vss cml_div2
{output_loads()}

* A symmetric deck never leaves its balanced operating point, since the clock is
* common mode to every latch pair. Start the master from an imbalance instead.
.ic v(ip)={KICK_HIGH} v(in)={KICK_LOW}

.options method=trap
{control}
.end
"""


def run_divider(work, name, frequency, amplitude, stop, record_from):
    step = 1.0 / (frequency * POINTS_PER_CYCLE)
    control = f""".tran {step} {stop} {record_from} {step}
.control
run
wrdata {name}.txt v(inp) v(inn) v(ip) v(in) v(qp) v(qn) i(vdiv)
.endc"""
    deck = divider_deck(f"divider bench {name}", sine_drive(frequency, amplitude), control)
    common.run_ngspice(deck, work, name)
    t, (inp, inn, ip, inn_out, qp, qn, supply) = common.read_wrdata(work / f"{name}.txt", 7)
    return t, inp - inn, ip - inn_out, qp - qn, -supply


def detector_deck(title):
    collapse = RAMP_TIME + HOLD_TIME
    stop = collapse + RELEASE_WINDOW
    step = 1.0 / (4.0e9 * 50)
    return f"""* {title}
{common.header_text()}
{common.netlist_text([DETECTOR])}

* supplies and bias
vsup vdd 0 {{vdd}}
vss vss 0 0
iib vdd ib {BIAS_CURRENT}

* differential peak envelope: ramp, hold, then the tank's own decay
benv env vss v={RAMP_TOP}*min(time/{RAMP_TIME}, 1)*(time < {collapse} ? 1 : exp(-(time-{collapse})/{TANK_TAU}))
bsp sp vss v={TANK_COMMON_MODE} + 0.5*v(env)*sin(2*pi*4e9*time)
bsn sn vss v={TANK_COMMON_MODE} - 0.5*v(env)*sin(2*pi*4e9*time)
rsp sp inp {SOURCE_OHMS}
rsn sn inn {SOURCE_OHMS}
cw_inp inp vss 12f
cw_inn inn vss 12f

xdet inp inn amp_ok ib vdd vss amp_det
* next stage: one logic input and its route
cload amp_ok vss 5f

.options method=trap
.tran {step} {stop} 0 {step}
.control
run
wrdata detector.txt v(env) v(amp_ok)
.endc
.end
""", collapse


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------
def minimum_input(work, frequency):
    """Least differential amplitude at the pins that still divides at FREQUENCY."""
    stop = SETTLE + WINDOW
    seen = {}

    def passes(amplitude):
        name = f"sense_{frequency / 1e9:.1f}g_{len(seen)}"
        t, diff_in, i_out, q_out, _ = run_divider(work, name, frequency, amplitude,
                                                   stop, SETTLE - 0.2e-9)
        ok = (divides(t, i_out, frequency, SETTLE, stop)
              and divides(t, q_out, frequency, SETTLE, stop))
        seen[amplitude] = peak_amplitude(t, diff_in, SETTLE)
        return ok

    source, bracketed = bisect(passes, 0.0, AMPLITUDE_CEILING)
    if not bracketed:
        print(f"# divider fails at {frequency / 1e9:.1f} GHz even at the top of the sweep")
    return seen[source]


def self_oscillation(work):
    """Frequency and output swing without input; the frequency is None when the
    swing stays below MIN_OUTPUT_SWING."""
    t, _, i_out, _, _ = run_divider(work, "fso", 4.0e9, 0.0, FSO_STOP, 0.0)
    swing = peak_amplitude(t, i_out, FSO_START)
    if swing < MIN_OUTPUT_SWING:
        return None, swing
    return common.frequency(t, i_out, 0.0, start=FSO_START), swing


def nominal_run(work):
    t, _, i_out, q_out, supply = run_divider(work, "nominal", 4.0e9, NOMINAL_SWING,
                                             NOMINAL_STOP, NOMINAL_START - 0.2e-9)
    if not (divides(t, i_out, 4.0e9, NOMINAL_START) and divides(t, q_out, 4.0e9, NOMINAL_START)):
        raise MeasureError("divider does not divide at the nominal swing")
    inside = t >= NOMINAL_START
    current = np.trapezoid(supply[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return (quadrature_error(t, i_out, q_out, NOMINAL_START), current,
            peak_amplitude(t, i_out, NOMINAL_START))


def detector(work):
    _, vdd, _ = common.corner()
    deck, collapse = detector_deck("divider bench amplitude detector")
    common.run_ngspice(deck, work, "detector")
    t, (envelope, amp_ok) = common.read_wrdata(work / "detector.txt", 2)
    return trip_and_release(t, envelope, amp_ok, collapse, vdd)


def swing_schedule(tunes, bands=SWING_BANDS):
    """Segments (band, vtune, start, stop) of one transient; vtune snakes so that a
    band change leaves it where it was."""
    segments = []
    time = 0.0
    for index, band in enumerate(bands):
        order = tunes if index % 2 == 0 else tunes[::-1]
        for k, tune in enumerate(order):
            if not segments:
                settle = SWING_START
            elif k == 0:
                settle = SWING_BAND_SETTLE
            else:
                settle = SWING_TUNE_SETTLE
            start = time + settle
            segments.append((band, tune, start, start + SWING_WINDOW))
            time = start + SWING_WINDOW
    return segments


def swing_deck(title, vdd, segments):
    return f"""* {title}
{common.header_text()}
{common.netlist_text([VCO, COIL, DETECTOR, DIVIDER])}

* supplies and bias
vsup vdd 0 {{vdd}}
vdiv vdd_div 0 {{vdd}}
vss vss 0 0
iib_vco vdd ib_vco {BIAS_CURRENT}
iib vdd ib {BIAS_CURRENT}
iib_det vdd ib_det {BIAS_CURRENT}

{vco.control_text(vdd, segments, CONTROL_EDGE)}

* oscillator, coil and tank loads
xvco inp inn vtune b0 b1 b2 en ib_vco vdd vss vco
xcoil inp inn vss vco_coil
xdet inp inn amp_ok ib_det vdd vss amp_det
cload_amp amp_ok vss 5f
cw_tank_p inp vss 12f
cw_tank_n inn vss 12f
xdiv inp inn ip in qp qn ib vdd_div vss cml_div2
* tank to divider route, kept out of the drawn cell as in synth_core
cw_div_p inp vss 10f
cw_div_n inn vss 10f
* Divider outputs lumped, 26 fF a pin, because the tank sees them only through the
* clock devices and the gate stages would triple the run time.
cload_ip ip vss 26f
cload_in in vss 26f
cload_qp qp vss 26f
cload_qn qn vss 26f

* start-up kick, 50 fC into one side, since the deck is otherwise symmetric
ikick vss inp pulse(0 1m 0 20p 20p 30p 1)
.ic v(ip)={KICK_HIGH} v(in)={KICK_LOW}

.options method=trap
.tran {SWING_STEP} {segments[-1][3]} {segments[0][2] - 1e-9} {SWING_STEP}
.control
run
wrdata swing.txt v(inp) v(inn)
.endc
.end
"""


def segment_figures(t, diff, segments):
    """Frequency and differential peak swing in each segment's window."""
    figures = []
    for band, tune, start, stop in segments:
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"no samples in the window of band {band} at {tune} V")
        frequency = common.frequency(t[inside], diff[inside], 0.0)
        figures.append((band, tune, frequency, peak_amplitude(t, diff, start, stop)))
    return figures


def nearest_swings(figures, targets=FREQUENCIES):
    """Swing at the point nearest each target frequency: {target: (swing, point)}."""
    if not figures:
        raise MeasureError("no VCO points")
    chosen = {}
    for target in targets:
        point = min(figures, key=lambda figure: abs(figure[2] - target))
        chosen[target] = (point[3], point)
    return chosen


def vco_swings(work):
    if not (common.ROOT / VCO).exists():
        print(f"# VCO swing: nominal {NOMINAL_SWING} V differential peak at every frequency, "
              "circuits/vco.sp not present")
        return {f: NOMINAL_SWING for f in FREQUENCIES}
    _, vdd, _ = common.corner()
    # vtune at mid window only: the band step is small enough that the nearest
    # band centre lies within about 35 MHz of every target
    segments = swing_schedule((0.5 * vdd,))
    common.run_ngspice(swing_deck("divider bench VCO swing", vdd, segments), work, "swing")
    t, (inp, inn) = common.read_wrdata(work / "swing.txt", 2)
    chosen = nearest_swings(segment_figures(t, inp - inn, segments))
    swings = {}
    for target, (swing, (band, tune, frequency, _)) in chosen.items():
        print(f"# VCO swing for {target / 1e9:.1f} GHz: band {band}, vtune {tune} V, "
              f"{frequency / 1e9:.4f} GHz, {1e3 * swing:.0f} mV differential peak")
        swings[target] = swing
    return swings


def main():
    work = common.work_dir("divider")
    if not use_real_out_gate():
        print("# divider outputs loaded by c2c.sp and a 10 fF OUT_GATE input replica")

    # figures are printed as they come, so a later failure still leaves them
    minimum = {}
    for f in FREQUENCIES:
        minimum[f] = minimum_input(work, f)
        common.emit(f"min_input_mv_{f / 1e9:.1f}ghz".replace(".", "p"), 1e3 * minimum[f])
    worst = max(minimum.values())

    swings = vco_swings(work)
    for f in FREQUENCIES:
        common.emit(f"vco_swing_mv_{f / 1e9:.1f}ghz".replace(".", "p"), 1e3 * swings[f])
    common.emit("sense_ratio", worst_ratio(minimum, swings))

    trip, release = detector(work)
    common.emit("trip_mv", 1e3 * trip)
    common.emit("detect_ratio", trip / worst)
    common.emit("trip_over_swing", trip / min(swings.values()))
    common.emit("release_ns", 1e9 * release)

    error, current, swing = nominal_run(work)
    common.emit("div_current_ma", 1e3 * current)
    common.emit("out_swing_mv", 1e3 * swing)
    common.emit("iq_error_deg", error)

    # A divider that stays still without input cannot fool the edge counter, so
    # the missing f_SO is printed as its swing and the bench goes on.
    fso, fso_swing = self_oscillation(work)
    if fso is None:
        print("# divider does not self-oscillate without input, fso_ghz not measured")
        common.emit("fso_swing_mv", 1e3 * fso_swing)
    else:
        common.emit("fso_ghz", fso / 1e9)
