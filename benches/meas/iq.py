# ==============================================================================
#  iq.py                quadrature error from the VCO to the pins
# ==============================================================================
import numpy as np

from . import common, lanes, vco
from .common import MeasureError

FILES = ["circuits/vco.sp", "circuits/vco_coil.sp", "circuits/amp_det.sp",
         "circuits/cml_div2.sp", "circuits/out_gate.sp", "circuits/c2c.sp", "circuits/drv.sp"]
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2"]
PINS = ("clk_i", "clk_q", "clk_ib", "clk_qb")
PAIRS = (("clk_i", "clk_q"), ("clk_q", "clk_ib"), ("clk_ib", "clk_qb"))

BIAS_CURRENT = 20e-6         # A, each bias mirror output
PIN_LOAD = 150e-15           # F on each clock pin
DIVIDER_ROUTE = 16e-15       # F on each divider output, 80 um to the gate and buffers
FB_ROUTE = 8e-15             # F on C2C_FB and its dummy, 40 um
TANK_ROUTE = 10e-15          # F on each tank side, 50 um to the divider

# ------------------------------------------------------------------------------
#  Tuning
# ------------------------------------------------------------------------------
# The bench runs the top of the range alone, a VCO at 4.1 GHz. The pin errors
# are skews of a few ps, so in degrees they grow with frequency, and runs at
# 3.9, 4.0 and 4.1 GHz without mismatch gave the largest error at 4.1 GHz at
# every corner.
# Band and vtune come from the vco bench's band table at tt and from the loop
# bench's lock-point preset with the vco bench's gain at slow and fast. The
# whole deck loads the tank a little more, and the run checks where the VCO
# lands.
TUNING = {
    "tt":   (4.1e9, 6, 0.625),
    "slow": (4.1e9, 6, 0.765),
    "fast": (4.1e9, 6, 0.570),
}
# Mismatch alone moved the VCO by up to 1.2 % over 30 samples at tt, since
# the run holds band and vtune where a locked loop would retune them.
FREQUENCY_TOLERANCE = 0.02   # share of the target the VCO may miss by

# ------------------------------------------------------------------------------
#  Run timing
# ------------------------------------------------------------------------------
# The tank common mode rises as the VCO starts and recovers with a time
# constant near 7 ns, and the pin errors follow it. Read from 20 ns, the error
# at tt was still 0.12 deg from its settled value, and from 30 ns within 0.01 deg.
SETTLE = 30e-9               # s from the kick to the window
WINDOW = 5e-9                # s judged, ten output cycles
RECORD_MARGIN = 0.5e-9
STEP = 4e-12                 # s, 61 points a cycle at 4.1 GHz
KICK_HIGH = 0.85             # share of vdd on div_ip at the start
KICK_LOW = 0.65


# ------------------------------------------------------------------------------
#  Waveform measurements
# ------------------------------------------------------------------------------
def pin_edges(t, v, start, stop=None):
    """Rising crossings of V at its mid-swing between START and STOP."""
    t, v = lanes.checked_wave(t, v)
    stop = t[-1] if stop is None else stop
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    level = 0.5 * (v[inside].max() + v[inside].min())
    return common.crossings(t[inside], v[inside], level, "rise")


def output_period(edges, min_edges=4):
    """Mean period of a train of rising edges."""
    edges = np.asarray(edges, float)
    if edges.size < min_edges:
        raise MeasureError(f"only {edges.size} rising edges, {min_edges} needed")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def phase_error(leading, lagging, period, spacing=90.0):
    """Mean phase of LAGGING behind LEADING, less SPACING, in degrees. Each edge of
    LAGGING is taken against the last edge of LEADING before it."""
    leading = np.asarray(leading, float)
    lagging = np.asarray(lagging, float)
    if not (np.isfinite(period) and period > 0):
        raise MeasureError("bad output period")
    phases = []
    for edge in lagging:
        before = leading[leading <= edge]
        if before.size and edge - before[-1] < period:
            phases.append(360.0 * (edge - before[-1]) / period)
    if len(phases) < 2:
        raise MeasureError(f"only {len(phases)} lagging edges follow a leading edge")
    return float(np.mean(phases)) - spacing


