# ==============================================================================
#  loop.py              closed loop: behavioural and transistor decks
# ==============================================================================
import os
import re
import resource
import subprocess
import threading
import time
from functools import partial
from pathlib import Path

import numpy as np

from . import common, cosim, preset, pump, pump_deck
from .common import MeasureError
from .preset import F_REF, FRACTION, N_DIV, T_REF, corner_preset

STOP = 1.1e-6
START_ERROR = 100e-12
LOCK_CYCLES = 25
LOCK_PHASE = 20e-12
LOCK_PPM = 100.0
# rst_n is held until clk_fb has run a few cycles, because the logic's
# asynchronous reset acts only on an edge or while a clock runs
RESET_RELEASE = 30e-9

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
    """CPU of every simulator run so far; getrusage sums the children of all threads."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# the bench's wall clock starts at import, before the first simulator run
STARTED = time.monotonic()
# threads for the whole deck and, from its frozen stop, settle and the pump and filter
WORKERS = 3


def print_wall():
    print(f"# wall {time.monotonic() - STARTED:.1f} s, the runs after the vco fit on {WORKERS} threads")


def emit_cpu(timer=None):
    if REPLAY:
        print("# cpu_s not measured: the simulator runs were read back")
    else:
        for line in timer.lines()[:-1] if timer else ():
            print(line)
        common.emit("cpu_s", child_cpu_seconds())
    print_wall()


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
# ngspice drops trtol to 1 for a deck with XSPICE devices unless told, so the
# co-simulated decks set it back to 7, as every analog-only deck runs
COSIM_TRTOL = "set xtrtol=7"


def reference_lines(vdd, pad="ref_in"):
    """125 MHz trapezoid from 50 ohm into node PAD, its phase set by node tdn."""
    phase = f"((time - v(tdn)) * {F_REF:g} - floor((time - v(tdn)) * {F_REF:g}))"
    edge = REF_RISE * F_REF
    return [
        "vtd tdn 0 dc 0",
        "rtd tdn 0 1meg",
        f"bref ref_src 0 v = {vdd} * max(0, min(1, min({phase} / {edge:g}, "
        f"({0.5 + edge:g} - {phase}) / {edge:g})))",
        f"rref ref_src {pad} 50",
        f"cpad {pad} 0 1p",
        f"vfreeze freeze 0 dc {vdd}",
    ]


def saved(vectors):
    return "save " + " ".join(v[2:-1] if v.startswith("v(") else v for v in vectors)


def control_lines(vdd, stop, max_step, vectors, data_file, probe=PROBE, lead=START_ERROR):
    return [
        ".options method=trap",
        ".control",
        COSIM_TRTOL,
        saved(vectors),
        f"stop when time > {probe:g}",
        f"tran 1p {stop:.6e} 0 {max_step:g} uic",
        *release_lines(vdd, vectors, data_file, lead),
    ]


def align_lines(vdd, lead):
    """Control lines that move the reference's phase so that its edges lead the last
    clk_fb edge by LEAD."""
    # the trapezoid crosses half supply half an edge after its phase origin
    return [
        f"meas tran tfb when v(clk_fb)={vdd / 2:g} rise=last",
        f"meas tran tref when v(clk_ref)={vdd / 2:g} rise=last",
        f"let receiver = (tref - {REF_RISE / 2:g}) - {T_REF:g} * floor((tref - {REF_RISE / 2:g}) / {T_REF:g})",
        f"let td = tfb - {lead + REF_RISE / 2:g} - receiver",
        "print receiver",
        "alter @vtd[dc] = td",
    ]


def release_lines(vdd, vectors, data_file, lead=START_ERROR):
    """Control lines from the probe on: reference phase set, pump released, run to the end."""
    return [
        *align_lines(vdd, lead),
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
#  Simulator runs, fresh or saved
# ------------------------------------------------------------------------------
# LOOP_MODE=model reads every ngspice run back from the run folder, so that the
# model side can be rerun alone. The saved deck must equal the one this bench
# writes now, or its waveforms would belong to another start.
REPLAY = False


def simulate(deck, workdir, name, data=(), may_fail=(), stdin=None):
    """Run DECK as NAME in WORKDIR after removing its old DATA files, or under REPLAY
    return the saved log of exactly this deck."""
    workdir = Path(workdir)
    if not REPLAY:
        for file in data:
            (workdir / file).unlink(missing_ok=True)
        if stdin is None:
            return common.run_ngspice(deck, workdir, name, may_fail=may_fail)
        return common.run_ngspice(deck, workdir, name, may_fail=may_fail, stdin=stdin)
    deck_path, log_path = workdir / f"{name}.sp", workdir / f"{name}.log"
    if not (deck_path.exists() and log_path.exists()):
        raise MeasureError(f"no saved run {deck_path}")
    if deck_path.read_text() != deck:
        raise MeasureError(f"saved deck {deck_path} is not the deck this bench writes")
    missing = [file for file in data if not (workdir / file).exists()]
    if missing:
        raise MeasureError(f"saved run {name} lacks {', '.join(missing)}")
    text = log_path.read_text(errors="replace")
    bad = [m.group(0) for m in common.ERROR_PATTERNS.finditer(text)
           if not any(tag in m.group(0) for tag in may_fail)]
    if bad:
        raise MeasureError(f"saved run {name} failed: " + "; ".join(bad[:3]))
    return text


# ------------------------------------------------------------------------------
#  Behavioural deck
# ------------------------------------------------------------------------------
BEHAVIOURAL = Path(__file__).resolve().parents[1] / "behavioural"
BEHAVIOURAL_STEP = 5e-12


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


def behavioural_deck(vvp, vdd, f_centre, kvco, vtune0, stop):
    """VCO as a controlled digital oscillator, pump and filter as ideal elements."""
    low, high = 0.0, vdd
    return "\n".join([
        "behavioural loop",
        "* ==============================================================================",
        "*  behavioural loop     ideal VCO, pump and filter around the real logic",
        "* ==============================================================================",
        f".param vdd={vdd}",
        *reference_lines(vdd, pad="clk_ref"),
        f"vrst rst 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 20e-12:.6e} {vdd})",
        "aadc [clk_ref rst] [d_ref d_rst] adc",
        f".model adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
        "avco vtune d_vco vco",
        f".model vco d_osc cntl_array=[{low} {high}] "
        f"freq_array=[{f_centre + kvco * (low - vtune0):.6e} {f_centre + kvco * (high - vtune0):.6e}] "
        "duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12",
        "alogic [d_vco d_ref d_rst] [d_up d_dn d_fb d_lost] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        "adac [d_up d_dn d_fb d_lost] [up dn clk_fb ref_lost] dac",
        f".model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p",
        "* the pump runs once the control script drops freeze",
        f"bcp 0 vtune i=160u*(1-v(freeze)/{vdd})*(v(up)-v(dn))/{vdd}",
        "r1 vtune n1 10.9k",
        "c1 n1 0 26.3p",
        "c2 vtune 0 2.2p",
        f".ic v(vtune)={vtune0} v(n1)={vtune0}",
        *control_lines(vdd, stop, BEHAVIOURAL_STEP, ["v(clk_ref)", "v(clk_fb)", "v(vtune)"],
                       "loop.txt"),
    ])


def run_behavioural(length=STOP):
    """Behavioural loop from a START_ERROR lead, LENGTH after the pump's release."""
    _, vdd, _ = common.corner()
    run_dir = common.work_dir("loop_behavioural")
    gain = int(round(492.3 / 7.8 * 16))
    vvp = build_top(run_dir, "beh_top", behavioural_top(FRACTION, gain, 64))
    stop = PROBE + 3 * T_REF + length
    deck = behavioural_deck(vvp, vdd, preset.LOCK_FREQUENCY, 250e6, 0.6, stop)
    log = common.run_ngspice(deck, run_dir, "loop_behavioural",
                             may_fail=("time reversal", *STOP_MESSAGES))
    t, (ref, fb, vtune) = common.read_wrdata(run_dir / "loop.txt", 3)
    return t, ref, fb, vtune, release_time(log), vdd, log.count("time reversal")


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
TRANSISTOR_VECTORS = ["v(clk_ref)", "v(clk_fb)", "v(vtune)", "v(clk_i)", "i(vsup)",
                      "v(xcore.xlf.mid)", "v(xcore.mmd_out)", "v(xcore.mmd_clk)",
                      "v(mod15)", "v(mod17)"]
