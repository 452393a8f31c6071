# ------------------------------------------------------------------------------------------------
# spice.py: ngspice sessions and signoff's corner for the bench scripts
# ------------------------------------------------------------------------------------------------
import fcntl
import os
import re
import subprocess
import threading
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORKERS_SETTING = "TARCS_WORKERS"
POOL_SETTING = "TARCS_POOL"
POLL_S = 0.5


class BenchError(Exception):
    pass


class NumericalStop(BenchError):
    """ngspice stopped a transient with 'timestep too small'. A bench never runs it again."""

    def __init__(self, message, device, time_s):
        super().__init__(message)
        self.device = device
        self.time_s = time_s


# ---- corner -------------------------------------------------------------------------------------
CORNER_SETTINGS = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
                   "name": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "vdd25": "SIGNOFF_VDD25",
                   "temp": "SIGNOFF_TEMP"}


def corner(bench="this bench"):
    """The corner that signoff names, from its environment."""
    found = {}
    for key, name in CORNER_SETTINGS.items():
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"${name} is not set: run {bench} through signoff (signoff sim signoff/tarcs.toml ...)")
        found[key] = value
    for key in ("vdd", "vdd25", "temp"):
        try:
            found[key] = float(found[key])
        except ValueError:
            raise BenchError(f"${CORNER_SETTINGS[key]} is not a number: {found[key]!r}") from None
    found["measured"] = {}
    return found


def workers():
    """ngspice processes that a bench may run at once: TARCS_WORKERS, which the Makefile sets with
    signoff's -j so that their product stays within nproc. 1 when unset."""
    value = os.environ.get(WORKERS_SETTING, "1")
    try:
        count = int(value)
    except ValueError:
        raise BenchError(f"${WORKERS_SETTING} is not a whole number: {value!r}") from None
    if count < 1:
        raise BenchError(f"${WORKERS_SETTING} must be at least 1, not {count}")
    return min(count, os.cpu_count() or 1)


# ---- process permits ----------------------------------------------------------------------------
class Permits:
    """ngspice processes of this bench at once. Without $TARCS_POOL, as many as the bench's workers.
    With it, the bench's own one (its signoff -j slot) and one more for each token file under
    $TARCS_POOL that it holds locked: the pool has nproc less signoff's -j tokens, so that the
    machine never runs more ngspice processes than nproc, while a bench with runs to spare takes
    the cores that others leave idle."""

    def __init__(self, pool=None):
        self.own = threading.Lock()
        self.pool = Path(pool) if pool else None
        self.tokens = []
        self.local = threading.local()
        self.critical_chains = 0
        self.count_lock = threading.Lock()
        if self.pool is not None:
            if not self.pool.is_dir():
                raise BenchError(f"${POOL_SETTING} names no folder: {self.pool}")
            self.tokens = sorted(self.pool.glob("token*"))

    def take_token(self):
        for path in self.tokens:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        return None

    @contextmanager
    def critical(self):
        """Runs in this thread form the bench's longest chain: while it lasts, the bench's own permit
        goes to them alone, and the other runs wait for the pool's tokens."""
        with self.count_lock:
            self.critical_chains += 1
        self.local.critical = True
        try:
            yield
        finally:
            self.local.critical = False
            with self.count_lock:
                self.critical_chains -= 1

    def may_take_own(self):
        return getattr(self.local, "critical", False) or self.critical_chains == 0

    @contextmanager
    def held(self):
        if self.pool is None:
            yield
            return
        while True:
            if self.may_take_own() and self.own.acquire(blocking=False):
                try:
                    yield
                finally:
                    self.own.release()
                return
            token = self.take_token()
            if token is not None:
                try:
                    yield
                finally:
                    fcntl.flock(token, fcntl.LOCK_UN)
                    token.close()
                return
            time.sleep(POLL_S)


_PERMITS = None
_PERMITS_LOCK = threading.Lock()


