#!/usr/bin/env python3
# ==============================================================================
#  check_model.py       linear loop, parameter file and invariant checks
# ==============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = Path(os.environ.get("MODEL_BUILD", ROOT / "build" / "model"))
CASES = ROOT / "tests" / "cases"
TIME_LIMIT = 300

F_REF = 125e6
T_REF = 1 / F_REF

# Typical defaults of model_params.sv, retyped for the linear loop
PUMP_UP, PUMP_DN = 164.5e-6, 163.5e-6
OVERLAP = 449e-12
C1, R, C2 = 26.3e-12, 10.9e3, 2.2e-12
RELEASE_STEP = 2e-3
BAND_STEP, BAND_CENTRE = 47e6, 4.054e9
CURVE = ((0.30, -66e6), (0.45, -37e6), (0.60, 0.0), (0.75, 37e6), (0.90, 66e6))

# Loop check at F = 0: band 4 reaches 4.0 GHz near mid window
FRACTION = 0
BAND = 4
LEAD = 100e-12
LENGTH = 1.1e-6
STEP_SHARE = 0.10
CROSSOVER = (1.8e6, 2.2e6)
MARGIN = (52.0, 60.0)


# ------------------------------------------------------------------------------
#  Build and run
# ------------------------------------------------------------------------------
class CheckError(Exception):
    pass


def build(top):
    BUILD.mkdir(parents=True, exist_ok=True)
    target = BUILD / f"{top}.vvp"
    rtl = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top, "-c", "model/sources.f",
               *rtl, f"model/{top}.sv"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            timeout=TIME_LIMIT)
    if result.returncode != 0:
        raise CheckError(f"{top} does not compile:\n{result.stdout}{result.stderr}")
    return target


def run(vvp, *plusargs):
    result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=ROOT, capture_output=True,
                            text=True, timeout=TIME_LIMIT)
    return result.returncode, result.stdout + result.stderr


def counts(text):
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0].startswith("invariant"):
            found[parts[0]] = int(parts[2])
    names = ["invariant_failures"] + [f"invariant_{k}_failures" for k in (1, 2, 3)]
    if any(name not in found for name in names):
        raise CheckError("invariant lines missing from the model output")
    return [found[name] for name in names]


# ------------------------------------------------------------------------------
#  Linear third-order loop
# ------------------------------------------------------------------------------
def band_frequency(band, vtune):
    volts = np.array([v for v, _ in CURVE])
    offsets = np.array([f for _, f in CURVE])
    k = int(np.clip(np.searchsorted(volts, vtune) - 1, 0, len(volts) - 2))
    slope = (offsets[k + 1] - offsets[k]) / (volts[k + 1] - volts[k])
    return BAND_CENTRE + (band - 5) * BAND_STEP + offsets[k] + slope * (vtune - volts[k])


def lock_vtune(band, target):
    low, high = 0.0, 1.2
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if band_frequency(band, middle) < target else (low, middle)
    return 0.5 * (low + high)


def open_loop(frequency, kvco, division):
    """Pump, filter, VCO and divider, with the PFD's half-period delay."""
    s = 2j * math.pi * frequency
    total = C1 + C2
    tau = R * C1 * C2 / total
    impedance = (1 + s * R * C1) / (s * total * (1 + s * tau))
    current = 0.5 * (PUMP_UP + PUMP_DN)
    return current * kvco * impedance / (s * division) * np.exp(-s * T_REF / 2)


def crossover_and_margin(kvco, division):
    frequencies = np.logspace(5, 8, 30001)
    gain = np.abs(open_loop(frequencies, kvco, division))
    k = int(np.argmax(gain < 1.0))
    crossing = frequencies[k]
    margin = 180.0 + math.degrees(np.angle(open_loop(crossing, kvco, division)))
    return crossing, margin


