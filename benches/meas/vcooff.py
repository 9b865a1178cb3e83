# ==============================================================================
#  vcooff.py            amplitude detector with the VCO off
# ==============================================================================
import numpy as np

from . import common, divider, iq
from .common import MeasureError

BAND = 3
STEP = 8e-12                 # s, 60 points a cycle of the divider on its own
STOP = 8e-9                  # s
# The run starts from the operating point with the divider's master kicked apart,
# so the divider runs on its own from the first cycle and the detector's filters
# start settled. A detector that trips on it is high from 0.5 ns.
SETTLE = 3e-9                # s before the detector is judged

PROBES = ("amp_ok", "xamp.pk", "xamp.pr", "tank_p", "tank_n", "div_ip", "div_in")


def run_control():
    vectors = " ".join(f"v({probe})" for probe in PROBES)
    return f""".control
save {vectors}
tran {STEP} {STOP} 0 {STEP}
wrdata vcooff.txt {vectors}
.endc"""


def judge(t, waves, vdd, start=SETTLE):
    """Highest amp_ok over vdd, least comparator margin pr - pk in V, tank peak in V
    and the divider's own frequency in Hz (None when it stays still), from START."""
    inside = t >= start
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few samples after the settling time")
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise MeasureError("a waveform is not finite")
    level = float(waves["amp_ok"][inside].max()) / vdd
    margin = float(np.min(waves["xamp.pr"][inside] - waves["xamp.pk"][inside]))
    tank = divider.peak_amplitude(t, waves["tank_p"] - waves["tank_n"], start)
    output = waves["div_ip"] - waves["div_in"]
    running = divider.peak_amplitude(t, output, start) >= divider.MIN_OUTPUT_SWING
    frequency = common.frequency(t, output, 0.0, start=start) if running else None
    return level, margin, tank, frequency


def main():
    _, vdd, _ = common.corner()
    work = common.work_dir("vcooff")
    (work / "vcooff.txt").unlink(missing_ok=True)
    deck = iq.core_deck("vco-off bench", BAND, 0.5 * vdd, vdd, run_control(),
                        enable="0", tank_kick=False)
    common.run_ngspice(deck, work, "vcooff")

    t, columns = common.read_wrdata(work / "vcooff.txt", len(PROBES))
    level, margin, tank, frequency = judge(t, dict(zip(PROBES, columns)), vdd)
    common.emit("margin_mv", 1e3 * margin)
    common.emit("tank_mv", 1e3 * tank)
    if frequency is None:
        print("# the divider stays still without input, div_ghz not measured")
    else:
        common.emit("div_ghz", frequency / 1e9)
    common.emit("ok_level", level)
