# ==============================================================================
#  loop.py              closed loop: behavioural and transistor decks
# ==============================================================================
import os
import resource
import subprocess
from pathlib import Path

import numpy as np

from . import common, cosim
from .common import MeasureError

F_REF = 125e6
T_REF = 1.0 / F_REF
FRACTION = 16384
N_DIV = 16 + FRACTION / 65536
STOP = 1.1e-6
START_ERROR = 100e-12
LOCK_CYCLES = 25
LOCK_PHASE = 20e-12
LOCK_PPM = 100.0
# rst_n is held until clk_fb has run a few cycles, because the logic's
# asynchronous reset acts only on an edge or while a clock runs
RESET_RELEASE = 30e-9
PUMP_RELEASE = 60e-9

# ------------------------------------------------------------------------------
#  Lock judgement
# ------------------------------------------------------------------------------
def phase_errors(ref_edges, fb_edges):
    """clk_fb minus clk_ref for every reference edge with a feedback edge within half a period."""
    ref_edges = np.asarray(ref_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or feedback edges")
    times, errors = [], []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < T_REF / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no feedback edge near any reference edge")
    return np.array(times), np.array(errors)


def lock_verdict(times, errors, out_edges, target_hz, stop):
    """1 when the last LOCK_CYCLES reference cycles hold phase and the mean output frequency."""
    window = stop - LOCK_CYCLES * T_REF
    last = np.asarray(errors)[np.asarray(times) >= window]
    if last.size < LOCK_CYCLES - 1:
        return 0, float("nan"), float("nan")
    out_edges = np.asarray(out_edges, float)
    out_edges = out_edges[out_edges >= window]
    if out_edges.size < 3:
        return 0, float(np.max(np.abs(last))), float("nan")
    freq = (out_edges.size - 1) / (out_edges[-1] - out_edges[0])
    ppm = (freq / target_hz - 1.0) * 1e6
    worst = float(np.max(np.abs(last)))
    locked = int(worst < LOCK_PHASE and abs(ppm) < LOCK_PPM)
    return locked, worst, ppm


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
#  Behavioural deck
# ------------------------------------------------------------------------------
BEHAVIOURAL = Path(__file__).resolve().parents[1] / "behavioural"


def behavioural_top(fraction, gain, trim):
    return "\n".join([
        "`timescale 1ps/1fs",
        "module beh_top (input logic [2:0] din, output logic [3:0] dout);",
        "  logic clk_fb, up, dn, bb, mod15, mod17, ref_lost;",
        "  logic [6:0] dtc_code, trim_code;",
        "  plant plant (.vco(din[2]), .clk_ref(din[1]), .mod15(mod15), .mod17(mod17),",
        "               .dtc_code(dtc_code), .clk_fb(clk_fb), .up(up), .dn(dn), .bb(bb));",
        "  fb_domain core (.clk_fb(clk_fb), .clk_ref(din[1]), .bb(bb), .rst_n(din[0]),",
        f"      .fraction(16'({fraction})), .gain_preset(12'({gain})), .lms_step(4'(8)),",
        f"      .trim_preset(7'({trim})), .lms_en(1'b0), .servo_en(1'b0), .preset_load(1'b0),",
        "      .armed(1'b1), .lost_clear(1'b0), .mod15(mod15), .mod17(mod17),",
        "      .dtc_code(dtc_code), .trim_code(trim_code), .dtc_gain(), .ref_lost(ref_lost));",
        "  assign dout = {up, dn, clk_fb, ref_lost};",
        "endmodule",
        "",
    ])


def build_top(run_dir, name, text):
    """Compile a bench top NAME around the clk_fb logic and the behavioural plant."""
    top = run_dir / f"{name}.sv"
    top.write_text(text)
    vvp = run_dir / f"{name}.vvp"
    vvp.unlink(missing_ok=True)
    rtl = [str(f) for f in sorted((common.ROOT / "rtl").glob("*.sv"))]
    proc = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(vvp), str(top),
                           str(BEHAVIOURAL / "plant.sv"), *rtl], capture_output=True, text=True)
    if proc.returncode != 0 or not vvp.exists():
        raise MeasureError(f"iverilog failed: {proc.stderr.strip()[:400]}")
    return vvp


