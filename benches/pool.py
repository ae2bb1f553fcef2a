import fcntl
import os
import resource
import subprocess
import threading
import time
from pathlib import Path

from benches import operating_point_failed

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                  / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# One slot a core for every ngspice run of the machine, whatever bench, corner, sample or fault
# copy starts it: the sign-off starts all its jobs at once and they queue here, longest run first.
SLOTS = Path(os.environ.get("SEIVCO_SLOTS", f"/tmp/seivco-slots-{os.getuid()}"))
CORES = int(os.environ.get("SEIVCO_CORES", len(os.sched_getaffinity(0))))
POLL = 0.2
LOWEST = 10 ** 8
FAILURE_SIGNS = ("timestep too small", "simulation(s) aborted", "error:", "fatal")


def _started(pid):
    """The process's start time in clock ticks since boot, or None once it has gone."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[19]
    except (OSError, IndexError):
        return None


def _alive(ticket):
    # a ticket left by a dead run must not hold the queue, even once its pid is reused
    fields = ticket.name.split("-")
    return len(fields) == 6 and _started(fields[3]) == fields[4]


class Slot:
    """A core held for one run. Tickets queue by priority (expected CPU-seconds), then by age."""

    def __init__(self, priority):
        self.priority = int(priority)
        self.handle = None

    def _first(self, ticket):
        for waiting in sorted(SLOTS.glob("wait-*")):
            if _alive(waiting):
                return waiting == ticket
            waiting.unlink(missing_ok=True)
        return False

    def _take(self):
        for index in range(CORES):
            handle = open(SLOTS / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        return None

    def __enter__(self):
        SLOTS.mkdir(parents=True, exist_ok=True)
        ticket = SLOTS / (f"wait-{LOWEST - self.priority:09d}-{time.time_ns()}-{os.getpid()}-"
                          f"{_started(os.getpid())}-{threading.get_ident()}")
        ticket.touch()
        try:
            while self.handle is None:
                if self._first(ticket):
                    self.handle = self._take()
                if self.handle is None:
                    time.sleep(POLL)
        finally:
            ticket.unlink(missing_ok=True)
        return self

    def __exit__(self, *exception):
        self.handle.close()


def header():
    """The sign-off's corner, sample and cells, then the kit's standard cells."""
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {STANDARD_CELLS}\n")


def stop_lines(text):
    """Lines of a log that say the run did not finish or did not start settled."""
    found = [line.strip() for line in text.splitlines() if any(sign in line.lower() for sign in FAILURE_SIGNS)]
    if operating_point_failed(text):
        found.append("the operating point was not found")
    return found


def failed(text, code=0):
    return code != 0 or bool(stop_lines(text))


def simulate(run, name, text, priority, cpu_limit=None):
    """Write NAME.sp in the run folder, run it in a slot; True when ngspice ran it to its end.

    With cpu_limit the run is stopped at that many CPU-seconds, a limit that a loaded machine
    does not reach sooner.
    """
    (run / f"{name}.sp").write_text(text)
    (run / f"{name}.raw").unlink(missing_ok=True)
    log = run / f"{name}.log"
    with Slot(priority), open(log, "w") as out:
        started = time.monotonic()
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=out,
                                   stderr=subprocess.STDOUT)
        if cpu_limit:
            resource.prlimit(process.pid, resource.RLIMIT_CPU, (cpu_limit, cpu_limit + 10))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        if cpu_limit and cpu >= cpu_limit:
            out.write(f"\nfatal: stopped at its limit of {cpu_limit} CPU-s\n")
        out.write(f"\n# cpu {cpu:.1f} s, wall {time.monotonic() - started:.1f} s\n")
    return not failed(log.read_text(errors="replace"), process.returncode)
