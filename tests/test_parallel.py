# ==============================================================================
#  test_parallel.py     concurrent runs: order, failures, per-run CPU, file claims
# ==============================================================================
import subprocess
import sys
import threading
import time

import numpy as np
import pytest

from meas import common, model
from meas.common import MeasureError

BUSY = "import time\nend = time.process_time() + {0}\nwhile time.process_time() < end: pass\n"


# ------------------------------------------------------------------------------
#  Pool
# ------------------------------------------------------------------------------
def test_pool_keeps_the_order_of_the_calls(capsys):
    # the first call ends last, so finishing order and call order differ
    def call(k):
        time.sleep(0.05 * (4 - k))
        print(f"line {k}")
        return k * k

    outcomes = common.concurrently([lambda k=k: call(k) for k in range(4)], 3)
    assert capsys.readouterr().out == ""        # held until taken
    assert [o.get() for o in outcomes] == [0, 1, 4, 9]
    assert capsys.readouterr().out == "".join(f"line {k}\n" for k in range(4))


def test_pool_runs_calls_at_once():
    barrier = threading.Barrier(3, timeout=5)
    # each call waits for the other two, so a serial pool would time out
    assert common.in_order([barrier.wait] * 3, 3) is not None


def test_pool_never_exceeds_its_workers():
    running, peak, lock = [0], [0], threading.Lock()

    def call():
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.02)
        with lock:
            running[0] -= 1

    common.in_order([call] * 9, 2)
    assert peak[0] == 2


def test_worker_exception_is_a_failure_in_order(capsys):
    done = []

    def fails(message):
        print(f"before {message}")
        raise MeasureError(message)

    def slow():
        time.sleep(0.1)
        done.append(1)
        return "ok"

    calls = [lambda: "first", lambda: fails("second"), slow, lambda: fails("fourth")]
    outcomes = common.concurrently(calls, 3)
    assert done == [1]                          # every call ran to its end
    assert outcomes[0].get() == "first"
    with pytest.raises(MeasureError, match="second"):
        outcomes[1].get()
    assert capsys.readouterr().out == "before second\n"
    assert outcomes[2].get() == "ok"
    with pytest.raises(MeasureError, match="second"):
        common.in_order(calls, 3)


def test_pool_restores_stdout():
    stream = sys.stdout
    common.in_order([lambda: print("x")], 2)
    assert sys.stdout is stream


def test_pool_needs_a_worker():
    with pytest.raises(ValueError):
        common.concurrently([lambda: 1], 0)


# ------------------------------------------------------------------------------
#  Processes and their CPU
# ------------------------------------------------------------------------------
def test_run_process_returns_the_exit_code(tmp_path):
    assert common.run_process([sys.executable, "-c", "raise SystemExit(3)"]) == 3
    out = tmp_path / "out.txt"
    with open(out, "w") as stream:
        assert common.run_process([sys.executable, "-c", "print('hi')"], cwd=tmp_path,
                                  stdout=stream, stderr=subprocess.STDOUT) == 0
    assert out.read_text() == "hi\n"


def test_run_process_timeout_kills():
    start = time.monotonic()
    with pytest.raises(subprocess.TimeoutExpired):
        common.run_process([sys.executable, "-c", "import time; time.sleep(30)"], timeout=0.3)
    assert time.monotonic() - start < 10


def test_child_cpu_goes_to_the_thread_that_ran_it():
    # two threads at once, one child of 0.2 s and one of 0.6 s of CPU each
    def call(seconds):
        before = common.thread_child_cpu()
        common.run_process([sys.executable, "-c", BUSY.format(seconds)])
        return common.thread_child_cpu() - before

    short, long = common.in_order([lambda: call(0.2), lambda: call(0.6)], 2)
    assert 0.2 <= short < 0.45
    assert 0.6 <= long < 0.9


def test_timer_parts_on_threads_take_their_own_cpu():
    timer = model.Timer()
    timer.reserve("a", "b")

    def child(seconds):
        common.run_process([sys.executable, "-c", BUSY.format(seconds)])

    common.in_order([lambda: timer.run("b", child, 0.5), lambda: timer.run("a", child, 0.1)], 2)
    assert list(timer.parts) == ["a", "b"]
    assert 0.1 <= timer.parts["a"][1] < 0.35
    assert 0.5 <= timer.parts["b"][1] < 0.8
    lines = timer.lines()
    assert lines[0].startswith("# cpu a") and lines[1].startswith("# cpu b")
    assert lines[-1].startswith("# wall total")


# ------------------------------------------------------------------------------
#  Work files
# ------------------------------------------------------------------------------
def test_run_files_holds_deck_log_and_wrdata(tmp_path):
    deck = "x\n.control\nrun\nwrdata wave.txt v(a)\n  wrdata other.dat v(b)\n.endc\n"
    files = common.run_files(deck, tmp_path, "deck")
    assert {f.name for f in files} == {"deck.sp", "deck.log", "wave.txt", "other.dat"}


def test_a_deck_name_in_use_fails_without_running(tmp_path):
    files = common.run_files("wrdata wave.txt v(a)\n", tmp_path, "other")
    common.claim(files)
    try:
        with pytest.raises(MeasureError, match="concurrent run"):
            common.run_ngspice("* deck\nwrdata wave.txt v(a)\n", tmp_path, "mine")
        with pytest.raises(MeasureError, match="concurrent run"):
            common.run_ngspice("* deck\n", tmp_path, "other")
    finally:
        common.release(files)
    assert not (tmp_path / "mine.sp").exists()
    # released, the name may be claimed again
    common.claim(files)
    common.release(files)


def test_spiceinit_written_whole_and_once(tmp_path):
    common.in_order([lambda: common.write_spiceinit(tmp_path)] * 8, 3)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]


# ------------------------------------------------------------------------------
#  Model bench order
# ------------------------------------------------------------------------------
def test_block_runs_taken_by_key_and_timed_in_serial_order():
    timer = model.Timer()
    calls = [("vco", "vco", lambda: "v"), ("divider", "fso", lambda: "f"),
             ("dtc", "dtc", lambda: np.ones(2)), ("mmd", "mmd", lambda: 1.5)]
    result = model.run_blocks(timer, calls, workers=2)
    assert result["vco"].get() == "v" and result["fso"].get() == "f"
    assert result["mmd"].get() == 1.5
    assert list(timer.parts) == [part for part in model.BLOCK_PARTS
                                 if part in ("vco", "divider", "dtc", "mmd")]


def test_block_calls_have_distinct_keys(monkeypatch):
    monkeypatch.setattr(common, "work_dir", lambda bench: None)
    keys = [key for _, key, _ in model.block_calls(1.2, "tt", noise=True)]
    assert len(keys) == len(set(keys))
    assert {part for part, _, _ in model.block_calls(1.2, "tt", noise=True)} == set(model.BLOCK_PARTS)
    assert {part for part, _, _ in model.block_calls(1.2, "tt")} == set(model.BLOCK_PARTS) - {
        "vco noise"}


def test_nested_pool_credits_its_simulators_to_the_caller(monkeypatch):
    def fake(seconds):
        common._meter.seconds = common.thread_child_cpu() + seconds
        return seconds

    def nested():
        before = common.thread_child_cpu()
        common.in_order([lambda: fake(2.0), lambda: fake(3.0)], 2)
        return common.thread_child_cpu() - before

    (outcome,) = common.concurrently([nested], 1)
    assert outcome.get() == pytest.approx(5.0)