def pin_errors(t, waves, start, stop=None):
    """Phase errors of I to Q, Q to Ib and Ib to Qb, then Qb to I, from WAVES by pin."""
    edges = {pin: pin_edges(t, waves[pin], start, stop) for pin in PINS}
    period = output_period(edges["clk_i"])
    errors = {f"{a}_{b}": phase_error(edges[a], edges[b], period) for a, b in PAIRS}
    errors["clk_qb_clk_i"] = phase_error(edges["clk_qb"], edges["clk_i"], period)
    return errors, period


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    values = [float(value) for value in errors]
    if not values or not all(np.isfinite(values)):
        raise MeasureError(f"bad phase errors {errors!r}")
    return max(values, key=abs)


def rail_swing(v, vdd, start_index=0, margin=0.1):
    """True when V reaches within MARGIN of vdd of both rails."""
    v = np.asarray(v, float)[start_index:]
    return bool(v.min() < margin * vdd and v.max() > (1 - margin) * vdd)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def tuning(corner_name):
    """VCO frequency, band and vtune of the corner's run."""
    if corner_name not in TUNING:
        raise MeasureError(f"no VCO tuning for corner {corner_name}")
    return TUNING[corner_name]


def band_levels(band, vdd):
    return [bit * vdd for bit in vco.band_bits(band)]


def run_control():
    vectors = "v(tank_p) v(tank_n) " + " ".join(f"v({pin})" for pin in PINS)
    return f""".control
save {vectors}
tran {STEP} {SETTLE + WINDOW} {SETTLE - RECORD_MARGIN} {STEP}
wrdata iq.txt {vectors}
.endc"""


def core_deck(title, band, vtune, vdd, control, enable="{vdd}", tank_kick=True):
    """The tank, detector, divider, gates, lanes and pins as in synth_core, with
    the VCO enable at ENABLE and the gates held open."""
    levels = band_levels(band, vdd)
    netlist = common.netlist_text(FILES, kit_cells=KIT_CELLS)
    kick = ("ikick vss tank_p pulse(0 1m 0 20p 20p 30p 1)" if tank_kick
            else "* no tank kick: the VCO is off")
    return f"""* {title}
{common.header_text()}
{netlist}

.param vb0={levels[0]} vb1={levels[1]} vb2={levels[2]} vtune={vtune}
.options method=trap

* supplies and bias mirror outputs
vsup vdd 0 {{vdd}}
vss vss 0 0
iib_vco vdd ib_vco {BIAS_CURRENT}
iib_amp vdd ib_amp {BIAS_CURRENT}
iib_div vdd ib_div {BIAS_CURRENT}
iib_gate_i vdd ib_gate_i {BIAS_CURRENT}
iib_gate_q vdd ib_gate_q {BIAS_CURRENT}

* controls through 1 kOhm
ven en_s vss {enable}
xren en_s en_vco vss rppd w=0.5u l=1.9u
vb0 b0_s vss {{vb0}}
vb1 b1_s vss {{vb1}}
vb2 b2_s vss {{vb2}}
xrb0 b0_s b0 vss rppd w=0.5u l=1.9u
xrb1 b1_s b1 vss rppd w=0.5u l=1.9u
xrb2 b2_s b2 vss rppd w=0.5u l=1.9u

* vtune: loop filter C2 fed through 200 Ohm
vvt vt_s vss {{vtune}}
xrvt vt_s vtune vss rppd w=2u l=1.5u
xc2 vtune vss cap_cmim w=38u l=38u

* oscillator, coil, detector and divider
xvco tank_p tank_n vtune b0 b1 b2 en_vco ib_vco vdd vss vco
xcoil tank_p tank_n vss vco_coil
xamp tank_p tank_n amp_ok ib_amp vdd vss amp_det
cload_amp amp_ok vss 5f
cw_div_p tank_p vss {TANK_ROUTE:g}
cw_div_n tank_n vss {TANK_ROUTE:g}
xdiv tank_p tank_n div_ip div_in div_qp div_qn ib_div vdd vss cml_div2
cr_ip div_ip vss {DIVIDER_ROUTE:g}
cr_in div_in vss {DIVIDER_ROUTE:g}
cr_qp div_qp vss {DIVIDER_ROUTE:g}
cr_qn div_qn vss {DIVIDER_ROUTE:g}

* start-up kick, 50 fC into one side, and the master started apart, because
* the deck is otherwise symmetric
{kick}
.ic v(div_ip)={KICK_HIGH * vdd:.3f} v(div_in)={KICK_LOW * vdd:.3f}

* feedback buffer and its dummy
xc2c_fb div_ip div_in mmd_clk vdd vss c2c
xc2c_dm div_qp div_qn dummy_clk vdd vss c2c
cw_fb mmd_clk vss {FB_ROUTE:g}
cw_dm dummy_clk vss {FB_ROUTE:g}
xfb_ld fb_ld mmd_clk vdd vss sg13g2_inv_2
xdm_ld dm_ld dummy_clk vdd vss sg13g2_inv_2

* gate enable held on through a logic inverter pair
ven_gate en_g vss {{vdd}}
xeni1 en_m en_g vdd vss sg13g2_inv_1
xeni2 gate_en en_m vdd vss sg13g2_inv_1

* gates, lanes and pins
xgate_i div_ip div_in gate_ip gate_in gate_en ib_gate_i vdd vss out_gate
xgate_q div_qp div_qn gate_qp gate_qn gate_en ib_gate_q vdd vss out_gate
xc2c_i  gate_ip gate_in lane_i  vdd vss c2c
xc2c_ib gate_in gate_ip lane_ib vdd vss c2c
xc2c_q  gate_qp gate_qn lane_q  vdd vss c2c
xc2c_qb gate_qn gate_qp lane_qb vdd vss c2c
xdrv_i  lane_i  clk_i  vdd vss drv
xdrv_ib lane_ib clk_ib vdd vss drv
xdrv_q  lane_q  clk_q  vdd vss drv
xdrv_qb lane_qb clk_qb vdd vss drv
""" + "\n".join(f"cpin_{pin} {pin} vss {PIN_LOAD:g}" for pin in PINS) + f"""

{control}
.end
"""


