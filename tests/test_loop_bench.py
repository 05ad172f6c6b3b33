"""The loop bench refuses a deck with a behavioural block"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "netcheck"


def run_bench(netlist, folder):
    header = folder / "header.spice"
    header.write_text("* no models: the bench must stop before it simulates\n")
    env = {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_TEMP": "27"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=120)


def test_loop_bench_fails_on_a_behavioural_source(tmp_path):
    cells = (CASES / "b_source.sp").read_text().split("\n", 1)[1]
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    done = run_bench(netlist, tmp_path)
    assert done.returncode != 0
    assert "behavioural source" in done.stderr
    assert not list(tmp_path.glob("preset*"))


def test_loop_bench_fails_without_its_variables(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "missing SIGNOFF_" in done.stderr
