# ==============================================================================
#  cosim.py             logic in ngspice through d_cosim
# ==============================================================================
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

try:
    from . import common
except ImportError:
    import common

MeasureError = common.MeasureError

RTL = common.ROOT / "rtl"
WRAPPER = RTL / "cosim" / "loop_cosim.sv"

INPUTS = ("clk_fb", "clk_ref", "bb", "rst_n")
OUTPUTS = (("mod15", "mod17")
           + tuple(f"dtc_code{bit}" for bit in range(6, -1, -1))
           + tuple(f"trim_code{bit}" for bit in range(6, -1, -1))
           + ("ref_lost",))

# Edges of clk_fb from the release of rst_n to the first modulator output: two
# in the reset synchroniser, then the first update.
FIRST_ACTIVE_EDGE = 3
PERIOD = 8e-9


# ------------------------------------------------------------------------------
#  Reference arithmetic
# ------------------------------------------------------------------------------
def reference(fraction, gain, cycles, mmd_latency=1):
    """Modulus and DTC code after each active clk_fb edge, register by register as in the RTL.

    The accumulator runs two additions ahead of the modulus and the code takes two
    cycles, a rounded product and then the error feedback.
    """
    if not -26214 <= fraction <= 26214:
        raise MeasureError(f"fraction {fraction} outside -26214..26214")
    if not 0 <= gain < 4096:
        raise MeasureError(f"gain {gain} outside 12 bits")
    addend = fraction & 0xFFFF
    base = 15 if fraction < 0 else 16
    acc, carries, sixteenths, kept, result = 0, [0, 0], 0, 8, []
    for _ in range(cycles):
        longer = carries[0] if mmd_latency else carries[1]
        total = sixteenths + kept
        whole, kept = total >> 4, total & 15
        result.append((base + longer, 127 if whole >= 126 else whole + 1))
        sixteenths = (acc * gain + 0x8000) >> 16
        carries = [(acc + addend) >> 16, carries[0]]
        acc = (acc + addend) & 0xFFFF
    return result


# ------------------------------------------------------------------------------
#  Build
# ------------------------------------------------------------------------------
def sources():
    """RTL files of the clk_fb domain and the bench wrapper."""
    files = sorted(RTL.glob("*.sv")) + [WRAPPER]
    missing = [f for f in files if not f.exists()]
    if missing or len(files) < 2:
        raise MeasureError(f"missing RTL sources {missing}")
    return files


def top_text(fraction, gain_preset, trim_preset, lms_enable, servo_enable, lms_step):
    checks = [(-26214 <= fraction <= 26214, "fraction"), (0 <= gain_preset < 4096, "gain_preset"),
              (0 <= trim_preset < 128, "trim_preset"), (0 <= lms_step < 16, "lms_step")]
    bad = [name for ok, name in checks if not ok]
    if bad:
        raise MeasureError(f"co-simulation parameters out of range: {', '.join(bad)}")
    return "\n".join([
        "`timescale 1ps/1ps",
        "module cosim_top (input logic [3:0] din, output logic [16:0] dout);",
        "  loop_cosim #(",
        f"      .FRACTION({int(fraction)}), .GAIN_PRESET({int(gain_preset)}),",
        f"      .TRIM_PRESET({int(trim_preset)}), .LMS_ENABLE({int(bool(lms_enable))}),",
        f"      .SERVO_ENABLE({int(bool(servo_enable))}), .LMS_STEP({int(lms_step)})",
        "  ) core (.din(din), .dout(dout));",
        "endmodule",
        "",
    ])