def behavioural_deck(vvp, vdd, f_centre, kvco, vtune0, ref_delay, stop, release):
    """VCO as a controlled digital oscillator, pump and filter as ideal elements."""
    low, high = 0.0, vdd
    return "\n".join([
        "behavioural loop",
        "* ==============================================================================",
        "*  behavioural loop     ideal VCO, pump and filter around the real logic",
        "* ==============================================================================",
        f".param vdd={vdd}",
        f"vref ref 0 pulse(0 {vdd} {ref_delay:.6e} 20p 20p {T_REF / 2:.6e} {T_REF:.6e})",
        f"vrst rst 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 20e-12:.6e} {vdd})",
        "aadc [ref rst] [d_ref d_rst] adc",
        f".model adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
        "avco vtune d_vco vco",
        f".model vco d_osc cntl_array=[{low} {high}] "
        f"freq_array=[{f_centre + kvco * (low - vtune0):.6e} {f_centre + kvco * (high - vtune0):.6e}] "
        "duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12",
        "alogic [d_vco d_ref d_rst] [d_up d_dn d_fb d_lost] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        "adac [d_up d_dn d_fb d_lost] [up dn clk_fb ref_lost] dac",
        f".model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p",
        f"vrun run 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} 1)",
        "bcp 0 vtune i=160u*v(run)*(v(up)-v(dn))/{vdd}",
        "r1 vtune n1 10.9k",
        "c1 n1 0 26.3p",
        "c2 vtune 0 2.2p",
        f".ic v(vtune)={vtune0} v(n1)={vtune0}",
        ".options method=trap",
        ".control",
        f"tran 5p {stop:.6e} uic",
        "wrdata loop.txt v(ref) v(clk_fb) v(vtune)",
        ".endc",
        ".end",
        "",
    ])


def reference_delay(fb_edges, release, lead=START_ERROR):
    """Delay of the reference pulse that puts its edges LEAD ahead of clk_fb after RELEASE."""
    fb_edges = np.asarray(fb_edges, float)
    later = fb_edges[fb_edges > release]
    if later.size < 2:
        raise MeasureError("no feedback edges after the pump's release")
    return float((later[0] - lead) % T_REF)


def run_behavioural(stop=STOP):
    name, vdd, _ = common.corner()
    run_dir = common.work_dir("loop_behavioural")
    gain = int(round(492.3 / 7.8 * 16))
    vvp = build_top(run_dir, "beh_top", behavioural_top(FRACTION, gain, 64))
    f_vco = 2 * N_DIV * F_REF

    # pre-run with the pump frozen finds the feedback phase
    release = PUMP_RELEASE
    deck = behavioural_deck(vvp, vdd, f_vco, 250e6, 0.6, 0.0, release + 2 * T_REF, 1.0)
    common.run_ngspice(deck, run_dir, "loop_presim")
    t, (ref, fb, vtune) = common.read_wrdata(run_dir / "loop.txt", 3)
    delay = reference_delay(common.crossings(t, fb, vdd / 2), release)

    deck = behavioural_deck(vvp, vdd, f_vco, 250e6, 0.6, delay, stop, release)
    common.run_ngspice(deck, run_dir, "loop_behavioural")
    t, (ref, fb, vtune) = common.read_wrdata(run_dir / "loop.txt", 3)
    return t, ref, fb, vtune, vdd


# ------------------------------------------------------------------------------
#  Start near lock
# ------------------------------------------------------------------------------
# The pump stays frozen while the oscillator and dividers start. At PROBE the
# control script measures the last clk_fb edge, moves the reference's phase so
# that its edges lead clk_fb by START_ERROR, and releases the pump half a
# reference period after the next-but-one reference edge.
PROBE = 80e-9
# the transistor oscillator waits for the bias (50 ns at tt, 70 ns at slow)
# and then needs about 40 ns to settle
TRANSISTOR_PROBE = {"tt": 100e-9, "slow": 140e-9, "fast": 100e-9}
REF_RISE = 200e-12


def reference_lines(vdd):
    """125 MHz trapezoid from 50 ohm into the pad, its phase set by node tdn."""
    phase = f"((time - v(tdn)) * {F_REF:g} - floor((time - v(tdn)) * {F_REF:g}))"
    edge = REF_RISE * F_REF
    return [
        "vtd tdn 0 dc 0",
        "rtd tdn 0 1meg",
        f"bref ref_src 0 v = {vdd} * max(0, min(1, min({phase} / {edge:g}, "
        f"({0.5 + edge:g} - {phase}) / {edge:g})))",
        "rref ref_src ref_in 50",
        "cpad ref_in 0 1p",
        f"vfreeze freeze 0 dc {vdd}",
    ]


