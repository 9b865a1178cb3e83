# ==============================================================================
#  bbdecision.py        BB_FLOP decision point against the pump
# ==============================================================================
import resource
import sys

import numpy as np

from . import common, pump, pump_deck
from .common import MeasureError

CIRCUITS = pump_deck.CIRCUITS + ["circuits/bb_trim.sp"]
KIT_CELLS = pump_deck.KIT_CELLS

BITS = 7
TOP_CODE = (1 << BITS) - 1
START = pump_deck.START

# The charge cycles keep the pump bench's period and step. The decision cycles
# are shorter, and still leave every node settled before the next edge.
CHARGE_PERIOD = pump_deck.PERIOD
DECISION_PERIOD = 2.5e-9
WARM_CYCLES = 2
DELAY_CYCLES = 2

# The flop keeps its last decision over a band of skews, so its threshold is
# found rising from a 0 and falling from a 1, each by sweeping in one direction.
LOW_SKEW_PS = -60
HIGH_SKEW_PS = 300
COARSE_GRID_PS = 20
STAGES = ((4, 16), (1, 3))         # grid and half span, ps

# A 20 ps step moves the kit flop's rising threshold by 3 ps, while 5 ps and
# 2 ps steps agree within 2 ps. The refining stages therefore run at 5 ps.
COARSE_STEP = pump.MAX_STEP
FINE_STEP = 5e-12

# flop output read late in the cycle, the code moved after every edge has passed
DECISION_AT = 2.2e-9
CODE_CHANGE_AT = 2.2e-9


# ------------------------------------------------------------------------------
#  Decision point
# ------------------------------------------------------------------------------
def decision_point(skews, decisions):
    """Skew at which the flop's ones density crosses 50 %.

    DECISIONS are 1 where the flop saw clk_ref before clk_fb. The point is the
    middle of the best single step between a 0 side and a 1 side, so one stray
    decision near the boundary moves it by half a step at most.
    """
    skews = np.asarray(skews, float)
    decisions = np.asarray(decisions)
    if skews.ndim != 1 or skews.size < 2 or skews.shape != decisions.shape:
        raise MeasureError("decision sweep missing or ragged")
    if not np.all(np.isfinite(skews)) or not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("decision sweep garbled")
    order = np.argsort(skews, kind="stable")
    skews, decisions = skews[order], decisions[order].astype(int)
    if np.any(np.diff(skews) == 0):
        raise MeasureError("repeated skew in the decision sweep")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasureError("decision sweep does not bracket the flop's 50 % point")

    # misses of a step placed between skews k and k + 1
    ones_below = np.cumsum(decisions)[:-1]
    zeros_above = np.cumsum((1 - decisions)[::-1])[::-1][1:]
    misses = ones_below + zeros_above
    best = np.nonzero(misses == misses.min())[0]
    low = 0.5 * (skews[best[0]] + skews[best[0] + 1])
    high = 0.5 * (skews[best[-1]] + skews[best[-1] + 1])
    return float(0.5 * (low + high))


