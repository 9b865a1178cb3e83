# ==============================================================================
#  lanes.py             output lanes, reference receiver and bias bench
# ==============================================================================
import os
from functools import partial
from typing import NamedTuple

import numpy as np

from meas import common
from meas.common import MeasureError

LANE_FILES = ["circuits/cml_div2.sp", "circuits/out_gate.sp", "circuits/c2c.sp",
              "circuits/drv.sp"]
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_4"]
LANES = {"i": "pi", "ib": "pb", "q": "pq", "qb": "pqb"}
GATE_OUTPUTS = {"i": ("gip", "gin"), "ib": ("gin", "gip"), "q": ("gqp", "gqn"),
                "qb": ("gqn", "gqp")}

TANK_CM = 0.9           # VCO tank common mode, V
TANK_SWING = 0.73       # least VCO swing over the corners, differential peak, V
TANK_OHMS = 170.0       # tank impedance a side, a thirtieth of the VCO bias feed (5 kOhm)
ROUTE = 16e-15          # divider pin to the gate and buffers, 80 um, F
FB_ROUTE = 8e-15        # C2C_FB and dummy outputs, 40 um, F
BIAS = 20e-6            # bias mirror output, A
DRV_LOAD = 150e-15      # lane pin load, F
DUTY_GHZ = (1.95, 2.0, 2.05)
POWER_GHZ = 2.0
DUTY_STOP = 20e-9       # the divider's own bias filter settles in the first 10 ns
DUTY_START = 12e-9
RUNT_GHZ = 2.05
RUNT_OFFSETS = 64       # enable edges per direction, spread over one period
RUNT_FRACTION = 0.8     # a pulse under this share of a half period is a runt
# Output periods between enable edges. An edge reaches the pins within 3.3
# periods at slow and 3.0 at fast, and a closing has left them at rest after 2.6
# and 2.4, so every edge is at the pins before the next one and each opening
# starts from a full period of rest. runt_figures checks both at every corner.
RUNT_HOLD = 4
# The sweep runs as RUNT_PARTS decks side by side. The first opens with the
# steady window at RUNT_GHZ, the others rest closed for RUNT_REST first.
RUNT_PARTS = 3
RUNT_REST = 12e-9       # gate closed while the divider settles its quadrature
WORKERS = 3             # ngspice runs at once, LANES_WORKERS overrides
# The lane decks cap the step at a hundredth of a period, so they run at the
# default tolerance. 1e-4 gave the same runt figures for 27 % more CPU.
LANE_RELTOL = 1e-3
REF_PULSES = 4          # 125 MHz reference cycles for the delay


class Sweep(NamedTuple):
    offsets: int            # enable edges per direction over one period
    parts: int              # decks side by side
    steady_start: bool      # part 0 opens with the steady window


def full_sweep(sweep=None):
    return Sweep(RUNT_OFFSETS, RUNT_PARTS, True) if sweep is None else sweep


# ------------------------------------------------------------------------------
#  Waveform measurements
# ------------------------------------------------------------------------------
def checked_wave(t, v):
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
    t, v = checked_wave(t, v)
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


def mean_delay(t, reference, reference_level, v, level, start=0.0, min_edges=4):
    """Mean delay from rising crossings of REFERENCE to the next rising crossing of V."""
    t, reference = checked_wave(t, reference)
    t, v = checked_wave(t, v)
    begin = common.crossings(t, reference, reference_level, "rise")
    end = common.crossings(t, v, level, "rise")
    begin = begin[begin >= start]
    spans = []
    for moment in begin:
        later = end[end > moment]
        if later.size:
            spans.append(later[0] - moment)
    if len(spans) < min_edges:
        raise MeasureError(f"only {len(spans)} delays after {start:g} s")
    return float(np.mean(spans))


def edge_times(t, v, low, high, start=0.0, min_edges=3):
    """Worst rise and fall times between LOW and HIGH after START."""
    t, v = checked_wave(t, v)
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
    t, v = checked_wave(t, v)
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


def pulse_widths(t, v, level):
    """Widths of the complete high and low pulses of V at LEVEL, in time order."""
    t, v = checked_wave(t, v)
    edges = common.crossings(t, v, level, "both")
    return np.diff(edges)


def bursts(t, v, level, gap):
    """Groups of edges of V at LEVEL that follow each other closer than GAP."""
    t, v = checked_wave(t, v)
    if gap <= 0:
        raise MeasureError("bad burst gap")
    edges = common.crossings(t, v, level, "both")
    if edges.size == 0:
        return 0
    return 1 + int(np.count_nonzero(np.diff(edges) > gap))