def permits():
    global _PERMITS
    with _PERMITS_LOCK:
        if _PERMITS is None:
            _PERMITS = Permits(os.environ.get(POOL_SETTING) or None)
        return _PERMITS


# ---- CPU ----------------------------------------------------------------------------------------
class Cpu:
    """CPU seconds of every ngspice run of the bench, by label, summed across threads."""

    def __init__(self):
        self.lock = threading.Lock()
        self.seconds = 0.0
        self.by_label = {}

    def add(self, seconds, label=""):
        with self.lock:
            self.seconds += seconds
            self.by_label[label] = self.by_label.get(label, 0.0) + seconds


CPU = Cpu()


# ---- one session --------------------------------------------------------------------------------
ERROR_LINE = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*simulation\(s\) aborted.*$")
STOP_LINE = re.compile(r"(?i)timestep too small")
STOP_TIME = re.compile(r"(?i)time\s*=\s*([-+0-9.eE]+)")
STOP_WHERE = re.compile(r"(?i)trouble with\s+(?:node|instance)?\s*\"?([\w.#:]+)")
FAILED_MEASURE = re.compile(r"(?im)^\s*(\w+)\s*=\s*failed|error: measure\s+(\S+)")


def stop_of(text):
    """(device, time in s) of the first 'timestep too small' in text, or None. Either part may be
    None where ngspice did not print it."""
    lines = [line for line in text.splitlines() if STOP_LINE.search(line)]
    if not lines:
        return None
    joined = " ".join(lines)
    device = STOP_WHERE.search(joined)
    when = STOP_TIME.search(joined)
    return (device.group(1) if device else None, float(when.group(1)) if when else None)


def run(folder, deck, label=None, allow=(), stop_ok=False):
    """ngspice -b deck in folder, stdout and stderr in files of their own (stderr's unbuffered notes
    can split a buffered line). Returns (stdout's text, CPU seconds).

    Fails on a non-zero exit, a signal, an error line (other than those matching a pattern in
    allow) or a failed measure. A 'timestep too small' raises NumericalStop with the device and
    time, whatever the exit code, unless stop_ok (a session whose points each report their own end
    time, judged by the caller)."""
    folder = Path(folder)
    stem = Path(deck).stem
    log, err = folder / f"{stem}.log", folder / f"{stem}.err"
    with permits().held(), open(log, "w") as out, open(err, "w") as notes:
        child = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=notes)
        _, status, usage = os.wait4(child.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    CPU.add(cpu, label or stem)
    text = log.read_text(errors="replace")
    both = text + "\n" + err.read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    if code < 0:
        raise BenchError(f"ngspice on {deck} in {folder} was killed by signal {-code}; see {log}")
    stop = stop_of(both)
    if stop and not stop_ok:
        device, when = stop
        at = f"{when * 1e9:.3f} ns" if when is not None else "an unprinted time"
        raise NumericalStop(f"ngspice on {deck} in {folder} stopped with 'timestep too small' at {at} "
                            f"in {device or 'an unnamed device'}; see {log}", device, when)
    bad = [match.group(0).strip() for match in ERROR_LINE.finditer(both)
           if not any(re.search(pattern, match.group(0)) for pattern in allow)]
    if stop_ok:
        bad = [line for line in bad if not STOP_LINE.search(line)]
    if (code != 0 and not stop_ok) or bad:
        raise BenchError(f"ngspice on {deck} in {folder} failed ({bad[0] if bad else 'exit ' + str(code)}); see {log}, {err.name}")
    failed = [a or b for a, b in FAILED_MEASURE.findall(both)]
    failed = [name for name in failed if not any(re.search(pattern, name) for pattern in allow)]
    if failed:
        raise BenchError(f"ngspice on {deck} in {folder}: the measure {failed[0]} failed; see {log}")
    return text, cpu


def numbers(text):
    """name = number lines of an ngspice log, names lower-cased."""
    return {name.lower(): float(value)
            for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
