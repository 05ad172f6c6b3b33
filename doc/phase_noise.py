"""Phase noise by source"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "f_hz":
        raise ValueError(f"{path} is not a phase noise table")
    names = rows[0][1:]
    columns = {name: [] for name in ["f_hz"] + names}
    for row in rows[1:]:
        if len(row) != len(names) + 1:
            raise ValueError(f"{path}: a row has {len(row)} fields")
        for name, field in zip(["f_hz"] + names, row):
            columns[name].append(float(field))
    return columns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="phase_noise_n25.csv from a model bench run")
    parser.add_argument("--out", default=str(Path(__file__).parent / "phase_noise.png"))
    args = parser.parse_args()

    # Read the run's table
    print(f"reading {args.csv}")
    columns = read(args.csv)
    f = columns.pop("f_hz")

    # Plot each source and the total
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, values in columns.items():
        label = name.removesuffix("_dbc_hz").replace("_", " ")
        axes.semilogx(f, values, linewidth=2.0 if label == "total" else 1.2, label=label)
    axes.axvspan(10e3, 100e6, color="0.93", zorder=0)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Output phase noise, estimate from device noise")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        sys.exit(1)