def control_lines(vdd, stop, max_step, vectors, data_file, probe=PROBE, lead=START_ERROR):
    # the trapezoid crosses half supply half an edge after its phase origin
    return [
        ".options method=trap",
        ".control",
        "save " + " ".join(v[2:-1] if v.startswith("v(") else v for v in vectors),
        f"stop when time > {probe:g}",
        f"tran 1p {stop:.6e} 0 {max_step:g} uic",
        f"meas tran tfb when v(clk_fb)={vdd / 2:g} rise=last",
        f"meas tran tref when v(clk_ref)={vdd / 2:g} rise=last",
        f"let receiver = (tref - {REF_RISE / 2:g}) - {T_REF:g} * floor((tref - {REF_RISE / 2:g}) / {T_REF:g})",
        f"let td = tfb - {lead + REF_RISE / 2:g} - receiver",
        "print receiver",
        "alter @vtd[dc] = td",
        f"let trel = tfb + {2.5 * T_REF:g}",
        "print trel",
        "delete all",
        "stop when time > $&trel",
        "resume",
        "delete all",
        "alter @vfreeze[dc] = 0",
        "resume",
        f"wrdata {data_file} " + " ".join(vectors),
        "rusage totiter traniter tranpoints",
        ".endc",
        ".end",
        "",
    ]


# the two planned stops print these, and nothing else may interrupt the run
STOP_MESSAGES = ("simulation interrupted", "pause requested")


def release_time(log):
    return common.read_measures(log, ["trel"])["trel"]


# ------------------------------------------------------------------------------
#  Transistor deck
# ------------------------------------------------------------------------------
CIRCUITS = common.ROOT / "circuits"
TOP = CIRCUITS / "synth_core.sp"
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4", "sg13g2_dfrbp_1", "sg13g2_dlygate4sd3_1", "sg13g2_nand2_2", "sg13g2_inv_8",
             "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_nor2_2",
             "sg13g2_or2_1")
MAX_STEP = 4.5e-12
# d_cosim's vector runs from the top bit down; synth_core's ports run from bit 0 up
LOGIC_OUTPUTS = (["mod15", "mod17"] + [f"d{bit}" for bit in range(6, -1, -1)]
                 + [f"t{bit}" for bit in range(6, -1, -1)] + ["ref_lost"])
CORE_CODE_PORTS = (["mod15", "mod17"] + [f"d{bit}" for bit in range(7)]
                   + [f"t{bit}" for bit in range(7)])

# DTC codes per divider-input period at 2.03125 GHz, from the dtc bench of each
# corner (schematic); the gain preset is this in 8.4 format.
DTC_CODES_PER_PERIOD = {"tt": 60.43, "slow": 36.22, "fast": 96.45}
TRIM_PRESET = 64
RUN_FOLDER = "loop"
FIRST_BAND = 5


def leaf_files():
    return sorted(str(p) for p in CIRCUITS.glob("*.sp") if p != TOP)


