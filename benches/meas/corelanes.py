# ==============================================================================
#  corelanes.py         lanes driven and loaded as in synth_core
# ==============================================================================
import re
from functools import partial

import numpy as np

from meas import common, lanes, vco
from meas.common import MeasureError

TOP = "circuits/synth_core.sp"
FILES = ["circuits/bias.sp", "circuits/vco.sp", "circuits/vco_coil.sp", "circuits/amp_det.sp",
         "circuits/cml_div2.sp", "circuits/out_gate.sp", "circuits/c2c.sp", "circuits/drv.sp",
         "circuits/mmd.sp", "circuits/tspc_div23.sp", "circuits/tspc_dff.sp"]
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_or2_1"]

# synth_core's own lines for the bias, the oscillator, the divider with every
# load on it, both gates and the four lanes. The MMD stays as C2C_FB's load;
# what follows it does not reach the divider.
CORE_LINES = ("xbias", "xspare", "xvco", "xcoil", "xamp", "xdiv",
              "xgate_i", "xgate_q", "xc2c_i", "xc2c_ib", "xc2c_q", "xc2c_qb",
              "xdrv_i", "xdrv_ib", "xdrv_q", "xdrv_qb",
              "xc2c_fb", "xc2c_dm", "xdm_ld", "xmmd",
              "cw_vtune", "cw_mmd_clk", "cw_mmd_out", "cw_div_p", "cw_div_n")
# the deck's names for the lanes bench's vectors
VECTORS = {"v(tank_p)": "v(tank_p)", "v(tank_n)": "v(tank_n)", "v(gate_en)": "v(en)",
           "v(div_ip)": "v(dip)", "v(div_in)": "v(din)",
           "v(gate_ip)": "v(gip)", "v(gate_in)": "v(gin)",
           "v(gate_qp)": "v(gqp)", "v(gate_qn)": "v(gqn)",
           "v(clk_i)": "v(pi)", "v(clk_ib)": "v(pb)", "v(clk_q)": "v(pq)",
           "v(clk_qb)": "v(pqb)", "v(ib_gate_i)": "v(ibg)"}

BIAS_LOAD = "w=2u l=1u"      # diode standing in for the pump's and window's mirror inputs
PIN_LOAD = 150e-15           # F on each clock pin
STEP = 4e-12                 # s, 61 points a cycle at 4.1 GHz
EDGE = 30e-12                # enable and band bit edges
KICK_HIGH = 0.85             # share of vdd on div_ip at the start
KICK_LOW = 0.65

# The deck has no DC operating point that ngspice finds, as the loop deck, so
# it powers up from zero with the supply, the enables and the band bits ramped
# together. At ss and 1.14 V the bias takes 30 to 80 ns to start, and the VCO's
# tail filter, charged by its fast start, reaches its level by about 100 ns, so
# the tank is kicked at KICK_AT and the lanes are judged from START on.
RAMP = 2e-9
KICK_AT = 90e-9
START = 115e-9

# Every band runs in one deck at mid supply on vtune, in code order, for SPAN
# each, and the lanes are judged over the last WINDOW of each span, 20 output
# cycles. The band steps with the gate open, which the sequencer never does,
# and a step of all three bits dips the tank's swing by a sixth for about 6 ns
# at ss and -40 C, so each band settles for 8 ns first. Bands whose VCO lies
# within the output range, widened by about half a band step, are judged, so
# that both ends of the range are run at every corner.
BANDS = tuple(range(8))
SPAN = 18e-9
WINDOW = 10e-9
OPEN_AT = 105e-9
JUDGED_GHZ = (3.85, 4.15)

# Enable sweep at the lowest and highest judged band: the gate rests closed,
# then opens and closes at OFFSETS phases each way with the gate bench's hold.
# Runts count from RUNT_START, with every lane closed.
OFFSETS = 12
RUNT_START = 110e-9


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def core_lines(text, names=CORE_LINES):
    """Lines of NAMES from synth_core's body in TEXT, continuations joined, in
    the order of NAMES. A missing or repeated name fails."""
    match = re.search(r"^[ \t]*\.subckt[ \t]+synth_core\b.*?^[ \t]*\.ends", text,
                      re.M | re.S | re.I)
    if not match:
        raise MeasureError("no synth_core subcircuit")
    lines = []
    for line in match.group(0).splitlines()[1:-1]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found = {}
    for line in lines:
        name = line.split()[0].lower()
        if name in names:
            if name in found:
                raise MeasureError(f"synth_core holds {name} twice")
            found[name] = line
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("synth_core lacks " + ", ".join(missing))
    return [found[name] for name in names]


