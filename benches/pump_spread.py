"""Static phase spread of the pump bench's mismatch samples"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ZERO = re.compile(r"^code +(\d+), vctrl ([\d.]+) V: zero at +(-?[\d.]+) ps")
SAMPLE_FOLDER = re.compile(r"_sample_\d+$")


def read_zeros(log):
    """Each point's zero (ps) from one sample's bench log, keyed by (code, vctrl)."""
    log = Path(log)
    if not log.exists():
        raise ValueError(f"{log} was not written")
    zeros = {}
    for line in log.read_text().splitlines():
        match = ZERO.match(line)
        if match:
            point = (int(match.group(1)), float(match.group(2)))
            if point in zeros:
                raise ValueError(f"{log}: point {point} printed twice")
            zeros[point] = float(match.group(3))
    if not zeros:
        raise ValueError(f"{log}: no zero printed")
    return zeros


def read_samples(folder):
    """Every sample's zeros under a signoff run folder, in seed order."""
    logs = sorted((path for path in Path(folder).rglob("command.log")
                   if SAMPLE_FOLDER.search(path.parent.name)),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise ValueError(f"{folder} holds no sample logs")
    samples = [read_zeros(log) for log in logs]
    points = set(samples[0])
    for log, zeros in zip(logs, samples):
        if set(zeros) != points:
            raise ValueError(f"{log} does not give the same points as the first sample")
    return samples


def spread(samples):
    """Mean and standard deviation (ps) of each point over the samples."""
    if len(samples) < 2:
        raise ValueError("a spread needs at least two samples")
    return {point: (float(np.mean([zeros[point] for zeros in samples])),
                    float(np.std([zeros[point] for zeros in samples], ddof=1)))
            for point in samples[0]}


def widest(spreads):
    """The point with the largest standard deviation, and that deviation."""
    point = max(spreads, key=lambda key: spreads[key][1])
    return point, spreads[point][1]


def main():
    parser = argparse.ArgumentParser(description="Per-point static phase spread of samples")
    parser.add_argument("folders", nargs="+", help="signoff run folders, NAME=FOLDER")
    arguments = parser.parse_args()

    # Print each run's spread by point, then its widest point
    for entry in arguments.folders:
        name, _, folder = entry.partition("=")
        samples = read_samples(folder or name)
        spreads = spread(samples)
        print(f"{name}: {len(samples)} samples")
        for (code, vctrl), (mean, sigma) in sorted(spreads.items()):
            print(f"  code {code:2d}, vctrl {vctrl:.2f} V: mean {mean:7.2f} ps, "
                  f"sigma {sigma:6.2f} ps")
        (code, vctrl), sigma = widest(spreads)
        print(f"{name}: widest sigma {sigma:.2f} ps at code {code}, {vctrl:.2f} V")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"pump_spread: {error}", file=sys.stderr)
        sys.exit(1)