def transistor_deck(vvp, vdd, preset, stop, name):
    """synth_core on transistors with the logic in d_cosim."""
    band = preset["band"]
    bits = ["vdd" if band >> k & 1 else "0" for k in range(3)]
    vtune = preset["vtune"]
    return "\n".join([
        f"{name}: whole transistor loop with the logic in d_cosim",
        "* ==============================================================================",
        "*  loop deck            synth_core on transistors, logic co-simulated",
        "* ==============================================================================",
        common.header_text(),
        common.netlist_text(leaf_files(), kit_cells=KIT_CELLS),
        f".include {TOP}",
        "",
        "* supply ramp and reference",
        "vsup vdd 0 pwl(0 0 2n {vdd})",
        *reference_lines(vdd),
        "",
        "* lane loads",
        *[f"cl_{lane} {lane} 0 150f" for lane in ("clk_i", "clk_q", "clk_ib", "clk_qb")],
        "",
        "* sequencer outputs held at their ACQUIRE values",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 30e-12:.6e} {vdd})",
        "xcore ref_in clk_i clk_q clk_ib clk_qb vtune clk_ref clk_fb bb",
        "+ " + " ".join(CORE_CODE_PORTS),
        f"+ vdd vdd {' '.join(bits)} vdd freeze 0 0",
        "+ amp_ok vt_low vt_high wide vdd 0 synth_core",
        "",
        "* logic",
        *cosim.netlist_lines(vvp, ["clk_fb", "clk_ref", "bb", "rst_n"], LOGIC_OUTPUTS, vdd),
        "",
        "* The kit MIM hides its plate behind 55 mOhm (node 1), so the preset",
        "* must reach that node as well or uic empties the filter at once.",
        f".ic v(vtune)={vtune} v(xcore.xlf.mid)={vtune}",
        f".ic v(xcore.xlf.xc1.1)={vtune} v(xcore.xlf.xc2.1)={vtune}",
        "* unequal starts for the tank and for the divider, which a symmetric",
        "* deck leaves at its balanced point",
        ".ic v(xcore.tank_p)={vdd*0.6} v(xcore.tank_n)={vdd*0.5}",
        ".ic v(xcore.div_ip)=1.0 v(xcore.div_in)=0.8",
        *control_lines(vdd, stop, MAX_STEP,
                       ["v(clk_ref)", "v(clk_fb)", "v(vtune)", "v(clk_i)", "i(vsup)"], "loop.txt",
                       probe=TRANSISTOR_PROBE[common.corner()[0]]),
    ])


def run_transistor(preset, cycles, name):
    """Whole deck from power-up; returns the waveforms and the pump's release time."""
    _, vdd, _ = common.corner()
    run_dir = common.work_dir(RUN_FOLDER)
    vvp = cosim.build(run_dir, FRACTION, preset["gain"], preset["trim"], False, False, 8)
    stop = TRANSISTOR_PROBE[common.corner()[0]] + 3 * T_REF + cycles * T_REF
    log = common.run_ngspice(transistor_deck(vvp, vdd, preset, stop, name), run_dir, name,
                             may_fail=STOP_MESSAGES)
    t, waves = common.read_wrdata(run_dir / "loop.txt", 5)
    return t, waves, release_time(log), vdd


# ------------------------------------------------------------------------------
#  Settling run: behavioural oscillator and dividers, the rest on transistors
# ------------------------------------------------------------------------------
SETTLE_CELLS = ("bias", "ref_rx", "dtc", "pfd", "pw_det", "cp", "lf", "vt_win", "bb_trim")
SETTLE_OUTPUTS = (["mmd_dac"] + [f"d{bit}" for bit in range(6, -1, -1)]
                  + [f"t{bit}" for bit in range(6, -1, -1)] + ["ref_lost"])


def settle_top(fraction, gain, trim):
    return "\n".join([
        "`timescale 1ps/1fs",
        "module settle_top (input logic [4:0] din, output logic [15:0] dout);",
        "  logic mmd_out, mod15, mod17, ref_lost;",
        "  logic [6:0] dtc_code, trim_code;",
        "  vco_dividers dividers (.vco(din[4]), .mod15(mod15), .mod17(mod17), .mmd_out(mmd_out));",
        "  fb_domain core (.clk_fb(din[3]), .clk_ref(din[2]), .bb(din[1]), .rst_n(din[0]),",
        f"      .fraction(16'({fraction})), .gain_preset(12'({gain})), .lms_step(4'(8)),",
        f"      .trim_preset(7'({trim})), .lms_en(1'b0), .servo_en(1'b0), .preset_load(1'b0),",
        "      .armed(1'b1), .lost_clear(1'b0), .mod15(mod15), .mod17(mod17),",
        "      .dtc_code(dtc_code), .trim_code(trim_code), .dtc_gain(), .ref_lost(ref_lost));",
        "  assign dout = {mmd_out, dtc_code, trim_code, ref_lost};",
        "endmodule",
        "",
    ])


SETTLE_STEP = 20e-12