def grid(centre, spacing, half_span):
    """Skews on a SPACING grid within HALF_SPAN of CENTRE, in ps."""
    middle = spacing * round(centre / spacing)
    count = int(half_span // spacing)
    return tuple(float(middle + spacing * k) for k in range(-count, count + 1))


def best_code(offset, delays, top=TOP_CODE):
    """Code whose extra clock delay over code 0 comes nearest OFFSET.

    DELAYS maps codes to trim delays and must hold code 0. Returns the code and
    the decision point left over, offset less the code's extra delay.
    """
    if 0 not in delays or len(delays) < 2 or not np.isfinite(offset):
        raise MeasureError("trim delays need code 0 and one more, and a finite offset")
    if min(delays) < 0 or max(delays) > top:
        raise MeasureError("trim code off the line")
    extra = {code: delay - delays[0] for code, delay in delays.items()}
    if not all(np.isfinite(v) for v in extra.values()):
        raise MeasureError("trim delays garbled")
    code = min(extra, key=lambda c: (abs(offset - extra[c]), c))
    return code, offset - extra[code]


def code_estimate(offset, delay_zero, delay_top, top=TOP_CODE):
    """Code whose extra clock delay equals OFFSET, from the line's delay at code 0
    and TOP, as a real number that may lie outside the line."""
    values = (offset, delay_zero, delay_top)
    if not all(np.isfinite(v) for v in values):
        raise MeasureError("offset or trim delays not finite")
    reach = delay_top - delay_zero
    if not reach > 0:
        raise MeasureError("the trim delay does not grow with the code")
    return top * offset / reach


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def schedule(groups):
    """Cycles from (kind, period, [(skew ps, code), ...]) groups, back to back."""
    cycles = []
    time = START
    for kind, period, points in groups:
        for skew, code in points:
            cycles.append(dict(kind=kind, code=int(code), skew=float(skew), ref=time,
                               fb=time + skew * 1e-12, period=period))
            time += period
    return cycles


def clock_events(cycles, key):
    events = []
    for cycle in cycles:
        events += [(cycle[key], 1), (cycle[key] + cycle["period"] / 2, 0)]
    return events


def code_sources(cycles):
    """One PWL source per trim bit, through a kit inverter, the code moved late in
    the cycle before the one that needs it."""
    lines = []
    for bit in range(BITS):
        events = [(before["ref"] + CODE_CHANGE_AT, not (after["code"] >> bit) & 1)
                  for before, after in zip(cycles, cycles[1:])]
        first = not (cycles[0]["code"] >> bit) & 1
        lines.append(pump_deck.pwl(f"vt{bit}_s", f"t{bit}_s", events, initial=int(first)))
        lines.append(f"xti{bit} t{bit} t{bit}_s vdb 0 sg13g2_inv_1")
    return "\n".join(lines)


def deck(cycles, vdd, max_step):
    stop = cycles[-1]["ref"] + cycles[-1]["period"]
    body = "\n".join([
        pump_deck.pwl("vref_s", "ref_s", clock_events(cycles, "ref")),
        pump_deck.pwl("vfb_s", "fb_s", clock_events(cycles, "fb")),
        pump_deck.driver("ref", "ref_s"),
        pump_deck.driver("fb", "fb_s"),
        "cw_ref ref 0 20f",
        "cw_fb fb 0 20f",
        "",
        "* PFD, PW_DET and pump, vtune held at mid supply",
        pump_deck.pwl("vclr_l", "clr_l_s", [(START - 1.5e-9, 0)], initial=1),
        pump_deck.driver("clr_l", "clr_l_s"),
        "vpre preset 0 0",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xpw up dn clr_l wide vdd 0 pw_det",
        "xcp up upb dn dnb vtune wide preset ib_cp vdd 0 cp",
        "cw_wide wide 0 4f",
        f"vhold vtune 0 {vdd / 2:.4f}",
        "",
        "* bang-bang detector as in the core: trim on clk_fb, code-0 line on clk_ref",
        code_sources(cycles),
        "xtrim_fb fb bb_clk t0 t1 t2 t3 t4 t5 t6 vdd 0 bb_trim",
        "xtrim_ref ref bb_data 0 0 0 0 0 0 0 vdd 0 bb_trim",
        "xbbflop bb bb_n bb_clk bb_data vdd vdd 0 sg13g2_dfrbp_1",
        "* the logic's resynchronising flop, its clock parked",
        "xbbsync bbs bbs_n 0 bb vdb vdb 0 sg13g2_dfrbp_1",
        "cw_bb bb 0 5f",
    ])
    return "\n".join([
        "* bang-bang decision sweep",
        common.header_text(),
        common.netlist_text(CIRCUITS, kit_cells=KIT_CELLS),
        pump_deck.supplies(),
        body,
        ".options method=trap",
        ".control",
        f"tran 1p {stop:.6e} 0 {max_step:.3e}",
        "wrdata bbdecision.txt i(vhold) v(bb) v(wide) v(fb) v(bb_clk) v(ref) v(bb_data)",
        ".endc",
        ".end",
        "",
    ])


def edge_after(edges, time, period):
    later = edges[(edges >= time) & (edges < time + period)]
    if later.size != 1:
        raise MeasureError(f"{later.size} edges within a period of {time * 1e9:.3f} ns")
    return float(later[0])


def child_cpu():
    """Simulator CPU of this thread's runs, right also beside runs on other threads."""
    return common.thread_child_cpu()


# ngspice CPU seconds of each run, by deck name
CPU = {}


def simulate(workdir, groups, name, max_step):
    """Run one schedule; returns its cycles with the flop's decision, the trim line
    delays and, for charge cycles, the pump's net charge."""
    _, vdd, _ = common.corner()
    cycles = schedule(groups)
    wave = workdir / "bbdecision.txt"
    if wave.exists():
        wave.unlink()
    before = child_cpu()
    common.run_ngspice(deck(cycles, vdd, max_step), workdir, name)
    CPU[name] = child_cpu() - before
    t, (current, bb, wide, fb, bb_clk, ref, bb_data) = common.read_wrdata(wave, 7)
    level = vdd / 2
    edges = {name: common.crossings(t, wave_, level, "rise")
             for name, wave_ in (("fb", fb), ("bb_clk", bb_clk), ("ref", ref),
                                 ("bb_data", bb_data))}
    for before, cycle in zip([None] + cycles[:-1], cycles):
        cycle["settled"] = before is not None and before["code"] == cycle["code"]
        sample = np.interp(cycle["ref"] + DECISION_AT, t, bb)
        if 0.2 * vdd < sample < 0.8 * vdd:
            raise MeasureError(f"flop output unresolved ({sample:.3f} V) at skew "
                               f"{cycle['skew']:g} ps, code {cycle['code']}")
        cycle["decision"] = int(sample > level)
        begin = cycle["ref"] - 0.5e-9
        fb_edge = edge_after(edges["fb"], begin + cycle["skew"] * 1e-12, cycle["period"])
        ref_edge = edge_after(edges["ref"], begin, cycle["period"])
        cycle["trim_delay"] = edge_after(edges["bb_clk"], fb_edge, cycle["period"]) - fb_edge
        cycle["data_delay"] = edge_after(edges["bb_data"], ref_edge, cycle["period"]) - ref_edge

    charge = [c for c in cycles if c["kind"] == "charge"]
    if charge:
        starts = np.array([c["ref"] for c in charge]) - 2e-9
        for cycle, value in zip(charge, pump.cycle_charges(t, current, starts, CHARGE_PERIOD)):
            cycle["charge"] = float(value)
        last = charge[-1]["ref"] + CHARGE_PERIOD - 2e-9
        if np.max(wide[t <= last]) > level:
            raise MeasureError("PW_DET flagged during the charge sweep")
    return cycles


def pick(cycles, kind):
    chosen = [c for c in cycles if c["kind"] == kind]
    if not chosen:
        raise MeasureError(f"no {kind} cycles")
    return chosen


def threshold(cycles, kind):
    chosen = pick(cycles, kind)
    return decision_point([c["skew"] for c in chosen], [c["decision"] for c in chosen])


def mean_delay(cycles, code, key="trim_delay"):
    chosen = [c for c in cycles if c["kind"] != "warm" and c["code"] == code and c["settled"]]
    if not chosen:
        raise MeasureError(f"no cycle at code {code}")
    return float(np.mean([c[key] for c in chosen])) * 1e12


def check_presets(cycles):
    for cycle in cycles:
        if cycle["kind"] == "preset" and cycle["decision"] != int(cycle["skew"] > 0):
            raise MeasureError(f"the flop did not take its preset value at {cycle['skew']:g} ps")


def sweeps(rising, falling):
    """Rising skews after a preset 0, then falling skews after a preset 1, code 0."""
    return [("preset", DECISION_PERIOD, [(LOW_SKEW_PS, 0)]),
            ("rising", DECISION_PERIOD, [(s, 0) for s in sorted(rising)]),
            ("preset", DECISION_PERIOD, [(HIGH_SKEW_PS, 0)]),
            ("falling", DECISION_PERIOD, [(s, 0) for s in sorted(falling, reverse=True)])]


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------
def measure(workdir, find_code=True):
    """Pump zero-charge skew and the flop's rising and falling thresholds in ps;
    with FIND_CODE also the trim delays around the code that centres them."""
    charge_skews = [s for s in pump.CHARGE_SKEWS_PS for _ in range(pump.CHARGE_CYCLES)]
    full = range(LOW_SKEW_PS, HIGH_SKEW_PS + 1, COARSE_GRID_PS)
    groups = [("warm", CHARGE_PERIOD, [(0.0, 0)] * WARM_CYCLES),
              ("charge", CHARGE_PERIOD, [(s, 0) for s in charge_skews])]
    if find_code:
        groups.append(("delay", DECISION_PERIOD, [(0.0, TOP_CODE)] * DELAY_CYCLES))
    groups += sweeps(full, full)
    runs = [simulate(workdir, groups, "bb_coarse", COARSE_STEP)]
    chosen = pick(runs[0], "charge")
    zero = pump.zero_skew([c["skew"] for c in chosen], [c["charge"] for c in chosen])

    for index, (spacing, half_span) in enumerate(STAGES):
        rising, falling = threshold(runs[-1], "rising"), threshold(runs[-1], "falling")
        groups = sweeps(grid(rising, spacing, half_span), grid(falling, spacing, half_span))
        runs.append(simulate(workdir, groups, f"bb_fine{index + 1}", FINE_STEP))
    for run in runs:
        check_presets(run)
    rising, falling = threshold(runs[-1], "rising"), threshold(runs[-1], "falling")
    result = dict(zero=zero, rising=rising, falling=falling, point=0.5 * (rising + falling),
                  cycles=sum(len(run) for run in runs), runs=len(runs))
    if not find_code:
        return result

    # the coarse step quantises the delays, so they are taken again at the fine step
    rough = code_estimate(result["point"] - zero, mean_delay(runs[0], 0),
                          mean_delay(runs[0], TOP_CODE))
    middle = int(np.clip(round(rough), 1, TOP_CODE - 1))
    codes = sorted({0, middle - 1, middle, middle + 1, TOP_CODE})
    last = simulate(workdir, [("delay", DECISION_PERIOD, [(0.0, code)] * DELAY_CYCLES)
                              for code in codes], "bb_codes", FINE_STEP)
    delays = {code: mean_delay(last, code) for code in codes}
    estimate = code_estimate(result["point"] - zero, delays[0], delays[TOP_CODE])
    code, residual = best_code(result["point"] - zero, delays)
    result.update(code=code, residual=residual, reachable=0 <= estimate <= TOP_CODE,
                  span=delays[TOP_CODE] - delays[0], trim_delay=delays[0],
                  data_delay=mean_delay(last, 0, "data_delay"),
                  cycles=result["cycles"] + len(last), runs=result["runs"] + 1)
    return result


def main():
    name, vdd, temp = common.corner()
    workdir = common.work_dir("bbdecision")
    result = measure(workdir)
    print(f"# bbdecision {name}, vdd {vdd:g} V, {temp:g} C, schematic, vtune held at "
          f"{vdd / 2:.2f} V, {result['cycles']} cycles in {result['runs']} runs "
          "(bb_coarse, bb_fine1, bb_fine2, bb_codes)")
    print(f"# pump zero-charge skew {result['zero']:.2f} ps (run bb_coarse)")
    print(f"# flop threshold at code 0: {result['rising']:.1f} ps rising from a 0, "
          f"{result['falling']:.1f} ps falling from a 1 (run bb_fine2)")
    print(f"# trim line {result['trim_delay']:.1f} ps at code 0, code-0 data line "
          f"{result['data_delay']:.1f} ps, span {result['span']:.1f} ps (run bb_codes)")
    if not result["reachable"]:
        print("# the trim cannot reach the pump's zero-charge skew at this corner")
    common.emit("bb_zero_charge_ps", result["zero"])
    common.emit("bb_offset_ps", result["point"] - result["zero"])
    common.emit("bb_hysteresis_ps", result["rising"] - result["falling"])
    common.emit("bb_trim_code", result["code"])
    common.emit("bb_trim_residual_ps", result["residual"])
    common.emit("bb_trim_reachable", int(result["reachable"]))
    common.emit("bb_trim_span_ps", result["span"])
    for run, seconds in CPU.items():
        print(f"# cpu {run:<10s} {seconds:7.1f} s")
    print(f"# bbdecision {name}: ngspice CPU {child_cpu():.1f} s", file=sys.stderr)