def lost_pulses(t, reference, v, level):
    """Pulses of the differential REFERENCE (crossing zero) that V never repeats at LEVEL."""
    t, reference = checked_wave(t, reference)
    t, v = checked_wave(t, v)
    missing = (common.crossings(t, reference, 0.0, "both").size
               - common.crossings(t, v, level, "both").size)
    return max(0, (missing + 1) // 2)


def hysteresis(t, vin, vout, vdd):
    """Input thresholds of a non-inverting receiver under one rising and one falling ramp."""
    t, vin = checked_wave(t, vin)
    t, vout = checked_wave(t, vout)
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
    t, value = checked_wave(t, value)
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
def _control(stop, step, vectors, data, reltol=1e-4):
    return f"""
.options method=trap reltol={reltol:g}
.control
tran {step:g} {stop:g} 0 {step:g}
wrdata {data} {' '.join(vectors)}
.endc
.end
"""


def _tank_sources(ghz):
    frequency = 2e9 * ghz
    return f"""
* VCO tank through its own impedance
vtp tp 0 sin({TANK_CM} {TANK_SWING / 2} {frequency:g})
vtn tn 0 sin({TANK_CM} {-TANK_SWING / 2} {frequency:g})
rtp tp tkp {TANK_OHMS}
rtn tn tkn {TANK_OHMS}
"""


def enable_times(ghz, offsets=None):
    """Enable edges of the whole sweep in one run, opening first, each one a
    period / (2 OFFSETS) later in phase. The gate closes one spacing before
    the first, at DUTY_STOP."""
    offsets = RUNT_OFFSETS if offsets is None else offsets
    if offsets < 1:
        raise MeasureError(f"{offsets} enable offsets")
    period = 1e-9 / ghz
    spacing = RUNT_HOLD * period + period / (2 * offsets)
    return DUTY_STOP + spacing * np.arange(1, 2 * offsets + 1)


def rests_first(part, sweep=None):
    """Whether the part's run holds the gate closed for RUNT_REST before its
    first opening, rather than opening with the steady window."""
    return part > 0 or not full_sweep(sweep).steady_start


def part_times(ghz, part, sweep=None):
    """Enable edges of one part of the sweep, opening first, in that part's run.

    A part that opens with the steady window keeps its edges where enable_times
    puts them. A part that rests first moves its edges earlier by whole periods,
    so that they keep their phase to the tank and its first opening falls in
    the period after RUNT_REST."""
    sweep = full_sweep(sweep)
    if not 0 <= part < sweep.parts:
        raise MeasureError(f"no sweep part {part} of {sweep.parts}")
    period = 1e-9 / ghz
    pairs = np.array_split(np.arange(sweep.offsets), sweep.parts)[part]
    if pairs.size == 0:
        raise MeasureError(f"sweep part {part} holds no enable edge")
    edges = enable_times(ghz, sweep.offsets)[2 * pairs[0]:2 * pairs[-1] + 2]
    if not rests_first(part, sweep):
        return edges
    return edges - period * np.floor((edges[0] - RUNT_REST) / period)


def lane_deck(ghz, enable, part=0, sweep=None):
    """CML_DIV2 from the tank, both gates, four lanes, C2C_FB and its dummy.

    ENABLE is 'on' for a steady enable or 'sweep' for PART of the edges walking
    over one period. Part 0 of the full sweep holds the enable on up to
    DUTY_STOP, so its start is the steady deck at the same frequency.
    """
    period = 1e-9 / ghz
    if enable == "on":
        stop = DUTY_STOP
        en_source = "ven ensrc 0 dc {vdd}"
    elif enable == "sweep":
        edges = part_times(ghz, part, sweep)
        stop = edges[-1] + RUNT_HOLD * period + 1e-9
        if not rests_first(part, sweep):
            points = ["0 {vdd}", f"{DUTY_STOP:.9g} {{vdd}}", f"{DUTY_STOP + 30e-12:.9g} 0"]
        else:
            points = ["0 0"]
        for k, moment in enumerate(edges):
            low, high = ("0", "{vdd}") if k % 2 == 0 else ("{vdd}", "0")
            points += [f"{moment:.9g} {low}", f"{moment + 30e-12:.9g} {high}"]
        en_source = "ven ensrc 0 pwl(" + "\n+ ".join(points) + ")"
    else:
        raise MeasureError(f"unknown enable mode {enable!r}")
    step = period / 100
    deck = "* lanes bench\n" + common.header_text() + common.netlist_text(
        LANE_FILES, kit_cells=KIT_CELLS) + f"""
* supplies split for the power figures
vdd vdd 0 {{vdd}}
vdiv vdiv 0 {{vdd}}
vgate vgate 0 {{vdd}}
vlane vlane 0 {{vdd}}
vfb vfb 0 {{vdd}}
{_tank_sources(ghz)}
* bias mirror outputs
ibdiv vdd ibd {BIAS:g}
ibgi vdd ibi {BIAS:g}
ibgq vdd ibq {BIAS:g}

* divider and its pin routes
xdiv tkp tkn dip din dqp dqn ibd vdiv 0 cml_div2
* A balanced divider never leaves its operating point, so the master is tipped
* by a 50 fC kick. Forced apart by .ic, it left the transient's operating point
* unsolved at ss, 1.14 V and -40 C.
ikdiv 0 dip pulse(0 1m 0 20p 20p 30p 1)
cr1 dip 0 {ROUTE:g}
cr2 din 0 {ROUTE:g}
cr3 dqp 0 {ROUTE:g}
cr4 dqn 0 {ROUTE:g}

* feedback buffer and its dummy, each into a small inverter
xc2cf dip din fb vfb 0 c2c
xc2cd dqp dqn dm vfb 0 c2c
cfb fb 0 {FB_ROUTE:g}
cdm dm 0 {FB_ROUTE:g}
xfbl fbl fb vfb 0 sg13g2_inv_2
xdml dml dm vfb 0 sg13g2_inv_2

* enable from a logic inverter pair
{en_source}
xeni1 enm ensrc vdd 0 sg13g2_inv_1
xeni2 en enm vdd 0 sg13g2_inv_1

* gates and lanes
xgi dip din gip gin en ibi vgate 0 out_gate
xgq dqp dqn gqp gqn en ibq vgate 0 out_gate
xci gip gin ci vlane 0 c2c
xcb gin gip cb vlane 0 c2c
xcq gqp gqn cq vlane 0 c2c
xcqb gqn gqp cqb vlane 0 c2c
xdi ci pi vlane 0 drv
xdb cb pb vlane 0 drv
xdq cq pq vlane 0 drv
xdqb cqb pqb vlane 0 drv
cpi pi 0 {DRV_LOAD:g}
cpb pb 0 {DRV_LOAD:g}
cpq pq 0 {DRV_LOAD:g}
cpqb pqb 0 {DRV_LOAD:g}
"""
    vectors = ["v(dip)", "v(din)", "v(gip)", "v(gin)", "v(gqp)", "v(gqn)", "v(fb)", "v(dm)",
               "v(pi)", "v(pb)", "v(pq)", "v(pqb)", "v(en)",
               "i(vgate)", "i(vlane)", "i(vfb)", "i(vdiv)"]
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
def _run(deck, vectors, stop, step, name, reltol=1e-4):
    workdir = common.work_dir("lanes")
    data = f"{name}.dat"
    path = workdir / data
    if path.exists():
        path.unlink()
    before = common.thread_child_cpu()
    common.run_ngspice(deck + _control(stop, step, vectors, data, reltol), workdir, name)
    print(f"# cpu {name:<10s} {common.thread_child_cpu() - before:7.1f} s", flush=True)
    return common.read_wrdata(path, len(vectors))


def mean_level(t, v, start, stop):
    """Time average of V from START to STOP, trapezoidal over the samples."""
    t, v = checked_wave(t, v)
    if not (stop > start and start >= t[0] and stop <= t[-1]):
        raise MeasureError(f"averaging window {start:g} to {stop:g} s outside the run")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(vw, tw) / (stop - start))


