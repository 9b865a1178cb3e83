# ==============================================================================
#  common.py            ngspice runs and waveform measurements
# ==============================================================================
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELL_SPICE = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Corners for hand runs
# ------------------------------------------------------------------------------
CORNERS = {
    "tt":   dict(process="tt", vdd=1.20, temp=27,  res="typ", cap="typ", hbt="typ", dio="tt"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs", dio="ss"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs", dio="ff"),
}

# Crossings of the supply, temperature and passive ranges, run by make crossings.
# A table that a bench keeps per sign-off corner is read at the one named in
# like, the corner of the same transistor process.
CROSSINGS = {
    "slow_cold":    dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs",
                         dio="ss", like="slow"),
    "fast_hot":     dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs",
                         dio="ff", like="fast"),
    "slow_fast_rc": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="wcs",
                         dio="ss", like="slow"),
    "fast_slow_rc": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="bcs",
                         dio="ff", like="fast"),
}
CORNERS.update(CROSSINGS)


def corner():
    """Corner name, supply and temperature, from signoff's environment or the tt default."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if name not in CORNERS:
        raise MeasureError(f"unknown corner {name!r}")
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS[name]["vdd"]))
    temp = float(os.environ.get("SIGNOFF_TEMP", CORNERS[name]["temp"]))
    return name, vdd, temp


def like_corner():
    """Sign-off corner whose per-corner tables serve this corner."""
    name = corner()[0]
    return CORNERS[name].get("like", name)


def header_text():
    """Model lines of the corner: signoff's header where given, else one written here."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    name, vdd, temp = corner()
    c = CORNERS[name]
    return "\n".join([
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['dio']}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def kit_cell(name):
    """One subcircuit of the kit's standard-cell SPICE, by name."""
    text = STDCELL_SPICE.read_text()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends.*?$", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"kit cell {name} not found")
    return match.group(0)


def circuit_text(name):
    path = Path(name)
    if not path.is_absolute():
        path = ROOT / path
    if not path.exists():
        raise MeasureError(f"missing netlist {path}")
    return path.read_text()


def divider_text_view(netlist, schematic):
    """"extracted" when the cells' netlist carries a CML_DIV2 other than its schematic."""
    if netlist is None:
        return "schematic"

    def body(text):
        match = re.search(r"^[ \t]*\.subckt[ \t]+cml_div2\b.*?^[ \t]*\.ends", text,
                          re.M | re.S | re.I)
        return " ".join(match.group(0).split()).lower() if match else None

    given = body(netlist)
    if given is None:
        raise MeasureError("the cells' netlist has no cml_div2")
    return "schematic" if given == body(schematic) else "extracted"


def divider_view():
    """View of CML_DIV2 in this run's cells: "extracted" or "schematic"."""
    given = os.environ.get("SIGNOFF_NETLIST")
    return divider_text_view(circuit_text(given) if given else None,
                             circuit_text("circuits/cml_div2.sp"))


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in re.findall(r"^[ \t]*\.subckt[ \t]+(\S+)", text, re.M | re.I)}


def netlist_text(files, kit_cells=(), neighbours=()):
    """Cell netlists: signoff's where given, else the listed circuit files and kit cells.
    NEIGHBOURS are circuit files added in either case where the cells lack their
    subcircuits, for a configuration that lists only the block under test."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        parts = [Path(given).read_text()]
    else:
        parts = [kit_cell(name) for name in kit_cells] + [circuit_text(name) for name in files]
    defined = subcircuits("\n".join(parts))
    for name in neighbours:
        text = circuit_text(name)
        wanted = subcircuits(text)
        if not wanted:
            raise MeasureError(f"{name} defines no subcircuit")
        if wanted <= defined:
            continue
        # a file that is partly defined already would repeat a subcircuit
        if wanted & defined:
            raise MeasureError(f"{name} is partly in the cell netlist: {sorted(wanted & defined)}")
        parts.append(text)
        defined |= wanted
    return "\n".join(parts)


def with_schematic_divider(netlist):
    """NETLIST with its CML_DIV2, drawn or not, replaced by the schematic's."""
    pattern = re.compile(r"^[ \t]*\.subckt[ \t]+cml_div2\b.*?^[ \t]*\.ends\b[^\n]*\n?",
                         re.M | re.S | re.I)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} cml_div2 subcircuits in the netlist, expected one")
    schematic = pattern.findall(circuit_text("circuits/cml_div2.sp"))
    if len(schematic) != 1:
        raise MeasureError("circuits/cml_div2.sp holds no single cml_div2")
    return pattern.sub(lambda _: schematic[0], netlist)


def work_dir(bench):
    """Run folder: signoff's where given, else build/bench/BENCH/CORNER."""
    given = os.environ.get("SIGNOFF_DIR")
    path = Path(given) if given else ROOT / "build/bench" / bench / corner()[0]
    path.mkdir(parents=True, exist_ok=True)
    return path


