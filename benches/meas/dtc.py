# ==============================================================================
#  dtc.py               DTC and BB_TRIM code-to-delay sweeps
# ==============================================================================
from functools import partial

import numpy as np

from . import common
from .common import MeasureError

PERIOD = 8e-9
# the run ends this long after the last input edge, or half a ns before the next one
TAIL = 5e-9
WARMUP_CYCLES = 2
BITS = 7
CODES = 1 << BITS
DIVIDER_PERIOD_PS = 1e12 / 2.03125e9

# Input high time: the MMD's output pulse for the DTC, a 50 % clock for BB_TRIM.
INPUT_HIGH = {"dtc": 1.0e-9, "bb_trim": 4.0e-9}

# The code changes after the line's latest output edge and before the line's
# loaded nodes start to rise again, which for the DTC is set by its stretcher.
# The crossings' times are placed by scaling the sign-off corners' windows with
# the expected line delay, since no run has measured their windows yet.
CODE_CHANGE = {"dtc": {"tt": 3.2e-9, "slow": 4.7e-9, "fast": 2.3e-9,
                       "slow_cold": 4.0e-9, "fast_hot": 3.2e-9,
                       "slow_fast_rc": 4.5e-9, "fast_slow_rc": 2.4e-9},
               "bb_trim": {"tt": 3.0e-9, "slow": 3.0e-9, "fast": 3.0e-9,
                           "slow_cold": 3.0e-9, "fast_hot": 3.0e-9,
                           "slow_fast_rc": 3.0e-9, "fast_slow_rc": 3.0e-9}}

# PSP through OSDI does not shorten the step on a fast edge, so the maximum
# step sets the edge resolution. 10 ps keeps every step within 0.07 ps of a
# 5 ps run at half its CPU time.
MAX_STEP = 10e-12

# The DTC sees the codes in a scrambled order, because in the loop the code
# jumps every cycle and a line with memory would hide that in a slow ramp.
DTC_ORDER = [(45 * k) % CODES for k in range(CODES)]
TRIM_ORDER = list(range(CODES))

WORKERS = 2                  # the two sweeps run side by side


# ------------------------------------------------------------------------------
#  Measurement
# ------------------------------------------------------------------------------
def edge_delays(t_in, v_in, t_out, v_out, level, window):
    """Delay from every rising input edge to the one rising output edge inside WINDOW."""
    starts = common.crossings(t_in, v_in, level, "rise")
    ends = common.crossings(t_out, v_out, level, "rise")
    if starts.size == 0:
        raise MeasureError("no rising input edge")
    delays = []
    for start in starts:
        inside = ends[(ends > start) & (ends <= start + window)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} output edges within {window * 1e9:.2f} ns "
                               f"of the input edge at {start * 1e9:.3f} ns")
        delays.append(inside[0] - start)
    return starts, np.array(delays)


def code_table(codes, delays, bits=BITS):
    """Delay per code, from the codes in the order applied and one delay per code."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, float)
    count = 1 << bits
    if codes.shape != delays.shape or codes.size != count:
        raise MeasureError(f"{codes.size} codes and {delays.size} delays, expected {count} each")
    if sorted(codes.tolist()) != list(range(count)):
        raise MeasureError("codes are not exactly one of each")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("non-finite delay")
    table = np.empty(count)
    table[codes] = delays
    return table


def line_figures(table):
    """Span, mean step, best-fit slope, INL, DNL and step extremes of a code-to-delay table."""
    table = np.asarray(table, float)
    if table.ndim != 1 or table.size < 3 or not np.all(np.isfinite(table)):
        raise MeasureError("code table too short or not finite")
    codes = np.arange(table.size)
    steps = np.diff(table)
    span = table[-1] - table[0]
    if span <= 0:
        raise MeasureError("delay does not grow with the code")
    mean_step = span / (table.size - 1)
    slope, offset = np.polyfit(codes, table, 1)
    deviation = table - (slope * codes + offset)
    return dict(
        span=span,
        mean_step=mean_step,
        slope=slope,
        inl=float(np.max(np.abs(deviation))),
        dnl=float(np.max(np.abs(steps / mean_step - 1))),
        step_min=float(steps.min()),
        step_max=float(steps.max()),
        monotonic=bool(np.all(steps > 0)),
        insertion=table[0],
    )


def codes_per_period(slope, period=DIVIDER_PERIOD_PS):
    """Codes in one divider-input period, from the best-fit delay per code."""
    if not np.isfinite(slope) or slope <= 0:
        raise MeasureError(f"bad delay slope {slope!r}")
    return period / slope


# ------------------------------------------------------------------------------
#  Stimulus
# ------------------------------------------------------------------------------
def code_change(line):
    """Time of the code change after the input edge, for this line and corner."""
    return CODE_CHANGE[line][common.corner()[0]]


def code_sources(order, pins, vdd, change, period=PERIOD):
    """PWL sources, one per bit, inverted because each feeds a kit inverter. The
    first input edge comes one PERIOD after the start."""
    sequence = [order[-1]] * WARMUP_CYCLES + list(order)
    edge = 50e-12
    lines = []
    for bit, pin in enumerate(pins):
        points = []
        level = None
        for cycle, code in enumerate(sequence):
            value = 0.0 if (code >> bit) & 1 else vdd
            if level is None:
                points.append((0.0, value))
            elif value != level:
                change_at = period + (cycle - 1) * period + change
                points += [(change_at, level), (change_at + edge, value)]
            level = value
        text = " ".join(f"{t:.4e} {v:g}" for t, v in points)
        lines.append(f"vcode{bit} {pin}_src 0 pwl({text})")
        lines.append(f"xcodeinv{bit} {pin} {pin}_src vdd vss sg13g2_inv_1")
    return "\n".join(lines), len(sequence)


def deck(line, order, period=PERIOD, high=None, change=None):
    """Sweep deck of one line: DTC with its loads, or BB_TRIM into a flop. Each code
    takes one PERIOD, the input high for HIGH (default INPUT_HIGH) at its start, and
    the next code comes CHANGE (default code_change) after the input edge."""
    _, vdd, _ = common.corner()
    high = INPUT_HIGH[line] if high is None else high
    change = code_change(line) if change is None else change
    prefix = "d" if line == "dtc" else "t"
    pins = [f"{prefix}{bit}" for bit in range(BITS)]
    if not (0 < high < period and 0 < change < period):
        raise MeasureError(f"{line}: input high {high:g} s or code change {change:g} s "
                           f"outside a period of {period:g} s")
    codes, cycles = code_sources(order, pins, vdd, change, period)
    stop = cycles * period + min(TAIL, period - 0.5e-9)
    falls = high
    if line == "dtc":
        files = ["circuits/dtc.sp", "circuits/bb_trim.sp"]
        device = (f"xdut in out {' '.join(pins)} vdd vss dtc\n"
                  "xtrim out trim_out vss vss vss vss vss vss vss vdd vss bb_trim\n"
                  "cw_trim_out trim_out 0 5f\n"
                  "cw_out out 0 10f")
    else:
        files = ["circuits/bb_trim.sp"]
        device = (f"xdut in out {' '.join(pins)} vdd vss bb_trim\n"
                  "cw_in in 0 5f\n"
                  "cw_out out 0 5f")
    return f"""* {line} code sweep