def steady_figures(t, w, vdd):
    """Duty cycles, worst lane edge, supply power and C2C_FB delay over the steady
    window from DUTY_START to DUTY_STOP."""
    t, _ = checked_wave(t, w["v(en)"])
    stop = DUTY_STOP * (1 + 1e-9)
    if t[-1] < DUTY_STOP * (1 - 1e-9):
        raise MeasureError(f"run ends at {t[-1]:g} s, before the steady window ends")
    keep = t <= stop
    t = t[keep]
    w = {name: wave[keep] for name, wave in w.items()}
    start = DUTY_START
    duties = {name: duty_pct(t, w[f"v({name})"], vdd / 2, start)
              for name in ("fb", "dm", *LANES.values())}
    edges = [max(edge_times(t, w[f"v({pin})"], 0.2 * vdd, 0.8 * vdd, start))
             for pin in LANES.values()]
    power = {name: -vdd * mean_level(t, w[f"i({name})"], start, t[-1]) * 1e3
             for name in ("vgate", "vlane", "vfb")}
    delay = mean_delay(t, w["v(dip)"] - w["v(din)"], 0.0, w["v(fb)"], vdd / 2, start)
    return duties, max(edges), power, delay


def lane_figures(ghz):
    deck, vectors, stop, step = lane_deck(ghz, "on")
    t, waves = _run(deck, vectors, stop, step, f"lane_{int(round(ghz * 1000))}", LANE_RELTOL)
    _, vdd, _ = common.corner()
    return steady_figures(t, dict(zip(vectors, waves)), vdd)


