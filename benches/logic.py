"""Logic bench"""

import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Plants and the tests that each takes
RUNS = [
    ("plant_typ", "all"),
    ("plant_slow", "all"),
    ("plant_fast", "all"),
    ("plant_falling", "all"),
    ("plant_no_band", "cal_fail"),
    ("plant_no_rail", "rail_fail"),
]


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.SimulationError(f"{tool} is not on PATH")
    probe = subprocess.run([sys.executable, "-c", "import cocotb, cocotb_tools.runner"],
                           capture_output=True, text=True)
    if probe.returncode != 0:
        raise spice.SimulationError(f"cocotb is not installed for {sys.executable}")


def run_case(job):
    """Run one plant's tests and return its result."""
    stem, tests, folder = job
    result = folder / f"{stem}.json"
    log = folder / f"{stem}.log"
    spice.progress(f"logic: {stem}: {tests}")
    with open(log, "w") as output:
        process = subprocess.run(
            [sys.executable, str(ROOT / "tb" / "run.py"), tests,
             "--plant", str(CASES / f"{stem}.json"), "--result", str(result)],
            cwd=ROOT, stdout=output, stderr=subprocess.STDOUT, text=True)

    # Take exit 1 with a result as failed checks, anything else as a run that did not finish
    if process.returncode not in (0, 1) or not result.exists():
        raise spice.SimulationError(f"{stem}: tests did not run (exit {process.returncode}), see {log}")
    data = json.loads(result.read_text())
    for name, entry in data["tests"].items():
        spice.progress(f"logic: {stem}: {name}: {entry['passes']} passed, {entry['failures']} failed")
        for text in entry["failed_checks"]:
            spice.progress(f"logic: {stem}: {name}: FAIL {text}")
    return stem, data


def main():
    check_tools()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    workers = int(os.environ.get("PLL_WORKERS", "1"))
    jobs = [(stem, tests, folder) for stem, tests in RUNS]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(pool.map(run_case, jobs))

    # Sum failed checks and take the worst reset test
    failures = sum(entry["failures"] for data in results.values() for entry in data["tests"].values())
    resets = [data["tests"]["reset"]["reset_unknowns"] for data in results.values()
              if "reset" in data["tests"]]
    if not resets:
        raise spice.SimulationError("the reset test gave no result")
    for stem, data in results.items():
        cold = data["tests"].get("cold_start")
        if cold:
            spice.progress(f"logic: {stem}: within 100 ppm at {cold['lock_us']} us, "
                           f"lock flag at {cold['flag_us']} us, band {cold['band']}, code {cold['code']}")
    spice.figure("failures", failures, "{:d}")
    spice.figure("reset_unknowns", max(resets), "{:d}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"logic: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
