# ===========================================================================
# spice.py   ngspice runs for the benches
# ===========================================================================
import contextlib
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Corner from the signoff environment
# ---------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    header: Path
    netlist: Path
    workdir: Path
    wire: float = 1.0

    @classmethod
    def from_env(cls):
        need = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"]
        missing = [key for key in need if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
        corner = cls(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ["SIGNOFF_PROCESS"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            rscale=float(os.environ.get("SIGNOFF_RSCALE", "1")),
            cscale=float(os.environ.get("SIGNOFF_CSCALE", "1")),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            workdir=Path(os.environ["SIGNOFF_DIR"]),
            wire=float(os.environ.get("SIGNOFF_WIRE", "1")),
        )
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError("missing %s" % path)
        return corner

    def header_lines(self):
        """Corner header and leaf cells, with the wire-load scale of the run.

        The blocks scale every local-net load and the spine line's R and C
        by wire. signoff puts it in the header only when a run sets it (the
        doubled wire-load study), so it is given here for every run.
        """
        return [".include %s" % self.header, ".param wire=%g" % self.wire,
                ".include %s" % self.netlist]

    def includes(self, *blocks):
        """Deck lines for the corner header, the leaf cells and upper levels."""
        lines = self.header_lines()
        lines += [".include %s" % (BLOCKS / ("%s.sp" % block)) for block in blocks]
        return "\n".join(lines)


# ---------------------------------------------------------------------------
# Cores shared by every bench
# ---------------------------------------------------------------------------

# signoff starts benches and corners as jobs, and each bench starts its own
# workers, so the benches of a whole run hand out the machine's cores
# between them: an ngspice run holds one slot file, locked with flock,
# from start to end. The lock goes with the process, so a killed bench
# frees its slots. A run that asks first (the loop bench's transistor
# chain) leaves a marker while it waits, and the others wait while any
# live marker stands, so that the longest chain is never queued behind
# short runs.
SLOT_FOLDER = Path(os.environ.get("MAMSPINECLOCK_SLOTS",
                                  Path(tempfile.gettempdir()) / "mamspineclock-slots"))
SLOT_POLL = {True: 0.02, False: 0.2}
_FIRST = threading.local()


def slot_count():
    return len(os.sched_getaffinity(0))


def asks_first():
    """Whether this thread's runs go before the others' (env or first_runs())."""
    return getattr(_FIRST, "on", os.environ.get("MAMSPINECLOCK_FIRST") == "1")


@contextlib.contextmanager
def first_runs(on=True):
    """Runs started by this thread inside the block ask for a core first."""
    before = getattr(_FIRST, "on", None)
    _FIRST.on = on
    try:
        yield
    finally:
        if before is None:
            del _FIRST.on
        else:
            _FIRST.on = before


def _waiting_first(folder):
    for marker in folder.glob("first.*"):
        try:
            pid = int(marker.name.split(".")[1])
            os.kill(pid, 0)
        except (ValueError, IndexError):
            continue
        except ProcessLookupError:
            marker.unlink(missing_ok=True)
            continue
        except PermissionError:
            pass
        return True
    return False


def _try_slots(folder, count):
    for index in range(count):
        handle = open(folder / ("slot.%02d" % index), "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextlib.contextmanager
def core_slot(first=None, folder=None, count=None):
    """Hold one of the machine's cores for the duration of the block."""
    first = asks_first() if first is None else first
    folder = Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    count = count or slot_count()
    marker = None
    if first:
        marker = folder / ("first.%d.%d" % (os.getpid(), threading.get_ident()))
        marker.touch()
    try:
        while True:
            if first or not _waiting_first(folder):
                handle = _try_slots(folder, count)
                if handle is not None:
                    break
            time.sleep(SLOT_POLL[first])
    finally:
        if marker is not None:
            marker.unlink(missing_ok=True)
    try:
        yield
    finally:
        handle.close()


# ---------------------------------------------------------------------------
# One ngspice run
# ---------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
QUIT = re.compile(r"^\s*quit\s*$", re.MULTILINE)
# A singular-matrix warning during the operating point is recovered by gmin
# stepping, so only a run that stops short (tran_end) counts against it.
FATAL = re.compile(r"(^error|\berror:|timestep too small|aborted|"
                   r"no such (vector|command)|fatal)", re.IGNORECASE | re.MULTILINE)


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError("missing %s" % osdi)
    text = "set num_threads=1\nset ng_nomodcheck\nset numdgt=12\nosdi %s\n" % osdi
    target = Path(folder) / ".spiceinit"
    if target.is_file() and target.read_text() == text:
        return

    # Parallel runs may share a folder, so the file is replaced whole.
    scratch = target.with_name(".spiceinit.%d.%d" % (os.getpid(), threading.get_ident()))
    scratch.write_text(text)
    os.replace(scratch, target)


def run_deck_timed(deck, name, folder, stop_time=None, extra_init=""):
    """Write one deck into folder and run it: (figures, log text, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / ("%s.sp" % name)
    path.write_text(deck)
    return run_file_timed(path, name, folder, stop_time, extra_init)


def run_file_timed(path, name, folder, stop_time=None, extra_init=""):
    """Run one deck file in batch mode from folder: (figures, log text, CPU seconds).

    The deck's control block must echo 'tran_end = <last time>' when a
    stop time is given, because an aborted transient still exits 0. The CPU
    time is the rusage that wait4 returns for this ngspice process alone,
    so runs started from parallel threads do not count each other.
    """
    path = Path(path)
    deck = path.read_text()
    if ".control" in deck and ".meas" in deck.lower() and not QUIT.search(deck):
        raise SimulationError("%s: end the .control block with 'quit', because batch mode "
                              "runs the analysis a second time for .meas lines" % name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    if extra_init:
        with open(folder / ".spiceinit", "a") as handle:
            handle.write(extra_init)
    log = folder / ("%s.log" % name)
    with core_slot(), open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(path.resolve())], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError("%s: ngspice exit %d, see %s" % (name, code, log))
    bad = FATAL.search(text)
    if bad:
        raise SimulationError("%s: '%s' in %s" % (name, bad.group(0), log))
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if stop_time is not None:
        end = figures.get("tran_end")
        if end is None or end < stop_time * (1 - 1e-5):
            raise SimulationError("%s: transient stopped at %s of %g s" % (name, end, stop_time))
    return figures, text, usage.ru_utime + usage.ru_stime


def run_deck(deck, name, folder, stop_time=None, extra_init=""):
    """Run one deck in batch mode and return its printed figures and log."""
    figures, text, _ = run_deck_timed(deck, name, folder, stop_time, extra_init)
    return figures, text


def run_many(jobs, workers):
    """Run (deck, name, folder, stop_time) tuples, each in one ngspice thread."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run_deck, *job) for job in jobs]
        return [future.result() for future in futures]


def workers(share):
    """ngspice processes that a bench may run at once, as a share of the cores."""
    return max(1, int((os.cpu_count() or 1) * share))


def tran_end_lines():
    return "let tran_end = time[length(time)-1]\nprint tran_end"


# ---------------------------------------------------------------------------
# Figures out
# ---------------------------------------------------------------------------

def report(name, value, digits=6):
    """Print one figure for signoff, refusing a value that is not a number."""
    value = float(value)
    if value != value or value in (float("inf"), float("-inf")):
        raise SimulationError("figure %s is not a number" % name)
    print("%s = %.*g" % (name, digits, value))
    sys.stdout.flush()
