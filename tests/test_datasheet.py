"""Known-answer tests of the datasheet rows"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
COLUMNS = ["Row", "Limit", "Unit", "typ", "slow", "fast", "Other", "Source"]


def rows_of(run):
    """Each table row of the case run as {column: cell}, by its Row text."""
    spec = CASES / run / "pll" / "spec"
    limits = datasheet.limits_of([CASES / "limits.toml"])
    lines = datasheet.table(limits, datasheet.values_of(spec / "values.csv"), spec)
    assert lines[0] == "| " + " | ".join(COLUMNS) + " |"
    rows = {}
    for line in lines[2:]:
        cells = [part.strip() for part in line.strip("|").split("|")]
        assert len(cells) == len(COLUMNS), line
        rows[cells[0]] = dict(zip(COLUMNS, cells))
    assert len(rows) == len(limits)
    return rows


@pytest.fixture(scope="module")
def rows():
    print("datasheet: table of the case run")
    return rows_of("run")


def test_row_in_values_is_taken_from_values(rows):
    row = rows["Oscillator gain ratio"]
    assert [row["typ"], row["slow"], row["fast"]] == ["1.158", "1.156", "1.33"]
    assert datasheet.FROM_LOGS not in row["Source"]


def test_missing_row_is_read_from_the_logs(rows):
    row = rows["Integrated jitter"]
    assert [row["typ"], row["slow"], row["fast"]] == ["0.87", "no value", "0.55"]
    assert row["Other"] == ""
    assert row["Source"] == f"model bench, {datasheet.SOURCE['model']}, {datasheet.FROM_LOGS}"


def test_a_row_condition_is_appended_to_its_text(monkeypatch):
    monkeypatch.setattr(datasheet, "CONDITIONS", {"gain_ratio": "vdd applied at once"})
    rows = rows_of("run")
    assert "Oscillator gain ratio; vdd applied at once" in rows
    assert "Oscillator gain ratio" not in rows
    assert "Integrated jitter" in rows


def test_repeated_line_gives_the_last(rows):
    row = rows["Reference spur"]
    assert [row["typ"], row["slow"], row["fast"]] == ["-71.72", "-69.9", "-76.68"]


def test_missing_log_says_so(rows):
    row = rows["Phase error in lock"]
    assert [row["typ"], row["slow"], row["fast"]] == ["16.24", "31.34", "no log"]


def test_row_on_fewer_corners_reads_only_those(rows):
    row = rows["Supply power in lock"]
    assert [row["typ"], row["slow"], row["fast"]] == ["15.96", "", ""]
    assert row["Other"] == ""


def test_crossing_is_read_from_its_own_run(rows):
    row = rows["Start-up amplitude"]
    assert [row["typ"], row["slow"], row["fast"]] == ["", "", ""]
    assert row["Other"] == "slow temp=-40: 1.07"


def test_statistic_over_samples_is_not_read_from_the_logs(rows):
    row = rows["Static phase under mismatch"]
    assert [row["typ"], row["slow"], row["fast"]] == ["no value in this run", "", ""]
    assert datasheet.FROM_LOGS not in row["Source"]


def test_garbled_value_raises():
    print("datasheet: table of the run with a garbled value")
    with pytest.raises(ValueError, match="jitter_ps is not a number"):
        rows_of("garbled")


def test_log_without_the_line_gives_no_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: no jitter_ps, because the buffer does not switch\njitter_ps_total = 1.2\n")
    assert datasheet.logged(log, "jitter_ps") == "no value"
    assert datasheet.logged(tmp_path / "absent.log", "jitter_ps") == "no log"


@pytest.mark.parametrize("value", ["", "nan", "0.87ps", "failed"])
def test_value_that_is_no_number_raises(tmp_path, value):
    log = tmp_path / "command.log"
    log.write_text(f"jitter_ps = 0.87\njitter_ps = {value}\n")
    with pytest.raises(ValueError):
        datasheet.logged(log, "jitter_ps")


def test_crossing_folders_follow_the_conditions():
    row = {"corners": ["fast"], "at": {"vdd": 1.14, "temp": [-40, 125]}}
    assert datasheet.points_of(row) == [("fast temp=-40 vdd=1.14", "fast_temp_-40_vdd_1.14"),
                                        ("fast temp=125 vdd=1.14", "fast_temp_125_vdd_1.14")]


# power by block

def test_power_by_block_leaves_the_rest_to_the_pump():
    lines = datasheet.power_table(CASES / "power" / "pll" / "spec", "case run")
    rows = {line.split("|")[1].strip(): float(line.split("|")[2]) for line in lines
            if line.startswith("| ") and not line.startswith("| Block")}
    assert rows["Oscillator core with its tank"] == 5.5
    assert rows["Clock buffer into 150 fF"] == 13.0
    assert rows["Pump, PFD, bias and filter"] == pytest.approx(24.0 - 5.5 - 13.0 - 3.0 - 0.1)
    assert rows["Whole PLL in lock"] == 24.0


def test_power_needs_every_log(tmp_path):
    spec = tmp_path / "spec"
    (spec / "loop" / "typ").mkdir(parents=True)
    (spec / "loop" / "typ" / "command.log").write_text("power_mw = 24.0\n")
    with pytest.raises(ValueError):
        datasheet.power_table(spec, "case run")


# controller tables

def test_guide_tables_are_copied_whole():
    lines = datasheet.controller_tables(CASES / "guide.md")
    assert "| Search | band | 125 |" in lines
    assert "| 0 | control | 0 | start | write | 0 |" in lines
    assert "The search text." not in lines and "Unused bits read 0." not in lines


def test_a_missing_heading_fails(tmp_path):
    guide = tmp_path / "guide.md"
    guide.write_text("# Controller\n\n## Registers\n\n| A | B |\n|---|---|\n| 0 | 1 |\n")
    with pytest.raises(ValueError):
        datasheet.controller_tables(guide)
