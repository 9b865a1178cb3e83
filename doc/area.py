#!/usr/bin/env python3
# ==============================================================================
#  area.py              drawn and estimated block areas for the datasheet
# ==============================================================================
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = PDK / "libs.ref/sg13g2_stdcell"
LEF = STDCELL / "lef/sg13g2_stdcell.lef"
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
OUTPUT = ROOT / "doc/runs/area.txt"

# ------------------------------------------------------------------------------
#  Footprint rules
# ------------------------------------------------------------------------------
# A MOS finger takes its width plus the diffusion ends, and its length plus one
# contacted source or drain. Resistors get their two contact heads and MIM
# caps their top-plate enclosure. MIM caps are counted at that footprint. The
# MOS and resistor footprints are scaled by the ratio that the drawn divider
# shows once its caps are taken out, which covers rings, taps and wiring.
MOS_END = 0.62               # um added to each finger's width
MOS_PITCH_ADD = 0.48         # um added to each finger's length
RES_HEAD = 1.0               # um added to a resistor's length
RES_SIDE = 0.4               # um added to its width
CAP_EDGE = 0.6               # um added to each side of a MIM cap
DRAWN = {"cml_div2": 2479.1}  # um2, LVS figure of signoff/cml_div2.toml

# The coil is a pi model, with no drawing. A 1.2 nH two-turn octagon at Q 11
# is about 200 um across, and 25 um of keep-out on each side is common.
COIL_SIDE = 250.0            # um

# Standard cells are placed at 70 % utilisation.
UTILISATION = 0.7


# ------------------------------------------------------------------------------
#  Netlist reading
# ------------------------------------------------------------------------------
def value(text, env=None):
    if text.startswith("{") and text.endswith("}"):
        return float(eval(text[1:-1], {"__builtins__": {}}, dict(env or {})))
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    unit = match.group(2).lower()
    if unit not in scale:
        raise ValueError(f"unknown unit in {text!r}")
    return float(match.group(1)) * scale[unit]


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split(" $")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(folder):
    """Instances of every subcircuit: (type, parameters) pairs."""
    cells, defaults, current = {}, {}, None
    for path in sorted(folder.glob("*.sp")):
        for line in logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                cells[current] = []
                defaults[current] = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            elif head == ".ends":
                current = None
            elif current is not None and head[0] in "xlrc":
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                names = [w for w in words[1:] if "=" not in w]
                kind = names[-1] if head[0] == "x" else head[0]
                cells[current].append((kind, {k.lower(): v for k, v in params.items()}))
    return cells, defaults


def lef_sizes(path):
    sizes, macro = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            sizes[macro] = float(words[1]) * float(words[3])
    return sizes


# ------------------------------------------------------------------------------
#  Footprints
# ------------------------------------------------------------------------------
def device_area(kind, params, env=None):
    """Footprint in um2 of one kit device, or None for a subcircuit or a cell."""
    params = {k: value(v, env) for k, v in params.items()}
    count = params.get("m", 1)
    if kind in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        fingers = int(params.get("ng", 1))
        width = params["w"] * 1e6 / fingers
        length = params["l"] * 1e6
        return count * (width + MOS_END) * (fingers * (length + MOS_PITCH_ADD) + MOS_PITCH_ADD)
    if kind in ("rppd", "rhigh", "rsil"):
        return count * (params["w"] * 1e6 + RES_SIDE) * (params["l"] * 1e6 + RES_HEAD)
    if kind == "cap_cmim":
        return count * (params["w"] * 1e6 + CAP_EDGE) * (params["l"] * 1e6 + CAP_EDGE)
    if kind in ("l", "r", "c"):
        return 0.0
    return None