def iq_deck(band, vtune, vdd):
    return core_deck("iq bench", band, vtune, vdd, run_control())


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------
def judge(work, frequency, vdd):
    t, columns = common.read_wrdata(work / "iq.txt", 2 + len(PINS))
    tank = columns[0] - columns[1]
    waves = dict(zip(PINS, columns[2:]))
    measured = common.frequency(t, tank, 0.0, start=SETTLE)
    if abs(measured / frequency - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"VCO at {measured / 1e9:.4f} GHz, "
                           f"{frequency / 1e9:.1f} GHz wanted")
    late = int(np.searchsorted(t, SETTLE))
    for pin in PINS:
        if not rail_swing(waves[pin], vdd, late):
            raise MeasureError(f"{pin} does not swing rail to rail")
    errors, period = pin_errors(t, waves, SETTLE)
    if abs(period * measured / 2 - 1) > 0.005:
        raise MeasureError(f"pins at {1e-9 / period:.4f} GHz, not half the VCO's "
                           f"{measured / 1e9:.4f} GHz")
    tank_swing = 0.5 * (tank[late:].max() - tank[late:].min())
    return errors, measured, tank_swing


def main():
    name, vdd, _ = common.corner()
    work = common.work_dir("iq")
    frequency, band, vtune = tuning(name)
    (work / "iq.txt").unlink(missing_ok=True)
    common.run_ngspice(iq_deck(band, vtune, vdd), work, "iq")

    errors, measured, tank_swing = judge(work, frequency, vdd)
    print(f"# band {band}, vtune {vtune} V: VCO {measured / 1e9:.4f} GHz, "
          f"tank {1e3 * tank_swing:.0f} mV differential peak")
    for pair, error in errors.items():
        print(f"# {pair}: {error:+.4f} deg")
    common.emit("fvco_ghz", measured / 1e9)
    common.emit("error_deg_qb_i", errors["clk_qb_clk_i"])
    common.emit("error_deg", worst_error(errors[f"{a}_{b}"] for a, b in PAIRS))
