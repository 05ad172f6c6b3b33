"""Plots for the datasheet, from the bench run folders"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_csv(path):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing; run the bench first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plots: {path} holds no rows")
    return rows


def tuning(folder, out):
    """Tuning curves of every band, and the gain of bands 0, 16 and 31 in both modes."""
    rows = read_csv(Path(folder) / "curves.csv")
    figure, (curves, gains) = plt.subplots(1, 2, figsize=(10, 4))

    # Plot the segmented curves
    chosen = [r for r in rows if r["mode"] == "segmented"]
    if not chosen:
        raise SystemExit("plots: no segmented rows in curves.csv")
    bands = sorted({int(r["band"]) for r in chosen})
    for band in bands:
        points = sorted((float(r["vctrl"]), float(r["f_ghz"]))
                        for r in chosen if int(r["band"]) == band)
        v, f = zip(*points)
        curves.plot(v, f, color="tab:blue" if band % 2 else "tab:orange", linewidth=1)
    curves.axhspan(6.0, 6.25, color="0.9", zorder=0)
    curves.set_title(f"segmented, {len(bands)} bands")
    curves.set_xlabel("vctrl (V)")
    curves.set_ylabel("frequency (GHz)")
    curves.grid(alpha=0.3)

    # Plot the local gain of three bands
    for mode, style in (("segmented", "-"), ("single", ":")):
        for band, colour in ((0, "tab:red"), (16, "tab:green"), (31, "tab:blue")):
            points = sorted((float(r["vctrl"]), float(r["slope_mhz_v"]))
                            for r in rows if r["mode"] == mode and int(r["band"]) == band)
            if not points:
                raise SystemExit(f"plots: band {band} has no {mode} rows in curves.csv")
            v, k = zip(*points)
            gains.plot(v, k, style, color=colour, marker=".", label=f"band {band}, {mode}")
    gains.set_title("local gain, 10 mV either side")
    gains.set_xlabel("vctrl (V)")
    gains.set_ylabel("gain (MHz/V)")
    gains.set_ylim(bottom=0)
    gains.grid(alpha=0.3)
    gains.legend(fontsize=7)
    figure.suptitle(f"Oscillator tuning, tank_tuning extracted, {Path(folder).name} (osc bench)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


def lock(folder, out):
    """Phase error and vctrl of the transistor loop after the phase step."""
    folder = Path(folder)
    error = np.array([[float(r["ref_edge_s"]), float(r["fb_minus_ref_s"])]
                      for r in read_csv(folder / "phase_error.csv")])
    vctrl = np.array([[float(r["time_s"]), float(r["vctrl_v"])]
                      for r in read_csv(folder / "vctrl.csv")])
    start = error[0, 0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(1e6 * (error[:, 0] - start), 1e12 * error[:, 1], ".-", markersize=3,
             label="transistor pump, filter, PFD and bias")
    model = folder / "model_phase_error.csv"
    if model.exists():
        predicted = np.array([float(r["fb_minus_ref_s"]) for r in read_csv(model)])
        count = min(predicted.size, error.shape[0])
        top.plot(1e6 * (error[:count, 0] - start), 1e12 * predicted[:count], "--",
                 label="phase-domain model")
        top.legend(fontsize=8)
    top.axhline(40, color="tab:red", linestyle=":")
    top.axhline(-40, color="tab:red", linestyle=":")
    top.set_ylabel("fb - ref (ps)")
    top.grid(alpha=0.3)
    bottom.plot(1e6 * (vctrl[:, 0] - start), vctrl[:, 1])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after the first reference edge (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Settling from a 200 ps step, N = 25, {folder.name} (loop bench, settling run)\n"
                    "PFD, pump, filter and bias schematic; oscillator and divider behavioural",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("tuning", "lock"):
        raise SystemExit("usage: plots.py tuning|lock RUN_FOLDER OUT_PNG")
    Path(sys.argv[3]).parent.mkdir(parents=True, exist_ok=True)
    {"tuning": tuning, "lock": lock}[sys.argv[1]](sys.argv[2], sys.argv[3])
