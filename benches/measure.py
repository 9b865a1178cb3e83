#!/usr/bin/env python3
# ==============================================================================
#  measure.py           one entry for every block and loop bench
# ==============================================================================
import importlib
import os
import resource
import sys
import time

from meas.common import MeasureError

BENCHES = ("vco", "bands", "isf", "divider", "quadrature", "iq", "dtc", "mmd", "pump", "pwdet", "lanes",
           "gateopen", "corelanes", "loop", "bbdecision", "model", "coldstart", "flow", "vcooff",
           "detoffset")
# The loop bench's whole-transistor deck sets the length of a sign-off run, so
# every other bench runs at a lower priority and gives way to it on a full machine.
YIELD_NICE = 10


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    if argv[1] != "loop":
        os.nice(YIELD_NICE)
    start = time.process_time()
    wall = time.monotonic()
    try:
        importlib.import_module(f"meas.{argv[1]}").main()
    except (MeasureError, OSError, ValueError) as err:
        print(f"measure {argv[1]}: {err}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulators = children.ru_utime + children.ru_stime
    print(f"# measure {argv[1]}: {time.process_time() - start:.1f} s of own CPU, "
          f"{simulators:.1f} s in simulators, {time.monotonic() - wall:.1f} s of wall time",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