def settle_deck(vvp, vdd, preset, table, stop):
    """VCO as a controlled oscillator fitted to the vco bench; DTC, PFD and pump on transistors."""
    controls = " ".join(f"{v:.4f}" for v, _ in table)
    freqs = " ".join(f"{f:.6e}" for _, f in table)
    digital_in = "d_vco d_fb d_ref d_bb d_rst"
    digital_out = " ".join(f"q_{node}" for node in SETTLE_OUTPUTS)
    vtune = preset["vtune"]
    return "\n".join([
        "settling run: fitted oscillator and dividers around transistor DTC, PFD and pump",
        "* ==============================================================================",
        "*  settling deck        behavioural VCO and dividers, the rest on transistors",
        "* ==============================================================================",
        common.header_text(),
        common.netlist_text([str(CIRCUITS / f"{c}.sp") for c in SETTLE_CELLS],
                            kit_cells=KIT_CELLS),
        "",
        "vsup vdd 0 pwl(0 0 2n {vdd})",
        *reference_lines(vdd),
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 30e-12:.6e} {vdd})",
        "",
        "* transistor part, connected as in synth_core",
        "xbias vdd ib_cp ib_win ib_3 ib_4 ib_5 ib_6 ib_7 ib_8 vdd 0 bias",
        *[f"xib{k} ib_{k} ib_{k} 0 0 sg13_lv_nmos w=2u l=1u" for k in range(3, 9)],
        "xrefrx ref_in clk_ref vdd 0 ref_rx",
        "xmmdbuf1 mmd_n mmd_dac vdd 0 sg13g2_inv_2",
        "xmmdbuf2 mmd_out mmd_n vdd 0 sg13g2_inv_2",
        "xdtc mmd_out clk_fb d0 d1 d2 d3 d4 d5 d6 vdd 0 dtc",
        "xpfd clk_ref clk_fb up upb dn dnb vdd 0 pfd",
        "xpwdet up dn 0 wide vdd 0 pw_det",
        "xcp up upb dn dnb vtune freeze 0 ib_cp vdd 0 cp",
        "xlf vtune 0 lf",
        "xvtwin vtune vt_low vt_high ib_win vdd 0 vt_win",
        "xtrim_fb clk_fb bb_clk t0 t1 t2 t3 t4 t5 t6 vdd 0 bb_trim",
        "xtrim_ref clk_ref bb_data 0 0 0 0 0 0 0 vdd 0 bb_trim",
        "xbbflop bb bb_n bb_clk bb_data vdd vdd 0 sg13g2_dfrbp_1",
        "cw_clk_fb clk_fb 0 20f",
        "cw_clk_ref clk_ref 0 20f",
        "cw_vtune vtune 0 30f",
        "cw_mmd_out mmd_out 0 8f",
        "",
        "* oscillator fitted at this corner and band, dividers in the logic",
        "avco vtune d_vco vco_fit",
        f".model vco_fit d_osc cntl_array=[{controls}] freq_array=[{freqs}] duty_cycle=0.5 "
        "init_phase=0 rise_delay=1e-12 fall_delay=1e-12",
        "aadc [clk_fb clk_ref bb rst_n] [d_fb d_ref d_bb d_rst] adc",
        f".model adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
        f"alogic [{digital_in}] [{digital_out}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10e-12',
        f"adac [{digital_out}] [{' '.join(SETTLE_OUTPUTS)}] dac",
        f".model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=25p t_fall=25p",
        "",
        f".ic v(vtune)={vtune} v(xlf.mid)={vtune}",
        f".ic v(xlf.xc1.1)={vtune} v(xlf.xc2.1)={vtune}",
        *control_lines(vdd, stop, SETTLE_STEP, ["v(clk_ref)", "v(clk_fb)", "v(vtune)"],
                       "settle.txt"),
    ])


def run_settle(preset, table, length=STOP):
    """Settling run from a START_ERROR lead, LENGTH after the pump's release."""
    _, vdd, _ = common.corner()
    run_dir = common.work_dir(RUN_FOLDER)
    vvp = build_top(run_dir, "settle_top", settle_top(FRACTION, preset["gain"], preset["trim"]))
    stop = PROBE + 3 * T_REF + length
    # Icarus cannot step back when ngspice rejects a time point; the input is
    # then taken about one step late, which the count below makes visible.
    log = common.run_ngspice(settle_deck(vvp, vdd, preset, table, stop), run_dir, "settle",
                             may_fail=("time reversal", *STOP_MESSAGES))
    reversals = log.count("time reversal")
    t, (ref, fb, vtune) = common.read_wrdata(run_dir / "settle.txt", 3)
    return t, ref, fb, vtune, release_time(log), vdd, reversals


