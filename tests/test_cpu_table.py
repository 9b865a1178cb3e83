# ==============================================================================
#  test_cpu_table.py    bench CPU and wall time table
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cpu_table", ROOT / "doc/cpu_table.py")
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)

CONFIG = '''
[[bench]]
name    = "vco"
command = "python3 benches/measure.py vco"

[[bench]]
name    = "loop"
command = "python3 benches/measure.py loop"
minutes = 90
'''


def write_log(folder, run, text):
    path = folder / run / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_measure_lines():
    python = "x = 1\n# measure vco: 0.5 s of own CPU, 120.0 s in simulators, 60.5 s of wall time\n"
    assert cpu_table.measure_line(python, "vco") == pytest.approx((120.5, 60.5))
    shell = "# measure logic: 300.2 s in simulators, 310 s of wall time\n"
    assert cpu_table.measure_line(shell, "logic") == pytest.approx((300.2, 310.0))


@pytest.mark.parametrize("text", ["", "# measure vco: 0.5 s of own CPU, 1 s in simulators\n",
                                  "# measure vco: 1 s in simulators, 2 s of wall time\n" * 2])
def test_missing_or_garbled_measure_line_fails(text):
    with pytest.raises(ValueError):
        cpu_table.measure_line(text, "bench")


def test_minutes_default_and_set():
    assert cpu_table.bench_minutes(CONFIG) == {"vco": 30.0, "loop": 90.0}


def test_table_worst_share_either_order(tmp_path):
    write_log(tmp_path, "spec/vco/tt", "# measure vco: 1.0 s in simulators, 600 s of wall time\n")
    write_log(tmp_path, "spec/loop/tt", "# measure loop: 2.0 s in simulators, 900 s of wall time\n")
    minutes = cpu_table.bench_minutes(CONFIG)
    rows = cpu_table.runs(tmp_path)
    for ordered in (rows, rows[::-1]):
        lines = cpu_table.table(ordered, minutes)
        assert lines[-1] == "| all runs | 3 | | | worst 0.33 |"
    assert "| spec/loop/tt | 2 | 900 | 5400 | 0.17 |" in lines


def test_unknown_bench_and_empty_folder_fail(tmp_path):
    with pytest.raises(ValueError):
        cpu_table.runs(tmp_path)
    write_log(tmp_path, "spec/nobench/tt", "# measure x: 1 s in simulators, 1 s of wall time\n")
    with pytest.raises(ValueError):
        cpu_table.table(cpu_table.runs(tmp_path), cpu_table.bench_minutes(CONFIG))
