# ==============================================================================
#  power.py             supply of each block in the whole deck
# ==============================================================================
import re
import sys

import numpy as np

from . import common, cosim, loop, preset
from .common import MeasureError
from .preset import T_REF

# ------------------------------------------------------------------------------
#  Blocks and their instances in synth_core
# ------------------------------------------------------------------------------
BLOCKS = {
    "bias":      ("xbias",),
    "ref_rx":    ("xrefrx",),
    "vco":       ("xvco",),
    "amp_det":   ("xamp",),
    "cml_div2":  ("xdiv",),
    "out_gate":  ("xgate_i", "xgate_q"),
    "c2c_lanes": ("xc2c_i", "xc2c_ib", "xc2c_q", "xc2c_qb"),
    "drv":       ("xdrv_i", "xdrv_ib", "xdrv_q", "xdrv_qb"),
    "c2c_fb":    ("xc2c_fb", "xc2c_dm", "xdm_ld"),
    "mmd":       ("xmmd",),
    "dtc":       ("xdtc",),
    "pfd":       ("xpfd",),
    "pw_det":    ("xpwdet",),
    "cp":        ("xcp",),
    "vt_win":    ("xvtwin",),
    "bb":        ("xtrim_fb", "xtrim_ref", "xbbflop"),
}
SPLIT_NAME = "synth_core_split"

# The whole deck's own lock point at tt, where the loop bench's frozen stop moved
# the fit's preset (band 5, 0.6849 V in the clean-clone sign-off run of e202a5a).
# The pump stays frozen there, so the deck runs near 4.0625 GHz without a release.
LOCK_POINTS = {"tt": dict(band=5, vtune=0.6849)}

# The reference is lined up with clk_fb at the start of the loop bench's frozen
# window, and the blocks are averaged over the four reference cycles (one period
# of the modulator at F = 16384) that follow one settling cycle.
ALIGN = loop.frozen_stop("tt") - loop.FROZEN_WINDOW
SETTLE = T_REF
CYCLES = 4
STOP = ALIGN + SETTLE + CYCLES * T_REF
DATA = "power.txt"


def supply_node(block):
    return f"vdd_{block}"


def supply_source(block):
    return f"vsup_{block}"


def split_top(text, blocks=BLOCKS):
    """synth_core with every block's vdd pin on a port of its own, renamed SPLIT_NAME.
    An instance on vdd that no block holds, or a block instance not on vdd, fails."""
    owner = {inst: block for block, insts in blocks.items() for inst in insts}
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+synth_core\s", line, re.I)]
    if len(header) != 1:
        raise MeasureError(f"{len(header)} synth_core headers in the top")
    last = header[0]
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    lines[header[0]] = re.sub(r"synth_core", SPLIT_NAME, lines[header[0]], count=1)

    seen = set()
    for k, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or k <= last:
            continue
        name = words[0].lower()
        on_supply = "vdd" in words[1:]
        if name not in owner:
            if on_supply:
                raise MeasureError(f"instance {name} is on vdd and in no block")
            continue
        if not on_supply:
            raise MeasureError(f"instance {name} of {owner[name]} is not on vdd")
        node = supply_node(owner[name])
        lines[k] = " ".join([words[0]] + [node if w == "vdd" else w for w in words[1:]])
        seen.add(name)
    missing = sorted(set(owner) - seen)
    if missing:
        raise MeasureError(f"block instances missing from the top: {', '.join(missing)}")
    lines.insert(last + 1, "+ " + " ".join(supply_node(block) for block in blocks))
    lines = [re.sub(r"^\.ends\s+synth_core\b", f".ends {SPLIT_NAME}", line, flags=re.I)
             for line in lines]
    return "\n".join(lines) + "\n"


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise MeasureError(f"{text.count(old)} copies of {old!r} in the loop deck")
    return text.replace(old, new)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def vectors(blocks=BLOCKS):
    return ([f"i({supply_source(block)})" for block in blocks]
            + ["i(vsup)", "v(clk_ref)", "v(clk_fb)", "v(xcore.mmd_clk)"])


def control_lines(vdd, blocks=BLOCKS):
    """Pump frozen throughout, reference lined up with clk_fb at ALIGN, run to STOP."""
    return [
        ".options method=trap",
        ".control",
        loop.COSIM_TRTOL,
        loop.saved(vectors(blocks)),
        f"stop when time > {ALIGN:g}",
        f"tran 1p {STOP:.6e} 0 {loop.MAX_STEP:g} uic",
        *loop.align_lines(vdd, 0),
        "delete all",
        "resume",
        f"wrdata {DATA} " + " ".join(vectors(blocks)),
        "rusage totiter traniter tranpoints",
        ".endc",
        ".end",
        "",
    ]


