#!/usr/bin/env python3
# ==============================================================================
#  measure.py           one entry for every block and loop bench
# ==============================================================================
import importlib
import sys
import time

from meas.common import MeasureError

BENCHES = ("vco", "divider", "dtc", "mmd", "pump", "lanes", "loop")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    start = time.process_time()
    try:
        importlib.import_module(f"meas.{argv[1]}").main()
    except (MeasureError, OSError, ValueError) as err:
        print(f"measure {argv[1]}: {err}", file=sys.stderr)
        return 1
    print(f"# measure {argv[1]}: {time.process_time() - start:.1f} s of own CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
