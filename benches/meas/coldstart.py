# ==============================================================================
#  coldstart.py         model cold start on blocks measured in the run
# ==============================================================================
import re
import sys

import numpy as np

from . import common, model
from .common import MeasureError

FRACTION = 0
TRACE_STEP = 50e-9
TABLE_ROWS = 30

STATES = ("IDLE", "BIAS", "AMP_CHECK", "BAND_SEARCH", "ACQUIRE", "CALIBRATE", "LOCKED",
          "HOLD", "FAULT")

# The cold-start bench prints only its lock time, so this top wraps it and prints
# one trace line per step and one at every sequencer state change. It reads the
# bench through hierarchical names and changes nothing in it.
TRACE_TOP = """\
// ==============================================================================
//  coldstart_trace.sv   cold-start bench with a printed transient
// ==============================================================================
`timescale 1ps/1fs

module coldstart_trace;

  coldstart_tb bench ();

  real step     = 50.0e-9;
  real released = -1.0;

  task automatic show;
    $display("trace %0.6e %0d %0d %0.6f %0.9e %0.6e %0b",
             ($realtime - released) * 1.0e-12, bench.dut.logic_top.state,
             bench.dut.analog.band, bench.dut.analog.vtune, bench.dut.analog.frequency,
             bench.dut.analog.phase_error, bench.lock);
  endtask

  initial begin
    void'($value$plusargs("trace_step=%f", step));
    @(posedge bench.rst_n);
    released = $realtime;
    forever begin
      show();
      #(step * 1.0e12);
    end
  end

  always @(bench.dut.logic_top.state) if (released >= 0.0) show();

endmodule
"""


# ------------------------------------------------------------------------------
#  Trace of the model run
# ------------------------------------------------------------------------------
def trace_record(text):
    """Rows of the "trace" lines of a model run, in time order.

    Each row is (time after reset release in s, state, band, vtune in V, VCO
    frequency in Hz, phase error in s, lock).
    """
    found = re.findall(r"^trace\s+(.*)$", text, re.M)
    if not found:
        raise MeasureError("no trace lines in the cold start")
    rows = []
    for line in found:
        words = line.split()
        try:
            if len(words) != 7:
                raise ValueError
            time, vtune, vco, error = (float(words[k]) for k in (0, 3, 4, 5))
            state, band, lock = int(words[1]), int(words[2]), int(words[6])
        except ValueError:
            raise MeasureError(f"trace line unreadable: {line!r}") from None
        if not all(np.isfinite([time, vtune, vco, error])):
            raise MeasureError(f"trace line not finite: {line!r}")
        if not 0 <= state < len(STATES) or lock not in (0, 1):
            raise MeasureError(f"trace line out of range: {line!r}")
        rows.append((time, state, band, vtune, vco, error, lock))
    times = [row[0] for row in rows]
    if np.any(np.diff(times) < 0):
        raise MeasureError("trace goes back in time")
    return rows


def decimate(rows, count=TABLE_ROWS):
    """Indices of about COUNT rows: evenly spaced in time, with the first row of
    every state and the last row kept as well."""
    if not rows:
        raise MeasureError("empty trace")
    times = np.array([row[0] for row in rows])
    states = [row[1] for row in rows]
    kept = {0, len(rows) - 1}
    kept |= {k for k in range(1, len(rows)) if states[k] != states[k - 1]}
    spare = max(count - len(kept), 2)
    for moment in np.linspace(times[0], times[-1], spare):
        kept.add(int(np.argmin(np.abs(times - moment))))
    return sorted(kept)


def table_lines(rows, indices, target):
    """The trace rows at INDICES as aligned comment lines, the VCO error against TARGET."""
    lines = [f"# {'time, us':>9s}  {'state':<11s}  {'band':>4s}  {'vtune, V':>8s}  "
             f"{'VCO error, MHz':>14s}  {'phase error, ps':>15s}  lock"]
    for k in indices:
        time, state, band, vtune, vco, error, lock = rows[k]
        offset = f"{(vco - target) / 1e6:14.3f}" if vco > 0 else f"{'off':>14s}"
        lines.append(f"# {time * 1e6:9.3f}  {STATES[state]:<11s}  {band:4d}  {vtune:8.4f}  "
                     f"{offset}  {error * 1e12:15.2f}  {lock:4d}")
    return lines


def parameter_lines(text, widest=8):
    """Parameter file lines as comments, a list of more than WIDEST values cut to
    its count and its ends."""
    lines = []
    for line in text.splitlines():
        body, _, run = line.partition("#")
        words = body.split()
        if len(words) > widest + 1:
            body = (f"{words[0]} {len(words) - 1} values, {float(words[1]):.6g} to "
                    f"{float(words[-1]):.6g}  ")
        lines.append(f"# {body}#{run}" if words else f"#{run}")
    return lines


# ------------------------------------------------------------------------------
#  Entry
# ------------------------------------------------------------------------------
def main():
    corner, vdd, temp = common.corner()
    workdir = common.work_dir("coldstart")
    timer = model.Timer()
    view = common.divider_view()
    where = f"blocks measured in this run at {corner}, schematic blocks, {view} divider"

    params, label = model.measure_all(timer)
    path = workdir / "coldstart_params.txt"
    path.write_text(params.text(f"model parameters, {corner}, written by the coldstart bench"))
    if len(model.read_parameters(path.read_text())) != len(params.entries):
        raise MeasureError(f"{path} does not read back")
    print(f"# coldstart bench {corner}, vdd {vdd:g} V, {temp:g} C, {where}")
    print(f"# VCO loads: {label}")
    print(f"# parameter file {path}")
    for line in parameter_lines(path.read_text()):
        print(line)
    defaults = params.missing()
    if defaults:
        print(f"# model defaults kept for: {', '.join(defaults)}")
    sys.stdout.flush()

    try:
        model.model_files()
        trace = workdir / "coldstart_trace.sv"
        trace.write_text(TRACE_TOP)
        image = timer.run("compile", model.compile_top, workdir, "coldstart_trace",
                          ["model/coldstart_tb.sv", str(trace)])
        name = f"lock_{FRACTION}"
        text = timer.run(f"lock {FRACTION}", model.run_image, workdir, image, name,
                         [f"+model_params={path}", f"+fraction={FRACTION}",
                          f"+stop={model.LOCK_STOP:g}", f"+trace_step={TRACE_STEP:g}"],
                         ("ERROR", "FATAL"))
        lock_time, locked = model.cold_start_time(text)
        failures = model.failure_count(text)
        rows = trace_record(text)
        target = 2 * model.output_frequency(FRACTION)

        print(f"# lock transient, F = {FRACTION}, the model on {where} (model run {name}),")
        print(f"# time from reset release, VCO error against {target / 1e9:.6f} GHz, "
              f"phase error clk_fb minus clk_ref at the last PFD pair")
        for line in table_lines(rows, decimate(rows), target):
            print(line)
        if locked:
            print(f"# cold start F = {FRACTION}: lock after {lock_time * 1e6:.2f} us, "
                  f"the model on {where} (model run {name})")
        else:
            print(f"# cold start F = {FRACTION}: no lock, the run stopped "
                  f"{lock_time * 1e6:.2f} us after reset, the model on {where} (model run {name})")
        print(f"# invariant failures in the cold start: {failures}")
        common.emit("lock_us", lock_time * 1e6)
    finally:
        for line in timer.lines():
            print(line)
    if not locked:
        raise MeasureError(f"no lock within {lock_time * 1e6:.2f} us")