def enable_phases(edges, clock_rises, period):
    """Phase of each enable edge after the last rising edge of the clock, in periods."""
    edges = np.asarray(edges, float)
    clock_rises = np.asarray(clock_rises, float)
    if not period > 0:
        raise MeasureError("bad clock period")
    phases = []
    for moment in edges:
        before = clock_rises[clock_rises <= moment]
        if before.size == 0 or moment - before[-1] > 1.5 * period:
            raise MeasureError(f"no clock edge in the period before the enable edge at {moment:g} s")
        phases.append(((moment - before[-1]) / period) % 1.0)
    return np.array(phases)


def largest_gap(phases):
    """Largest step between neighbouring phases around one period, in periods."""
    phases = np.sort(np.mod(np.asarray(phases, float), 1.0))
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("fewer than two enable phases")
    return float(np.max(np.diff(np.append(phases, phases[0] + 1.0))))


def sweep_part(part, sweep=None):
    """Runt counts and checks of one part of the sweep; a part that opens with
    the steady window adds the steady figures at RUNT_GHZ from its DUTY_STOP."""
    rested = rests_first(part, sweep)
    deck, vectors, stop, step = lane_deck(RUNT_GHZ, "sweep", part, sweep)
    t, waves = _run(deck, vectors, stop, step, f"runts_{part}", LANE_RELTOL)
    w = dict(zip(vectors, waves))
    _, vdd, _ = common.corner()
    steady = None if rested else steady_figures(t, w, vdd)
    period = 1e-9 / RUNT_GHZ
    planned = part_times(RUNT_GHZ, part, sweep)

    # A steady start counts runts from the steady window on, so its closing
    # at DUTY_STOP is judged too. The other counts start halfway through the
    # rest, with every lane closed.
    runt_start = RUNT_REST / 2 if rested else DUTY_START
    extra_edges = 0 if rested else 1
    return steady, sweep_judge(t, w, vdd, period, planned, runt_start, extra_edges,
                               f"sweep part {part}")


