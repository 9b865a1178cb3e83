# ==============================================================================
#  preset.py            VCO fit and lock-point preset per corner
# ==============================================================================
import numpy as np

from . import common, vco
from .common import MeasureError

F_REF = 125e6
T_REF = 1.0 / F_REF
FRACTION = 16384
N_DIV = 16 + FRACTION / 65536
LOCK_FREQUENCY = 2 * N_DIV * F_REF

# DTC codes per divider-input period at 2.03125 GHz, from the dtc bench of each
# corner (schematic); the gain preset is this in 8.4 format.
DTC_CODES_PER_PERIOD = {"tt": 60.43, "slow": 36.22, "fast": 96.45}
TRIM_PRESET = 64
FIRST_BAND = 5
BAND_ORDER = (0, -1, 1, -2, 2)
RUN_FOLDER = "loop"


# ------------------------------------------------------------------------------
#  VCO fit
# ------------------------------------------------------------------------------
def monotonic_table(table):
    """Sorted (vtune, frequency) pairs; a fit that does not rise with vtune fails."""
    table = sorted((float(v), float(f)) for v, f in table)
    if len(table) < 2:
        raise MeasureError(f"VCO fit has {len(table)} points")
    freqs = [f for _, f in table]
    if not all(np.isfinite(freqs)) or any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError(f"VCO fit not monotonic: {table}")
    return table


def fresh_run(deck, workdir, name, data=()):
    for file in data:
        (workdir / file).unlink(missing_ok=True)
    return common.run_ngspice(deck, workdir, name)


def vco_table(band, folder=RUN_FOLDER, simulate=fresh_run):
    """fVCO against vtune in BAND at this corner: the vco bench's points and settling
    for that band, read over the 2.5 ns WINDOW. SIMULATE may read back a saved run."""
    _, vdd, _ = common.corner()
    segments = vco.schedule(vco.tuning_window(vdd), bands=(band,))
    deck, _, divider = vco.deck_text("vco fit for the settling run", vdd, segments)
    workdir = common.work_dir(folder)
    simulate(deck, workdir, "vco_fit", data=("vco_wave.txt",))
    t, columns = common.read_wrdata(workdir / "vco_wave.txt", 6 if divider else 4)
    outp, outn, supply, tail = columns[:4]
    table = []
    for _, vtune, start, stop in segments:
        figures = vco.window_figures(t, outp, outn, -supply, start, stop, tail)
        table.append((vtune, figures["frequency"]))
    table = monotonic_table(table)
    for vtune, freq in table:
        print(f"# vco fit band {band}: {vtune:.3f} V  {freq / 1e9:.4f} GHz")
    return table


# ------------------------------------------------------------------------------
#  Lock-point preset
# ------------------------------------------------------------------------------
def lock_point(table, target=LOCK_FREQUENCY):
    """vtune of TARGET inside the fitted span, or None when the band misses it."""
    table = monotonic_table(table)
    volts = np.array([v for v, _ in table])
    freqs = np.array([f for _, f in table])
    if not freqs[0] < target < freqs[-1]:
        return None
    return float(np.interp(target, freqs, volts))


def fit_slope(table, vtune):
    """df/dvtune of the fit at VTUNE, from the segment that holds it."""
    table = monotonic_table(table)
    volts = np.array([v for v, _ in table])
    freqs = np.array([f for _, f in table])
    segment = int(np.clip(np.searchsorted(volts, vtune) - 1, 0, volts.size - 2))
    return float((freqs[segment + 1] - freqs[segment]) / (volts[segment + 1] - volts[segment]))


def moved_fit(table, vtune, measured, target=LOCK_FREQUENCY):
    """vtune at which an oscillator that runs at MEASURED for VTUNE reaches TARGET, with
    the fit's slope there, and the fit moved along vtune to pass through that point."""
    if not (np.isfinite(measured) and abs(measured / target - 1) < 0.02):
        raise MeasureError(f"frozen oscillator at {measured / 1e9:.4f} GHz, "
                           f"too far from {target / 1e9:.4f} GHz to move the preset")
    shift = (target - measured) / fit_slope(table, vtune)
    return vtune + shift, [(v + shift, f) for v, f in monotonic_table(table)]


def gain_preset(corner_name):
    if corner_name not in DTC_CODES_PER_PERIOD:
        raise MeasureError(f"no DTC gain preset for corner {corner_name}")
    return int(round(16 * DTC_CODES_PER_PERIOD[corner_name]))


def corner_preset(folder=RUN_FOLDER, fit=vco_table):
    """Band and vtune from the VCO fit at this corner, gain from the dtc bench."""
    gain = gain_preset(common.like_corner())
    for step in BAND_ORDER:
        band = FIRST_BAND + step
        table = fit(band, folder)
        vtune = lock_point(table)
        if vtune is not None:
            print(f"# preset: band {band}, vtune {vtune:.4f} V, gain {gain / 16:.4f} codes")
            return dict(band=band, vtune=vtune, gain=gain, trim=TRIM_PRESET), table
    raise MeasureError(f"no band reaches {LOCK_FREQUENCY / 1e9:.4f} GHz inside the tuning window")
