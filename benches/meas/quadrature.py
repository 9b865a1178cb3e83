# ==============================================================================
#  quadrature.py        I to Q phase error of the divider alone
# ==============================================================================
import numpy as np

from . import common, divider
from .common import MeasureError

# ------------------------------------------------------------------------------
#  Tank source
# ------------------------------------------------------------------------------
# The VCO core is current limited, so it feeds the tank a fixed fundamental
# current and the divider sees the tank itself: its loss resistance Q w L in
# parallel with the coil and the tank capacitance. The source is the Thevenin
# form of that, a sine behind half the loss resistance on each side, with the
# coil and a capacitor resonating at the drive frequency across the pins. The
# capacitor shorts the harmonics of the clock-gate current as the real tank
# does, which a plain source resistance would not.
COIL_HENRY = 1.22e-9         # differential, effective at 4 GHz
COIL_Q = 11.0
TANK_ROUTE = 10e-15          # F on each of inp and inn, about 50 um

# VCO swing in mV differential peak at the band nearest each frequency, from the
# divider bench's vco_swing_mv figures (VCO schematic with CML_DIV2 and AMP_DET
# on its tank). The drive is held fixed so that the samples differ by the
# divider's mismatch alone.
VCO_SWING_MV = {
    "tt":   {3.9e9: 833, 4.0e9: 855, 4.1e9: 881},
    "slow": {3.9e9: 775, 4.0e9: 808, 4.1e9: 826},
    "fast": {3.9e9: 859, 4.0e9: 874, 4.1e9: 895},
}

# ------------------------------------------------------------------------------
#  Run timing
# ------------------------------------------------------------------------------
# The drive starts the two clock gates at mean levels about 20 mV apart, which
# even out through the 10 kOhm feeds with a time constant near 2 ns. Read from
# 6 ns, the error is still 0.13 deg short of its settled value.
SETTLE = 12e-9               # s
WINDOW = 4e-9                # s judged, eight output cycles
RECORD_MARGIN = 0.2e-9
# The divider's input detunes the tank, so the pins see about 3 % less than the
# VCO swing. That is left, because 3 % more swing moved the error by 0.0004 deg.
SWING_TOLERANCE = 0.1        # share of the VCO swing allowed at the pins


def tag(frequency):
    return f"{frequency / 1e9:.1f}ghz".replace(".", "p")


def tank_elements(frequency, henry=COIL_HENRY, q=COIL_Q, route=TANK_ROUTE):
    """Source resistance on each side, coil and differential tank capacitance that
    resonate at FREQUENCY with the route capacitance on the pins."""
    if frequency <= 0 or henry <= 0 or q <= 0 or route < 0:
        raise MeasureError("tank values must be positive")
    omega = 2 * np.pi * frequency
    farad = 1.0 / (omega ** 2 * henry) - route / 2
    if farad <= 0:
        raise MeasureError(f"route capacitance alone resonates below {frequency:g} Hz")
    return q * omega * henry / 2, henry, farad


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    values = [float(value) for value in errors]
    if not values or not all(np.isfinite(values)):
        raise MeasureError(f"bad quadrature errors {errors!r}")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------
def tank_drive(frequency, swing):
    side, henry, farad = tank_elements(frequency)
    return f"""* equivalent tank
.param freq={frequency} swing={swing} rside={side} ctank={farad}
vsp sp vss sin({divider.TANK_COMMON_MODE} {{swing/2}} {{freq}})
vsn sn vss sin({divider.TANK_COMMON_MODE} {{-swing/2}} {{freq}})
rsp sp inp {{rside}}
rsn sn inn {{rside}}
ltank inp inn {henry}
ctank inp inn {{ctank}}
cw_inp inp vss {TANK_ROUTE}
cw_inn inn vss {TANK_ROUTE}"""


def sweep_control(swings):
    """One transient for each frequency in one ngspice run, so every frequency
    sees the same mismatch sample."""
    lines = [".control"]
    for frequency, swing in swings.items():
        side, _, farad = tank_elements(frequency)
        step = 1.0 / (frequency * divider.POINTS_PER_CYCLE)
        # alterparam takes one assignment and silently drops the rest of its line
        lines += [f"alterparam freq={frequency}",
                  f"alterparam swing={swing}",
                  f"alterparam rside={side}",
                  f"alterparam ctank={farad}",
                  "reset",
                  f"tran {step} {SETTLE + WINDOW} {SETTLE - RECORD_MARGIN} {step}",
                  f"wrdata quadrature_{tag(frequency)}.txt v(inp) v(inn) v(ip) v(in) v(qp) v(qn)"]
    lines.append(".endc")
    return "\n".join(lines)


def quadrature_deck(swings):
    first = next(iter(swings))
    return divider.divider_deck("quadrature bench", tank_drive(first, swings[first]),
                                sweep_control(swings))


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------
def corner_swings():
    name, _, _ = common.corner()
    if name not in VCO_SWING_MV:
        raise MeasureError(f"no VCO swing for corner {name}")
    return {f: VCO_SWING_MV[name][f] / 1e3 for f in divider.FREQUENCIES}


def judge(work, frequency, swing):
    t, (inp, inn, ip, in_out, qp, qn) = common.read_wrdata(
        work / f"quadrature_{tag(frequency)}.txt", 6)
    i_out, q_out = ip - in_out, qp - qn
    pin_swing = divider.peak_amplitude(t, inp - inn, SETTLE)
    if abs(pin_swing / swing - 1) > SWING_TOLERANCE:
        raise MeasureError(f"{1e3 * pin_swing:.0f} mV at the pins against a "
                           f"{1e3 * swing:.0f} mV drive at {frequency / 1e9:.1f} GHz")
    if not (divider.divides(t, i_out, frequency, SETTLE)
            and divider.divides(t, q_out, frequency, SETTLE)):
        raise MeasureError(f"divider does not divide at {frequency / 1e9:.1f} GHz")
    return (divider.quadrature_error(t, i_out, q_out, SETTLE), pin_swing,
            divider.peak_amplitude(t, i_out, SETTLE))


def main():
    work = common.work_dir("quadrature")
    if not divider.use_real_out_gate():
        raise MeasureError("circuits/out_gate.sp is missing, so the outputs lack their load")
    swings = corner_swings()
    common.run_ngspice(quadrature_deck(swings), work, "quadrature")

    errors = []
    for f in divider.FREQUENCIES:
        error, pin_swing, out_swing = judge(work, f, swings[f])
        errors.append(error)
        common.emit(f"error_deg_{tag(f)}", error)
        common.emit(f"pin_swing_mv_{tag(f)}", 1e3 * pin_swing)
        common.emit(f"out_swing_mv_{tag(f)}", 1e3 * out_swing)
    common.emit("error_deg", worst_error(errors))
