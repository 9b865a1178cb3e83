# ==============================================================================
#  pump_deck.py         PFD, pump and filter decks, DC sweep of VT_WIN
# ==============================================================================
import numpy as np

from . import common

CIRCUITS = ["circuits/pfd.sp", "circuits/pw_det.sp", "circuits/cp.sp", "circuits/lf.sp",
            "circuits/vt_win.sp", "circuits/bias.sp"]
KIT_CELLS = ["sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_inv_1",
             "sg13g2_inv_2", "sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_dlygate4sd3_1",
             "sg13g2_nand2_2", "sg13g2_nor2_2"]

F_REF = 125e6
PERIOD = 1.0 / F_REF
EDGE = 30e-12
START = 2e-9


# ------------------------------------------------------------------------------
#  DC figures
# ------------------------------------------------------------------------------
def worst_mismatch_pct(v, i_up, i_dn, low, high):
    """Largest |UP - DN| over their mean, in percent, for V in [LOW, HIGH]."""
    v, i_up, i_dn = (np.asarray(x, float) for x in (v, i_up, i_dn))
    inside = (v >= low - 1e-9) & (v <= high + 1e-9)
    if inside.sum() < 2 or not (np.all(i_up[inside] > 0) and np.all(i_dn[inside] > 0)):
        raise common.MeasureError("pump currents missing or of the wrong sign")
    mismatch = 200.0 * (i_up[inside] - i_dn[inside]) / (i_up[inside] + i_dn[inside])
    return float(np.max(np.abs(mismatch)))


def threshold(sweep, out, level):
    """The single input at which OUT crosses LEVEL."""
    found = common.crossings(sweep, out, level, "both")
    if found.size != 1:
        raise common.MeasureError(f"{found.size} comparator transitions, expected one")
    return float(found[0])


# ------------------------------------------------------------------------------
#  Stimulus
# ------------------------------------------------------------------------------
def pwl(name, node, events, initial=0):
    """Voltage source stepping between 0 and vdd at the (time, high) EVENTS."""
    vdd_expr = "{vdd}"
    points = [f"0 {vdd_expr if initial else 0}"]
    level = initial
    for time, high in events:
        if bool(high) == bool(level):
            continue
        before, after = ("0", vdd_expr) if high else (vdd_expr, "0")
        points.append(f"{time:.6e} {before} {time + EDGE:.6e} {after}")
        level = high
    return f"{name} {node} 0 pwl({' '.join(points)})"


def clock_events(rises):
    events = []
    for rise in rises:
        events += [(rise, 1), (rise + PERIOD / 2, 0)]
    return events


def driver(node, source, supply="vdb"):
    """Two kit inverters from an ideal step to NODE: real edges and source impedance."""
    return (f"xd1_{node} {node}_n {source} {supply} 0 sg13g2_inv_1\n"
            f"xd2_{node} {node} {node}_n {supply} 0 sg13g2_inv_2")


def supplies():
    return "\n".join([
        "vdut vdd 0 {vdd}",
        "vdb  vdb 0 {vdd}",
        "ibias pbias 0 20u",
        "* bench mirror standing in for BIAS",
        "xpbias pbias pbias vdb vdb sg13_lv_pmos w=8u l=1u ng=2",
        "xpcp   ib_cp pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2",
        "xpvt   ib_vt pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2",
    ])


def loop_core(ref_rises, fb_rises, preset_release=None):
    """PFD, PW_DET and CP with the loop's loads, clocks from kit drivers.

    wide drives freeze directly, as the LOCKED state does through one logic gate.
    """
    return "\n".join([
        pwl("vref_s", "ref_s", clock_events(ref_rises)),
        pwl("vfb_s", "fb_s", clock_events(fb_rises)),
        driver("ref", "ref_s"),
        driver("fb", "fb_s"),
        "* BB_FLOP and BB_TRIM input as loads",
        "xbb bb_q bb_qn fb ref_l vdb vdb 0 sg13g2_dfrbp_1",
        "xbt ref_l ref vdb 0 sg13g2_inv_1",
        "cw_ref ref 0 20f",
        "cw_fb fb 0 20f",
        pwl("vpre_s", "pre_s", [(preset_release, 0)] if preset_release else [],
            initial=int(preset_release is not None)),
        driver("preset", "pre_s"),
        pwl("vclr_l", "clr_l_s", [(START - 1.5e-9, 0)], initial=1),
        driver("clr_l", "clr_l_s"),
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xpw up dn clr_l wide vdd 0 pw_det",
        "xcp up upb dn dnb vtune wide preset ib_cp vdd 0 cp",
        "cw_wide wide 0 4f",
    ])


def vtune_loads():
    return "\n".join([
        "xlf vtune 0 lf",
        "xvt vtune vt_low vt_high ib_vt vdd 0 vt_win",
        "* VCO varactor gate as a small MIM",
        "xvar vtune 0 cap_cmim w=2u l=2u",
        "cw_vtune vtune 0 40f",
        "cw_vt_low vt_low 0 4f",
        "cw_vt_high vt_high 0 4f",
    ])


def deck(title, body, control, supply=None):
    return "\n".join([
        title,
        common.header_text(),
        common.netlist_text(CIRCUITS, kit_cells=KIT_CELLS),
        supplies() if supply is None else supply,
        body,
        ".options method=trap",
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
#  DC sweep
# ------------------------------------------------------------------------------
def run_dc(workdir, vdd):
    body = "\n".join([
        "vo_up o_up 0 0.6",
        "vo_dn o_dn o_up 0",
        "xup vdd 0 0 vdd o_up 0 0 ib_cp vdd 0 cp",
        "xdn 0 vdd vdd 0 o_dn 0 0 ib_dn vdd 0 cp",
        "xpdn ib_dn pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2",
        "xpre 0 vdd 0 vdd o_pre vdd vdd ib_pre vdd 0 cp",
        "xppre ib_pre pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2",
        "xlfp o_pre 0 lf",
        "vsweep vtune 0 0.6",
        "xvt vtune vt_low vt_high ib_vt vdd 0 vt_win",
    ])
    control = "\n".join([
        "op",
        "print v(o_pre)",
        "dc vo_up 0.2 1.0 0.01",
        "wrdata pump_cp.txt i(vo_dn) i(vo_up)",
        "dc vsweep 0.2 1.0 0.001",
        "wrdata pump_vt_up.txt v(vt_low) v(vt_high)",
        "dc vsweep 1.0 0.2 -0.001",
        "wrdata pump_vt_down.txt v(vt_low) v(vt_high)",
    ])
    log = common.run_ngspice(deck("* pump dc", body, control), workdir, "pump_dc")
    preset = common.read_measures(log, ["v(o_pre)"])["v(o_pre)"]

    v, (i_dn_source, i_total) = common.read_wrdata(workdir / "pump_cp.txt", 2)
    i_dn = -i_dn_source
    i_up = i_total - i_dn_source
    mid = float(np.interp(vdd / 2, v, i_up)), float(np.interp(vdd / 2, v, i_dn))
    mismatch = worst_mismatch_pct(v, i_up, i_dn, 0.3, vdd - 0.3)

    thresholds = {}
    for direction in ("up", "down"):
        sweep, (low, high) = common.read_wrdata(workdir / f"pump_vt_{direction}.txt", 2)
        thresholds[f"vt_low_{direction}"] = threshold(sweep, low, vdd / 2)
        thresholds[f"vt_high_{direction}"] = threshold(sweep, high, vdd / 2)
    return preset, mid, mismatch, thresholds