# ------------------------------------------------------------------------------
#  Ten cycles on transistors
# ------------------------------------------------------------------------------
TEN_CYCLES = 10


def count_error(out_edges, fb_edges, n_div=N_DIV):
    """Output cycles counted between the first and last clk_fb edge, less N per period."""
    out_edges = np.asarray(out_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if fb_edges.size < 2:
        raise MeasureError("fewer than two clk_fb edges to count between")
    inside = np.count_nonzero((out_edges >= fb_edges[0]) & (out_edges < fb_edges[-1]))
    return inside - n_div * (fb_edges.size - 1)


def ten_bounded(errors, bound=START_ERROR + 100e-12):
    """Started 100 ps from lock, no cycle may stray by a divider period or a wrong code."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise MeasureError("no phase errors to bound")
    return int(np.max(np.abs(errors)) < bound)


def correction_right(errors, vtunes, floor=5e-12):
    """From the second cycle after release, vtune must move the way each phase error
    asks: up while clk_fb is late, down while it is early. VTUNES are sampled at the
    same reference edges as ERRORS; the first cycle holds the release itself."""
    errors = np.asarray(errors, float)
    steps = np.diff(np.asarray(vtunes, float))
    if errors.size < 6 or steps.size != errors.size - 1:
        raise MeasureError("too few or ragged cycles to judge the correction")
    judged = [(e, s) for e, s in zip(errors[1:-1], steps[1:]) if abs(e) > floor]
    if len(judged) < 4:
        raise MeasureError("too few cycles away from lock to judge the correction")
    return int(all(np.sign(s) == np.sign(e) for e, s in judged))


def supply_power(t, isup, vdd, start):
    window = t >= start
    if np.count_nonzero(window) < 10:
        raise MeasureError("no supply samples to average")
    return -np.trapezoid(isup[window], t[window]) / (t[window][-1] - t[window][0]) * vdd


def judge_transistor_run(t, waves, release, vdd):
    ref, fb, vtune, out, isup = waves
    ref_edges = common.crossings(t, ref, vdd / 2)
    fb_edges = common.crossings(t, fb, vdd / 2)
    times, errors = phase_errors(ref_edges[ref_edges > release], fb_edges)
    for tm, e, v in zip(times, errors, np.interp(times, t, vtune)):
        print(f"# {tm * 1e9:9.2f} ns  {e * 1e12:8.2f} ps  vtune {v:.4f} V")
    return ref_edges, fb_edges[fb_edges > release], times, errors, common.crossings(t, out, vdd / 2)


def vco_table(preset):
    """fVCO against vtune in the preset band: the vco bench's row for that band at this corner,
    same window, points and settling."""
    from . import vco
    _, vdd, _ = common.corner()
    segments = vco.schedule(vco.tuning_window(vdd), bands=(preset["band"],))
    deck, _, divider = vco.deck_text("vco fit for the settling run", vdd, segments)
    workdir = common.work_dir(RUN_FOLDER)
    common.run_ngspice(deck, workdir, "vco_fit")
    t, columns = common.read_wrdata(workdir / "vco_wave.txt", 6 if divider else 4)
    outp, outn, supply, tail = columns[:4]
    table = []
    for _, vtune, start, stop in segments:
        figures = vco.window_figures(t, outp, outn, -supply, start, stop, tail)
        table.append((vtune, figures["frequency"]))
    table.sort()
    freqs = [f for _, f in table]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError(f"VCO fit not monotonic: {table}")
    for vtune, freq in table:
        print(f"# vco fit band {preset['band']}: {vtune:.3f} V  {freq / 1e9:.4f} GHz")
    return table


def corner_preset():
    """Band and vtune from the VCO fit at this corner, gain from the dtc bench."""
    name, vdd, _ = common.corner()
    if name not in DTC_CODES_PER_PERIOD:
        raise MeasureError(f"no DTC gain preset for corner {name}")
    target = 2 * N_DIV * F_REF
    for band in (FIRST_BAND, FIRST_BAND - 1, FIRST_BAND + 1, FIRST_BAND - 2, FIRST_BAND + 2):
        table = vco_table(dict(band=band))
        volts = np.array([v for v, _ in table])
        freqs = np.array([f for _, f in table])
        vtune = float(np.interp(target, freqs, volts))
        if freqs[0] < target < freqs[-1]:
            gain = int(round(16 * DTC_CODES_PER_PERIOD[name]))
            print(f"# preset: band {band}, vtune {vtune:.4f} V, gain {gain / 16:.4f} codes")
            return dict(band=band, vtune=vtune, gain=gain, trim=TRIM_PRESET), table
    raise MeasureError(f"no band reaches {target / 1e9:.4f} GHz inside the tuning window")


def main():
    mode = os.environ.get("LOOP_MODE", "substitute")
    if mode == "behavioural":
        t, ref, fb, vtune, vdd = run_behavioural()
        fb_edges = common.crossings(t, fb, vdd / 2)
        times, errors = phase_errors(common.crossings(t, ref, vdd / 2), fb_edges)
        for tm, e in zip(times, errors):
            print(f"# {tm * 1e9:9.2f} ns  {e * 1e12:8.2f} ps")
        locked, worst, _ = lock_verdict(times, errors, fb_edges, F_REF, STOP)
        common.emit("locked", locked)
        common.emit("cpu_s", child_cpu_seconds())
        return

    global RUN_FOLDER
    RUN_FOLDER = "loop_full" if mode == "full" else "loop"
    preset, table = corner_preset()
    if mode == "full":
        # whole transistor deck for STOP after the release: the long run of record
        t, waves, release, vdd = run_transistor(preset, round(STOP / T_REF), "loop_full")
        _, fb_edges, times, errors, out_edges = judge_transistor_run(t, waves, release, vdd)
        locked, worst, ppm = lock_verdict(times, errors, out_edges, N_DIV * F_REF, t[-1])
        print(f"# run loop_full: whole transistor deck, {STOP * 1e6:.1f} us after release")
        common.emit("locked", locked)
        if np.isfinite(worst):
            common.emit("phase_error_ps", worst * 1e12)
        if np.isfinite(ppm):
            common.emit("frequency_error_ppm", ppm)
        common.emit("power_mw", supply_power(t, waves[4], vdd, t[-1] - LOCK_CYCLES * T_REF) * 1e3)
        common.emit("cpu_s", child_cpu_seconds())
        return
    if mode != "substitute":
        raise MeasureError(f"unknown LOOP_MODE {mode!r}")

    # run 1: settling with the oscillator and dividers fitted at this corner
    t, ref, fb, vtune, release, vdd, reversals = run_settle(preset, table)
    fb_edges = common.crossings(t, fb, vdd / 2)
    ref_edges = common.crossings(t, ref, vdd / 2)
    times, errors = phase_errors(ref_edges[ref_edges > release], fb_edges)
    for tm, e, v in zip(times, errors, np.interp(times, t, vtune)):
        print(f"# settle {tm * 1e9:9.2f} ns  {e * 1e12:8.2f} ps  vtune {v:.4f} V")
    settle_locked, worst, ppm = lock_verdict(times, errors, fb_edges, F_REF, t[-1])
    print(f"# run settle: behavioural VCO and dividers fitted at this corner, "
          f"{STOP * 1e6:.1f} us after release, {reversals} d_cosim time reversals")

    # run 2: ten reference cycles on transistors alone
    t, waves, release, vdd = run_transistor(preset, TEN_CYCLES, "loop_ten")
    _, fb_edges, times, errors, out_edges = judge_transistor_run(t, waves, release, vdd)
    miscount = count_error(out_edges, fb_edges)
    correct = correction_right(errors, np.interp(times, t, waves[2]))
    bounded = ten_bounded(errors)
    print(f"# run loop_ten: whole transistor deck, {TEN_CYCLES} cycles after release")

    common.emit("settle_locked", settle_locked)
    if np.isfinite(worst):
        common.emit("settle_phase_error_ps", worst * 1e12)
    if np.isfinite(ppm):
        common.emit("settle_frequency_error_ppm", ppm)
    common.emit("cosim_time_reversals", reversals)
    common.emit("ten_count_error", miscount)
    common.emit("ten_correction_right", correct)
    common.emit("ten_phase_error_max_ps", np.max(np.abs(errors)) * 1e12)
    common.emit("locked", int(settle_locked == 1 and abs(miscount) < 1 and correct == 1
                              and bounded == 1))
    common.emit("power_mw", supply_power(t, waves[4], vdd, release) * 1e3)
    common.emit("cpu_s", child_cpu_seconds())