def sweep_judge(t, w, vdd, period, planned, runt_start, extra_edges=0, label="sweep"):
    """Runt counts and checks of a run whose enable edges, opening first, were
    PLANNED. W holds the lanes bench's vectors by name: v(en), the divider's I
    output (v(dip), v(din)), the gate outputs and the pins. Runts count from
    RUNT_START; EXTRA_EDGES enable edges come before the planned ones."""
    enable_edges = common.crossings(t, w["v(en)"], vdd / 2, "both")
    expected = planned.size + extra_edges
    if enable_edges.size != expected:
        raise MeasureError(f"{enable_edges.size} enable edges in {label}, "
                           f"expected {expected}")
    enable_edges = enable_edges[-planned.size:]
    start = planned[0] - period
    figures = dict(runts=0, swallowed=0, narrowest=np.inf, gated=0, openings={})
    for lane, pin in LANES.items():
        v = w[f"v({pin})"]
        figures["runts"] += count_runts(t, v, vdd, period / 2, start=runt_start)
        late = t >= start
        positive, negative = (w[f"v({name})"][late] for name in GATE_OUTPUTS[lane])
        figures["swallowed"] += lost_pulses(t[late], positive - negative, v[late], vdd / 2)
        # A lane that never toggles has swallowed every gated pulse, which
        # lost_pulses has counted, so its narrowest pulse is taken as zero.
        widths = pulse_widths(t[late], v[late], vdd / 2)
        narrowest = float(np.min(widths)) if widths.size else 0.0
        figures["narrowest"] = min(figures["narrowest"], narrowest)
        figures["openings"][lane] = bursts(t[late], v[late], vdd / 2, 2 * period)
        if lane == "i":
            figures["gated"] = common.crossings(t[late], v[late], vdd / 2, "rise").size

    # gate output to pin, from the first pulse of every opening on the I lane
    first = common.crossings(t, w["v(gip)"] - w["v(gin)"], 0.0, "rise")
    pins = common.crossings(t, w["v(pi)"], vdd / 2, "rise")
    figures["lane_delays"] = []
    for moment in planned[0::2]:
        gated_edge = first[first > moment]
        if gated_edge.size:
            later = pins[pins > gated_edge[0]]
            if later.size:
                figures["lane_delays"].append(later[0] - gated_edge[0])
    # A closed gate leaves I and Q low, Ib and Qb high, for the whole period
    # before the next opening. Every opening reaches every pin before the next
    # closing.
    figures["rest_errors"], figures["late_openings"] = 0, 0
    for k, moment in enumerate(planned):
        if k % 2 == 0:
            rest = (t > moment - period) & (t < moment)
            if not rest.any():
                raise MeasureError(f"no samples before the enable edge at {moment:g} s")
            for lane, pin in LANES.items():
                v = w[f"v({pin})"][rest]
                if lane in ("i", "q"):
                    figures["rest_errors"] += int(np.max(v) > 0.1 * vdd)
                else:
                    figures["rest_errors"] += int(np.min(v) < 0.9 * vdd)
        else:
            for pin in LANES.values():
                toggles = common.crossings(t, w[f"v({pin})"], vdd / 2, "both")
                opened = toggles[(toggles > planned[k - 1]) & (toggles < moment)]
                figures["late_openings"] += int(opened.size == 0)
    # an opening whose first pulse never reaches the I pin is a late opening
    if len(figures["lane_delays"]) != planned.size // 2 and not figures["late_openings"]:
        raise MeasureError(f"{len(figures['lane_delays'])} first pulses timed in {label}, "
                           f"expected {planned.size // 2}")

    clock = common.crossings(t, w["v(dip)"] - w["v(din)"], 0.0, "rise")
    figures["opening_phases"] = enable_phases(enable_edges[0::2], clock, period)
    figures["closing_phases"] = enable_phases(enable_edges[1::2], clock, period)
    figures["enable_edges"] = enable_edges.size
    return figures


def runt_figures(parts, sweep=None, ghz=RUNT_GHZ):
    """Runt figures of the whole sweep at GHZ from the figures of its parts."""
    sweep = full_sweep(sweep)
    if len(parts) != sweep.parts:
        raise MeasureError(f"{len(parts)} sweep parts, expected {sweep.parts}")
    period = 1e-9 / ghz
    total = {key: sum(part[key] for part in parts)
             for key in ("runts", "swallowed", "gated", "rest_errors", "late_openings",
                         "enable_edges")}
    openings = {lane: sum(part["openings"][lane] for part in parts) for lane in LANES}
    missed = sum(abs(count - sweep.offsets) for count in openings.values())
    narrowest = min(part["narrowest"] for part in parts)
    delays = [delay for part in parts for delay in part["lane_delays"]]
    opening_phases = np.concatenate([part["opening_phases"] for part in parts])
    closing_phases = np.concatenate([part["closing_phases"] for part in parts])
    if opening_phases.size != sweep.offsets or closing_phases.size != sweep.offsets:
        raise MeasureError(f"{opening_phases.size} openings and {closing_phases.size} "
                           f"closings, expected {sweep.offsets} of each")
    gap = max(largest_gap(opening_phases), largest_gap(closing_phases))
    result = dict(runt_pulses=total["runts"] + total["swallowed"],
                  swallowed_pulses=total["swallowed"], enable_edges=total["enable_edges"],
                  gated_pulses=total["gated"], missed_openings=missed,
                  min_pulse_pct=100 * narrowest / (period / 2),
                  rest_errors=total["rest_errors"], late_openings=total["late_openings"],
                  offset_gap_pct=100 * gap)
    # no lane delay where no first pulse reached the I pin
    if delays:
        result["lane_delay_ps"] = 1e12 * float(np.mean(delays))
    return result


def offsets_gapped(figures, sweep=None):
    return figures["offset_gap_pct"] > 150.0 / full_sweep(sweep).offsets