def pwl(points, edge=EDGE):
    """PWL text from (time, level) steps, each level held until the next step,
    the first from time zero. A level may be a number or a parameter expression."""
    text = [f"0 {points[0][1]}"]
    for (_, before), (moment, after) in zip(points[:-1], points[1:]):
        text += [f"{moment:.9g} {before}", f"{moment + edge:.9g} {after}"]
    return "pwl(" + " ".join(text) + ")"


def band_points(bands, vdd, bit):
    """Steps of band bit BIT: the first band from the ramp, then one every SPAN
    from START on."""
    levels = [vco.band_bits(band)[bit] * vdd for band in bands]
    points = [(0.0, 0), (RAMP, levels[0])]
    return points + [(START + k * SPAN, level) for k, level in enumerate(levels[1:], 1)]


def band_windows(bands):
    """Judged window of each band of the schedule."""
    return {band: (START + (k + 1) * SPAN - WINDOW, START + (k + 1) * SPAN)
            for k, band in enumerate(bands)}


def sweep_edges(fvco, offsets=OFFSETS):
    """Enable edges of the sweep, opening first: one every RUNT_HOLD output
    periods plus 1 / (2 OFFSETS) of a period, from START on."""
    if not fvco > 0 or offsets < 1:
        raise MeasureError(f"no sweep at {fvco:g} Hz and {offsets} offsets")
    period = 2.0 / fvco
    spacing = lanes.RUNT_HOLD * period + period / (2 * offsets)
    return START + spacing * np.arange(2 * offsets)


def core_deck(vdd, bands, enable, stop, record, data):
    """The lanes as synth_core wires them, with the band schedule BANDS and the
    gate enable steps ENABLE, (time, 0 or 1)."""
    bits = [pwl([(moment, f"{level:.6g}") for moment, level in band_points(bands, vdd, bit)])
            for bit in range(3)]
    enable = pwl([(moment, "{vdd}" if level else "0") for moment, level in enable])
    netlist = common.netlist_text(FILES, kit_cells=KIT_CELLS)
    core = "\n".join(core_lines(common.circuit_text(TOP)))
    pins = "\n".join(f"cpin_{pin} {pin} vss {PIN_LOAD:g}"
                     for pin in ("clk_i", "clk_ib", "clk_q", "clk_qb"))
    ramp = f"pwl(0 0 {RAMP:g} {{vdd}})"
    return f"""* core lanes bench
{common.header_text()}
{netlist}

.options method=trap reltol={lanes.LANE_RELTOL:g}

* supply
vsup vdd 0 {ramp}
vss vss 0 0

* enables, band and modulus through 1 kOhm, as the logic drives them
vbias en_bias_s vss {ramp}
xrbias en_bias_s en_bias vss rppd w=0.5u l=1.9u
vvco en_vco_s vss {ramp}
xrvco en_vco_s en_vco vss rppd w=0.5u l=1.9u
vb0 b0_s vss {bits[0]}
vb1 b1_s vss {bits[1]}
vb2 b2_s vss {bits[2]}
xrb0 b0_s b0 vss rppd w=0.5u l=1.9u
xrb1 b1_s b1 vss rppd w=0.5u l=1.9u
xrb2 b2_s b2 vss rppd w=0.5u l=1.9u
vm15 mod15 vss 0
vm17 mod17 vss 0

* vtune held at mid supply: loop filter C2 fed through 200 Ohm
vvt vt_s vss pwl(0 0 {RAMP:g} {{vdd / 2}})
xrvt vt_s vtune vss rppd w=2u l=1.5u
xc2 vtune vss cap_cmim w=38u l=38u

* gate enable through a logic inverter pair
ven_gate en_g vss {enable}
xeni1 en_m en_g vdd vss sg13g2_inv_1
xeni2 gate_en en_m vdd vss sg13g2_inv_1

* synth_core's lines
{core}

* the pump's and window's mirror inputs
xib_cp ib_cp ib_cp vss vss sg13_lv_nmos {BIAS_LOAD}
xib_win ib_win ib_win vss vss sg13_lv_nmos {BIAS_LOAD}

* pins
{pins}

* start-up kick, 50 fC into one side once the tail runs, and the master
* started apart, because the deck is otherwise symmetric
ikick vss tank_p pulse(0 1m {KICK_AT:g} 20p 20p 30p 1)
.ic v(div_ip)={KICK_HIGH * vdd:.3f} v(div_in)={KICK_LOW * vdd:.3f}

.control
save {' '.join(VECTORS)}
tran {STEP:g} {stop:.9g} {record:.9g} {STEP:g} uic
wrdata {data} {' '.join(VECTORS)}
.endc
.end
"""