# ------------------------------------------------------------------------------
#  Simulator processes and concurrent runs
# ------------------------------------------------------------------------------
# getrusage(RUSAGE_CHILDREN) sums the children of every thread, so a part that
# runs beside others cannot take its CPU from it. run_process reaps its child
# with wait4, which gives that child's own usage (its reaped children included),
# and credits it to the calling thread.
_meter = threading.local()


def thread_child_cpu():
    """CPU seconds of the processes that this thread has run through run_process."""
    return getattr(_meter, "seconds", 0.0)


def run_process(command, cwd=None, stdin=None, stdout=None, stderr=None, timeout=None):
    """Run COMMAND to its end and return its exit code, as subprocess.run without
    capture; its CPU goes to thread_child_cpu. A TIMEOUT kills it and raises
    subprocess.TimeoutExpired."""
    proc = subprocess.Popen(command, cwd=cwd, stdin=stdin, stdout=stdout, stderr=stderr)
    expired = threading.Event()

    def kill():
        expired.set()
        proc.kill()

    watchdog = threading.Timer(timeout, kill) if timeout else None
    if watchdog:
        watchdog.start()
    try:
        _, status, usage = os.wait4(proc.pid, 0)
    except BaseException:
        proc.kill()
        proc.wait()
        raise
    finally:
        if watchdog:
            watchdog.cancel()
    proc.returncode = os.waitstatus_to_exitcode(status)
    _meter.seconds = thread_child_cpu() + usage.ru_utime + usage.ru_stime
    if expired.is_set():
        raise subprocess.TimeoutExpired(command, timeout)
    return proc.returncode


class _ThreadOutput:
    """sys.stdout stand-in: a thread that has a buffer writes there, others through."""

    def __init__(self, stream):
        self.stream = stream
        self.local = threading.local()

    def write(self, text):
        buffer = getattr(self.local, "buffer", None)
        if buffer is None:
            return self.stream.write(text)
        buffer.append(text)
        return len(text)

    def flush(self):
        if getattr(self.local, "buffer", None) is None:
            self.stream.flush()

    def __getattr__(self, name):
        return getattr(self.stream, name)


class Outcome:
    """Result of one concurrent call: its value or exception and what it printed."""

    def __init__(self, value=None, error=None, output=""):
        self.value, self.error, self.output = value, error, output

    def get(self):
        """Print the call's output, then return its value or raise its exception."""
        if self.output:
            sys.stdout.write(self.output)
            sys.stdout.flush()
        if self.error is not None:
            raise self.error
        return self.value


def concurrently(calls, workers):
    """Run CALLS (callables without arguments) on at most WORKERS threads, started in
    list order, and wait for all of them. Returns one Outcome per call, in the order
    of CALLS; what a call prints is held in its Outcome, so that printing the
    outcomes in order gives the lines of a serial run."""
    calls = list(calls)
    if workers < 1:
        raise ValueError("concurrently needs at least one worker")
    wrapper = sys.stdout if isinstance(sys.stdout, _ThreadOutput) else _ThreadOutput(sys.stdout)
    spent = []

    def run(call):
        wrapper.local.buffer = []
        start = thread_child_cpu()
        try:
            try:
                value = call()
            except Exception as err:       # noqa: BLE001 -- handed to the caller
                return Outcome(error=err, output="".join(wrapper.local.buffer))
            return Outcome(value=value, output="".join(wrapper.local.buffer))
        finally:
            wrapper.local.buffer = None
            spent.append(thread_child_cpu() - start)

    previous = sys.stdout
    sys.stdout.flush()
    sys.stdout = wrapper
    try:
        with ThreadPoolExecutor(max_workers=min(workers, max(1, len(calls)))) as pool:
            futures = [pool.submit(run, call) for call in calls]
        return [future.result() for future in futures]
    finally:
        sys.stdout = previous
        # the simulators that the pool ran count as this thread's, so that a Timer
        # part around a nested pool keeps its CPU
        _meter.seconds = thread_child_cpu() + sum(spent)


def in_order(calls, workers):
    """Values of CALLS run concurrently, in order; the first failure in that order raises."""
    return [outcome.get() for outcome in concurrently(calls, workers)]