RUN_FOLDER = "loop"


def leaf_files():
    return sorted(str(p) for p in CIRCUITS.glob("*.sp") if p != TOP)


def transistor_deck(vvp, vdd, lock_point, stop, name, control=None):
    """synth_core on transistors with the logic in d_cosim; CONTROL replaces the
    start-near-lock script."""
    band = lock_point["band"]
    bits = ["vdd" if band >> k & 1 else "0" for k in range(3)]
    vtune = lock_point["vtune"]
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
        *(control or control_lines(vdd, stop, MAX_STEP,
                                   TRANSISTOR_VECTORS, "loop.txt",
                                   probe=TRANSISTOR_PROBE[common.corner()[0]])),
    ])


def run_transistor(lock_point, cycles, name):
    """Whole deck from power-up; returns the waveforms and the pump's release time."""
    _, vdd, _ = common.corner()
    run_dir = common.work_dir(RUN_FOLDER)
    vvp = cosim.build(run_dir, FRACTION, lock_point["gain"], lock_point["trim"], False, False, 8)
    stop = TRANSISTOR_PROBE[common.corner()[0]] + 3 * T_REF + cycles * T_REF
    log = simulate(transistor_deck(vvp, vdd, lock_point, stop, name), run_dir, name,
                   data=("loop.txt",), may_fail=STOP_MESSAGES)
    t, waves = common.read_wrdata(run_dir / "loop.txt", len(TRANSISTOR_VECTORS))
    return t, waves, release_time(log), vdd


# ------------------------------------------------------------------------------
#  Whole deck: frozen, preset to its own lock point, then ten cycles
# ------------------------------------------------------------------------------
# One run powers the deck up with the pump frozen at the fit's preset, and stops
# one reference period after the probe to take fVCO over the last FROZEN_WINDOW.
# The bench then moves the preset along the fit to where this deck reaches the
# target, the run adds that move to the filter's charge and goes on to the probe,
# the release and the ten cycles, so the power-up is simulated once.
FROZEN_WINDOW = 3 * T_REF
FROZEN_VECTORS = ["v(xcore.mmd_clk)", "v(vtune)", "v(xcore.xlf.mid)"]
# Every node that the deck presets with .ic gets the move: vtune, the integrating
# node and the kit MIM plates behind their 55 mOhm.
FILTER_NODES = ("vtune", "xcore.xlf.mid", "xcore.xlf.xc1.1", "xcore.xlf.xc2.1")
# Each node is forced to its mean over PRESET_AVERAGE before the stop plus the
# move, through PRESET_CONDUCTANCE for PRESET_HOLD (26 ps on C1), and then let go.
PRESET_AVERAGE = 1e-9
PRESET_CONDUCTANCE = 1.0
PRESET_HOLD = 0.5e-9
# The VCO's varactor bias follows a vtune step with about 3 ns of lag, so the
# probe comes one reference period after the move.
PRESET_SETTLE = T_REF
WHOLE_VECTORS = TRANSISTOR_VECTORS + [f"v({node})" for node in FILTER_NODES[2:]]
FROZEN_FILE = "frozen.txt"
FROZEN_MARK = "frozen.done"
PRESET_ECHO = "preset targets"


def frozen_stop(corner_name):
    return TRANSISTOR_PROBE[corner_name] + T_REF


def whole_probe(corner_name):
    return frozen_stop(corner_name) + PRESET_SETTLE


def preset_elements():
    """Sources that force the filter nodes while preset_on is 1; idle otherwise."""
    lines = ["* filter preset after the frozen stop, idle until then and after it",
             "vpreset preset_on 0 dc 0"]
    for k, node in enumerate(FILTER_NODES):
        lines += [f"vpreset{k} preset_{k} 0 dc 0",
                  f"bpreset{k} {node} 0 i = {PRESET_CONDUCTANCE:g} * v(preset_on) * "
                  f"(v({node}) - v(preset_{k}))"]
    return lines


def whole_control(vdd, corner_name, stop):
    """Frozen to the stop, answer read from the bench, filter preset, probe and release."""
    frozen = frozen_stop(corner_name)
    nodes = " ".join(f"v({node})" for node in FILTER_NODES)
    targets = " ".join(f"$target{k}" for k in range(len(FILTER_NODES)))
    return [
        *preset_elements(),
        ".options method=trap",
        ".control",
        COSIM_TRTOL,
        saved(WHOLE_VECTORS),
        f"stop when time > {frozen:g}",
        f"tran 1p {stop:.6e} 0 {MAX_STEP:g} uic",
        f"wrdata {FROZEN_FILE} v(xcore.mmd_clk) {nodes}",
        f"echo written > {FROZEN_MARK}",
        "rusage totiter traniter tranpoints",
        "* the bench answers 1 and one target a node, or 0 to stop the run",
        'set preset_ok = "$<"',
        *[f'set target{k} = "$<"' for k in range(len(FILTER_NODES))],
        "if $preset_ok ne 1",
        "  quit",
        "end",
        *[f"alter @vpreset{k}[dc] = $target{k}" for k in range(len(FILTER_NODES))],
        f"echo {PRESET_ECHO} {targets}",
        "alter @vpreset[dc] = 1",
        "delete all",
        f"stop when time > {frozen + PRESET_HOLD:g}",
        "resume",
        "alter @vpreset[dc] = 0",
        "delete all",
        f"stop when time > {whole_probe(corner_name):g}",
        "resume",
        *release_lines(vdd, TRANSISTOR_VECTORS, "loop.txt"),
    ]


