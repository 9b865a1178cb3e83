# ==============================================================================
#  bands.py             VCO band order at mid window
# ==============================================================================
import numpy as np

from . import common, pump_deck, vco
from .common import MeasureError

CODES = vco.BANDS
# Every code ends within 1.5 MHz of its settled frequency at every corner, closer
# than the vco bench's own mid-window figure, which lags by 1.5 to 3.2 MHz.
START_SETTLE = 30e-9         # s from the kick to the first window
BAND_SETTLE = 10e-9          # s after a code step
WINDOW = 1.25e-9             # s, four rising edges down to 3.2 GHz
# Half the least step between adjacent codes of the clean design at mid window
# at any corner (41 MHz in the vco bench, 44 MHz settled, both at fast). A code
# out of place steps back by 90 MHz or more.
MIN_STEP = 20e6              # Hz


# ------------------------------------------------------------------------------
#  Order
# ------------------------------------------------------------------------------
def order_errors(frequencies, min_step=MIN_STEP):
    """Adjacent codes k, k+1 whose frequency does not rise by MIN_STEP; the band
    plan puts every MIM unit in at code 0, so frequency rises with the code."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise MeasureError("the band order needs two codes")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError(f"bad code frequencies {frequencies.tolist()!r}")
    return int(np.count_nonzero(np.diff(frequencies) < min_step))


# ------------------------------------------------------------------------------
#  Schedule and run
# ------------------------------------------------------------------------------
def schedule(vtune, codes=CODES, start=START_SETTLE, settle=BAND_SETTLE, width=WINDOW):
    """Segments (code, vtune, start, stop) of one transient that steps every code
    upwards with vtune held."""
    segments = []
    time = 0.0
    for index, code in enumerate(codes):
        time += start if index == 0 else settle
        segments.append((code, float(vtune), time, time + width))
        time += width
    return segments


def measure(vtune, name="bands"):
    """Window figures of every code at VTUNE in one transient, and the load label."""
    corner, _, _ = common.corner()
    segments = schedule(vtune)
    t, columns, label, _ = vco.run_segments(f"vco band codes at {vtune:.3f} V, {corner}",
                                            segments, name, "bands")
    outp, outn, supply, tail = columns[:4]
    records = [dict(code=code, **vco.window_figures(t, outp, outn, -supply, start, stop, tail))
               for code, _, start, stop in segments]
    return records, label


def main():
    corner, vdd, temp = common.corner()
    workdir = common.work_dir("bands")

    # mid window of the vco bench, from VT_WIN at this corner
    _, _, _, edges = pump_deck.run_dc(workdir, vdd)
    window = vco.tuning_window(vdd, edges["vt_low_up"], edges["vt_high_down"])
    vtune = 0.5 * (window[0] + window[1])
    records, label = measure(vtune)
    cpu = common.thread_child_cpu()

    frequencies = [r["frequency"] for r in records]
    print(f"# bands bench, {corner}, vdd {vdd:g} V, {temp:g} C, load: {label}")
    print(f"# vtune {vtune:.3f} V, ngspice CPU {cpu:.1f} s")
    print("# code  fvco_ghz  step_mhz  swing_vpk")
    for index, r in enumerate(records):
        step = (f"{(r['frequency'] - frequencies[index - 1]) / 1e6:8.2f}" if index
                else f"{'':8s}")
        print(f"# {r['code']:4d}  {r['frequency'] / 1e9:8.5f}  {step}  {r['swing']:9.3f}")
    common.emit("band_order_errors", order_errors(frequencies))
