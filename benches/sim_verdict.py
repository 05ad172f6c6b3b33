"""Row verdicts of a signoff sim run"""

import re
import sys
import tomllib
from pathlib import Path

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
RULE = "|---" * 8 + "|"
COLUMNS = [name.strip() for name in HEADER.strip("|").split("|")]
JUDGED = {"met", "missed", "measured"}
NO_VALUE = "not measured"
# signoff sim exits 1 for a missed row and for a failed run alike
ROWS_MISSED = 1
NOT_BUILT = "not built"


def status_of(text):
    """The row's status without the stretch and schematic remarks."""
    word = text.removesuffix(" (stretch)").removesuffix(" on the schematic")
    if word not in JUDGED | {NO_VALUE}:
        raise ValueError(f"unknown status {text!r}")
    return word


def read_rows(table):
    """Each row of a run's spec/table.md as {column: text}, with its bare status as verdict."""
    table = Path(table)
    if not table.exists():
        raise ValueError(f"{table} was not written, so signoff judged no row")
    lines = table.read_text().splitlines()
    if lines[:2] != [HEADER, RULE]:
        raise ValueError(f"{table}: the header is not signoff's table header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = re.split(r"(?<!\\)\|", line)
        if len(cells) != len(COLUMNS) + 2 or cells[0] or cells[-1]:
            raise ValueError(f"{table}, line {number}: unparsed: {line!r}")
        row = dict(zip(COLUMNS, (cell.strip().replace(r"\|", "|") for cell in cells[1:-1])))
        try:
            row["verdict"] = status_of(row["Status"])
        except ValueError as error:
            raise ValueError(f"{table}, line {number}: {error}") from None
        rows.append(row)
    if not rows:
        raise ValueError(f"{table} holds no row")
    return rows


def unbuilt_rows(pending, limits, config="pll"):
    """Table names (about texts) of the rows that the pending list gives as not built yet."""
    names = set()
    for line in Path(pending).read_text().splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].startswith(f"{config}:spec:") and \
                words[1].startswith(NOT_BUILT):
            names.add(words[0].split(":", 2)[2])
    rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    known = {row["name"]: row.get("about") or row["name"] for row in rows}
    unknown = sorted(names - set(known))
    if unknown:
        raise ValueError(f"{pending} lists rows that {limits} lacks: {' '.join(unknown)}")
    return {known[name] for name in names}


def failures(rows, code, unbuilt=frozenset()):
    """Why the run counts as a failed simulation; empty when signoff judged every built row."""
    problems = []
    if code not in (0, ROWS_MISSED):
        problems.append(f"signoff sim exited with {code}")
    empty = [row for row in rows if row["verdict"] == NO_VALUE and row["Row"] not in unbuilt]
    if empty:
        problems.append(f"{len(empty)} of {len(rows)} rows have no value, since a run failed or "
                        "printed no figure")
    missed = [row for row in rows if row["verdict"] == "missed" and "(stretch)" not in row["Status"]]
    excused = [row for row in rows if row["verdict"] == NO_VALUE and row["Row"] in unbuilt]
    if code == ROWS_MISSED and not missed and not empty and not excused:
        problems.append("signoff sim exited with 1 although no row is missed, so a run failed")
    return problems


def line_of(row):
    found = f"{row['Worst']} {row['Unit']}".strip() + f" at {row['Where']}" if row["Worst"] else "no value"
    return f"  {row['Status']:<23} {row['Row']}: {found} ({row['Limit']})"


def main():
    if len(sys.argv) != 5 or not re.fullmatch(r"\d+", sys.argv[2]):
        raise SystemExit("usage: sim_verdict.py RUN_FOLDER SIGNOFF_EXIT_CODE PENDING LIMITS")
    folder, code = Path(sys.argv[1]), int(sys.argv[2])

    # Read the rows and those not built yet, which fails where a file is missing or unread
    try:
        rows = read_rows(folder / "spec" / "table.md")
        unbuilt = unbuilt_rows(sys.argv[3], sys.argv[4])
    except (ValueError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"sim_verdict: {error}; signoff sim exited with {code}", file=sys.stderr)
        return 1

    # Print every row's verdict, then the failures
    print(f"sim_verdict: {len(rows)} rows of {folder}, signoff sim exited with {code}")
    for row in rows:
        print(line_of(row) + ("  [not built yet]" if row["Row"] in unbuilt else ""))
    problems = failures(rows, code, unbuilt)
    for problem in problems:
        print(f"sim_verdict: failed: {problem}", file=sys.stderr)
    if problems:
        print(f"sim_verdict: the runs' command.log files under {folder / 'spec'} say why",
              file=sys.stderr)
        return 1
    missed = sum(row["verdict"] == "missed" for row in rows)
    print(f"sim_verdict: every run gave its figures, {missed} of {len(rows)} rows missed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