def window_frequency(t, clock, level, start, stop, factor=2):
    """FACTOR times the mean frequency of CLOCK's rising edges from START to STOP."""
    edges = common.crossings(t, clock, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3 or stop > t[-1]:
        raise MeasureError(f"{edges.size} clock edges in the frequency window")
    return factor * (edges.size - 1) / (edges[-1] - edges[0])


def frozen_state(t, clock, nodes, vdd, stop):
    """fVCO over FROZEN_WINDOW before STOP, mean vtune there, and each filter node's
    mean over PRESET_AVERAGE at the end of the data."""
    start = stop - FROZEN_WINDOW
    frequency = window_frequency(t, clock, vdd / 2, start, stop)
    mean_vtune = window_mean(t, nodes[0], start, stop)
    held = [window_mean(t, node, t[-1] - PRESET_AVERAGE, t[-1]) for node in nodes]
    return frequency, mean_vtune, held


def deck_preset(lock_point, table, measured):
    """The fit's lock point moved to where the whole deck itself reaches the target."""
    vtune, moved = preset.moved_fit(table, lock_point["vtune"], measured)
    print(f"# deck preset: vtune {vtune:.4f} V ({(vtune - lock_point['vtune']) * 1e3:+.1f} mV "
          f"from the fit), fVCO {(measured / preset.LOCK_FREQUENCY - 1) * 1e6:+.0f} ppm "
          "at the fit's preset")
    return dict(lock_point, vtune=vtune), moved


def preset_answer(held, shift):
    """Lines the control script reads: 1, then each node's held mean plus SHIFT."""
    return "1\n" + "".join(f"{value + shift:.9f}\n" for value in held)


def echoed_targets(log):
    """Targets that the control script applied, from its echo line."""
    lines = re.findall(rf"^{PRESET_ECHO} (.*)$", log, re.M)
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} preset lines in the loop log")
    try:
        values = [float(word) for word in lines[0].split()]
    except ValueError:
        raise MeasureError(f"preset line unreadable: {lines[0]!r}") from None
    if len(values) != len(FILTER_NODES):
        raise MeasureError(f"preset line holds {len(values)} targets")
    return values


class WholeRun:
    """The whole deck and the bench's answer at its frozen stop. One thread runs the
    deck, one computes the preset when the stop is reached, and any other waits for it."""

    POLL = 1.0

    def __init__(self, lock_point, cycles):
        self.name, self.vdd, _ = common.corner()
        self.fit_point = lock_point
        self.cycles = cycles
        self.run_dir = common.work_dir(RUN_FOLDER)
        self.ended = threading.Event()
        self.answered = threading.Event()
        self.result = None
        self.sent = None
        self.read_end, self.write_end = os.pipe()
        if not REPLAY:
            for file in (FROZEN_FILE, FROZEN_MARK, "loop.txt"):
                (self.run_dir / file).unlink(missing_ok=True)

    def deck(self, vvp):
        stop = whole_probe(self.name) + 3 * T_REF + self.cycles * T_REF
        control = whole_control(self.vdd, self.name, stop)
        return transistor_deck(vvp, self.vdd, self.fit_point, stop, "loop_ten", control)

    def run(self):
        """The deck from power-up; returns the waveforms, the release time and the log."""
        try:
            vvp = cosim.build(self.run_dir, FRACTION, self.fit_point["gain"],
                              self.fit_point["trim"], False, False, 8)
            log = simulate(self.deck(vvp), self.run_dir, "loop_ten",
                           data=("loop.txt", FROZEN_FILE, FROZEN_MARK),
                           may_fail=STOP_MESSAGES, stdin=self.read_end)
        finally:
            self.ended.set()
            os.close(self.read_end)
        t, waves = common.read_wrdata(self.run_dir / "loop.txt", len(TRANSISTOR_VECTORS))
        return t, waves, release_time(log), self.vdd, log

    def answer(self, table):
        """Wait for the frozen stop, move the preset and send the targets; returns the
        moved lock point and fit."""
        try:
            mark = self.run_dir / FROZEN_MARK
            while not mark.exists():
                if self.ended.is_set():
                    raise MeasureError("the whole deck ended before its frozen stop")
                time.sleep(self.POLL)
            t, (clock, *nodes) = common.read_wrdata(self.run_dir / FROZEN_FILE,
                                                    1 + len(FILTER_NODES))
            stop = frozen_stop(self.name)
            frequency, mean_vtune, held = frozen_state(t, clock, nodes, self.vdd, stop)
            print(f"# run loop_ten, frozen: pump frozen at {self.fit_point['vtune']:.4f} V, "
                  f"fVCO {frequency / 1e9:.5f} GHz and vtune {mean_vtune:.4f} V from "
                  f"{(stop - FROZEN_WINDOW) * 1e9:.0f} to {stop * 1e9:.0f} ns")
            self.result = deck_preset(self.fit_point, table, frequency)
            shift = self.result[0]["vtune"] - self.fit_point["vtune"]
            self.sent = [value + shift for value in held]
            self.send(preset_answer(held, shift))
            return self.result
        finally:
            # a deck that has ended reads nothing, and the first error stands
            if self.result is None:
                try:
                    self.send("0\n" + "0\n" * len(FILTER_NODES))
                except MeasureError:
                    pass
            os.close(self.write_end)
            self.answered.set()

    def send(self, text):
        if REPLAY:
            return
        try:
            os.write(self.write_end, text.encode())
        except OSError as err:
            raise MeasureError(f"the whole deck took no preset: {err}") from None

    def preset(self):
        """The moved lock point and fit, once answer() has them."""
        self.answered.wait()
        if self.result is None:
            raise MeasureError("no preset from the frozen stop")
        return self.result

    def check(self, log):
        """The targets that the run applied must be the ones sent."""
        applied = echoed_targets(log)
        if self.sent is None or not np.allclose(applied, self.sent, rtol=0, atol=2e-9):
            raise MeasureError(f"preset applied {applied}, sent {self.sent}")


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


def settle_deck(vvp, vdd, lock_point, table, stop):
    """VCO as a controlled oscillator fitted to the vco bench; DTC, PFD and pump on transistors."""
    controls = " ".join(f"{v:.4f}" for v, _ in table)
    freqs = " ".join(f"{f:.6e}" for _, f in table)
    digital_in = "d_vco d_fb d_ref d_bb d_rst"
    digital_out = " ".join(f"q_{node}" for node in SETTLE_OUTPUTS)
    vtune = lock_point["vtune"]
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


def run_settle(lock_point, table, length=STOP):
    """Settling run from a START_ERROR lead, LENGTH after the pump's release."""
    _, vdd, _ = common.corner()
    run_dir = common.work_dir(RUN_FOLDER)
    vvp = build_top(run_dir, "settle_top", settle_top(FRACTION, lock_point["gain"], lock_point["trim"]))
    stop = PROBE + 3 * T_REF + length
    # Icarus cannot step back when ngspice rejects a time point; the input is
    # then taken about one step late, which the count below makes visible.
    log = simulate(settle_deck(vvp, vdd, lock_point, table, stop), run_dir, "settle",
                   data=("settle.txt",), may_fail=("time reversal", *STOP_MESSAGES))
    reversals = log.count("time reversal")
    t, (ref, fb, vtune) = common.read_wrdata(run_dir / "settle.txt", 3)
    return t, ref, fb, vtune, release_time(log), vdd, reversals


