"""ngspice runs for the command benches"""

import atexit
import fcntl
import os
import resource
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# ngspice lines that void a run even when it exits 0
FATAL = re.compile(
    r"(^|\s)(error|fatal|singular matrix|timestep too small|"
    r"could not find|unknown subckt|no such|can't find)",
    re.IGNORECASE,
)


# Every bench and corner that signoff runs at once shares the machine's cores,
# so a run waits for a free core here instead of adding to the load. Runs of a bench
# on the sign-off's longest chain are marked urgent and go first, and a mismatch sample's runs
# go after every other bench's. The samples are many and alike; without that a bench of short
# sequential runs, which takes the lock anew for each, waited behind them for its whole time-out.
SLOT_LOCK = Path("/tmp/pll-ngspice-slots.lock")
URGENT_DIR = Path("/tmp/pll-ngspice-urgent")
PLAIN_DIR = Path("/tmp/pll-ngspice-plain")
POLL = 0.5
BUSY = {"ngspice", "vvp", "klayout", "magic", "netgen"}
urgent = False


class SimulationError(RuntimeError):
    pass


def print_cpu():
    """Print the CPU of a bench and its ngspice runs, for CI's record of each bench and corner."""
    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        used += usage.ru_utime + usage.ru_stime
    print(f"cpu_s = {used:.0f}", flush=True)


# Report the CPU of every bench that signoff starts
if os.environ.get("SIGNOFF_DIR") and Path(sys.argv[0]).parent.name == "benches":
    atexit.register(print_cpu)


def running_simulators():
    """Number of simulator and layout tool processes on the machine."""
    count = 0
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() in BUSY:
                count += 1
        except OSError:
            continue
    return count


def waiting_in(folder):
    """Whether a run of a live process has its marker in folder, waiting for a core."""
    if not folder.is_dir():
        return False
    for marker in folder.iterdir():
        if Path("/proc", marker.name.split("-")[0]).exists():
            return True
        marker.unlink(missing_ok=True)
    return False


def urgent_waiting():
    """Whether an urgent run of a live process waits for a core."""
    return waiting_in(URGENT_DIR)


def plain_waiting():
    """Whether a run of a live process that is neither urgent nor a mismatch sample waits."""
    return waiting_in(PLAIN_DIR)


def level():
    """The run's place in line: 2 urgent, 1 plain, 0 a mismatch sample (signoff set a seed)."""
    if urgent:
        return 2
    return 0 if os.environ.get("SIGNOFF_SEED") else 1


def ahead_waiting(place):
    """Whether a run of a higher place than place waits for a core."""
    return (place < 2 and urgent_waiting()) or (place < 1 and plain_waiting())


def start_when_free(command, **options):
    """Start a process once fewer simulator runs than cores are under way, urgent runs first
    and mismatch samples last."""
    cores = os.cpu_count() or 1
    place = level()
    folder = {2: URGENT_DIR, 1: PLAIN_DIR}.get(place)
    marker = None
    if folder is not None:
        folder.mkdir(exist_ok=True)
        marker = folder / f"{os.getpid()}-{threading.get_ident()}"
        marker.touch()
    try:
        while True:
            with open(SLOT_LOCK, "a") as lock:
                fcntl.flock(lock, fcntl.LOCK_EX)
                while not ahead_waiting(place):
                    if running_simulators() < cores:
                        return subprocess.Popen(command, **options)
                    time.sleep(POLL)

            # Step back from the lock, so that a run ahead of this one can take it
            time.sleep(POLL)
    finally:
        if marker is not None:
            marker.unlink(missing_ok=True)


def corner():
    """Read the corner that signoff set, and fail outside it."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
             "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SimulationError("not started by signoff, missing " + " ".join(missing))
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = pdk / "libs.tech" / "ngspice" / "osdi" / name
        if not path.exists():
            raise SimulationError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")

    # Replace the file in one step, because ngspice runs started in the same folder read it while
    # another run writes it, and a run that reads it half written loads no resistor model
    text = "\n".join(lines) + "\n"
    path = Path(folder, ".spiceinit")
    if path.exists() and path.read_text() == text:
        return
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


def run(deck, folder, name="run"):
    """Write deck into folder, run ngspice in batch, return the log text.

    No wall-clock limit is set here, because the load of the machine decides
    the time; the bench's own time-out in the configuration stops a hung run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    process = start_when_free(
        ["ngspice", "-b", deck_path.name],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    stdout, stderr = process.communicate()
    log = stdout + stderr
    log_path.write_text(log)
    if process.returncode != 0:
        raise SimulationError(f"{deck_path} exited {process.returncode}, see {log_path}")
    bad = [line for line in log.splitlines()
           if FATAL.search(line) and "warning" not in line.lower()]
    if bad:
        raise SimulationError(f"{deck_path}: {bad[0].strip()}")
    return log


def run_many(jobs, workers=None):
    """Run (deck, folder, name) jobs, each one ngspice thread, as many at once as cores are free.

    PLL_WORKERS caps the number at once, and start_when_free the machine's total.
    """
    workers = workers or int(os.environ.get("PLL_WORKERS", str(os.cpu_count() or 1)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def read_wrdata(path, columns):
    """Read a wrdata file of one sweep into a dict of arrays.

    wrdata writes a scale column before every vector, so n vectors make
    2 n columns. Only the first scale is kept, as time.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    out = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        out[column] = data[:, 2 * index + 1]
    return out


def figure(name, value, fmt="{:.6g}"):
    """Print a figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {fmt.format(value)}", flush=True)


def progress(text):
    print(text, file=sys.stderr, flush=True)
