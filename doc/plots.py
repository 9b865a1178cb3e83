#!/usr/bin/env python3
# ==============================================================================
#  plots.py             datasheet plots from recorded bench output
# ==============================================================================
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent
RUNS = DOC / "runs"


def rows(path, pattern):
    text = path.read_text()
    found = [tuple(float(x) for x in m.groups()) for m in re.finditer(pattern, text, re.M)]
    if not found:
        sys.exit(f"plots: no data matching {pattern!r} in {path}")
    return found


# ------------------------------------------------------------------------------
#  Lock transient
# ------------------------------------------------------------------------------
def lock_transient(source, target, title):
    data = rows(source, r"^# settle\s+([-\d.]+) ns\s+([-\d.]+) ps\s+vtune ([-\d.]+) V")
    t = [d[0] * 1e-3 for d in data]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(t, [d[1] for d in data], ".", ms=3)
    top.axhline(20, color="grey", lw=0.5)
    top.axhline(-20, color="grey", lw=0.5)
    top.set_ylabel("phase error, ps")
    top.set_title(title, fontsize=9)
    bottom.plot(t, [d[2] for d in data], lw=1)
    bottom.set_ylabel("vtune, V")
    bottom.set_xlabel("time from power-up, us (pump released at 0.09 us)")
    fig.tight_layout()
    fig.savefig(target, dpi=80)


# ------------------------------------------------------------------------------
#  Tuning curves
# ------------------------------------------------------------------------------
def tuning_curves(source, target, title):
    data = rows(source, r"^#\s+(\d)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+[\d.]+\s+[\d.]+\s+[\d.]+\s+[\d.]+$")
    fig, axis = plt.subplots(figsize=(6, 3.5))
    for band in sorted({int(d[0]) for d in data}):
        points = sorted((d[1], d[3]) for d in data if int(d[0]) == band)
        axis.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=3, label=f"band {band}")
    axis.axhspan(1.95, 2.05, color="grey", alpha=0.15)
    axis.set_xlabel("vtune, V")
    axis.set_ylabel("output clock, GHz")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=6, ncol=4)
    fig.tight_layout()
    fig.savefig(target, dpi=80)


# ------------------------------------------------------------------------------
#  Phase noise by source
# ------------------------------------------------------------------------------
def phase_noise(source, target, title):
    text = source.read_text()
    names = re.findall(r"^# pn_sources\s+(.+)$", text, re.M)
    if len(names) != 1:
        sys.exit(f"plots: {len(names)} pn_sources lines in {source}, expected one")
    names = names[0].split()
    data = [[float(x) for x in m.group(1).split()]
            for m in re.finditer(r"^# pn\s+([-+\d.e\s]+)$", text, re.M)]
    if not data or any(len(d) != len(names) + 1 for d in data):
        sys.exit(f"plots: pn lines in {source} missing or of the wrong length")
    offsets = [d[0] for d in data]
    fig, axis = plt.subplots(figsize=(6, 3.8))
    for k, name in enumerate(names):
        style = {"color": "black", "lw": 2} if name == "total" else {"lw": 1}
        axis.semilogx(offsets, [d[k + 1] for d in data], label=name, **style)
    axis.set_xlabel("offset from the output clock, Hz")
    axis.set_ylabel("phase noise, dBc/Hz")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(target, dpi=80)


if __name__ == "__main__":
    lock_transient(RUNS / "loop_tt.txt", DOC / "lock_transient_tt.png",
                   "settling run at tt: transistor DTC, PFD and pump, fitted VCO and dividers")
    tuning_curves(RUNS / "vco_tt.txt", DOC / "tuning_curves_tt.png",
                  "vco bench at tt, schematic, inside VT_WIN less 20 mV")
    phase_noise(RUNS / "model_tt.txt", DOC / "phase_noise_tt.png",
                "jitter budget at tt, estimate from .noise and the VCO's ISF, through the loop")