def settle_after_preset(whole, table):
    """The whole deck's moved preset, then the settling run from it."""
    lock_point, table = whole.answer(table)
    return (lock_point, table), run_settle(lock_point, table)


def figures_after_preset(whole):
    lock_point, _ = whole.preset()
    return model_figures(common.corner()[1], lock_point["vtune"])


# ------------------------------------------------------------------------------
#  Cycle-by-cycle judgement on transistors
# ------------------------------------------------------------------------------
TEN_CYCLES = 10
TEN_BOUND = START_ERROR + 100e-12
CORRECTION_FLOOR = 5e-12
# LF's integrating and ripple capacitors, to weigh the charge each cycle leaves
C_INTEGRATING = 26.3e-12
C_RIPPLE = 2.2e-12
CHARGE_WINDOW = 2e-9
# The modulus is read this long before the MMD edge that starts its cycle: the
# logic has set it after the previous clk_fb edge, and the next clk_fb edge,
# which changes it, comes only after the MMD edge.
COMMAND_LEAD = T_REF / 4


def reference_cycles(ref_edges, fb_edges, release, cycles):
    """The first CYCLES reference edges after RELEASE and clk_fb minus clk_ref at each,
    NaN where no clk_fb edge lies within half a period."""
    ref_edges = np.asarray(ref_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    refs = ref_edges[ref_edges > release][:cycles]
    if refs.size < cycles:
        raise MeasureError(f"{refs.size} reference edges after the release, {cycles} needed")
    if fb_edges.size == 0:
        raise MeasureError("no clk_fb edges")
    errors = []
    for edge in refs:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        errors.append(nearest - edge if abs(nearest - edge) < T_REF / 2 else np.nan)
    return refs, np.array(errors)


def moduli(mod15, mod17):
    """Commanded moduli from the sampled levels of mod15 and mod17."""
    mod15 = np.asarray(mod15, bool)
    mod17 = np.asarray(mod17, bool)
    if mod15.shape != mod17.shape:
        raise MeasureError("mod15 and mod17 samples ragged")
    if np.any(mod15 & mod17):
        raise MeasureError("mod15 and mod17 both asserted")
    return np.where(mod15, 15, np.where(mod17, 17, 16))


def mmd_cycles(refs, out_edges, clock_edges, commands):
    """Divider-output cycles counted in the MMD cycle that ends in each reference
    cycle, and the modulus commanded for it. COMMANDS[k] belongs to the cycle that
    starts at OUT_EDGES[k]. A reference cycle without exactly one MMD edge gets NaN."""
    out_edges = np.asarray(out_edges, float)
    clock_edges = np.asarray(clock_edges, float)
    commands = np.asarray(commands, float)
    if commands.shape != out_edges.shape:
        raise MeasureError("one commanded modulus per MMD edge needed")
    if np.any(np.diff(out_edges) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("MMD or divider edges not increasing")
    counts, wanted = [], []
    for edge in np.asarray(refs, float):
        inside = np.nonzero((out_edges >= edge - T_REF / 2) & (out_edges < edge + T_REF / 2))[0]
        if inside.size != 1 or inside[0] == 0:
            counts.append(np.nan)
            wanted.append(np.nan)
            continue
        start, stop = out_edges[inside[0] - 1], out_edges[inside[0]]
        if clock_edges.size < 2 or clock_edges[0] >= start or clock_edges[-1] <= stop:
            raise MeasureError("divider edges do not span the MMD cycles")
        counts.append(np.count_nonzero((clock_edges >= start) & (clock_edges < stop)))
        wanted.append(commands[inside[0] - 1])
    return np.array(counts, float), np.array(wanted, float)


def count_errors(counts, commands):
    """MMD cycles whose count differs from the command, a missing cycle included."""
    counts = np.asarray(counts, float)
    commands = np.asarray(commands, float)
    if counts.size == 0 or counts.shape != commands.shape:
        raise MeasureError("counts and commands missing or ragged")
    return int(np.count_nonzero(~(counts == commands)))


def window_means(t, v, centres, half):
    """Mean of V over CENTRE - HALF to CENTRE + HALF for each of CENTRES."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    centres = np.asarray(centres, float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform too short or ragged")
    if centres.size == 0 or centres.min() - half < t[0] or centres.max() + half > t[-1]:
        raise MeasureError("waveforms do not span the averaging windows")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    return (np.interp(centres + half, t, area) - np.interp(centres - half, t, area)) / (2 * half)


def cycle_charges(t, vtune, mid, refs, half=CHARGE_WINDOW / 2):
    """Charge that LF gains over the reference period centred on each edge of REFS.
    Both nodes are averaged over CHARGE_WINDOW half a period from the edges, because
    vtune carries the tank's ripple through the varactors."""
    refs = np.asarray(refs, float)

    def held(times):
        return (C_RIPPLE * window_means(t, vtune, times, half)
                + C_INTEGRATING * window_means(t, mid, times, half))

    return held(refs + T_REF / 2) - held(refs - T_REF / 2)


def correction_right(errors, charges, floor=CORRECTION_FLOOR):
    """1 when every cycle's charge pushes vtune the way its phase error asks: up while
    clk_fb is late, down while it is early. Cycles within FLOOR of zero are not judged,
    and a cycle without a clk_fb edge is wrong."""
    errors = np.asarray(errors, float)
    charges = np.asarray(charges, float)
    if errors.size == 0 or errors.shape != charges.shape or np.any(np.isnan(charges)):
        raise MeasureError("phase errors and charges missing or ragged")
    if np.any(np.isnan(errors)):
        return 0
    judged = np.abs(errors) > floor
    if np.count_nonzero(judged) < 4:
        raise MeasureError("too few cycles away from lock to judge the correction")
    return int(np.all(np.sign(charges[judged]) == np.sign(errors[judged])))


def ten_bounded(errors, bound=TEN_BOUND):
    """Started 100 ps from lock, no cycle may stray by a divider period or a wrong code."""
    errors = np.asarray(errors, float)
    if errors.size == 0:
        raise MeasureError("no phase errors to bound")
    return int(not np.any(np.isnan(errors)) and np.max(np.abs(errors)) < bound)


def worst_error(errors):
    """Largest phase error; a cycle without a clk_fb edge counts as half a period."""
    errors = np.asarray(errors, float)
    return float(np.max(np.where(np.isnan(errors), T_REF / 2, np.abs(errors))))


def supply_power(t, isup, vdd, start):
    window = t >= start
    if np.count_nonzero(window) < 10:
        raise MeasureError("no supply samples to average")
    return -np.trapezoid(isup[window], t[window]) / (t[window][-1] - t[window][0]) * vdd


def judge_transistor_run(t, waves, release, vdd, cycles, label):
    """Phase error, MMD count against its command and LF charge for CYCLES reference
    cycles after RELEASE, one printed line each."""
    ref, fb, vtune, _, _, mid, mmd_out, mmd_clk, mod15, mod17 = waves
    half = vdd / 2
    refs, errors = reference_cycles(common.crossings(t, ref, half),
                                    common.crossings(t, fb, half), release, cycles)
    out_edges = common.crossings(t, mmd_out, half)
    commands = moduli(np.interp(out_edges - COMMAND_LEAD, t, mod15) > half,
                      np.interp(out_edges - COMMAND_LEAD, t, mod17) > half)
    counts, wanted = mmd_cycles(refs, out_edges, common.crossings(t, mmd_clk, half), commands)
    charges = cycle_charges(t, vtune, mid, refs)
    vtunes = window_means(t, vtune, refs + T_REF / 2, CHARGE_WINDOW / 2)
    print(f"# {label}  cycle  clk_ref ns  error ps  modulus  count  charge fC  vtune V")
    for k, (edge, error, want, count, charge, vt) in enumerate(
            zip(refs, errors, wanted, counts, charges, vtunes)):
        print(f"# {label}  {k:5d}  {edge * 1e9:10.2f}  {error * 1e12:8.2f}  {want:7.0f}  "
              f"{count:5.0f}  {charge * 1e15:9.2f}  {vt:7.4f}")
    return dict(refs=refs, errors=errors, counts=counts, commands=wanted, charges=charges)


def judged_cycles(t, release):
    """Reference cycles after RELEASE whose following half period lies inside the run."""
    return int(np.floor((t[-1] - release) / T_REF - 0.5))


# ------------------------------------------------------------------------------
#  Model on the same start
# ------------------------------------------------------------------------------
MODEL = common.ROOT / "model"
MODEL_BENCH = "settle_tb"
# The model holds its reset for 120 ns and so releases later than the decks;
# runs are compared cycle by cycle from their own releases.
MODEL_RELEASE = 200e-9
# parameters that the model keeps at its typical-corner defaults in this bench
MODEL_DEFAULTS = ("bb_offset", "mmd_delay", "ref_rx_delay", "trim_delay", "the DTC insertion")
MODEL_RESET = 120e-9


def model_parameters(vdd, band, table, codes_per_period, corner_name, measured=()):
    """Parameter file: this run's VCO fit, the DTC step behind the gain preset, the
    MEASURED (name, value, source) lines, the rest left at the model's defaults."""
    table = preset.monotonic_table(table)
    step = 1.0 / (N_DIV * F_REF) / codes_per_period
    pairs = " ".join(f"{v:.6g} {f:.9g}" for v, f in table)
    delays = " ".join(f"{150e-12 + k * step:.6g}" for k in range(128))
    return "\n".join([
        f"# loop bench, {corner_name}, schematic",
        f"vdd {vdd:.6g}  # corner supply",
        f"vco_band{band} {pairs}  # vco_fit of this run, moved to the whole deck",
        f"dtc_delay {delays}  # step from {codes_per_period:g} codes a period (dtc bench), "
        "insertion default",
        *[f"{name} {value:.6g}  # {source}" for name, value, source in measured],
        "",
    ])


def model_sources():
    needed = [MODEL / "sources.f", MODEL / f"{MODEL_BENCH}.sv"]
    missing = [str(f.relative_to(common.ROOT)) for f in needed if not f.exists()]
    if missing:
        raise MeasureError("the real-number model is missing: " + ", ".join(missing))
    return needed


def model_cycles(text):
    """Release time and (time, phase error, vtune) of every reference cycle after it
    from the model bench's output."""
    release = re.findall(r"^# release (\S+)\s*$", text, re.M)
    if len(release) != 1:
        raise MeasureError(f"{len(release)} release lines in the model output")
    rows = []
    for line in text.splitlines():
        if line.startswith("cycle"):
            words = line.split()
            try:
                rows.append([float(w) for w in words[1:]])
            except ValueError:
                raise MeasureError(f"model line unreadable: {line!r}") from None
            if len(rows[-1]) != 3:
                raise MeasureError(f"model line unreadable: {line!r}")
    rows = np.array(rows, float).reshape(-1, 3)
    if not np.all(np.isfinite(rows)):
        raise MeasureError("model output not finite")
    release = float(release[0])
    after = rows[rows[:, 0] > release]
    if after.size == 0:
        raise MeasureError("no model cycles after the release")
    return release, after[:, 0], after[:, 1], after[:, 2]


def run_model(lock_point, table, vdd, length, start=None, measured=(), tag="model"):
    """The model from a transistor run's START: band, codes, lead, the vtune it held
    and the count of clk_fb edges from rst_n to the probe. Without START the model
    starts at the preset and probes at MODEL_RELEASE."""
    name = common.corner()[0]
    run_dir = common.work_dir(RUN_FOLDER)
    sources, bench = model_sources()
    params = run_dir / f"{tag}_params.txt"
    params.write_text(model_parameters(vdd, lock_point["band"], table,
                                       preset.DTC_CODES_PER_PERIOD[name], name, measured))
    vvp = run_dir / f"{MODEL_BENCH}.vvp"
    vvp.unlink(missing_ok=True)
    rtl = [str(f) for f in sorted((common.ROOT / "rtl").glob("*.sv"))]
    compile_log = run_dir / f"{tag}_iverilog.log"
    with open(compile_log, "w") as out:
        code = common.run_process(["iverilog", "-g2012", "-o", str(vvp), "-s", MODEL_BENCH,
                                   "-c", str(sources), *rtl, str(bench)],
                                  cwd=common.ROOT, stdout=out, stderr=subprocess.STDOUT)
    if code != 0 or not vvp.exists():
        raise MeasureError(f"iverilog failed on the model: {compile_log.read_text().strip()[:400]}")
    if start is None:
        vtune, release, edges = lock_point["vtune"], MODEL_RELEASE, []
    else:
        if start["fb_edges"] < 1:
            raise MeasureError("the model needs at least one clk_fb edge before the probe")
        vtune = start["vtune"]
        release = MODEL_RESET + (start["fb_edges"] + 2.5) * T_REF
        edges = [f"+fb_edges={start['fb_edges']}"]
    args = [f"+model_params={params}", f"+fraction={FRACTION}", f"+band={lock_point['band']}",
            f"+vtune={vtune:.6f}", f"+gain={lock_point['gain']}",
            f"+trim={lock_point['trim']}", f"+lead={START_ERROR:.6e}",
            f"+release={max(release, MODEL_RESET + 3 * T_REF):.6e}", *edges,
            f"+stop={release + length + 3 * T_REF:.6e}"]
    # the run ends at +stop in simulated time; the bench's own time limit covers a hang
    log = run_dir / f"{tag}.log"
    with open(log, "w") as out:
        code = common.run_process(["vvp", "-n", str(vvp), *args], cwd=run_dir,
                                  stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if code != 0 or re.search(r"ERROR|FATAL", text):
        raise MeasureError("model run failed: " + " ".join(text.strip().splitlines()[-3:]))
    return model_cycles(text)


# ------------------------------------------------------------------------------
#  Start of a transistor run, as the model needs it
# ------------------------------------------------------------------------------
# The release step is read between these windows on either side of the release,
# where the pump is idle.
STEP_WINDOW = (0.5e-9, 3e-9)


def fb_edges_to_probe(fb_edges, release):
    """clk_fb edges from the rise of rst_n to the probe edge, which lies 2.5 reference
    periods before RELEASE."""
    fb_edges = np.asarray(fb_edges, float)
    probe = release - 2.5 * T_REF
    if not np.any(np.abs(fb_edges - probe) < 5e-12):
        raise MeasureError("no clk_fb edge at the probe")
    count = int(np.count_nonzero((fb_edges > RESET_RELEASE + 15e-12) & (fb_edges <= probe + 5e-12)))
    if count == 0:
        raise MeasureError("no clk_fb edge between the reset and the probe")
    return count


def window_mean(t, v, start, stop):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3 or start < t[0] or stop > t[-1]:
        raise MeasureError(f"too few samples from {start:g} to {stop:g} s")
    return float(np.mean(v[inside]))


def release_step(t, vtune, release, window=STEP_WINDOW):
    """vtune just after RELEASE minus just before, both before the next pump pulse."""
    near, far = window
    return (window_mean(t, vtune, release + near, release + far)
            - window_mean(t, vtune, release - far, release - near))


def settle_start(t, fb, vtune, release, vdd):
    """Model start of the settling run: the vtune held from probe to release."""
    return dict(vtune=window_mean(t, vtune, release - 2.5 * T_REF, release),
                fb_edges=fb_edges_to_probe(common.crossings(t, fb, vdd / 2), release),
                step=release_step(t, vtune, release))


def transistor_start(t, waves, release, vdd, table):
    """Model start of a whole-deck run: the vtune at which the fit, moved to this deck,
    gives the frequency that the oscillator held from probe to release."""
    _, fb, vtune, _, _, _, _, mmd_clk, _, _ = waves
    frequency = window_frequency(t, mmd_clk, vdd / 2, release - 2.5 * T_REF, release)
    table = preset.monotonic_table(table)
    volts = np.array([v for v, _ in table])
    freqs = np.array([f for _, f in table])
    if not freqs[0] < frequency < freqs[-1]:
        raise MeasureError(f"fVCO {frequency / 1e9:.4f} GHz at the release lies outside the fit")
    return dict(vtune=float(np.interp(frequency, freqs, volts)),
                fb_edges=fb_edges_to_probe(common.crossings(t, fb, vdd / 2), release),
                step=release_step(t, vtune, release), frequency=frequency)


# ------------------------------------------------------------------------------
#  Pump, PFD and filter at this corner
# ------------------------------------------------------------------------------
# PFD and CP are driven as in the loop: clk_ref through REF_RX from the reference
# pad, clk_fb through the MMD buffers and the DTC at a fixed code. Kit inverters
# as drivers gave a zero-charge skew 6.6 ps away from this at tt. Skews of clk_fb
# against clk_ref, in ps, held for one cycle each; the first run finds the lag
# of the clk_fb path, and the skews are read back at the PFD inputs.
CHARGE_SKEWS_PS = (0.0, 10.0, 20.0, 50.0, 0.0, -10.0, -20.0, -50.0, 0.0)
CHARGE_WARM = 8
CHARGE_STEP = 20e-12
CHARGE_START = 4e-9
CHARGE_CELLS = ("bias", "ref_rx", "dtc", "pfd", "pw_det", "cp", "bb_trim")
MMD_EDGE = 25e-12
# the MMD output is high for two divider periods, as in the loop, because the
# DTC needs its input low again within 2 ns
MMD_HIGH = 4 / preset.LOCK_FREQUENCY


def edge_source(name, node, rises, edge, vdd, high=T_REF / 2):
    """Pulses rising at RISES, HIGH long, with EDGE transitions."""
    points = ["0 0"]
    for rise in rises:
        points.append(f"{rise:.6e} 0 {rise + edge:.6e} {vdd}")
        points.append(f"{rise + high:.6e} {vdd} {rise + high + edge:.6e} 0")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def charge_deck(vdd, hold, code, ref_rises, mmd_rises, stop, data):
    """PFD and CP into vtune held at HOLD, clocked through REF_RX and the DTC."""
    code_bits = ["vdd" if code >> k & 1 else "0" for k in range(7)]
    trim_bits = ["vdd" if preset.TRIM_PRESET >> k & 1 else "0" for k in range(7)]
    return "\n".join([
        f"pump charge for the model: loop drivers, DTC code {code}, vtune {hold:.4f} V",
        common.header_text(),
        common.netlist_text([str(CIRCUITS / f"{c}.sp") for c in CHARGE_CELLS],
                            kit_cells=KIT_CELLS),
        f"vsup vdd 0 {vdd}",
        "xbias vdd ib_cp ib_win ib_3 ib_4 ib_5 ib_6 ib_7 ib_8 vdd 0 bias",
        *[f"xib{k} ib_{k} ib_{k} 0 0 sg13_lv_nmos w=2u l=1u" for k in range(3, 9)],
        "",
        "* reference pad and receiver",
        edge_source("vref", "ref_src", ref_rises, REF_RISE, vdd),
        "rref ref_src ref_in 50",
        "cpad ref_in 0 1p",
        "xrefrx ref_in clk_ref vdd 0 ref_rx",
        "",
        "* MMD output buffers and DTC",
        edge_source("vmmd", "mmd_dac", mmd_rises, MMD_EDGE, vdd, high=MMD_HIGH),
        "xmmdbuf1 mmd_n mmd_dac vdd 0 sg13g2_inv_2",
        "xmmdbuf2 mmd_out mmd_n vdd 0 sg13g2_inv_2",
        f"xdtc mmd_out clk_fb {' '.join(code_bits)} vdd 0 dtc",
        "",
        "* PFD and pump as in the settling deck, released",
        "xpfd clk_ref clk_fb up upb dn dnb vdd 0 pfd",
        "xpwdet up dn 0 wide vdd 0 pw_det",
        "xcp up upb dn dnb vtune 0 0 ib_cp vdd 0 cp",
        f"vhold vtune 0 {hold:.4f}",
        "",
        "* BB_TRIM and BB_FLOP as loads",
        f"xtrim_fb clk_fb bb_clk {' '.join(trim_bits)} vdd 0 bb_trim",
        "xtrim_ref clk_ref bb_data 0 0 0 0 0 0 0 vdd 0 bb_trim",
        "xbbflop bb bb_n bb_clk bb_data vdd vdd 0 sg13g2_dfrbp_1",
        "cw_clk_fb clk_fb 0 20f",
        "cw_clk_ref clk_ref 0 20f",
        "cw_mmd_out mmd_out 0 8f",
        "",
        ".options method=trap",
        ".control",
        f"tran 1p {stop:.6e} 0 {CHARGE_STEP:.3e}",
        f"wrdata {data} v(clk_ref) v(clk_fb) i(vhold) v(up) v(dn)",
        ".endc",
        ".end",
        "",
    ])


def charge_cycles(workdir, vdd, hold, code, skews, lag, name):
    """Skew at the PFD inputs and charge into vtune for each cycle of SKEWS after the
    warm-up, with the MMD edges LAG ahead of the reference's; the waveforms too."""
    skews = [0.0] * CHARGE_WARM + list(skews)
    ref_rises = [CHARGE_START + k * T_REF for k in range(len(skews))]
    mmd_rises = [edge + skew * 1e-12 - lag for edge, skew in zip(ref_rises, skews)]
    stop = ref_rises[-1] + T_REF - 1e-9
    data = f"{name}.txt"
    simulate(charge_deck(vdd, hold, code, ref_rises, mmd_rises, stop, data), workdir, name,
             data=(data,))
    t, (ref, fb, current, up, dn) = common.read_wrdata(Path(workdir) / data, 5)
    ref_edges = common.crossings(t, ref, vdd / 2)
    fb_edges = common.crossings(t, fb, vdd / 2)
    judged = len(skews) - CHARGE_WARM
    if ref_edges.size != len(skews) or fb_edges.size == 0:
        raise MeasureError(f"{ref_edges.size} clk_ref edges in {len(skews)} charge cycles")
    refs = ref_edges[-judged:]
    measured = np.array([fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge for edge in refs])
    charges = pump.cycle_charges(t, current, refs - 2e-9, T_REF)
    return measured, charges, (t, up, dn, refs[0] - 2e-9)


def pump_charges(workdir, vdd, hold, skews=CHARGE_SKEWS_PS, tag="loop"):
    """Charge that PFD and CP deliver in each cycle of SKEWS with vtune held at HOLD,
    and the mean UP and DN overlap of the zero-skew cycles."""
    code = int(round(preset.DTC_CODES_PER_PERIOD[common.corner()[0]] / 2))
    lags, _, _ = charge_cycles(workdir, vdd, hold, code, (0.0, 0.0), 0.0, f"charge_{tag}_lag")
    measured, charges, (t, up, dn, first) = charge_cycles(
        workdir, vdd, hold, code, skews, float(np.mean(lags)), f"charge_{tag}")
    wanted = np.array(skews) * 1e-12
    if np.max(np.abs(measured - wanted)) > 5e-12:
        raise MeasureError("charge cycles missed their skews by more than 5 ps")
    both = pump.overlaps(t[t >= first], up[t >= first], dn[t >= first], vdd / 2)
    if both.size < len(skews):
        raise MeasureError(f"{both.size} UP and DN overlaps in {len(skews)} cycles")
    zero = [k for k, skew in enumerate(skews) if skew == 0.0]
    return measured, charges, float(np.mean(both[zero]))


def pump_currents(skews, charges, overlap):
    """UP and DN currents of the model's pump that give the same charge gain and the
    same zero-charge skew as the transistors. The model's offset comes only from the
    UP and DN difference over the overlap, so DN carries it."""
    skews = np.asarray(skews, float)
    charges = np.asarray(charges, float)
    near = 5e-12
    if skews.shape != charges.shape or np.count_nonzero(skews > near) < 2 \
            or np.count_nonzero(skews < -near) < 2 or np.count_nonzero(abs(skews) <= near) < 1:
        raise MeasureError("charge cycles need two skews of each sign and one near zero")
    if not overlap > 0:
        raise MeasureError("no UP and DN overlap")
    gain, offset = np.polyfit(skews, charges, 1)
    if not gain > 0:
        raise MeasureError("pump charge does not rise with the clk_fb delay")
    return float(gain), float(gain - offset / overlap)


def filter_values(workdir, tag="loop"):
    """R, C1 and C2 of LF at this corner, from its impedance at 10 kHz and 1 GHz."""
    body = "\n".join(["xlf vtune 0 lf", "iac 0 vtune dc 0 ac 1"])
    control = "\n".join(["ac lin 1 10k 10k", "let zr_low = real(v(vtune))",
                         "let zi_low = imag(v(vtune))", "print zr_low zi_low",
                         "ac lin 1 1g 1g", "let zr_high = real(v(vtune))",
                         "let zi_high = imag(v(vtune))", "print zr_high zi_high"])
    log = simulate(pump_deck.deck("* loop filter impedance", body, control), workdir,
                   f"filter_{tag}")
    z = common.read_measures(log, ["zr_low", "zi_low", "zr_high", "zi_high"])
    return filter_from_impedance(complex(z["zr_low"], z["zi_low"]), 1e4,
                                 complex(z["zr_high"], z["zi_high"]), 1e9)


def filter_from_impedance(low, f_low, high, f_high):
    """R, C1 and C2 of C2 beside R in series with C1, from the impedance at a frequency
    far below the zero and at one far above the pole."""
    c2 = (1.0 / high).imag / (2 * np.pi * f_high)
    series = 1.0 / (1.0 / low - 2j * np.pi * f_low * c2)
    r = series.real
    c1 = -1.0 / (2 * np.pi * f_low * series.imag)
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"filter values not positive: R {r:g}, C1 {c1:g}, C2 {c2:g}")
    return float(r), float(c1), float(c2)


def model_figures(vdd, hold):
    """Pump, PFD and filter figures for the model at this corner and vtune."""
    workdir = common.work_dir(RUN_FOLDER)
    skews, charges, overlap = pump_charges(workdir, vdd, hold)
    up, dn = pump_currents(skews, charges, overlap)
    r, c1, c2 = filter_values(workdir)
    source = f"pump charge through REF_RX and the DTC, vtune {hold:.3f} V"
    return [("pump_up", up, source), ("pump_dn", dn, source),
            ("pfd_overlap", overlap, source),
            ("lf_r", r, "filter impedance"), ("lf_c1", c1, "filter impedance"),
            ("lf_c2", c2, "filter impedance")]


def model_error_pct(model_errors, transistor_errors, initial=START_ERROR):
    """Worst cycle-by-cycle difference of the model's phase error from the transistors',
    in percent of the initial error. Every transistor cycle needs its model cycle, and
    a transistor cycle without a clk_fb edge counts half a period."""
    model_errors = np.asarray(model_errors, float)
    transistor_errors = np.asarray(transistor_errors, float)
    if transistor_errors.size == 0 or model_errors.size < transistor_errors.size:
        raise MeasureError(f"{model_errors.size} model cycles for "
                           f"{transistor_errors.size} transistor cycles")
    if not np.all(np.isfinite(model_errors)):
        raise MeasureError("model phase errors not finite")
    difference = np.abs(model_errors[:transistor_errors.size] - transistor_errors)
    difference = np.where(np.isnan(transistor_errors), T_REF / 2, difference)
    return float(100 * np.max(difference) / initial)


# ------------------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------------------
def main():
    mode = os.environ.get("LOOP_MODE", "substitute")
    if mode == "behavioural":
        t, ref, fb, vtune, release, vdd, reversals = run_behavioural()
        fb_edges = common.crossings(t, fb, vdd / 2)
        ref_edges = common.crossings(t, ref, vdd / 2)
        times, errors = phase_errors(ref_edges[ref_edges > release], fb_edges)
        for tm, e in zip(times, errors):
            print(f"# {tm * 1e9:9.2f} ns  {e * 1e12:8.2f} ps")
        locked, worst, _ = lock_verdict(times, errors, fb_edges, F_REF, t[-1])
        print(f"# run loop_behavioural: ideal VCO, pump and filter, "
              f"{STOP * 1e6:.1f} us after release, {reversals} d_cosim time reversals")
        common.emit("locked", locked)
        common.emit("cosim_time_reversals", reversals)
        common.emit("cpu_s", child_cpu_seconds())
        return

    global RUN_FOLDER, REPLAY
    RUN_FOLDER = "loop_full" if mode == "full" else "loop"
    if mode not in ("full", "substitute", "model"):
        raise MeasureError(f"unknown LOOP_MODE {mode!r}")
    REPLAY = mode == "model"
    if REPLAY:
        print(f"# saved runs of {common.work_dir(RUN_FOLDER)} read back, no simulator run; "
              "the model runs afresh")
    timer = common.Timer(WORKERS)
    lock_point, table = timer.run("vco fit", corner_preset, RUN_FOLDER,
                                  fit=partial(preset.vco_table, simulate=simulate))
    if mode == "full":
        # whole transistor deck for STOP after the release: the long run of record
        t, waves, release, vdd = run_transistor(lock_point, round(STOP / T_REF), "loop_full")
        run = judge_transistor_run(t, waves, release, vdd, judged_cycles(t, release), "full")
        times, errors = phase_errors(run["refs"], common.crossings(t, waves[1], vdd / 2))
        locked, worst, ppm = lock_verdict(times, errors, common.crossings(t, waves[3], vdd / 2),
                                          N_DIV * F_REF, t[-1])
        miscounts = count_errors(run["counts"], run["commands"])
        print(f"# run loop_full: whole transistor deck, {STOP * 1e6:.1f} us after release")
        common.emit("locked", int(locked == 1 and miscounts == 0))
        common.emit("count_errors", miscounts)
        if np.isfinite(worst):
            common.emit("phase_error_ps", worst * 1e12)
        if np.isfinite(ppm):
            common.emit("frequency_error_ppm", ppm)
        common.emit("power_mw", supply_power(t, waves[4], vdd, t[-1] - LOCK_CYCLES * T_REF) * 1e3)
        emit_cpu()
        return

    # The whole deck runs from the fit's preset; at its frozen stop one thread moves
    # the preset, and the settling run and the pump and filter runs start from it
    # while the deck goes on. Results are taken, and printed from, in the serial order.
    whole = WholeRun(lock_point, TEN_CYCLES)
    timer.reserve("settle", "loop_ten", "pump and filter")
    settle_run, ten_run, figures_run = common.concurrently([
        partial(timer.run, "settle", settle_after_preset, whole, table),
        partial(timer.run, "loop_ten", whole.run),
        partial(timer.run, "pump and filter", figures_after_preset, whole)], WORKERS)

    # a deck that failed before its frozen stop raises its own error, not the wait's
    if whole.result is None and ten_run.error is not None:
        ten_run.get()

    # run 1: settling with the oscillator and dividers fitted at this corner
    (lock_point, table), (t, ref, fb, vtune, release, vdd, reversals) = settle_run.get()
    fb_edges = common.crossings(t, fb, vdd / 2)
    times, errors = reference_cycles(common.crossings(t, ref, vdd / 2), fb_edges, release,
                                     judged_cycles(t, release))
    for tm, e, v in zip(times, errors, np.interp(times, t, vtune)):
        print(f"# settle {tm * 1e9:9.2f} ns  {e * 1e12:8.2f} ps  vtune {v:.4f} V")
    found = np.isfinite(errors)
    settle_locked, worst, ppm = lock_verdict(times[found], errors[found], fb_edges, F_REF, t[-1])
    settle_from = settle_start(t, fb, vtune, release, vdd)
    print(f"# run settle: behavioural VCO and dividers fitted at this corner, "
          f"{STOP * 1e6:.1f} us after release, {reversals} d_cosim time reversals")

    # run 2: ten reference cycles on transistors alone
    t, waves, release, vdd, ten_log = ten_run.get()
    whole.check(ten_log)
    ten = judge_transistor_run(t, waves, release, vdd, TEN_CYCLES, "ten")
    miscounts = count_errors(ten["counts"], ten["commands"])
    correct = correction_right(ten["errors"], ten["charges"])
    bounded = ten_bounded(ten["errors"])
    ten_from = transistor_start(t, waves, release, vdd, table)
    print(f"# run loop_ten: whole transistor deck, {TEN_CYCLES} cycles after release, "
          f"fVCO {ten_from['frequency'] / 1e9:.5f} GHz from probe to release")

    common.emit("settle_locked", settle_locked)
    if np.isfinite(worst):
        common.emit("settle_phase_error_ps", worst * 1e12)
    if np.isfinite(ppm):
        common.emit("settle_frequency_error_ppm", ppm)
    common.emit("cosim_time_reversals", reversals)
    common.emit("ten_count_errors", miscounts)
    common.emit("ten_correction_right", correct)
    common.emit("ten_phase_error_max_ps", worst_error(ten["errors"]) * 1e12)
    common.emit("locked", int(settle_locked == 1 and miscounts == 0 and correct == 1
                              and bounded == 1))
    common.emit("power_mw", supply_power(t, waves[4], vdd, release) * 1e3)

    # run 3: the model from the start of each transistor run
    figures = figures_run.get()
    for name, value, source in figures:
        print(f"# model figure {name} {value:.4g} ({source})")
    comparisons = []
    for label, start, transistor_errors, length in (
            ("settle", settle_from, errors, STOP), ("ten", ten_from, ten["errors"],
                                                    TEN_CYCLES * T_REF)):
        measured = figures + [("release_step", start["step"], f"{label} run")]
        _, _, model_errors, model_vtunes = timer.run(
            f"model {label}", run_model, lock_point, table, vdd, length, start, measured,
            f"model_{label}")
        print(f"# model from {label}: vtune {start['vtune']:.4f} V, {start['fb_edges']} clk_fb "
              f"edges to the probe, release step {start['step'] * 1e3:.2f} mV")
        print(f"# model {label}  cycle  model ps  {label} ps  model vtune V")
        for k, (error, vt) in enumerate(zip(model_errors[:transistor_errors.size],
                                            model_vtunes)):
            print(f"# model {label}  {k:5d}  {error * 1e12:8.2f}  "
                  f"{transistor_errors[k] * 1e12:8.2f}  {vt:7.4f}")
        comparisons.append(model_error_pct(model_errors, transistor_errors))
    print(f"# run model: {MODEL_BENCH} from each run's start, VCO fit moved to the whole deck, "
          f"DTC step from the dtc bench, defaults for {', '.join(MODEL_DEFAULTS)}")
    print(f"# model against settle {comparisons[0]:.1f} %, against loop_ten "
          f"{comparisons[1]:.1f} % of the {START_ERROR * 1e12:.0f} ps start")
    common.emit("model_error_pct", max(comparisons))
    emit_cpu(timer)
