#!/usr/bin/env python3
"""Comparator offset sigma from the run logs of a mismatch sweep."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import RecordError  # noqa: E402

FIGURE = "offset_0p6_mv"
LINE = re.compile(rf"^{FIGURE} = (\S+)\s*$")


def read_offset(path):
    """The one offset figure that a run of the offset bench printed."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                found.append(float(match.group(1)))
            except ValueError as err:
                raise RecordError(f"{path}: unreadable {FIGURE} line '{line.strip()}'") from err
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} lines give {FIGURE}, expected exactly 1")
    if not np.isfinite(found[0]):
        raise RecordError(f"{path}: {FIGURE} is not finite")
    return found[0]


def offset_statistics(paths, expected):
    """Mean and sample standard deviation of the offsets, in mV."""
    paths = sorted(Path(p) for p in paths)
    if len(paths) != expected:
        raise RecordError(f"found {len(paths)} sample logs, expected {expected}")
    offsets = np.array([read_offset(path) for path in paths])
    return float(np.mean(offsets)), float(np.std(offsets, ddof=1)), offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, required=True, help="number of sample logs each pair must have")
    parser.add_argument("pairs", nargs="+", metavar="NAME=FOLDER", help="a pair's name and the folder of its sample logs")
    args = parser.parse_args(argv)
    try:
        for item in args.pairs:
            name, sep, folder = item.partition("=")
            if not sep or not name or not folder:
                raise RecordError(f"'{item}' is not NAME=FOLDER")
            logs = list(Path(folder).glob("*.log"))
            print(f"offset_sigma: {name}: reading {len(logs)} logs in {folder}")
            mean, sigma, offsets = offset_statistics(logs, args.samples)
            print(f"offset_sigma: {name}: offsets from {offsets.min():.3f} to {offsets.max():.3f} mV")
            print(f"mean_{name}_mv = {mean:.3f}")
            print(f"sigma_{name}_mv = {sigma:.3f}")
    except RecordError as err:
        print(f"offset_sigma: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
