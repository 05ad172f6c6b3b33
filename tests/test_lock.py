"""make lock and the row verdicts of signoff sim"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import sim_verdict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lock"
TABLES = CASES / "tables"
PENDING = CASES / "signoff" / "pending"
LIMITS = CASES / "signoff" / "pll.limits.toml"
QUADRATURE_POWER = "Supply power in lock at 6.25 GHz with the quadrature output on, buffer included"
COPIED = ["Makefile", "doc/plots.py", "benches/sim_verdict.py"]


def make_lock(tmp_path, case):
    """The lock target's steps in a copy of the project, with the case's stub signoff on PATH."""
    for name in COPIED:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    path = os.pathsep.join([str(CASES / "bin"), str(Path(sys.executable).parent), os.environ["PATH"]])
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env |= {"PATH": path, "LOCK_CASE": str(CASES / case), "CORES": "1"}
    print(f"lock: make lock on the case {case}")
    done = subprocess.run(["make", "--no-print-directory", "-o", "setup", "-o", "pex", "lock"],
                          cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr)
    return done, tmp_path / "build" / "plots" / "lock_transient.png"


def test_missed_row_draws_the_plot_and_passes(tmp_path):
    done, plot = make_lock(tmp_path, "missed")
    assert done.returncode == 0
    assert plot.read_bytes().startswith(b"\x89PNG")
    assert not (tmp_path / "doc" / "lock_transient.png").exists()
    assert "settled phase -27.2 ps" in done.stderr
    assert "  missed on the schematic Loop's settled phase minus the pump bench's zero" in done.stdout
    assert done.stdout.count("  met on the schematic ") == 10
    assert "1 of 11 rows missed" in done.stdout


def test_unbuilt_row_without_value_draws_the_plot_and_passes(tmp_path):
    done, plot = make_lock(tmp_path, "unbuilt")
    assert done.returncode == 0
    assert plot.read_bytes().startswith(b"\x89PNG")
    assert f"  not measured            {QUADRATURE_POWER}: no value (at most 36)  [not built yet]" \
        in done.stdout
    assert "1 of 12 rows missed" in done.stdout


def test_unbuilt_rows_are_read_from_the_pending_list():
    print("sim_verdict: rows given as not built in the case's pending list")
    unbuilt = sim_verdict.unbuilt_rows(PENDING, LIMITS)
    assert unbuilt == {QUADRATURE_POWER, "Smallest peak-to-peak swing of the four phases into "
                       "their loads, as a share of the supply"}
    rows = sim_verdict.read_rows(CASES / "unbuilt" / "run" / "spec" / "table.md")
    assert sim_verdict.failures(rows, 1, unbuilt) == []
    assert sim_verdict.failures(rows, 1) != []
    assert sim_verdict.failures(rows, 1, {"Loop's settled phase minus the pump bench's zero "
                                          "at the N = 25 lock point"}) != []


@pytest.mark.parametrize("pending, limits", [
    ("pending_cases/unknown_row", "signoff/pll.limits.toml"),
    ("signoff/pending", "pending_cases/garbled.limits.toml"),
    ("signoff/pending", "pending_cases/absent.toml"),
    ("pending_cases/absent", "signoff/pll.limits.toml"),
])
def test_unknown_or_garbled_pending_list_fails(pending, limits):
    print(f"sim_verdict: pending {pending} with limits {limits}")
    with pytest.raises((ValueError, OSError, sim_verdict.tomllib.TOMLDecodeError)):
        sim_verdict.unbuilt_rows(CASES / pending, CASES / limits)


def test_crashed_bench_fails_without_a_plot(tmp_path):
    done, plot = make_lock(tmp_path, "crashed")
    assert done.returncode != 0
    assert not plot.exists()
    assert "loop bench failed" in done.stderr
    assert "11 of 11 rows have no value" in done.stderr


def test_stopped_signoff_fails_without_a_plot(tmp_path):
    done, plot = make_lock(tmp_path, "stopped")
    assert done.returncode != 0
    assert not plot.exists()
    assert "table.md was not written" in done.stderr


def test_failed_plot_fails(tmp_path):
    done, plot = make_lock(tmp_path, "no_data")
    assert done.returncode != 0
    assert not plot.exists()
    assert "phase_error.csv is missing" in done.stderr


def test_known_table_gives_each_row_and_verdict():
    print("sim_verdict: rows of the missed case")
    rows = sim_verdict.read_rows(CASES / "missed" / "run" / "spec" / "table.md")
    assert len(rows) == 11
    assert [row["verdict"] for row in rows] == ["met"] * 10 + ["missed"]
    last = rows[-1]
    assert (last["Worst"], last["Unit"], last["Where"], last["Limit"]) == (
        "-6.8", "ps", "typ", "at least -5, at most 5")
    assert sim_verdict.failures(rows, 1) == []


def test_escaped_bar_and_schematic_remark_are_read():
    rows = sim_verdict.read_rows(TABLES / "escaped.md")
    assert rows[0]["Row"] == "Pump current | sink share"
    assert rows[1]["verdict"] == "missed"
    assert sim_verdict.failures(rows, 1) == []


@pytest.mark.parametrize("table, code, fails", [
    ("met.md", 0, False),
    ("met.md", 1, True),
    ("met.md", 2, True),
    ("met.md", 137, True),
    ("no_figure.md", 1, True),
    ("no_figure.md", 0, True),
    ("stretch_missed.md", 0, False),
    ("stretch_missed.md", 1, True),
])
def test_exit_code_and_rows_give_the_verdict(table, code, fails):
    print(f"sim_verdict: {table} with exit {code}")
    assert bool(sim_verdict.failures(sim_verdict.read_rows(TABLES / table), code)) == fails


@pytest.mark.parametrize("table", ["cut_short.md", "unknown_status.md", "no_rows.md",
                                   "other_header.md", "absent.md"])
def test_missing_or_garbled_table_fails(table):
    print(f"sim_verdict: {table}")
    with pytest.raises(ValueError):
        sim_verdict.read_rows(TABLES / table)


@pytest.mark.parametrize("arguments", [[], ["build"], ["build", "one"], ["build", "-1"],
                                       ["build", "1"], ["build", "1", "pending"]])
def test_bad_arguments_fail(arguments):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sim_verdict.py"), *arguments],
                          capture_output=True, text=True, timeout=30)
    assert done.returncode != 0
    assert "usage" in done.stderr
