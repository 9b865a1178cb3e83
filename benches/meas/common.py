# ==============================================================================
#  common.py            ngspice runs and waveform measurements
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Corners for hand runs
# ------------------------------------------------------------------------------
CORNERS = {
    "tt":   dict(process="tt", vdd=1.20, temp=27,  res="typ", cap="typ", hbt="typ", dio="tt"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs", dio="ss"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs", dio="ff"),
}

# Crossings of the supply, temperature and passive ranges, run by make crossings.
# A table that a bench keeps per sign-off corner is read at the one named in
# like, the corner of the same transistor process.
CROSSINGS = {
    "slow_cold":    dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs",
                         dio="ss", like="slow"),
    "fast_hot":     dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs",
                         dio="ff", like="fast"),
    "slow_fast_rc": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="wcs",
                         dio="ss", like="slow"),
    "fast_slow_rc": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="bcs",
                         dio="ff", like="fast"),
}
CORNERS.update(CROSSINGS)


def corner():
    """Corner name, supply and temperature, from signoff's environment or the tt default."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if name not in CORNERS:
        raise MeasureError(f"unknown corner {name!r}")
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS[name]["vdd"]))
    temp = float(os.environ.get("SIGNOFF_TEMP", CORNERS[name]["temp"]))
    return name, vdd, temp


def like_corner():
    """Sign-off corner whose per-corner tables serve this corner."""
    name = corner()[0]
    return CORNERS[name].get("like", name)


def header_text():
    """Model lines of the corner: signoff's header where given, else one written here."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    name, vdd, temp = corner()
    c = CORNERS[name]
    return "\n".join([
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['dio']}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def kit_cell(name):
    """One subcircuit of the kit's standard-cell SPICE, by name."""
    text = STDCELL_SPICE.read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends.*?$", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"kit cell {name} not found")
    return match.group(0)


def circuit_text(name):
    path = Path(name)
    if not path.is_absolute():
        path = ROOT / path
    if not path.exists():
        raise MeasureError(f"missing netlist {path}")
    return path.read_text()


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"^[ \t]*\.subckt[ \t]+(\S+)", text, re.M | re.I)}


def netlist_text(files, kit_cells=(), neighbours=()):
    """Cell netlists: signoff's where given, else the listed circuit files and kit cells.
    NEIGHBOURS are circuit files added in either case where the cells lack their
    subcircuits, for a configuration that lists only the block under test."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        parts = [Path(given).read_text()]
    else:
        parts = [kit_cell(name) for name in kit_cells] + [circuit_text(name) for name in files]
    defined = subcircuits("\n".join(parts))
    for name in neighbours:
        text = circuit_text(name)
        wanted = subcircuits(text)
        if not wanted:
            raise MeasureError(f"{name} defines no subcircuit")
        if wanted <= defined:
            continue
        # a file that is partly defined already would repeat a subcircuit
        if wanted & defined:
            raise MeasureError(f"{name} is partly in the cell netlist: {sorted(wanted & defined)}")
        parts.append(text)
        defined |= wanted
    return "\n".join(parts)


def work_dir(bench):
    """Run folder: signoff's where given, else build/bench/BENCH/CORNER."""
    given = os.environ.get("SIGNOFF_DIR")
    path = Path(given) if given else ROOT / "build/bench" / bench / corner()[0]
    path.mkdir(parents=True, exist_ok=True)
    return path


# ------------------------------------------------------------------------------
#  ngspice
# ------------------------------------------------------------------------------
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

ERROR_PATTERNS = re.compile(
    r"^(error|.*fatal|.*simulation interrupted|.*timestep too small|.*could not find|"
    r".*unknown subckt|.*no such vector|.*measure .* failed|.*doAnalyses).*$", re.I | re.M)


def run_ngspice(deck, workdir, name, may_fail=(), timeout=None):
    """Write DECK as NAME.sp in WORKDIR, run ngspice in batch, return its log text."""
    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=KIT / "libs.tech/ngspice/osdi"))
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log_path.read_text(errors="replace")
    bad = [m.group(0) for m in ERROR_PATTERNS.finditer(text)
           if not any(tag in m.group(0) for tag in may_fail)]
    if proc.returncode != 0 or bad:
        raise MeasureError(f"ngspice {deck_path} failed (exit {proc.returncode}): "
                           + "; ".join(bad[:3]))
    return text


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of COLUMNS vectors: returns time and a list of arrays."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise MeasureError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def read_measures(log, names):
    """Values of .meas results NAME = value from an ngspice log; a missing one fails."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not match:
            raise MeasureError(f"measure {name} missing from the log")
        values[name] = float(match.group(1))
    return values


# ------------------------------------------------------------------------------
#  Waveforms
# ------------------------------------------------------------------------------
def crossings(t, v, level, edge="rise"):
    """Times where V crosses LEVEL, linearly interpolated; edge is rise, fall or both."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform too short or ragged")
    below = v[:-1] < 0
    above_next = v[1:] >= 0
    rise = np.nonzero(below & above_next)[0]
    fall = np.nonzero(~below & ~above_next)[0]
    if edge == "rise":
        idx = rise
    elif edge == "fall":
        idx = fall
    elif edge == "both":
        idx = np.sort(np.concatenate([rise, fall]))
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    frac = -v[idx] / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, level, start=0.0, min_edges=3):
    """Mean frequency from rising crossings after START; too few edges fail."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < min_edges:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def emit(name, value, digits=6):
    """Print one figure as signoff reads it; a non-finite value fails."""
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"figure {name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)