* ==============================================================================
*  {line} code sweep     every code once, one edge each
* ==============================================================================
{common.header_text()}
{common.netlist_text(files, kit_cells=["sg13g2_inv_1", "sg13g2_dfrbp_1"])}

vdd vdd 0 {{vdd}}
vss vss 0 0

* input edge, starting high so that the line starts in its settled state
vclk clk_src 0 pulse(0 {{vdd}} {falls:g} 40p 40p {period - high - 40e-12:g} {period:g})
xclkinv in clk_src vdd vss sg13g2_inv_1

* codes
{codes}

* line and its load
{device}
xflop flop_q flop_qn out vss vdd vdd vss sg13g2_dfrbp_1

.options method=trap
.tran 1p {stop:.4e} 0 {MAX_STEP:g}
.control
run
wrdata {line}.txt v(in) v(out)
.endc
.end
"""


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------
def sweep(line, order, period=PERIOD, high=None, change=None):
    """Run one line over all codes; returns the delay table in ps, code order. The
    output edge must come before the code change."""
    _, vdd, _ = common.corner()
    change = code_change(line) if change is None else change
    workdir = common.work_dir("dtc")
    common.run_ngspice(deck(line, order, period, high, change), workdir, line)
    time, (v_in, v_out) = common.read_wrdata(workdir / f"{line}.txt", 2)
    starts, delays = edge_delays(time, v_in, time, v_out, vdd / 2, change)
    if starts.size != WARMUP_CYCLES + CODES:
        raise MeasureError(f"{line}: {starts.size} input edges, expected {WARMUP_CYCLES + CODES}")
    return code_table(order, delays[WARMUP_CYCLES:] * 1e12)


def main():
    dtc_table, trim_table = common.in_order([partial(sweep, "dtc", DTC_ORDER),
                                             partial(sweep, "bb_trim", TRIM_ORDER)], WORKERS)
    dtc = line_figures(dtc_table)
    trim = line_figures(trim_table)

    print("# code  dtc_ps      trim_ps")
    for code in range(CODES):
        print(f"# {code:4d}  {dtc_table[code]:10.3f}  {trim_table[code]:10.3f}")
    print(f"# dtc monotonic {dtc['monotonic']}, steps {dtc['step_min']:.3f} to "
          f"{dtc['step_max']:.3f} ps; trim monotonic {trim['monotonic']}")

    common.emit("span_ps", dtc["span"])
    common.emit("dtc_step_ps", dtc["mean_step"])
    common.emit("dtc_inl_ps", dtc["inl"])
    common.emit("dtc_dnl_lsb", dtc["dnl"])
    common.emit("dtc_insertion_ps", dtc["insertion"])
    common.emit("dtc_codes_per_period", codes_per_period(dtc["slope"]))
    common.emit("trim_span_ps", trim["span"])
    common.emit("trim_step_max_ps", trim["step_max"])
    common.emit("trim_insertion_ps", trim["insertion"])


if __name__ == "__main__":
    main()