def linear_errors(start_error, vtune, division, cycles):
    """Phase error at the PFD cycle by cycle: charge of each pulse on C2, the filter
    solved between edges, the VCO linear about the start."""
    total = C1 + C2
    tau = R * C1 * C2 / total
    kvco = (band_frequency(BAND, vtune + 1e-4) - band_frequency(BAND, vtune - 1e-4)) / 2e-4
    start_frequency = band_frequency(BAND, vtune)
    v1, v2 = vtune, vtune + RELEASE_STEP
    error = start_error
    errors = []
    for _ in range(cycles):
        errors.append(error)
        charge = (PUMP_UP * (OVERLAP + max(error, 0.0))
                  - PUMP_DN * (OVERLAP + max(-error, 0.0)))
        v2 += charge / C2
        across = v2 - v1
        stored = C1 * v1 + C2 * v2
        mean = (stored * T_REF + C1 * across * tau * (1 - math.exp(-T_REF / tau))) / total / T_REF
        vco_cycles = (start_frequency + kvco * (mean - vtune)) * T_REF
        error -= (vco_cycles - division) * T_REF / division
        across *= math.exp(-T_REF / tau)
        v2 = (stored + C1 * across) / total
        v1 = (stored - C2 * across) / total
    return np.array(errors)


def settle_record(vvp, vtune, *extra):
    code, text = run(vvp, f"+fraction={FRACTION}", f"+band={BAND}", f"+vtune={vtune:.6f}",
                     f"+lead={LEAD:g}", "+release=250e-9", f"+stop={250e-9 + LENGTH:g}",
                     *extra)
    if code != 0:
        raise CheckError(f"settle_tb exited with {code}:\n{text[-2000:]}")
    release = None
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts[:2] == ["#", "release"]:
            release = float(parts[2])
        elif parts and parts[0] == "cycle":
            rows.append((float(parts[1]), float(parts[2])))
    if release is None or not rows:
        raise CheckError("settle_tb printed no release or no cycles")
    errors = np.array([e for t, e in rows if t > release])
    if errors.size < LENGTH / T_REF - 5:
        raise CheckError(f"settle_tb printed {errors.size} cycles after the release")
    return errors, counts(text)


def step_deviation(vvp, *extra):
    division = 2 * (16 + FRACTION / 65536)
    vtune = lock_vtune(BAND, division * F_REF)
    model, failures = settle_record(vvp, vtune, *extra)
    linear = linear_errors(model[0], vtune, division, model.size)
    return float(np.max(np.abs(model - linear)) / abs(model[0])), model[0], failures


# ------------------------------------------------------------------------------
#  Cases
# ------------------------------------------------------------------------------
def check_loop_budget():
    division = 2 * (16 + FRACTION / 65536)
    vtune = lock_vtune(BAND, division * F_REF)
    kvco = (band_frequency(BAND, vtune + 1e-4) - band_frequency(BAND, vtune - 1e-4)) / 2e-4
    crossing, margin = crossover_and_margin(kvco, division)
    text = f"crossover {crossing / 1e6:.2f} MHz, margin {margin:.1f} deg"
    ok = CROSSOVER[0] <= crossing <= CROSSOVER[1] and MARGIN[0] <= margin <= MARGIN[1]
    return ok, text


def check_step(settle):
    deviation, start, failures = step_deviation(settle)
    text = (f"start {start * 1e12:.1f} ps, worst difference from the linear loop "
            f"{100 * deviation:.1f} % of the start, {failures[0]} invariant failures")
    return deviation <= STEP_SHARE and failures[0] == 0, text


def check_step_catches_double_pump(settle):
    deviation, _, _ = step_deviation(settle, f"+model_params={CASES / 'model_pump_double.txt'}")
    text = f"pump doubled: worst difference {100 * deviation:.1f} % of the start"
    return deviation > STEP_SHARE, text


def check_bad_parameters(settle):
    results = []
    for name in ("model_params_garbled.txt", "model_params_unknown.txt", "model_params_none.txt"):
        code, text = run(settle, f"+model_params={CASES / name}", "+stop=1e-6")
        stopped = code != 0 and "ERROR" in text and "cycle " not in text
        results.append((stopped, f"{name}: exit {code}"))
    return all(ok for ok, _ in results), ", ".join(text for _, text in results)


