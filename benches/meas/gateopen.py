# ==============================================================================
#  gateopen.py          short enable sweep of the output gates
# ==============================================================================
from meas import common, lanes

# One deck that rests closed for lanes.RUNT_REST, then opens and closes the
# gate at OFFSETS phases each way over one period, with the gate bench's hold.
# The hold is RUNT_HOLD periods plus half an offset step, so fewer offsets give
# a lane more time to come to rest. Five are used because at slow they find a
# lane of a wrong-phase gate 120 ps into the rest check, where four find one
# only 10 ps in.
OFFSETS = 5
SWEEP = lanes.Sweep(OFFSETS, 1, False)


def figures(parts):
    """Runt figures, the sweep error count and the opening errors (runts and
    sweep errors) of the short sweep, with runt_pulses left out where the sweep
    does not hold and counted none."""
    runts = lanes.runt_figures(parts, SWEEP)
    failure = lanes.sweep_failure(runts, SWEEP)
    shown = {name: value for name, value in runts.items()
             if not (failure and name == "runt_pulses")}
    shown["sweep_errors"] = lanes.sweep_error_count(runts, SWEEP)
    # A wrong-phase gate shows as runts at tt and fast but as lanes still
    # toggling at slow, so the row counts both.
    shown["opening_errors"] = shown["sweep_errors"] + shown.get("runt_pulses", 0)
    return shown, failure, lanes.sweep_errors(runts, SWEEP)


def main():
    parts = [lanes.sweep_part(part, SWEEP)[1] for part in range(SWEEP.parts)]
    shown, failure, reasons = figures(parts)
    for name, value in shown.items():
        common.emit(name, value)
    if failure:
        print(f"# runt_pulses not given: {failure}")
    for reason in reasons:
        print(f"# opening sweep: {reason}")


if __name__ == "__main__":
    main()
