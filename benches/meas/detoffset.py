# ==============================================================================
#  detoffset.py         static offset margin of the amplitude detector
# ==============================================================================
import re
from pathlib import Path

import numpy as np

from . import common, divider
from .common import MeasureError

DETECTOR = "circuits/amp_det.sp"
LIFT_LOW = -0.06             # V
LIFT_HIGH = 0.15             # V
LIFT_STEP = 0.2e-3           # V


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
# The tank reaches the rectifier followers only through the coupling capacitors,
# so no port can move their gates at DC. The deck's copy of AMP_DET brings both
# gates out through a common source, and the lift at which amp_ok rises is the
# detector's whole static margin: the offset string, the followers and the
# comparator, each with its own mismatch.
def lifted_detector(netlist):
    """NETLIST's amp_det as amp_det_lifted, with the follower gates on ports lp and ln."""
    match = re.search(r"^[ \t]*\.subckt[ \t]+amp_det[ \t]+inp inn amp_ok ib vdd vss[ \t]*\n"
                      r".*?^[ \t]*\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasureError("the cells' netlist has no amp_det with its usual ports")
    text = match.group(0)
    text, count = re.subn(r"^(xmr1\s+vdd\s+)gp(\s)", r"\1lp\2", text, flags=re.M)
    text, other = re.subn(r"^(xmr2\s+vdd\s+)gn(\s)", r"\1ln\2", text, flags=re.M)
    if count != 1 or other != 1:
        raise MeasureError("amp_det's followers xmr1 and xmr2 are not on gp and gn")
    return re.sub(r"^([ \t]*\.subckt[ \t]+)amp_det[ \t]+inp inn amp_ok ib vdd vss",
                  r"\1amp_det_lifted inp inn amp_ok ib vdd vss gp gn lp ln", text,
                  flags=re.M | re.I)


def offset_deck(netlist):
    return f"""* detector offset bench
{common.header_text()}
{lifted_detector(netlist)}

* supplies and bias
vsup vdd 0 {{vdd}}
vss vss 0 0
iib vdd ib {divider.BIAS_CURRENT}

* tank at rest
vinp inp vss {divider.TANK_COMMON_MODE}
vinn inn vss {divider.TANK_COMMON_MODE}

xdet inp inn amp_ok ib vdd vss gp gn lp ln amp_det_lifted
vlift lp gp 0
elift ln gn lp gp 1
* next stage: one logic input and its route
cload amp_ok vss 5f

.control
op
print v(xdet.vhi)-v(xdet.vr) v(xdet.pr)-v(xdet.pk)
dc vlift {LIFT_LOW} {LIFT_HIGH} {LIFT_STEP}
wrdata offset.txt v(amp_ok)
.endc
.end
"""


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------
def trip_lift(lift, amp_ok, vdd):
    """Lift at which amp_ok first rises through vdd/2; a detector already high at the
    lowest lift, or never high, fails."""
    lift = np.asarray(lift, float)
    amp_ok = np.asarray(amp_ok, float)
    if amp_ok[0] > 0.5 * vdd:
        raise MeasureError(f"amp_ok high at a lift of {1e3 * lift[0]:.0f} mV")
    rises = common.crossings(lift, amp_ok, 0.5 * vdd, "rise")
    if rises.size == 0:
        raise MeasureError(f"amp_ok never rises up to a lift of {1e3 * lift[-1]:.0f} mV")
    return float(rises[0])


def main():
    _, vdd, _ = common.corner()
    work = common.work_dir("detoffset")
    (work / "offset.txt").unlink(missing_ok=True)
    log = common.run_ngspice(offset_deck(common.netlist_text([DETECTOR])), work, "offset")
    rest = re.findall(r"^\s*v\(xdet\.\w+\)-v\(xdet\.\w+\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(rest) != 2:
        raise MeasureError("operating point of the offset string and the rest margin missing")
    lift, (amp_ok,) = common.read_wrdata(work / "offset.txt", 1)
    common.emit("string_mv", 1e3 * float(rest[0]))
    common.emit("rest_margin_mv", 1e3 * float(rest[1]))
    common.emit("trip_lift_mv", 1e3 * trip_lift(lift, amp_ok, vdd))


# ------------------------------------------------------------------------------
#  Summary of a mismatch run
# ------------------------------------------------------------------------------
def summary(run_folders):
    """Lines giving mean, sigma, least and mean over sigma of each figure over the
    samples' command.log files in RUN_FOLDERS."""
    values = {}
    for folder in run_folders:
        text = (Path(folder) / "command.log").read_text()
        for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M):
            values.setdefault(name, []).append(float(value))
    if not values:
        raise MeasureError("no figures in the run folders")
    lines = []
    for name, found in values.items():
        data = np.array(found)
        sigma = data.std(ddof=1) if data.size > 1 else float("nan")
        lines.append(f"{name}: {data.size} samples, mean {data.mean():.2f}, sigma {sigma:.2f}, "
                     f"least {data.min():.2f}, mean over sigma {data.mean() / sigma:.2f}")
    return lines
