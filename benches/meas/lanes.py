# ==============================================================================
#  lanes.py             output lanes, reference receiver and bias bench
# ==============================================================================
import numpy as np

from meas import common
from meas.common import MeasureError

LANE_FILES = ["circuits/out_gate.sp", "circuits/c2c.sp", "circuits/drv.sp"]
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_buf_4"]

CLOCK_CM = 1.0          # CML divider output common mode, V
CLOCK_SWING = 0.4       # differential peak, so 0.4 V peak to peak on each side, V
SOURCE_OHMS = 500.0     # CML load of the divider, seen as source impedance
DRV_LOAD = 150e-15      # lane pin load, F
DUTY_GHZ = (1.95, 2.0, 2.05)
POWER_GHZ = 2.0
RUNT_GHZ = 2.05
RUNT_OFFSETS = 16       # enable edges per direction, spread over one period
RUNT_HOLD = 5           # output periods between enable edges
RUNT_FRACTION = 0.8     # a pulse under this share of a half period is a runt
RUNT_REST = 12e-9       # gate held closed first, long enough for the C2C bias to settle
REF_PULSES = 4          # 125 MHz reference cycles for the delay


# ------------------------------------------------------------------------------
#  Waveform measurements
# ------------------------------------------------------------------------------
def _checked(t, v):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("waveform missing, ragged or too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform has non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("waveform time is not increasing")
    return t, v


def duty_pct(t, v, level, start=0.0, min_cycles=4):
    """High time over period at LEVEL, in percent, averaged over whole cycles after START."""
    t, v = _checked(t, v)
    rises = common.crossings(t, v, level, "rise")
    falls = common.crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if rises.size < min_cycles + 1:
        raise MeasureError(f"only {rises.size} rising edges after {start:g} s")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the cycle at {first:g} s")
        highs.append(inside[0] - first)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return 100.0 * float(np.mean(highs)) / period


def worst_duty(values):
    """The duty cycle furthest from 50 %."""
    values = [float(x) for x in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no duty cycle to judge")
    return max(values, key=lambda x: abs(x - 50.0))


def edge_times(t, v, low, high, start=0.0, min_edges=3):
    """Worst rise and fall times between LOW and HIGH after START."""
    t, v = _checked(t, v)
    if not high > low:
        raise MeasureError("edge levels out of order")
    result = []
    for edge in ("rise", "fall"):
        first, last = (low, high) if edge == "rise" else (high, low)
        begin = common.crossings(t, v, first, edge)
        end = common.crossings(t, v, last, edge)
        begin = begin[begin >= start]
        spans = []
        for moment in begin:
            later = end[end > moment]
            if later.size:
                spans.append(later[0] - moment)
        if len(spans) < min_edges:
            raise MeasureError(f"only {len(spans)} {edge} edges")
        result.append(max(spans))
    return tuple(result)


def count_runts(t, v, vdd, half_period, start=0.0, stop=None):
    """Pulses, high or low, narrower at vdd / 2 than RUNT_FRACTION of a half period.

    An excursion past a quarter of the swing that never reaches vdd / 2 is a
    runt too, so a glitch cannot hide under the decision level.
    """
    t, v = _checked(t, v)
    if half_period <= 0 or vdd <= 0:
        raise MeasureError("bad half period or supply")
    stop = t[-1] if stop is None else stop
    window = (t >= start) & (t <= stop)
    t, v = t[window], v[window]
    if t.size < 3:
        raise MeasureError("runt window holds no samples")
    limit = RUNT_FRACTION * half_period
    runts = 0
    for sign, level in ((1.0, 0.25 * vdd), (-1.0, 0.75 * vdd)):
        outside = sign * (v - level) > 0
        edges = np.nonzero(np.diff(outside.astype(int)))[0]
        if outside[0]:
            edges = edges[1:]
        for begin, end in zip(edges[0::2], edges[1::2]):
            segment = sign * (v[begin:end + 2] - 0.5 * vdd)
            seg_t = t[begin:end + 2]
            above = segment > 0
            if not above.any():
                runts += 1
                continue
            if _time_above(seg_t, segment) < limit:
                runts += 1
    return runts


def _time_above(t, v):
    """Time for which V is above zero, interpolated inside each sample step."""
    first, second = v[:-1], v[1:]
    step = np.diff(t)
    share = np.where(first > 0, 1.0, 0.0)
    crossing = (first > 0) != (second > 0)
    share[crossing] = np.maximum(first[crossing], second[crossing]) / np.abs(
        second[crossing] - first[crossing])
    return float(np.sum(step * share))


def hysteresis(t, vin, vout, vdd):
    """Input thresholds of a non-inverting receiver under one rising and one falling ramp."""
    t, vin = _checked(t, vin)
    t, vout = _checked(t, vout)
    rises = common.crossings(t, vout, 0.5 * vdd, "rise")
    falls = common.crossings(t, vout, 0.5 * vdd, "fall")
    if rises.size != 1 or falls.size != 1 or not falls[0] > rises[0]:
        raise MeasureError(f"{rises.size} rising and {falls.size} falling output edges, "
                           "expected one of each in that order")
    upper = float(np.interp(rises[0], t, vin))
    lower = float(np.interp(falls[0], t, vin))
    return upper, lower, upper - lower


def settling_time(t, value, begin, final, tolerance=0.05):
    """Time after BEGIN from which VALUE stays within TOLERANCE of FINAL."""
    t, value = _checked(t, value)
    if final == 0 or not np.isfinite(final):
        raise MeasureError("settling target is zero or not finite")
    outside = np.abs(value - final) > tolerance * abs(final)
    after = t >= begin
    if not after.any() or outside[-1]:
        raise MeasureError("never settles inside the run")
    last_out = np.nonzero(outside & after)[0]
    if last_out.size == 0:
        return 0.0
    return float(t[last_out[-1] + 1] - begin)


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------
def _control(stop, step, vectors, data):
    return f"""
.options method=trap reltol=1e-4
.control
tran {step:g} {stop:g} 0 {step:g}
wrdata {data} {' '.join(vectors)}
.endc
.end
"""


def _clock_sources(ghz):
    period = 1e-9 / ghz
    edge = 0.25 * period
    flat = 0.5 * period - edge
    low, high = CLOCK_CM - CLOCK_SWING / 2, CLOCK_CM + CLOCK_SWING / 2
    return f"""
* CML-like clock, trapezoid with quarter-period edges
vsp sp 0 pulse({low} {high} 0 {edge:g} {edge:g} {flat:g} {period:g})
vsn sn 0 pulse({high} {low} 0 {edge:g} {edge:g} {flat:g} {period:g})
rsp sp ckp {SOURCE_OHMS}
rsn sn ckn {SOURCE_OHMS}
* same clock on its own resistors for the bare C2C pair
rbp sp bkp {SOURCE_OHMS}
rbn sn bkn {SOURCE_OHMS}
"""


def lane_deck(ghz, enable):
    """OUT_GATE feeding both of its lanes, and a bare C2C pair on the source itself.

    ENABLE is 'on' for a steady enable or 'sweep' for edges walking over one period.
    """
    period = 1e-9 / ghz
    if enable == "on":
        stop = 12e-9
        en_source = "ven ensrc 0 dc {vdd}"
    elif enable == "sweep":
        half = RUNT_HOLD * period + period / (2 * RUNT_OFFSETS)
        stop = RUNT_REST + 2 * half * RUNT_OFFSETS + 2e-9
        en_source = (f"ven ensrc 0 pulse(0 {{vdd}} {RUNT_REST:g} 30p 30p {half - 30e-12:g} "
                     f"{2 * half:g})")
    else:
        raise MeasureError(f"unknown enable mode {enable!r}")
    step = period / 100
    deck = "* lanes bench\n" + common.header_text() + common.netlist_text(
        LANE_FILES, kit_cells=KIT_CELLS) + f"""
* supplies split for the power figures
vdd vdd 0 {{vdd}}
vgate vgate 0 {{vdd}}
vlane vlane 0 {{vdd}}
vbare vbare 0 {{vdd}}
{_clock_sources(ghz)}
* bias mirror output stands in as a 20 uA source
ibias vgate ib 20u

* enable from a logic inverter pair
{en_source}
xeni1 enm ensrc vdd 0 sg13g2_inv_1
xeni2 en enm vdd 0 sg13g2_inv_1

xgate ckp ckn gp gn en ib vgate 0 out_gate
xc2ci gp gn ci vlane 0 c2c
xc2cb gn gp cb vlane 0 c2c
xdrvi ci pi vlane 0 drv
xdrvb cb pb vlane 0 drv
cpi pi 0 {DRV_LOAD:g}
cpb pb 0 {DRV_LOAD:g}

* bare c2c pair on the 0.4 V source
xc2cx bkp bkn cx vbare 0 c2c
xc2cy bkn bkp cy vbare 0 c2c
xdrvx cx px vbare 0 drv
xdrvy cy py vbare 0 drv
cpx px 0 {DRV_LOAD:g}
cpy py 0 {DRV_LOAD:g}
"""
    vectors = ["v(ckp)", "v(ckn)", "v(gp)", "v(gn)", "v(ci)", "v(cb)", "v(pi)", "v(pb)",
               "v(cx)", "v(cy)", "v(px)", "v(py)", "v(en)",
               "i(vgate)", "i(vlane)", "i(vbare)"]
    return deck, vectors, stop, step


def ref_rx_deck():
    """Slow triangle for the thresholds, then 125 MHz with 200 ps edges for the delay."""
    ramp = 200e-9
    points = [(0.0, "0"), (ramp, "{vdd}"), (2 * ramp, "0")]
    period = 8e-9
    for k in range(REF_PULSES):
        begin = 2 * ramp + 2e-9 + k * period
        points += [(begin, "0"), (begin + 200e-12, "{vdd}"),
                   (begin + period / 2, "{vdd}"), (begin + period / 2 + 200e-12, "0")]
    pwl = "\n+ ".join(f"{moment:.6g} {value}" for moment, value in points)
    deck = "* ref_rx bench\n" + common.header_text() + common.netlist_text(
        ["circuits/ref_rx.sp"], kit_cells=KIT_CELLS + ["sg13g2_dfrbp_1"]) + f"""
vdd vdd 0 {{vdd}}
* 50 Ohm source, 1 pF pad
vsrc src 0 pwl({pwl})
rsrc src pad 50
cpad pad 0 1p
xrx pad clk vdd 0 ref_rx

* loads: PFD flop clock, delay line input, clock tree root
xpfd q1 qn1 clk 0 vdd vdd 0 sg13g2_dfrbp_1
xdly dl clk vdd 0 sg13g2_inv_1
xroot rt clk vdd 0 sg13g2_buf_4
"""
    stop = 2 * ramp + 2e-9 + REF_PULSES * period + 1e-9
    return deck, ["v(pad)", "v(clk)"], stop, 10e-12, 2 * ramp


def bias_deck(enable_at):
    deck = "* bias bench\n" + common.header_text() + common.netlist_text(
        ["circuits/bias.sp"], kit_cells=KIT_CELLS) + f"""
vdd vdd 0 {{vdd}}
ven ensrc 0 pwl(0 0 {enable_at:g} 0 {enable_at + 50e-12:g} {{vdd}})
xeni1 enm ensrc vdd 0 sg13g2_inv_1
xeni2 en enm vdd 0 sg13g2_inv_1
xbias en o1 o2 o3 o4 o5 o6 o7 o8 vdd 0 bias
"""
    for k in range(1, 9):
        deck += (f"vm{k} o{k} d{k} 0\n"
                 f"* consumer diode replica\n"
                 f"xd{k} d{k} d{k} 0 0 sg13_lv_nmos w=1u l=0.5u\n")
    stop = enable_at + 4e-6
    vectors = [f"i(vm{k})" for k in range(1, 9)] + ["v(en)"]
    return deck, vectors, stop, 1e-9


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------
def _run(deck, vectors, stop, step, name):
    workdir = common.work_dir("lanes")
    data = f"{name}.dat"
    path = workdir / data
    if path.exists():
        path.unlink()
    common.run_ngspice(deck + _control(stop, step, vectors, data), workdir, name)
    return common.read_wrdata(path, len(vectors))


def lane_figures(ghz):
    deck, vectors, stop, step = lane_deck(ghz, "on")
    t, waves = _run(deck, vectors, stop, step, f"lane_{int(round(ghz * 1000))}")
    w = dict(zip(vectors, waves))
    _, vdd, _ = common.corner()
    start = stop / 2
    duties = {name: duty_pct(t, w[f"v({name})"], vdd / 2, start)
              for name in ("cx", "cy", "ci", "cb", "px", "py", "pi", "pb")}
    rise, fall = edge_times(t, w["v(pi)"], 0.2 * vdd, 0.8 * vdd, start)
    late = t >= start
    power = {name: -vdd * float(np.mean(w[f"i({name})"][late])) * 1e3
             for name in ("vgate", "vlane")}
    return duties, max(rise, fall), power


def runt_figures():
    deck, vectors, stop, step = lane_deck(RUNT_GHZ, "sweep")
    t, waves = _run(deck, vectors, stop, step, "runts")
    w = dict(zip(vectors, waves))
    _, vdd, _ = common.corner()
    half = 0.5e-9 / RUNT_GHZ
    enable_edges = common.crossings(t, w["v(en)"], vdd / 2, "both")
    if enable_edges.size < 2 * RUNT_OFFSETS:
        raise MeasureError(f"only {enable_edges.size} enable edges in the runt run")
    runts = sum(count_runts(t, w[f"v({name})"], vdd, half, start=1.5e-9)
                for name in ("pi", "pb"))
    opened = common.crossings(t, w["v(pi)"], vdd / 2, "rise").size

    # The closed gate must leave the I lane low and the Ib lane high.
    rest = (t > RUNT_REST - 2e-9) & (t < RUNT_REST)
    if not rest.any():
        raise MeasureError("no samples at the end of the closed interval")
    rest_errors = int(np.max(w["v(pi)"][rest]) > 0.1 * vdd) + int(
        np.min(w["v(pb)"][rest]) < 0.9 * vdd)
    return runts, enable_edges.size, opened, rest_errors


def ref_rx_figures():
    deck, vectors, stop, step, ramp_end = ref_rx_deck()
    t, (pad, clk) = _run(deck, vectors, stop, step, "ref_rx")
    _, vdd, _ = common.corner()
    ramp = t <= ramp_end
    upper, lower, width = hysteresis(t[ramp], pad[ramp], clk[ramp], vdd)
    pulses = t > ramp_end
    delays = []
    for edge in ("rise", "fall"):
        inputs = common.crossings(t[pulses], pad[pulses], vdd / 2, edge)
        outputs = common.crossings(t[pulses], clk[pulses], vdd / 2, edge)
        if inputs.size < 3 or outputs.size < 3:
            raise MeasureError(f"ref_rx: too few {edge} edges in the pulse part")
        for moment in inputs:
            later = outputs[outputs > moment]
            if not later.size:
                raise MeasureError("ref_rx: input edge without output edge")
            delays.append(later[0] - moment)
    return upper, lower, width, max(delays)


def bias_figures():
    enable_at = 100e-9
    deck, vectors, stop, step = bias_deck(enable_at)
    t, waves = _run(deck, vectors, stop, step, "bias")
    currents = np.array(waves[:8])
    before = t < enable_at * 0.9
    off = float(np.max(np.abs(currents[:, before])))
    final = currents[:, -1]
    start = max(settling_time(t, currents[k], enable_at, final[k]) for k in range(8))
    return float(np.mean(final)), float(np.min(final)), float(np.max(final)), off, start


# ------------------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------------------
def main():
    duties, edges, powers = [], [], {}
    for ghz in DUTY_GHZ:
        duty, edge, power = lane_figures(ghz)
        duties.append(duty)
        edges.append(edge)
        powers[ghz] = power
    common.emit("duty_pct", worst_duty([d[k] for d in duties for k in ("cx", "cy")]))
    common.emit("lane_duty_pct", worst_duty([d[k] for d in duties for k in ("pi", "pb")]))
    common.emit("edge_ps", max(edges) * 1e12)
    gate_mw = powers[POWER_GHZ]["vgate"]
    lane_mw = powers[POWER_GHZ]["vlane"]
    common.emit("gate_power_mw", gate_mw)
    common.emit("lane_power_mw", gate_mw / 2 + lane_mw / 2)

    runts, enable_edges, opened, rest_errors = runt_figures()
    common.emit("runt_pulses", runts)
    common.emit("enable_edges", enable_edges)
    common.emit("gated_pulses", opened)
    common.emit("rest_errors", rest_errors)

    upper, lower, width, delay = ref_rx_figures()
    common.emit("rx_upper_v", upper)
    common.emit("rx_lower_v", lower)
    common.emit("hysteresis_mv", width * 1e3)
    common.emit("rx_delay_ps", delay * 1e12)

    mean, low, high, off, start = bias_figures()
    common.emit("bias_ua", mean * 1e6)
    common.emit("bias_spread_pct", 100 * (high - low) / mean)
    common.emit("bias_off_na", off * 1e9)
    common.emit("bias_start_us", start * 1e6)


if __name__ == "__main__":
    main()