def build(run_dir, fraction, gain_preset, trim_preset, lms_enable, servo_enable, lms_step):
    """Write the parameterised top into RUN_DIR and compile it; returns the .vvp path."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    top = run_dir / "cosim_top.sv"
    top.write_text(top_text(fraction, gain_preset, trim_preset, lms_enable, servo_enable,
                            lms_step))
    vvp = run_dir / "cosim_top.vvp"
    vvp.unlink(missing_ok=True)
    proc = subprocess.run(["iverilog", "-g2012", "-s", "cosim_top", "-o", str(vvp), str(top)]
                          + [str(f) for f in sources()], capture_output=True, text=True)
    if proc.returncode != 0 or not vvp.exists():
        raise MeasureError(f"iverilog failed: {proc.stderr.strip()[:400]}")
    return vvp


# ------------------------------------------------------------------------------
#  Netlist
# ------------------------------------------------------------------------------
def netlist_lines(vvp, inputs, outputs, vdd, name="logic", delay=10e-12, edge=25e-12):
    """d_cosim instance and its bridges between analog nodes and the wrapper's vectors.

    INPUTS are the analog nodes of clk_fb, clk_ref, bb and rst_n; OUTPUTS the 17
    analog nodes in the order of OUTPUTS above. VDD is a number or a parameter
    expression such as "{vdd}".
    """
    return bridge_lines(vvp, inputs, outputs, vdd, INPUTS, OUTPUTS, name, delay, edge)


# d_cosim with Icarus hangs at the first time step on a vector of more than 32 bits
VECTOR_BITS = 32


def bridge_lines(vvp, inputs, outputs, vdd, input_ports, output_ports, name, delay, edge):
    inputs, outputs = list(inputs), list(outputs)
    if len(inputs) != len(input_ports) or len(outputs) != len(output_ports):
        raise MeasureError(f"need {len(input_ports)} input and {len(output_ports)} output nodes")
    if max(len(inputs), len(outputs)) > VECTOR_BITS:
        raise MeasureError(f"d_cosim vectors are limited to {VECTOR_BITS} bits")
    if not 20e-12 <= edge <= 30e-12 or not 1e-12 <= delay <= 100e-12:
        raise MeasureError("bridge edge must be 20-30 ps and delay 1-100 ps")
    if isinstance(vdd, str):
        high, half = vdd, "{" + vdd.strip("{}") + "/2}"
    else:
        high, half = f"{vdd:g}", f"{vdd / 2:g}"
    digital_in = [f"{name}_in_{port}" for port in input_ports]
    digital_out = [f"{name}_out_{port}" for port in output_ports]
    return [
        f"a{name}_adc [{' '.join(inputs)}] [{' '.join(digital_in)}] {name}_adc",
        f".model {name}_adc adc_bridge in_low={half} in_high={half} "
        "rise_delay=1e-12 fall_delay=1e-12",
        f"a{name}_core [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_core",
        f'.model {name}_core d_cosim simulation="ivlng" sim_args=["{Path(vvp).resolve()}"] '
        f"delay={delay:g}",
        f"a{name}_dac [{' '.join(digital_out)}] [{' '.join(outputs)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={high} out_undef={half} "
        f"t_rise={edge:g} t_fall={edge:g}",
    ]


# ------------------------------------------------------------------------------
#  Whole logic, both clock domains
# ------------------------------------------------------------------------------
LOGIC_WRAPPER = RTL / "cosim" / "logic_cosim.sv"
LOGIC_INPUTS = ("clk_fb", "clk_ref", "bb", "rst_n", "amp_ok", "vt_low", "vt_high", "wide")
LOGIC_OUTPUTS = (OUTPUTS
                 + ("en_bias", "en_vco", "band2", "band1", "band0", "gate_en", "freeze",
                    "preset", "pw_clear", "lock", "lms_en")
                 + tuple(f"state{bit}" for bit in range(3, -1, -1)))
STATES = ("IDLE", "BIAS", "AMP_CHECK", "BAND_SEARCH", "ACQUIRE", "CALIBRATE", "LOCKED",
          "HOLD", "FAULT")
STARTS = {"BIAS": 0, "ACQUIRE": 1, "CALIBRATE": 2}

# FRACTION, DTC_GAIN, BAND and LMS_STEP are written on clk_ref edges 3 to 6
# after rst_n rises. A CONTROL write on edge c changes the state on edge c + 1
# and the loop controls on edge c + 2.
FIRST_CONTROL_EDGE = 7
LAST_CONTROL_EDGE = 255
CONTROL_TO_RELEASE = 2

# The modulator takes the written fraction on the first clk_fb edge after
# clk_ref edge 4, and the DTC code follows it two clk_fb edges later, so the
# third clk_fb edge after the modulator's is the first on the fractional grid.
# The probe takes the last clk_fb edge before it as the phase of every later
# one, so it comes at least 4 + 1 + 3 periods after rst_n rises, plus one for
# the edge before it and one of margin.
PROBE_AFTER_RESET = 10


def logic_settings(fraction, band, trim, gain, start="CALIBRATE", lms_step=6,
                   manual_band=False, lms_off=False, servo_off=False,
                   control_edge=FIRST_CONTROL_EDGE):
    """Wrapper parameters, checked as the register block checks a write; a value it
    would refuse, or one of the wrong type, fails here instead of being ignored."""
    numbers = dict(FRACTION=(fraction, -26214, 26214), BAND=(band, 0, 7),
                   TRIM=(trim, 0, 127), GAIN=(gain, 0x010, 0x7D0), LMS_STEP=(lms_step, 0, 15),
                   CONTROL_EDGE=(control_edge, FIRST_CONTROL_EDGE, LAST_CONTROL_EDGE))
    bad = [name for name, (value, low, high) in numbers.items()
           if not isinstance(value, (int, np.integer)) or isinstance(value, bool)
           or not low <= value <= high]
    flags = dict(MANUAL_BAND=manual_band, LMS_OFF=lms_off, SERVO_OFF=servo_off)
    bad += [name for name, value in flags.items() if not isinstance(value, bool)]
    if start not in STARTS:
        bad.append("START")
    if bad:
        raise MeasureError(f"logic parameters refused: {', '.join(bad)}")
    settings = {name: int(value) for name, (value, _, _) in numbers.items()}
    settings.update({name: int(value) for name, value in flags.items()})
    settings["START"] = STARTS[start]
    return settings


def logic_sources():
    """RTL files of both domains and the register-sequence wrapper."""
    files = sorted(RTL.glob("*.sv")) + [LOGIC_WRAPPER]
    missing = [f for f in files if not f.exists()]
    if missing or not any(f.name == "synth_logic.sv" for f in files):
        raise MeasureError(f"missing RTL sources {missing or ['synth_logic.sv']}")
    return files


def logic_top_text(settings):
    assignments = ", ".join(f".{name}({value})" for name, value in sorted(settings.items()))
    return "\n".join([
        "`timescale 1ps/1ps",
        f"module cosim_top (input logic [{len(LOGIC_INPUTS) - 1}:0] din,",
        f"                  output logic [{len(LOGIC_OUTPUTS) - 1}:0] dout);",
        f"  logic_cosim #({assignments})",
        "      core (.din(din), .dout(dout));",
        "endmodule",
        "",
    ])


def build_logic(run_dir, settings, extra=()):
    """Write the parameterised top into RUN_DIR and compile it with EXTRA sources;
    returns the .vvp path."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    top = run_dir / "cosim_top.sv"
    top.write_text(logic_top_text(settings))
    vvp = run_dir / "cosim_top.vvp"
    vvp.unlink(missing_ok=True)
    proc = subprocess.run(["iverilog", "-g2012", "-s", "cosim_top", "-o", str(vvp), str(top)]
                          + [str(f) for f in (*logic_sources(), *extra)],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not vvp.exists():
        raise MeasureError(f"iverilog failed: {proc.stderr.strip()[:400]}")
    return vvp


def logic_netlist_lines(vvp, inputs, outputs, vdd, name="logic", delay=10e-12, edge=25e-12):
    """As netlist_lines, for the whole logic: INPUTS in LOGIC_INPUTS order and OUTPUTS
    in LOGIC_OUTPUTS order."""
    return bridge_lines(vvp, inputs, outputs, vdd, LOGIC_INPUTS, LOGIC_OUTPUTS, name, delay,
                        edge)


def control_edge(probe, reset_release, period=PERIOD, margin=1.5):
    """clk_ref edge after rst_n rises that takes the CONTROL write, so that the loop
    controls follow at least MARGIN periods after PROBE.

    Edge k lies within (k - 1) and k periods after the release of rst_n, whatever
    the reference's phase.
    """
    if not 0 <= reset_release < probe or not period > 0:
        raise MeasureError("probe must follow the release of rst_n")
    if (probe - reset_release) / period < PROBE_AFTER_RESET - 1e-9:
        raise MeasureError(f"probe at {probe * 1e9:.1f} ns comes before the fraction has settled, "
                           f"{PROBE_AFTER_RESET} periods after the release of rst_n")
    edge = int(np.ceil((probe - reset_release) / period + margin + 1 - CONTROL_TO_RELEASE))
    edge = max(edge, FIRST_CONTROL_EDGE)
    if edge > LAST_CONTROL_EDGE:
        raise MeasureError(f"CONTROL write on edge {edge}, past the wrapper's count")
    return edge


def state_sequence(t, bits, high, hold=1e-9):
    """(time, state) for every state the four state bits held for at least HOLD.
    A bit between 20 and 80 % of HIGH reads as unknown."""
    t = np.asarray(t, float)
    bits = [np.asarray(b, float) for b in bits]
    if len(bits) != 4 or t.size < 2 or any(b.shape != t.shape for b in bits):
        raise MeasureError("state waveforms missing or ragged")
    levels = np.array(bits) / high
    known = np.all((levels < 0.2) | (levels > 0.8), axis=0)
    values = np.where(known, np.dot(2 ** np.arange(3, -1, -1), levels > 0.5), -1)
    changes = np.concatenate([[0], np.nonzero(np.diff(values))[0] + 1, [t.size - 1]])
    runs = []
    for first, after in zip(changes[:-1], changes[1:]):
        if t[after] - t[first] >= hold or after == t.size - 1:
            value = int(values[first])
            name = (STATES[value] if 0 <= value < len(STATES)
                    else "unknown" if value < 0 else f"invalid {value}")
            if not runs or runs[-1][1] != name:
                runs.append((float(t[first]), name))
    return runs


def release_time(t, freeze, high, after=0.0):
    """First fall of the logic's freeze through half of HIGH after AFTER."""
    falls = common.crossings(t, freeze, high / 2, "fall")
    falls = falls[falls > after]
    if falls.size == 0:
        raise MeasureError("the logic never released the pump")
    return float(falls[0])


# ------------------------------------------------------------------------------
#  Waveform decoding
# ------------------------------------------------------------------------------
def sample_outputs(t, clock, bits, level, settle):
    """Output bits SETTLE after each rising clock crossing, as an integer array per edge."""
    t = np.asarray(t, float)
    bits = [np.asarray(b, float) for b in bits]
    if not bits or any(b.shape != t.shape for b in bits) or not np.all(np.isfinite(t)):
        raise MeasureError("output waveforms missing or ragged")
    edges = common.crossings(t, clock, level, "rise")
    edges = edges[edges + settle <= t[-1]]
    if edges.size == 0:
        raise MeasureError("no clock edges to sample at")
    return edges, np.array([[int(np.interp(e + settle, t, b) > level) for b in bits]
                            for e in edges])


def modulus_and_code(row):
    """Modulus and DTC code from one sampled output row in OUTPUTS order."""
    if len(row) != len(OUTPUTS):
        raise MeasureError(f"row of {len(row)} bits, expected {len(OUTPUTS)}")
    mod15, mod17 = row[0], row[1]
    if mod15 and mod17:
        raise MeasureError("mod15 and mod17 both high")
    code = int("".join(str(int(b)) for b in row[2:9]), 2)
    return (15 if mod15 else 17 if mod17 else 16), code


def output_delays(t, clock, bits, level):
    """Delay of every output crossing after the latest rising clock crossing before it."""
    edges = common.crossings(t, clock, level, "rise")
    delays = []
    for b in bits:
        for x in common.crossings(t, b, level, "both"):
            before = edges[edges <= x]
            if before.size:
                delays.append(x - before[-1])
    if not delays:
        raise MeasureError("no output transitions")
    return np.array(delays)


# ------------------------------------------------------------------------------
#  Demo deck
# ------------------------------------------------------------------------------
FRACTION = 16384
GAIN = 1613
CYCLES = 220
ONE_MISSING = 80
THREE_MISSING = (150, 151, 152)


def reference_edges():
    """Rising clk_ref times: 2 ns ahead of clk_fb, one edge and later three edges missing."""
    skip = {ONE_MISSING, *THREE_MISSING}
    return [2e-9 + k * PERIOD for k in range(CYCLES) if k not in skip]


def pwl_clock(rises, high, edge=20e-12, width=PERIOD / 2):
    points = ["0 0"]
    for r in rises:
        points += [f"{r:.6e} 0", f"{r + edge:.6e} {high}", f"{r + width:.6e} {high}",
                   f"{r + width + edge:.6e} 0"]
    return " ".join(points)


def demo_deck(vvp, vdd):
    outputs = [f"q_{port}" for port in OUTPUTS]
    lines = [
        "cosim demo: clk_fb logic in d_cosim with ideal clocks",
        "* ==============================================================================",
        "*  cosim_demo.sp        d_cosim check with ideal clocks, not a signoff bench",
        "* ==============================================================================",
        f"vfb clk_fb 0 pulse(0 {vdd} 4n 20p 20p 3.98n 8n)",
        f"vref clk_ref 0 pwl({pwl_clock(reference_edges(), vdd)})",
        "vbb bb 0 0",
        f"vrst rst_n 0 pwl(0 0 22n 0 22.02n {vdd})",
        *netlist_lines(vvp, INPUTS, outputs, vdd),
        *[f"cl_{node} {node} 0 10f" for node in outputs],
        ".control",
        f"tran 10p {CYCLES * PERIOD:.4g} 0 10p",
        "wrdata cosim_demo.dat v(clk_fb) " + " ".join(f"v({n})" for n in outputs),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    _, vdd, _ = common.corner()
    run_dir = common.work_dir("cosim")
    vvp = build(run_dir, FRACTION, GAIN, 64, False, False, 8)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.run_ngspice(demo_deck(vvp, vdd), run_dir, "cosim_demo")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    t, waves = common.read_wrdata(run_dir / "cosim_demo.dat", 1 + len(OUTPUTS))
    clock, bits = waves[0], waves[1:]
    edges, rows = sample_outputs(t, clock, bits, vdd / 2, PERIOD / 2)
    decoded = [modulus_and_code(r) for r in rows]
    reset_edges = int(np.sum(edges < 22e-9))
    first = reset_edges + FIRST_ACTIVE_EDGE - 1
    active = decoded[first:]
    expected = reference(FRACTION, GAIN, len(active))
    mismatches = sum(a != e for a, e in zip(active, expected))
    print("modulus  " + " ".join(str(m) for m, _ in active[:18]))
    print("dtc_code " + " ".join(str(c) for _, c in active[:18]))

    lost = rows[:, -1]
    trip = np.nonzero(lost)[0]
    if trip.size == 0:
        raise MeasureError("ref_lost never set")
    first_missing = 2e-9 + THREE_MISSING[0] * PERIOD
    trip_delay = edges[trip[0]] - first_missing
    before_gap = np.nonzero(edges < THREE_MISSING[0] * PERIOD + 2e-9)[0]
    delays = output_delays(t, clock, bits, vdd / 2)

    common.emit("active_edges", len(active))
    common.emit("reference_mismatches", mismatches)
    common.emit("lost_before_long_gap", int(np.any(lost[before_gap])))
    common.emit("lost_trip_after_first_missing_ns", trip_delay * 1e9)
    common.emit("lost_sticky", int(np.all(lost[trip[0]:])))
    common.emit("output_delay_min_ps", delays.min() * 1e12)
    common.emit("output_delay_max_ps", delays.max() * 1e12)
    common.emit("cpu_s", cpu)
    # Two empty periods and two synchroniser edges put the trip 3 to 4 periods
    # after the first missing reference edge.
    if not 3 * PERIOD <= trip_delay <= 4 * PERIOD:
        raise MeasureError(f"ref_lost set {trip_delay * 1e9:.2f} ns after the first missing edge")
    if mismatches or np.any(lost[before_gap]) or not np.all(lost[trip[0]:]):
        raise MeasureError("co-simulation disagrees with the reference arithmetic")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as err:
        print(f"cosim: {err}", file=sys.stderr)
        sys.exit(1)