def run(bands, enable, stop, record, name):
    _, vdd, _ = common.corner()
    workdir = common.work_dir("corelanes")
    path = workdir / f"{name}.dat"
    path.unlink(missing_ok=True)
    before = common.thread_child_cpu()
    common.run_ngspice(core_deck(vdd, bands, enable, stop, record, path.name), workdir, name)
    print(f"# cpu {name:<10s} {common.thread_child_cpu() - before:7.1f} s", flush=True)
    t, waves = common.read_wrdata(path, len(VECTORS))
    # ngspice may repeat its last time point
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], {VECTORS[vector]: wave[keep] for vector, wave in zip(VECTORS, waves)}


# ------------------------------------------------------------------------------
#  Judging
# ------------------------------------------------------------------------------
def peak(t, v, start, stop):
    """Half the peak-to-peak of V between START and STOP."""
    t, v = lanes.checked_wave(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return 0.5 * float(np.ptp(v[inside]))


def swallowed_pulses(t, gate, pin, level, start, stop):
    """Pulses of the differential GATE output that PIN never repeats at LEVEL
    between START and STOP. The clock runs through both ends of the window, so
    the gate's crossings are counted over the window moved earlier by the
    lane's median delay, and a lost pulse is two missing crossings."""
    t, gate = lanes.checked_wave(t, gate)
    t, pin = lanes.checked_wave(t, pin)
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    gate_edges = common.crossings(t, gate, 0.0, "both")
    pin_edges = common.crossings(t, pin, level, "both")
    pin_edges = pin_edges[(pin_edges >= start) & (pin_edges < stop)]
    delays = [pin_edges[pin_edges > edge][0] - edge
              for edge in gate_edges[(gate_edges >= start) & (gate_edges < pin_edges[-1])]
              ] if pin_edges.size else []
    delay = float(np.median(delays)) if delays else 0.0
    expected = np.count_nonzero((gate_edges >= start - delay) & (gate_edges < stop - delay))
    return max(0, int(expected) - int(pin_edges.size)) // 2


def open_figures(t, w, vdd, start, stop):
    """VCO frequency, divider and gate swings, the drift of the gate's bias and
    each lane's runts, swallowed pulses, duty cycle and swing from START to STOP."""
    t, _ = lanes.checked_wave(t, w["v(en)"])
    inside = (t >= start) & (t <= stop)
    tank = w["v(tank_p)"] - w["v(tank_n)"]
    fvco = common.frequency(t[inside], tank[inside], 0.0)
    half = 1.0 / fvco
    figures = dict(fvco=fvco,
                   divider=peak(t, w["v(dip)"] - w["v(din)"], start, stop),
                   gate=min(peak(t, w["v(gip)"] - w["v(gin)"], start, stop),
                            peak(t, w["v(gqp)"] - w["v(gqn)"], start, stop)),
                   lanes={})
    for lane, pin in lanes.LANES.items():
        v = w[f"v({pin})"]
        positive, negative = (w[f"v({name})"] for name in lanes.GATE_OUTPUTS[lane])
        runts = lanes.count_runts(t, v, vdd, half, start, stop)
        swallowed = swallowed_pulses(t, positive - negative, v, vdd / 2, start, stop)
        try:
            duty = lanes.duty_pct(t[inside], v[inside], vdd / 2)
        except MeasureError:
            duty = None
        figures["lanes"][lane] = dict(runts=runts, swallowed=swallowed, duty=duty,
                                      low=float(v[inside].min()), high=float(v[inside].max()))
    figures["errors"] = sum(x["runts"] + x["swallowed"] for x in figures["lanes"].values())

    # the gate's bias mirror over the first and last 2 ns
    first = lanes.mean_level(t, w["v(ibg)"], start, start + 2e-9)
    last = lanes.mean_level(t, w["v(ibg)"], stop - 2e-9, stop)
    figures["bias_drift"] = last - first
    return figures


def judged(figures, bounds=JUDGED_GHZ):
    """Bands whose VCO lies within BOUNDS, in order of frequency."""
    inside = [band for band, f in figures.items() if bounds[0] <= f["fvco"] / 1e9 <= bounds[1]]
    return sorted(inside, key=lambda band: figures[band]["fvco"])


def open_run(bands=BANDS):
    """Every band of BANDS with the gate open from OPEN_AT."""
    _, vdd, _ = common.corner()
    windows = band_windows(bands)
    stop = max(end for _, end in windows.values())
    t, w = run(bands, [(0.0, 0), (OPEN_AT, 1)], stop, START - 2e-9, "open")
    return {band: open_figures(t, w, vdd, *window) for band, window in windows.items()}


def sweep_run(band, fvco):
    _, vdd, _ = common.corner()
    period = 2.0 / fvco
    edges = sweep_edges(fvco)
    stop = edges[-1] + lanes.RUNT_HOLD * period + 1e-9
    steps = [(0.0, 0)] + [(moment, (k + 1) % 2) for k, moment in enumerate(edges)]
    t, w = run([band], steps, stop, RUNT_START - 2e-9, f"sweep_b{band}")
    parts = [lanes.sweep_judge(t, w, vdd, period, edges, RUNT_START, 0, f"band {band} sweep")]
    sweep = lanes.Sweep(OFFSETS, 1, False)
    figures = lanes.runt_figures(parts, sweep, fvco / 2e9)
    figures["sweep_errors"] = lanes.sweep_error_count(figures, sweep)
    figures["reasons"] = lanes.sweep_errors(figures, sweep)
    return figures


def describe(band, f):
    lane_text = ", ".join(
        f"{lane} {x['low']:.2f} to {x['high']:.2f} V"
        + (f" at {x['duty']:.2f} %" if x["duty"] is not None else ", no whole cycle")
        + (f", {x['runts']} runts" if x["runts"] else "")
        + (f", {x['swallowed']} swallowed" if x["swallowed"] else "")
        for lane, x in f["lanes"].items())
    return (f"# band {band}: VCO {f['fvco'] / 1e9:.4f} GHz, divider {f['divider']:.3f} V, "
            f"gate {f['gate']:.3f} V differential peak, gate bias drift "
            f"{1e3 * f['bias_drift']:+.1f} mV; lanes {lane_text}")


# ------------------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------------------
def main():
    name, vdd, temp = common.corner()
    print(f"# corelanes {name}, vdd {vdd} V, {temp:g} C, divider {common.divider_view()}, "
          f"vtune {vdd / 2:.3f} V, gate open from {OPEN_AT * 1e9:g} ns, bands 0 to 7 "
          f"{SPAN * 1e9:g} ns each from {START * 1e9:g} ns, the last {WINDOW * 1e9:g} ns judged")
    opened = open_run()
    bands = judged(opened)
    for band, figures in opened.items():
        print(describe(band, figures) + ("" if band in bands else "; not judged"))
    if not bands:
        raise MeasureError(f"no band within {JUDGED_GHZ[0]} to {JUDGED_GHZ[1]} GHz")
    swept = sorted({bands[0], bands[-1]})
    sweeps = dict(zip(swept, common.in_order(
        [partial(sweep_run, b, opened[b]["fvco"]) for b in swept], lanes.workers())))

    open_errors = sum(opened[b]["errors"] for b in bands)
    for band, figures in sweeps.items():
        print(f"# band {band} sweep, {OFFSETS} offsets each way: {figures['runt_pulses']} runts "
              f"({figures['swallowed_pulses']} swallowed), narrowest "
              f"{figures['min_pulse_pct']:.1f} % of a half period, "
              f"{figures['rest_errors']} lanes not at rest, {figures['late_openings']} late "
              f"openings, offsets within {figures['offset_gap_pct']:.2f} % of a period")
        for reason in figures["reasons"]:
            print(f"# band {band} sweep: {reason}")
    sweep_runts = sum(f["runt_pulses"] for f in sweeps.values())
    sweep_errors = sum(f["sweep_errors"] for f in sweeps.values())
    duties = [x["duty"] for b in bands for x in opened[b]["lanes"].values()]

    common.emit("bands_judged", len(bands))
    common.emit("fvco_low_ghz", opened[bands[0]]["fvco"] / 1e9)
    common.emit("fvco_high_ghz", opened[bands[-1]]["fvco"] / 1e9)
    common.emit("gate_peak_v", min(opened[b]["gate"] for b in bands))
    common.emit("open_errors", open_errors)
    if None in duties:
        print("# lane_duty_pct not given: a lane has no whole cycle in its window")
    else:
        common.emit("lane_duty_pct", lanes.worst_duty(duties))
    common.emit("sweep_runts", sweep_runts)
    common.emit("sweep_errors", sweep_errors)
    common.emit("lane_errors", open_errors + sweep_runts + sweep_errors)


if __name__ == "__main__":
    main()