def deck_text(vvp, vdd, lock_point, split_path, blocks=BLOCKS):
    """The loop bench's whole deck on the split top, with one supply source a block."""
    deck = loop.transistor_deck(vvp, vdd, lock_point, STOP, "power",
                                control=control_lines(vdd, blocks))
    deck = replace_once(deck, f".include {loop.TOP}", f".include {split_path}")
    ports = " ".join(supply_node(block) for block in blocks)
    deck = replace_once(deck, "wide vdd 0 synth_core", f"wide vdd 0 {ports} {SPLIT_NAME}")
    ramp = "vsup vdd 0 pwl(0 0 2n {vdd})"
    sources = [ramp] + [f"{supply_source(block)} {supply_node(block)} 0 pwl(0 0 2n {{vdd}})"
                        for block in blocks]
    return replace_once(deck, ramp, "\n".join(sources))


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------
def window_power(t, current, vdd, start, stop):
    """Mean power that a source delivers from START to STOP, from its branch current."""
    t = np.asarray(t, float)
    current = np.asarray(current, float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10 or start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"too few supply samples from {start:g} to {stop:g} s")
    span = t[inside][-1] - t[inside][0]
    if span < 0.9 * (stop - start):
        raise MeasureError("supply samples do not cover the window")
    return -np.trapezoid(current[inside], t[inside]) / span * vdd


def block_powers(t, currents, vdd, start, stop, blocks=BLOCKS):
    """Power of each block and of the control pins over the window, in W."""
    names = list(blocks) + ["control pins"]
    if len(currents) != len(names):
        raise MeasureError(f"{len(currents)} supply currents for {len(names)} sources")
    return {name: window_power(t, current, vdd, start, stop)
            for name, current in zip(names, currents)}


def cycle_totals(t, currents, vdd, start, cycles):
    """Power of every source together over each reference cycle from START, in W."""
    total = np.sum(np.asarray(currents, float), axis=0)
    return [window_power(t, total, vdd, start + k * T_REF, start + (k + 1) * T_REF)
            for k in range(cycles)]


def table_lines(powers, blocks=BLOCKS):
    total = sum(powers.values())
    rows = [f"{'block':<14s} {'instances':<34s} {'mW':>7s} {'share %':>8s}"]
    for name, value in powers.items():
        instances = " ".join(blocks.get(name, ("vdd pins of synth_core",)))
        rows.append(f"{name:<14s} {instances:<34s} {value * 1e3:7.3f} {value / total * 100:8.1f}")
    rows.append(f"{'total':<14s} {'':<34s} {total * 1e3:7.3f} {100.0:8.1f}")
    return rows


def main():
    name, vdd, _ = common.corner()
    if name not in LOCK_POINTS:
        raise MeasureError(f"no lock point for corner {name}")
    lock_point = dict(LOCK_POINTS[name], gain=preset.gain_preset(name), trim=preset.TRIM_PRESET)
    run_dir = common.work_dir("power")
    split_path = run_dir / "synth_core_split.sp"
    split_path.write_text(split_top(loop.TOP.read_text()))
    vvp = cosim.build(run_dir, preset.FRACTION, lock_point["gain"], lock_point["trim"],
                      False, False, 8)
    (run_dir / DATA).unlink(missing_ok=True)
    common.run_ngspice(deck_text(vvp, vdd, lock_point, split_path), run_dir, "power",
                       may_fail=loop.STOP_MESSAGES)
    t, columns = common.read_wrdata(run_dir / DATA, len(vectors()))
    currents, (ref, fb, mmd_clk) = columns[:-3], columns[-3:]

    start = ALIGN + SETTLE
    fvco = loop.window_frequency(t, mmd_clk, vdd / 2, start, STOP)
    ref_edges = common.crossings(t, ref, vdd / 2)
    fb_edges = common.crossings(t, fb, vdd / 2)
    refs = ref_edges[(ref_edges > start) & (ref_edges < STOP)]
    skews = [fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge for edge in refs]
    powers = block_powers(t, currents, vdd, start, STOP)
    totals = cycle_totals(t, currents, vdd, start, CYCLES)

    print(f"# whole deck at {name}, band {lock_point['band']}, pump frozen at "
          f"{lock_point['vtune']:.4f} V, reference lined up with clk_fb at {ALIGN * 1e9:.0f} ns")
    print(f"# fVCO {fvco / 1e9:.5f} GHz, reference 125 MHz, averaged from {start * 1e9:.0f} "
          f"to {STOP * 1e9:.0f} ns ({CYCLES} reference cycles)")
    print("# clk_fb minus clk_ref at each reference edge, ps: "
          + " ".join(f"{skew * 1e12:.1f}" for skew in skews))
    print("# every source together in each cycle, mW: "
          + " ".join(f"{value * 1e3:.3f}" for value in totals))
    for line in table_lines(powers):
        print(line)
    for block, value in powers.items():
        common.emit(f"power_{block.replace(' ', '_')}_mw", value * 1e3)
    common.emit("power_mw", sum(powers.values()) * 1e3)
    common.emit("cpu_s", loop.child_cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as err:
        print(f"power: {err}", file=sys.stderr)
        sys.exit(1)
