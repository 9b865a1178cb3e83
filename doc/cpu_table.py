#!/usr/bin/env python3
# ==============================================================================
#  cpu_table.py         CPU and wall time of every bench run
# ==============================================================================
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc/runs/cpu.txt"

# Time-outs of the benches in minutes, as signoff/synth.toml sets them
DEFAULT_MINUTES = 30.0

MEASURE = re.compile(r"^# measure (\S+): (?:(?P<own>[0-9.]+) s of own CPU, )?"
                     r"(?P<simulators>[0-9.]+) s in simulators, "
                     r"(?P<wall>[0-9.]+) s of wall time$")


# ------------------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------------------
def measure_line(text, where):
    """CPU seconds (own plus simulators) and wall seconds of one bench log."""
    found = [MEASURE.match(line) for line in text.splitlines() if line.startswith("# measure ")]
    if len(found) != 1 or found[0] is None:
        raise ValueError(f"{where}: expected one readable '# measure' line, found {len(found)}")
    match = found[0]
    own = float(match.group("own") or 0.0)
    return own + float(match.group("simulators")), float(match.group("wall"))


def bench_minutes(config_text):
    """Time-out of each bench of a configuration, in minutes."""
    minutes = {}
    for block in re.split(r"^\[\[", config_text, flags=re.M)[1:]:
        if not block.startswith("bench]]"):
            continue
        name = re.search(r'^name\s*=\s*"([^"]+)"', block, re.M)
        if not name:
            raise ValueError("a [[bench]] without a name")
        limit = re.search(r"^minutes\s*=\s*([0-9.]+)", block, re.M)
        minutes[name.group(1)] = float(limit.group(1)) if limit else DEFAULT_MINUTES
    return minutes


def runs(folder):
    """(run, CPU s, wall s) of every bench log under a sign-off run folder."""
    rows = []
    for log in sorted(Path(folder).rglob("command.log")):
        run = str(log.parent.relative_to(folder))
        cpu, wall = measure_line(log.read_text(errors="replace"), log)
        rows.append((run, cpu, wall))
    if not rows:
        raise ValueError(f"no bench logs under {folder}")
    return rows


def bench_of(run, minutes):
    """Bench name of a run path, the folder after the last 'spec'."""
    parts = run.split("/")
    if "spec" not in parts:
        raise ValueError(f"run {run!r} has no spec folder")
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 1 >= len(parts) or parts[index + 1] not in minutes:
        raise ValueError(f"run {run!r} names no bench of the configuration")
    return parts[index + 1]


# ------------------------------------------------------------------------------
#  Table
# ------------------------------------------------------------------------------
def table(rows, minutes):
    lines = ["| Run | CPU, s | Wall, s | Time-out, s | Wall over time-out |",
             "|---|---|---|---|---|"]
    worst = 0.0
    for run, cpu, wall in rows:
        limit = 60.0 * minutes[bench_of(run, minutes)]
        worst = max(worst, wall / limit)
        lines.append(f"| {run} | {cpu:.0f} | {wall:.0f} | {limit:.0f} | {wall / limit:.2f} |")
    total = sum(cpu for _, cpu, _ in rows)
    lines.append(f"| all runs | {total:.0f} | | | worst {worst:.2f} |")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: cpu_table.py SIGNOFF_RUN_FOLDER CONFIG", file=sys.stderr)
        return 2
    folder, config = Path(argv[1]), Path(argv[2])
    try:
        minutes = bench_minutes(config.read_text())
        lines = table(runs(folder), minutes)
    except (OSError, ValueError) as err:
        print(f"cpu_table: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