def analog_area(cell, cells, defaults, overrides=()):
    """Active and MIM footprints and standard cells of CELL, through its hierarchy."""
    env = {k: value(v) for k, v in defaults.get(cell, {}).items()}
    env.update(overrides)
    active, mim, standard = 0.0, 0.0, []
    for kind, params in cells[cell]:
        count = int(value(params.get("m", "1"), env))
        area = device_area(kind, params, env)
        if area is not None and kind == "cap_cmim":
            mim += area
        elif area is not None:
            active += area
        elif kind in cells:
            inner_params = {k: value(v, env) for k, v in params.items() if k != "m"}
            inner_active, inner_mim, inner_cells = analog_area(kind, cells, defaults,
                                                               inner_params)
            active += count * inner_active
            mim += count * inner_mim
            standard += inner_cells * count
        elif kind.startswith("sg13g2_"):
            standard += [kind] * count
        else:
            raise ValueError(f"{cell}: unknown device or cell {kind}")
    return active, mim, standard


def logic_area():
    """Cell area of synth_logic mapped by Yosys onto the typical library."""
    with tempfile.TemporaryDirectory() as folder:
        stat = Path(folder) / "stat.txt"
        script = (f"read_slang {' '.join(sorted(str(p) for p in (ROOT / 'rtl').glob('*.sv')))}; "
                  f"synth -top synth_logic; dfflibmap -liberty {LIBERTY}; "
                  f"abc -liberty {LIBERTY}; tee -q -o {stat} stat -liberty {LIBERTY}")
        run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                             env={**os.environ, "TMPDIR": "/tmp"})
        if run.returncode != 0 or not stat.exists():
            raise RuntimeError("yosys failed: " + run.stderr[-400:])
        text = stat.read_text()
    area = re.search(r"Chip area for module '\\synth_logic':\s*([0-9.]+)", text)
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.M)
    if not area or not cells:
        raise RuntimeError("yosys stat gave no chip area")
    return float(area.group(1)), int(cells.group(1))


# ------------------------------------------------------------------------------
#  Table
# ------------------------------------------------------------------------------
def main():
    cells, defaults = read_subcircuits(CIRCUITS)
    sizes = lef_sizes(LEF)
    divider_active, divider_mim, _ = analog_area("cml_div2", cells, defaults)
    factor = (DRAWN["cml_div2"] - divider_mim) / divider_active

    counts, loose = {}, 0.0
    for kind, params in cells["synth_core"]:
        area = device_area(kind, params)
        if area is not None:
            loose += area * (1 if kind == "cap_cmim" else factor)
        else:
            counts[kind] = counts.get(kind, 0) + int(float(params.get("m", 1)))

    rows, total = [], 0.0
    for kind, count in counts.items():
        if kind == "vco_coil":
            area, how = COIL_SIDE ** 2, f"estimated, {COIL_SIDE:.0f} um square with keep-out"
        elif kind in DRAWN:
            area, how = DRAWN[kind], "drawn, LVS cell area"
        elif kind.startswith("sg13g2_"):
            area, how = sizes[kind] / UTILISATION, "estimated, kit cell"
        else:
            active, mim, standard = analog_area(kind, cells, defaults)
            area = active * factor + mim + sum(sizes[c] for c in standard) / UTILISATION
            how = "estimated, devices"
        rows.append((kind, count, area, how))
        total += count * area
    if loose:
        rows.append(("loose devices", 1, loose, "estimated, devices"))
        total += loose

    logic, logic_cells = logic_area()
    logic_placed = logic / UTILISATION
    total += logic_placed

    lines = ["# generated by doc/area.py from circuits/, the kit's LEF and Yosys on rtl/",
             f"# analog layout factor {factor:.2f}: drawn divider {DRAWN['cml_div2']:.1f} um2, "
             f"less {divider_mim:.1f} um2 of MIM, over {divider_active:.1f} um2 of MOS and "
             f"resistor footprint",
             f"{'block':<16s} {'count':>5s} {'um2 each':>10s} {'um2 total':>10s}  source"]
    for kind, count, area, how in rows:
        lines.append(f"{kind:<16s} {count:5d} {area:10.0f} {count * area:10.0f}  {how}")
    lines.append(f"{'synth_logic':<16s} {1:5d} {logic_placed:10.0f} {logic_placed:10.0f}  "
                 f"estimated, {logic_cells} cells and {logic:.0f} um2 at "
                 f"{100 * UTILISATION:.0f} % utilisation")
    lines.append(f"{'total':<16s} {'':5s} {'':10s} {total:10.0f}")
    OUTPUT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