def sweep_errors(figures, sweep=None):
    """Reasons why a sweep does not judge what it claims, from runt_figures."""
    reasons = []
    if figures["rest_errors"]:
        reasons.append(f"{figures['rest_errors']} lanes not at rest before an opening")
    if figures["late_openings"]:
        reasons.append(f"{figures['late_openings']} lanes not open before the next closing")
    if offsets_gapped(figures, sweep):
        reasons.append(f"enable offsets leave a gap of {figures['offset_gap_pct']:.2f} % "
                       "of a period")
    return reasons


def sweep_error_count(figures, sweep=None):
    """Lanes not at rest before an opening or not open before the next closing,
    plus one for a gap in the enable offsets."""
    return (figures["rest_errors"] + figures["late_openings"]
            + int(offsets_gapped(figures, sweep)))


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
def sweep_failure(figures, sweep=None):
    """Why the runt figures cannot pass, or None. Edges that overlap can hide a
    runt, so a sweep that does not hold fails only where it counted none; a
    count above zero fails on its own row."""
    reasons = sweep_errors(figures, sweep)
    if reasons and figures["runt_pulses"] == 0:
        return "the runt sweep does not hold: " + "; ".join(reasons)
    return None


def workers():
    given = os.environ.get("LANES_WORKERS")
    try:
        count = int(given) if given else WORKERS
    except ValueError:
        raise MeasureError(f"LANES_WORKERS={given!r} is not a count") from None
    if count < 1:
        raise MeasureError(f"LANES_WORKERS={given!r} is not a count")
    return count


def main():
    # longest runs first
    others = [ghz for ghz in DUTY_GHZ if ghz != RUNT_GHZ]
    if len(others) == len(DUTY_GHZ):
        raise MeasureError(f"no sweep run: {RUNT_GHZ} GHz is not among the duty frequencies")
    calls = ([partial(sweep_part, part) for part in range(RUNT_PARTS)]
             + [partial(lane_figures, ghz) for ghz in others] + [ref_rx_figures, bias_figures])
    results = common.in_order(calls, workers())
    parts = results[:RUNT_PARTS]
    steady = dict(zip(others, results[RUNT_PARTS:RUNT_PARTS + len(others)]))
    steady[RUNT_GHZ] = parts[0][0]
    rx, bias = results[-2:]

    duties, edges, powers, delays = [], [], {}, {}
    for ghz in DUTY_GHZ:
        duty, edge, power, delay = steady[ghz]
        duties.append(duty)
        edges.append(edge)
        powers[ghz] = power
        delays[ghz] = delay
    common.emit("duty_pct", worst_duty([d[k] for d in duties for k in ("fb", "dm")]))
    common.emit("lane_duty_pct", worst_duty([d[k] for d in duties for k in LANES.values()]))
    common.emit("edge_ps", max(edges) * 1e12)
    gate_mw = powers[POWER_GHZ]["vgate"] / 2
    lane_mw = powers[POWER_GHZ]["vlane"] / 4
    common.emit("gate_power_mw", gate_mw)
    common.emit("lane_power_mw", gate_mw / 2 + lane_mw)
    common.emit("fb_power_mw", powers[POWER_GHZ]["vfb"] / 2)
    common.emit("fb_delay_ps", delays[POWER_GHZ] * 1e12)

    # A sweep that does not hold cannot show a count of zero, so that count is
    # left out and gate_runts has no value, while sweep_errors still fails its row.
    runts = runt_figures([figures for _, figures in parts])
    failure = sweep_failure(runts)
    for name, value in runts.items():
        if not (failure and name == "runt_pulses"):
            common.emit(name, value)
    common.emit("sweep_errors", sweep_error_count(runts))

    upper, lower, width, delay = rx
    common.emit("rx_upper_v", upper)
    common.emit("rx_lower_v", lower)
    common.emit("hysteresis_mv", width * 1e3)
    common.emit("rx_delay_ps", delay * 1e12)

    mean, low, high, off, start = bias
    common.emit("bias_ua", mean * 1e6)
    common.emit("bias_spread_pct", 100 * (high - low) / mean)
    common.emit("bias_off_na", off * 1e9)
    common.emit("bias_start_us", start * 1e6)

    if failure:
        print(f"# runt_pulses not given: {failure}")
    for reason in sweep_errors(runts):
        print(f"# runt sweep: {reason}")


if __name__ == "__main__":
    main()
