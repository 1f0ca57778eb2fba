#!/usr/bin/env python3
"""Comparator input-referred noise from the noise bench's densities and windows."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import RecordError, read_table  # noqa: E402

WINDOWS = "noise_windows.txt"
WINDOW_COLUMNS = ["bits", "cm_v", "window_s", "takeover_v"]
SPECTRUM_COLUMNS = ["frequency", "inoise_spectrum"]
PAIRS = (10, 8)
COMMON_MODES_MV = (600, 300, 20)
WHITE_HZ = 10e6

# Above f T = 20 the sinc squared weight is replaced by its average over a lobe,
# 1 / (2 (pi f T)^2), so the grid stays small.
AVERAGED_FROM = 20.0
POINTS_PER_LOBE = 50


def spectrum_name(bits, cm_mv):
    return f"noise_{bits}b_{cm_mv}mv.txt"


def load_windows(path):
    """Window length and takeover level for every pair and common mode."""
    table = read_table(path, WINDOW_COLUMNS, rows=len(PAIRS) * len(COMMON_MODES_MV))
    windows = {}
    for bits, cm_v, window, takeover in table:
        key = (int(round(bits)), int(round(cm_v * 1e3)))
        if key[0] not in PAIRS or key[1] not in COMMON_MODES_MV or not math.isclose(bits, key[0]):
            raise RecordError(f"{path}: unexpected case of {bits:g} bits at {cm_v:g} V")
        if key in windows:
            raise RecordError(f"{path}: the {key[0]}-bit pair at {cm_v:g} V is listed twice")
        if window <= 0:
            raise RecordError(f"{path}: the {key[0]}-bit pair at {cm_v:g} V has no window (the deck found no edge)")
        windows[key] = (window, takeover)
    return windows


def load_spectrum(path):
    """Frequencies and input-referred density in V/sqrt(Hz)."""
    table = read_table(path, SPECTRUM_COLUMNS, min_rows=2)
    frequency, density = table[:, 0], table[:, 1]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError(f"{path}: frequencies are not positive and rising")
    if np.any(density <= 0):
        raise RecordError(f"{path}: the density is not positive everywhere")
    return frequency, density


def weight(frequency, window):
    """Squared magnitude of the integrate-and-dump response, unit gain at dc."""
    x = frequency * window
    return np.where(x < AVERAGED_FROM, np.sinc(x) ** 2, 1.0 / (2.0 * (np.pi * x) ** 2))


def window_sigma(frequency, density, window):
    """Rms noise after a window of length `window`, from a one-sided density.

    The density is interpolated on log axes and taken as flat below the first
    point and above the last one.
    """
    low, high = frequency[0], frequency[-1]
    if low * window > 0.01:
        raise RecordError(f"the spectrum starts at {low:g} Hz, too high for a {window:g} s window")
    corner = AVERAGED_FROM / window
    top = max(high, corner)
    count = int(math.ceil(math.log(corner / low) / math.log1p(1.0 / (POINTS_PER_LOBE * AVERAGED_FROM)))) + 1
    grid = np.geomspace(low, corner, count)
    if top > corner:
        grid = np.concatenate([grid, np.geomspace(corner, top, int(math.ceil(200 * math.log10(top / corner))) + 1)[1:]])
    psd = np.exp(np.interp(np.log(grid), np.log(frequency), 2.0 * np.log(density)))
    integrand = psd * weight(grid, window)
    variance = float(np.sum((integrand[1:] + integrand[:-1]) * np.diff(grid)) / 2.0)

    # add the flat ends below the first point and above the grid
    variance += psd[0] * low
    variance += psd[-1] / (2.0 * np.pi ** 2 * window ** 2 * top)
    return math.sqrt(variance)


def density_at(frequency, density, target):
    return float(np.exp(np.interp(math.log(target), np.log(frequency), np.log(density))))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    print("noise_post: estimate only, from .noise at a linear point of the integration phase and an integrate-and-dump window")
    print(f"noise_post: reading {folder / WINDOWS}")
    try:
        windows = load_windows(folder / WINDOWS)
        worst = {}
        for bits in PAIRS:
            for cm_mv in COMMON_MODES_MV:
                path = folder / spectrum_name(bits, cm_mv)
                frequency, density = load_spectrum(path)
                window, takeover = windows[(bits, cm_mv)]
                sigma = window_sigma(frequency, density, window)
                white = density_at(frequency, density, WHITE_HZ)
                flat = white * math.sqrt(1.0 / (2.0 * window))
                print(f"noise_post: {bits}-bit pair at {cm_mv} mV: {white * 1e9:.2f} nV/rtHz at {WHITE_HZ / 1e6:g} MHz, "
                      f"T = {window * 1e9:.3f} ns (pair common mode {takeover:.3f} V at its end), "
                      f"sigma = {sigma * 1e6:.1f} uV ({WHITE_HZ / 1e6:g} MHz density over 1/(2T): {flat * 1e6:.1f} uV)")
                if bits not in worst or sigma > worst[bits][0]:
                    worst[bits] = (sigma, cm_mv)
    except RecordError as err:
        print(f"noise_post: error: {err}", file=sys.stderr)
        return 1
    for bits in PAIRS:
        sigma, cm_mv = worst[bits]
        print(f"noise_post: {bits}-bit pair is worst at {cm_mv} mV common mode")
    for bits in PAIRS:
        print(f"noise_{bits}b_uv = {worst[bits][0] * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
