#!/usr/bin/env python3
"""Controller stock flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "pll_controller"
CORES = 2

# The flow's lvs target is left out because it fails as installed. The platform names no LVS deck,
# so the target runs no LVS and only writes "LVS not supported on this platform".
TARGETS = ["finish", "drc"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(text):
    """Violations left by the detailed router, three lines each (empty when clean)."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"routing report has {len(lines)} lines, not whole violations")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (kind.startswith("violation type:") and sources.startswith("srcs:")
                and re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+", box)):
            raise ReportError(f"unread violation in the routing report: {kind!r}")
    return len(lines) // 3


def drc_violations(text):
    """Item count of the KLayout DRC, as the flow writes it."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not re.fullmatch(r"\d+", lines[0]):
        raise ReportError(f"DRC count is not one integer: {text.strip()[:80]!r}")
    return int(lines[0])


def antenna_violations(text):
    """Nets that break the antenna rule after routing, from the route stage's metrics."""
    try:
        value = json.loads(text)["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"route metrics without an antenna count: {error!r}") from error
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"antenna count {value!r} is not a count")
    return value


def corner_slacks(text):
    """Worst setup and hold slack of each corner, in ns."""
    slacks = {}
    corner = None
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"corner (\S+)", line.strip())
        if match:
            corner = match.group(1)
            if corner in slacks:
                raise ReportError(f"corner {corner} reported twice")
            slacks[corner] = {}
            continue
        match = re.fullmatch(rf"(setup|hold) ({NUMBER})", line.strip())
        if not match or corner is None:
            raise ReportError(f"unread line in the slack report: {line.strip()!r}")
        if match.group(1) in slacks[corner]:
            raise ReportError(f"{match.group(1)} reported twice for corner {corner}")
        slacks[corner][match.group(1)] = float(match.group(2))
    for corner, checks in slacks.items():
        if set(checks) != {"setup", "hold"}:
            raise ReportError(f"corner {corner} lacks a setup or hold slack")
    return slacks


def worst_slack(slacks, corner):
    if corner not in slacks:
        raise ReportError(f"no slack for the {corner} corner")
    return min(slacks[corner].values())


def figures(reports, logs):
    """The bench's three figures from the flow's reports and route metrics."""
    routing = route_violations(read(reports / "5_route_drc.rpt"))
    antenna = antenna_violations(read(logs / "5_2_route.json"))
    drc = drc_violations(read(reports / "6_drc_count.rpt"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    progress(f"routing {routing}, antenna {antenna}, DRC {drc}")
    for corner, checks in slacks.items():
        progress(f"{corner}: setup {checks['setup']:.3f} ns, hold {checks['hold']:.3f} ns")
    return {
        "violations": routing + antenna + drc,
        "slack_slow_ns": worst_slack(slacks, "slow"),
        "slack_fast_ns": worst_slack(slacks, "fast"),
    }


def run_flow():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not name an OpenROAD flow")

    # Start from an empty work folder so that every report is from this run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *TARGETS]
    progress(" ".join(command))

    # Drop the calling make's job flags. Under CI's make -j the flow's make inherited them and
    # raced between its own goals (no rule for 2_1_floorplan.sdc), so it runs one job at a time.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    # Keep the whole output in a log and pass the stage names on
    started = time.time()
    log = WORK / "flow.log"
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=WORK, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, env=env)
        for line in process.stdout:
            output.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                progress(f"{stage.group(2)} started at {time.time() - started:.0f} s")
        process.wait()
    if process.returncode != 0:
        raise ReportError(f"make stopped with exit {process.returncode}, see {log}")
    progress(f"flow done in {time.time() - started:.0f} s")
    return [WORK / folder / PLATFORM / DESIGN / "base" for folder in ("reports", "logs")]


def main():
    try:
        values = figures(*run_flow())
    except (ReportError, OSError) as error:
        progress(str(error))
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}", flush=True)

    # Give CI's record the CPU of the flow's tools
    spice.print_cpu()


if __name__ == "__main__":
    main()