class Timer:
    """Own and child CPU seconds of each named part, summed by name, in first-run order.

    Parts may run on several threads at once: own CPU is the thread's, child CPU
    that of the simulators the thread ran through common.run_process. reserve()
    fixes the order of the lines where parts start in no fixed order."""

    def __init__(self, workers=1):
        self.workers = workers
        self.parts = {}
        self.lock = threading.Lock()
        self.start = time.monotonic()

    @staticmethod
    def now():
        return time.thread_time(), thread_child_cpu()

    def reserve(self, *names):
        with self.lock:
            for name in names:
                self.parts.setdefault(name, (0.0, 0.0))

    def run(self, name, function, *args, **kwargs):
        own, child = self.now()
        try:
            return function(*args, **kwargs)
        finally:
            own_end, child_end = self.now()
            with self.lock:
                before = self.parts.get(name, (0.0, 0.0))
                self.parts[name] = (before[0] + own_end - own, before[1] + child_end - child)

    def lines(self):
        rows = [f"# cpu {name:<14s} {own + child:8.1f} s  (simulators {child:8.1f} s)"
                for name, (own, child) in self.parts.items()]
        total = sum(own + child for own, child in self.parts.values())
        return rows + [f"# cpu {'total':<14s} {total:8.1f} s",
                       f"# wall {'total':<13s} {time.monotonic() - self.start:8.1f} s  "
                       f"({self.workers} workers)"]


# ------------------------------------------------------------------------------
#  ngspice
# ------------------------------------------------------------------------------
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""

ERROR_PATTERNS = re.compile(
    r"^(error|.*fatal|.*simulation interrupted|.*timestep too small|.*could not find|"
    r".*unknown subckt|.*no such vector|.*measure .* failed|.*doAnalyses).*$", re.I | re.M)


# Concurrent runs may share a run folder (signoff gives every bench one), so each
# run claims its deck, log and wrdata files while it runs; a second run that
# names one of them fails instead of overwriting the first's.
_claims_lock = threading.Lock()
_claimed = set()


def run_files(deck, workdir, name):
    """Paths a deck NAME writes in WORKDIR: its deck, its log and its wrdata files."""
    workdir = Path(workdir).resolve()
    files = {workdir / f"{name}.sp", workdir / f"{name}.log"}
    files |= {workdir / m for m in re.findall(r"^[ \t]*wrdata[ \t]+(\S+)", deck, re.M | re.I)}
    return files


def claim(files):
    """Take FILES for one run; a file that another running deck holds fails."""
    files = set(files)
    with _claims_lock:
        taken = sorted(str(f) for f in files & _claimed)
        if taken:
            raise MeasureError("files of a concurrent run: " + ", ".join(taken))
        _claimed.update(files)


def release(files):
    with _claims_lock:
        _claimed.difference_update(files)


def write_spiceinit(workdir):
    """Write WORKDIR/.spiceinit by an atomic rename, so that an ngspice starting
    beside a concurrent run never reads it half written."""
    text = SPICEINIT.format(osdi=KIT / "libs.tech/ngspice/osdi")
    path = Path(workdir) / ".spiceinit"
    try:
        if path.read_text() == text:
            return
    except OSError:
        pass
    temporary = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def run_ngspice(deck, workdir, name, may_fail=(), timeout=None, stdin=None):
    """Write DECK as NAME.sp in WORKDIR, run ngspice in batch, return its log text.
    STDIN feeds a control script that reads answers with $<."""
    workdir = Path(workdir)
    files = run_files(deck, workdir, name)
    claim(files)
    try:
        write_spiceinit(workdir)
        deck_path = workdir / f"{name}.sp"
        deck_path.write_text(deck)
        log_path = workdir / f"{name}.log"
        with open(log_path, "w") as log:
            returncode = run_process(["ngspice", "-b", deck_path.name], cwd=workdir, stdin=stdin,
                                     stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        text = log_path.read_text(errors="replace")
    finally:
        release(files)
    bad = [m.group(0) for m in ERROR_PATTERNS.finditer(text)
           if not any(tag in m.group(0) for tag in may_fail)]
    if returncode != 0 or bad:
        raise MeasureError(f"ngspice {deck_path} failed (exit {returncode}): "
                           + "; ".join(bad[:3]))
    return text


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of COLUMNS vectors: returns time and a list of arrays."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise MeasureError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite samples")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def read_measures(log, names):
    """Values of .meas results NAME = value from an ngspice log; a missing one fails."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if not match:
            raise MeasureError(f"measure {name} missing from the log")
        values[name] = float(match.group(1))
    return values


# ------------------------------------------------------------------------------
#  Waveforms
# ------------------------------------------------------------------------------
def crossings(t, v, level, edge="rise"):
    """Times where V crosses LEVEL, linearly interpolated; edge is rise, fall or both."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform too short or ragged")
    below = v[:-1] < 0
    above_next = v[1:] >= 0
    rise = np.nonzero(below & above_next)[0]
    fall = np.nonzero(~below & ~above_next)[0]
    if edge == "rise":
        idx = rise
    elif edge == "fall":
        idx = fall
    elif edge == "both":
        idx = np.sort(np.concatenate([rise, fall]))
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    frac = -v[idx] / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, level, start=0.0, min_edges=3):
    """Mean frequency from rising crossings after START; too few edges fail."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < min_edges:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def emit(name, value, digits=6):
    """Print one figure as signoff reads it; a non-finite value fails."""
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"figure {name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)
