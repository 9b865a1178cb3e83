# ==============================================================================
#  pwdet.py             PW_DET pulse-width sweep and hold test
# ==============================================================================
import resource
import sys

import numpy as np

from . import common

from .pump import MAX_STEP, flag_threshold, pulse_widths
from .pump_deck import START, deck, driver, pwl

PULSE_WIDTHS_PS = tuple(range(50, 701, 25))
PULSE_SLOT = 5e-9
CLEAR_AT = 3.2e-9
CLEAR_WIDTH = 0.8e-9
HOLD_WIDTH = 2e-9
HOLD_SLOT = 16e-9
HOLD_CLEAR_LEAD = 4e-9
HOLD_CLEAR_WIDTH = 1e-9
VECTORS = "v(upt) v(widet)"


# ------------------------------------------------------------------------------
#  Stimulus
# ------------------------------------------------------------------------------
def pulse_plan():
    """Test pulses on UP and clears, one slot a width, then one long pulse held to a late
    clear; (pulse starts, UP events, clear events, hold start, hold clear, stop)."""
    pulse_times, up_events, clear_events = [], [], [(START - 1.5e-9, 0)]
    for k, width in enumerate(PULSE_WIDTHS_PS):
        begin = START + k * PULSE_SLOT
        pulse_times.append(begin)
        up_events += [(begin, 1), (begin + width * 1e-12, 0)]
        clear_events += [(begin + CLEAR_AT, 1), (begin + CLEAR_AT + CLEAR_WIDTH, 0)]
    hold_begin = START + len(PULSE_WIDTHS_PS) * PULSE_SLOT
    up_events += [(hold_begin, 1), (hold_begin + HOLD_WIDTH, 0)]
    hold_clear = hold_begin + HOLD_SLOT - HOLD_CLEAR_LEAD
    clear_events += [(hold_clear, 1), (hold_clear + HOLD_CLEAR_WIDTH, 0)]
    return pulse_times, up_events, clear_events, hold_begin, hold_clear, hold_begin + HOLD_SLOT


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------
def pulse_figures(t, upt, widet, level, pulse_times, hold_begin, hold_clear):
    """Flag threshold in ps over the sweep, and whether the flag held to the late clear."""
    widths = pulse_widths(t, upt, level)[:len(PULSE_WIDTHS_PS)]
    if widths.size != len(PULSE_WIDTHS_PS):
        raise common.MeasureError(f"{widths.size} test pulses seen, {len(PULSE_WIDTHS_PS)} sent")
    # the flag counts if it rose at all before the clear; whether it holds is wide_held
    flags = [np.max(widet[(t >= begin) & (t <= begin + CLEAR_AT - 0.2e-9)]) > level
             for begin in pulse_times]
    cleared = [np.interp(begin + PULSE_SLOT - 0.2e-9, t, widet) < level for begin in pulse_times]
    if not all(cleared):
        raise common.MeasureError("clear did not reset the wide flag")
    flag_ps = flag_threshold(widths * 1e12, flags)

    hold_window = (t >= hold_begin + HOLD_WIDTH + 0.2e-9) & (t <= hold_clear)
    after = np.interp(hold_clear + 2e-9, t, widet)
    held = bool(np.all(widet[hold_window] > level) and after < level)
    return flag_ps, held


# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------
# PW_DET sits on the logic supply with the pump bench's kit drivers and the
# flag's wire load. Nothing else shares its nodes, so the deck holds it alone.
def run_pulses(workdir, vdd):
    pulse_times, up_events, clear_events, hold_begin, hold_clear, stop = pulse_plan()
    supply = "vdb vdb 0 {vdd}"
    body = "\n".join([
        pwl("vupt_s", "upt_s", up_events),
        driver("upt", "upt_s"),
        pwl("vclr_s", "clr_s", clear_events, initial=1),
        driver("clr", "clr_s"),
        "xpwt upt 0 clr widet vdb 0 pw_det",
        "cw_widet widet 0 4f",
        f".save {VECTORS}",
    ])
    control = "\n".join([
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
        f"wrdata pwdet_pulses.txt {VECTORS}",
    ])
    common.run_ngspice(deck("* pw_det pulses", body, control, supply), workdir, "pwdet_pulses")
    t, (upt, widet) = common.read_wrdata(workdir / "pwdet_pulses.txt", 2)
    return pulse_figures(t, upt, widet, vdd / 2, pulse_times, hold_begin, hold_clear)


def main():
    name, vdd, _ = common.corner()
    flag_ps, held = run_pulses(common.work_dir("pwdet"), vdd)

    common.emit("pw_flag_ps", flag_ps)
    common.emit("wide_held", int(held))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# pwdet {name}: ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s", file=sys.stderr)
