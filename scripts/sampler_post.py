#!/usr/bin/env python3
"""Held-sample SFDR of the sampler bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import RecordError, read_table  # noqa: E402
from spectrum import SpectrumError, power_spectrum, sfdr_db, signal_bin, sndr_db  # noqa: E402

RECORD = "sampler_samples.txt"
COLUMNS = ["sample_index", "diff_v"]
SAMPLES = 64
CYCLES = 31


def load_samples(path):
    """Read the held differential samples that the deck wrote with wrdata."""
    table = read_table(path, COLUMNS, rows=SAMPLES)
    if not np.array_equal(table[:, 0], np.arange(SAMPLES)):
        raise RecordError(f"{path}: sample indices are not 0 to {SAMPLES - 1} in order")
    return table[:, 1]


def figures(samples):
    """SFDR and SNDR of the record, checked to hold the deck's coherent tone."""
    found = signal_bin(power_spectrum(samples))
    if found != CYCLES:
        raise RecordError(f"the largest tone is in bin {found}, not in bin {CYCLES} where the deck puts its input")
    return {"sfdr_db": sfdr_db(samples, CYCLES), "sndr_db": sndr_db(samples, CYCLES)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    path = folder / RECORD
    print(f"sampler_post: reading {path}")
    try:
        samples = load_samples(path)
        result = figures(samples)
    except (RecordError, SpectrumError) as err:
        print(f"sampler_post: error: {err}", file=sys.stderr)
        return 1
    print(f"sampler_post: {samples.size} samples, {np.ptp(samples):.4f} V peak to peak")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
