#!/usr/bin/env python3
"""Controller test runner"""

import argparse
import json
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# A plant that reaches the target on a rail that comes up takes every test but cal_fail and rail_fail
REACHING = ["cold_start", "acquisition_flags", "monitor", "drift_follow", "drift_lost",
            "registers", "reset", "supply_register", "bypass_in_lock", "supply_wait"]
TESTS = REACHING + ["cal_fail", "rail_fail"]
TOP = "pll_controller"


def fail(text):
    print(f"run.py: {text}", file=sys.stderr, flush=True)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description="Run controller tests on Icarus around a plant.")
    parser.add_argument("test", help="test name, several joined by commas, or all (every test but "
                                     "cal_fail and rail_fail)")
    parser.add_argument("--plant", required=True, help="plant file (JSON)")
    parser.add_argument("--result", required=True, help="result file to write (JSON)")
    parser.add_argument("--keep", action="store_true", help="keep the simulation folder")
    parser.add_argument("--netlist", help="gate-level netlist to run in place of the RTL, on the kit's cell models")
    args = parser.parse_args()

    # Check the request
    tests = REACHING if args.test == "all" else [name.strip() for name in args.test.split(",")]
    unknown = [name for name in tests if name not in TESTS]
    if unknown or not tests:
        fail(f"unknown test {' '.join(unknown)}; known: {' '.join(TESTS)}")
    plant = Path(args.plant).resolve()
    sys.path.insert(0, str(ROOT / "tb"))
    import plant as plant_model
    try:
        plant_model.load(plant)
    except ValueError as error:
        fail(str(error))

    # Check the tools
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed for {sys.executable}: {error}")

    result = Path(args.result).resolve()
    result.parent.mkdir(parents=True, exist_ok=True)
    result.unlink(missing_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"tb_{plant.stem}_", dir=result.parent))
    print(f"run.py: {', '.join(tests)} on {plant.name} in {work}", flush=True)

    # Build and run
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no RTL in rtl/")
    gate_level = {}
    if args.netlist:
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
        sources = [Path(args.netlist).resolve(), models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
        missing = [str(path) for path in sources if not path.is_file()]
        if missing:
            fail(f"missing for the gate-level run: {' '.join(missing)}")

        # Pass the RTL's parameters and REG_WAIT on, since a netlist keeps none
        defaults = re.findall(r"(?:parameter|localparam)\s+int\s+(\w+)\s*=\s*(\d+)",
                              (ROOT / "rtl" / f"{TOP}.sv").read_text())
        if not defaults:
            fail(f"no parameters found in rtl/{TOP}.sv")
        gate_level = {f"NETLIST_{name}": value for name, value in defaults}
        print(f"run.py: gate level, {sources[0]}", flush=True)
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=work,
                     timescale=("1ns", "1ps"), build_args=["-g2012"],
                     log_file=work / "build.log")
        names = "|".join(tests)
        runner.test(test_module="test_controller", hdl_toplevel=TOP, build_dir=work,
                    test_dir=work, test_filter=rf"\.({names})$",
                    extra_env={"PLANT_FILE": str(plant), "RESULT_FILE": str(result),
                               "PYTHONPATH": str(ROOT / "tb"), **gate_level})
    except (SystemExit, Exception) as error:
        fail(f"simulation did not finish: {error!r}")

    # Read what the tests wrote
    if not result.exists():
        fail(f"no result written to {result}")
    data = json.loads(result.read_text())
    missing = [name for name in tests if name not in data.get("tests", {})]
    if missing:
        fail(f"tests without a result: {' '.join(missing)}")
    failures = sum(data["tests"][name]["failures"] for name in tests)
    if len(tests) == 1:
        data.update({key: value for key, value in data["tests"][tests[0]].items()})
    data["failures"] = failures
    result.write_text(json.dumps(data, indent=1))
    for name in tests:
        entry = data["tests"][name]
        print(f"run.py: {name}: {entry['passes']} passed, {entry['failures']} failed", flush=True)
    if not args.keep:
        shutil.rmtree(work, ignore_errors=True)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
