# ==============================================================================
#  mmd.py               MMD modulus sequences, counts and timing
# ==============================================================================
from functools import partial

import numpy as np

from meas import common
from meas.common import MeasureError

CIRCUITS = ["circuits/tspc_dff.sp", "circuits/tspc_div23.sp", "circuits/mmd.sp"]
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_8", "sg13g2_nand2_1", "sg13g2_nor2_1",
             "sg13g2_or2_1"]

# Modulus mix of the modulator: runs and alternations of 15/16 and of 16/17,
# with 16 between 15 and 17.
PATTERN = [15, 15, 16, 15, 16, 15, 15, 16, 16, 15, 16,
           17, 17, 16, 17, 16, 17, 17, 16, 16, 17,
           16, 15, 16, 17, 16, 15, 16, 16]

# The control set after out edge k sets the cycle from edge k + 1 to k + 2.
LATENCY = 1
ANCHOR = 3            # out edge that the commanded sequence is timed from
POINTS = 50           # time points per input period
EDGE = 25e-12         # source edges
WORKERS = 2

# name, input frequency, control delays after out (used in turn)
RUNS = [
    ("f2p05", 2.05e9, [1.5e-9]),
    ("f1p95", 1.95e9, [1.5e-9]),
    ("window", 2.05e9, [0.1e-9, 5.0e-9]),
]