def check_default_parameters(settle):
    """A file that writes every scalar at its default runs and matches the run without a file."""
    plain, _, _ = step_deviation(settle)
    written, _, _ = step_deviation(settle, f"+model_params={CASES / 'model_params_defaults.txt'}")
    text = f"worst difference {100 * plain:.2f} % without a file, {100 * written:.2f} % with it"
    return abs(plain - written) < 1e-3, text


def check_bang_bang(bench):
    """The flop reads late (1) just past its decision point and early (0) just short of it,
    at trim codes 0 and 64, with the points of the typical defaults."""
    code, text = run(bench)
    expected = {0: 112.0 - 449.0 / 163.5, 64: 112.0 - 449.0 / 163.5 - 64 * 1.0315}
    points = None
    for line in text.splitlines():
        parts = line.replace(",", " ").split()
        if parts[:4] == ["#", "decision", "at", "trim"] and len(parts) >= 11:
            points = {0: float(parts[5]), 64: float(parts[10])}
    summary = [line for line in text.splitlines() if line.endswith("failed")]
    if code != 0 or points is None or not summary:
        return False, f"bb_tb exit {code}, output incomplete"
    ok = (all(abs(points[k] - expected[k]) < 0.01 for k in points)
          and summary[-1].split()[2] == "0")
    return ok, f"points {points[0]:.3f} and {points[64]:.3f} ps, {summary[-1]}"


def check_cold_start(bench):
    """ip_model with the real logic from reset at F = 16384 and at F = -26214."""
    results = []
    for fraction in (16384, -26214):
        code, text = run(bench, f"+fraction={fraction}", "+phase=2.5e-9")
        times = [float(line.split()[2]) for line in text.splitlines()
                 if line.startswith("lock_time = ")]
        if code != 0 or len(times) != 1:
            results.append((False, f"F = {fraction}: exit {code}, no lock_time"))
            continue
        found = counts(text)
        ok = 0.0 < times[0] < 20e-6 and found[0] == 0 and "lock_drops = 0" in text
        results.append((ok, f"F = {fraction}: {times[0] * 1e6:.2f} us, {found[0]} failures"))
    return all(ok for ok, _ in results), ", ".join(text for _, text in results)


INVARIANT_CASES = {
    "clean":         lambda c: c[0] == 0,
    "early_gate":    lambda c: c[1] > 0 and c[3] > 0,
    "collapse":      lambda c: c[3] > 0,
    "collapse_drop": lambda c: c[0] == 0,
    "loss_frozen":   lambda c: c[2] == 0,
    "loss_open":     lambda c: c[2] > 0,
}


def check_invariants(bench):
    results = []
    for case, expected in INVARIANT_CASES.items():
        code, text = run(bench, f"+case={case}")
        if code != 0:
            results.append((False, f"{case}: exit {code}"))
            continue
        found = counts(text)
        results.append((expected(found), f"{case}: {found[1]}/{found[2]}/{found[3]}"))
    code, text = run(bench, "+case=nocase")
    results.append((code != 0, f"nocase: exit {code}"))
    return all(ok for ok, _ in results), ", ".join(text for _, text in results)


def main():
    try:
        settle = build("settle_tb")
        bench = build("invariant_tb")
        flop = build("bb_tb")
        cold = build("coldstart_tb")
    except (CheckError, OSError, subprocess.SubprocessError) as error:
        print(f"FAIL build: {error}")
        return 1
    checks = [
        ("loop budget", lambda: check_loop_budget()),
        ("step response", lambda: check_step(settle)),
        ("step catches a doubled pump", lambda: check_step_catches_double_pump(settle)),
        ("bang-bang decision", lambda: check_bang_bang(flop)),
        ("bad parameter files stop the model", lambda: check_bad_parameters(settle)),
        ("default parameter file runs", lambda: check_default_parameters(settle)),
        ("invariant cases (failures of 1/2/3)", lambda: check_invariants(bench)),
        ("cold start", lambda: check_cold_start(cold)),
    ]
    failed = 0
    for name, check in checks:
        try:
            ok, text = check()
        except (CheckError, OSError, subprocess.SubprocessError) as error:
            ok, text = False, str(error)
        failed += not ok
        print(f"{'PASS' if ok else 'FAIL'} {name}: {text}")
    print(f"{len(checks) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