# ------------------------------------------------------------------------------
#  Measurement
# ------------------------------------------------------------------------------
def _edges(values, name):
    edges = np.asarray(values, float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges garbled")
    if edges.size and np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges not increasing")
    return edges


def cycle_counts(clk_edges, out_edges):
    """Input edges between each pair of consecutive out edges."""
    clk = _edges(clk_edges, "clk")
    out = _edges(out_edges, "out")
    if out.size < 2:
        raise MeasureError(f"only {out.size} out edges")
    if clk.size < 2 or clk[0] > out[0] or clk[-1] < out[-1]:
        raise MeasureError("clk edges do not span the out edges")
    index = np.searchsorted(clk, out, side="left")
    return np.diff(index)


def expected_lengths(commands, latency=LATENCY, idle=16):
    """Cycle lengths from the anchor edge on, for COMMANDS issued after it."""
    for value in commands:
        if value not in (15, 16, 17):
            raise MeasureError(f"modulus {value!r} not in 15, 16, 17")
    return [idle] * latency + list(commands)


def count_errors(counts, expected):
    """Cycles whose count differs from EXPECTED; cycles not reached count too."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or len(expected) == 0:
        raise MeasureError("counts or expected sequence garbled")
    reached = min(counts.size, len(expected))
    wrong = int(np.count_nonzero(counts[:reached] != np.asarray(expected[:reached])))
    return wrong + len(expected) - reached


def anchor_index(out_edges, time, period):
    """Index of the out edge within half an input period of TIME."""
    out = _edges(out_edges, "out")
    if out.size == 0:
        raise MeasureError("no out edges")
    k = int(np.argmin(np.abs(out - time)))
    if abs(out[k] - time) > period / 2:
        raise MeasureError(f"no out edge near {time:.4g} s")
    return k


def delays_after(reference, events):
    """Time from the latest REFERENCE edge to each of EVENTS."""
    ref = _edges(reference, "reference")
    ev = _edges(events, "event")
    index = np.searchsorted(ref, ev, side="right") - 1
    if ev.size == 0 or np.any(index < 0):
        raise MeasureError("an event precedes every reference edge")
    return ev - ref[index]


def control_schedule(anchor, period, commands, delays, latency=LATENCY):
    """Times and levels of the commanded moduli, switched DELAYS after each out edge."""
    lengths = expected_lengths(commands, latency)
    out = anchor + period * np.concatenate([[0], np.cumsum(lengths)])
    times = [out[k] + delays[k % len(delays)] for k in range(len(commands))]
    return times, list(commands)


def transistor_count(netlist, top="mmd"):
    """MOS devices under subcircuit TOP, instances expanded."""
    bodies, name = {}, None
    for line in netlist.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif key.startswith(".ends"):
            name = None
        elif name is not None and key.startswith("x"):
            bodies[name].append([w.lower() for w in words if "=" not in w])
    if top not in bodies:
        raise MeasureError(f"subcircuit {top} not in the netlist")

    def count(cell, depth=0):
        if depth > 10:
            raise MeasureError("subcircuit nesting too deep")
        total = 0
        for words in bodies[cell]:
            model = words[-1]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                total += 1
            elif model in bodies:
                total += count(model, depth + 1)
            else:
                raise MeasureError(f"{cell}: unknown device {words[0]} ({model})")
        return total

    return count(top)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def _pwl(times, levels, vdd, initial):
    """Inverted control levels (the driving inverter flips them) as PWL points."""
    points = [(0.0, vdd - initial * vdd)]
    level = initial
    for t, new in zip(times, levels):
        if new != level:
            points += [(t - EDGE / 2, vdd - level * vdd), (t + EDGE / 2, vdd - new * vdd)]
            level = new
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def deck(frequency, stop, mod15, mod17, vdd, name):
    period = 1 / frequency
    lines = [
        f"mmd bench {name}",
        "* ==============================================================================",
        "*  mmd bench           modulus sequence into the DTC input load",
        "* ==============================================================================",
        common.header_text(),
        common.netlist_text(CIRCUITS, kit_cells=KIT_CELLS),
        "",
        "* supplies",
        "vdut  vdd_dut 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* clock: C2C_FB replica",
        f"vclk  clk_src 0 pulse(0 {{vdd}} 0 {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
        "rclk  clk_src clk_s 50",
        "xck1  clk_b clk_s vdd_bench 0 sg13g2_inv_2",
        "xck2  clk clk_b vdd_bench 0 sg13g2_inv_8",
        "cw_clk_b clk_b 0 2f",
        "",
        "* modulus control: logic register replica",
        f"vm15  m15_src 0 pwl({mod15})",
        f"vm17  m17_src 0 pwl({mod17})",
        "rm15  m15_src m15_s 50",
        "rm17  m17_src m17_s 50",
        "xdm15 mod15 m15_s vdd_bench 0 sg13g2_inv_1",
        "xdm17 mod17 m17_s vdd_bench 0 sg13g2_inv_1",
        "",
        "* device under test",
        "xdut  clk mod15 mod17 out vdd_dut 0 mmd",
        "",
        "* DTC input load",
        "xload dtc_in out vdd_bench 0 sg13g2_inv_2",
        "cw_out out 0 5f",
        "",
        ".options method=trap",
        f".tran {period / POINTS:.4e} {stop:.6e} 0 {period / POINTS:.4e} uic",
        ".control",
        "run",
        f"wrdata {name}.dat v(clk) v(out) v(mod15) v(mod17) i(vdut)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(frequency, stop, times, levels, name):
    """Run one deck; returns time, clk, out, mod15, mod17 and the DUT supply current."""
    _, vdd, _ = common.corner()
    mod15 = _pwl(times, [int(n == 15) for n in levels], vdd, 0)
    mod17 = _pwl(times, [int(n == 17) for n in levels], vdd, 0)
    text = deck(frequency, stop, mod15, mod17, vdd, name)
    workdir = common.work_dir("mmd")
    common.run_ngspice(text, workdir, name)
    t, (clk, out, m15, m17, idd) = common.read_wrdata(workdir / f"{name}.dat", 5)
    return t, clk, out, m15, m17, idd, vdd


def probe_anchor(name, frequency):
    """Time of out edge ANCHOR under a steady 16, from which PATTERN is timed."""
    period = 1 / frequency
    t, _, out, _, _, _, vdd = simulate(frequency, (ANCHOR + 1) * 16 * period + 2e-9,
                                       [], [], f"{name}_probe")
    probe = common.crossings(t, out, vdd / 2, "rise")
    if probe.size <= ANCHOR:
        raise MeasureError(f"{name}: only {probe.size} out edges in the probe run")
    return probe[ANCHOR]


def run_sequence(name, frequency, delays, anchor):
    """PATTERN timed from ANCHOR, the out edge that the probe at this frequency found."""
    period = 1 / frequency
    lengths = expected_lengths(PATTERN)
    times, levels = control_schedule(anchor, period, PATTERN, delays)
    stop = anchor + period * (sum(lengths) + 4)
    t, clk, out, m15, m17, idd, vdd = simulate(frequency, stop, times, levels, name)

    clk_edges = common.crossings(t, clk, vdd / 2, "rise")
    out_edges = common.crossings(t, out, vdd / 2, "rise")
    first = anchor_index(out_edges, anchor, period)
    counts = cycle_counts(clk_edges, out_edges[first:])
    errors = count_errors(counts, lengths)

    used = out_edges[first:first + len(lengths) + 1]
    clk_to_out = delays_after(clk_edges, used)
    control = np.sort(np.concatenate([common.crossings(t, m15, vdd / 2, "both"),
                                      common.crossings(t, m17, vdd / 2, "both")]))
    control_delay = delays_after(used, control)

    window = (t >= used[0]) & (t <= used[-1])
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"{name}: no samples between the out edges")
    energy = -np.trapezoid(idd[window], t[window]) * vdd
    power = energy / (used[-1] - used[0])
    return dict(errors=errors, cycles=len(lengths), clk_to_out=clk_to_out,
                control_delay=control_delay, power=power)


def main():
    # runs at one frequency have the same probe deck, so they share its anchor
    probes = {}
    for name, frequency, _ in RUNS:
        probes.setdefault(frequency, name)
    anchors = dict(zip(probes, common.in_order(
        [partial(probe_anchor, name, frequency) for frequency, name in probes.items()],
        WORKERS)))
    values = common.in_order(
        [partial(run_sequence, name, frequency, delays, anchors[frequency])
         for name, frequency, delays in RUNS], WORKERS)
    results = {name: value for (name, _, _), value in zip(RUNS, values)}

    errors = sum(r["errors"] for r in results.values())
    cycles = sum(r["cycles"] for r in results.values())
    clk_to_out = np.concatenate([r["clk_to_out"] for r in results.values()])
    control = np.concatenate([r["control_delay"] for r in results.values()])
    # linear in frequency, so the mean of the 1.95 and 2.05 GHz runs is the 2 GHz figure
    power = 0.5 * (results["f2p05"]["power"] + results["f1p95"]["power"])

    netlist = common.netlist_text(CIRCUITS, kit_cells=KIT_CELLS)
    print(f"# {cycles} cycles checked in {len(RUNS)} runs; "
          f"{transistor_count(netlist)} transistors in mmd")
    common.emit("count_errors", errors)
    common.emit("clk_to_out_max_ps", clk_to_out.max() * 1e12)
    common.emit("clk_to_out_min_ps", clk_to_out.min() * 1e12)
    common.emit("cycles_checked", cycles)
    common.emit("control_delay_min_ns", control.min() * 1e9)
    common.emit("control_delay_max_ns", control.max() * 1e9)
    common.emit("power_mw", power * 1e3)
