"""Endpoint fit of ADC transfer points."""

import numpy as np

FULL_SCALE_V = 2.4


class TransferError(ValueError):
    """Raised when a set of transfer points cannot be fitted."""


def endpoint_fit(levels, codes):
    """Fit the line through the lowest and highest level.

    Returns (slope in codes per volt, code at 0 V, worst error in codes).
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or levels.ndim != 1:
        raise TransferError("levels and codes must be two lists of equal length")
    if levels.size < 3:
        raise TransferError(f"an endpoint fit needs at least 3 points, got {levels.size}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(codes))):
        raise TransferError("levels and codes must be finite")
    low = int(np.argmin(levels))
    high = int(np.argmax(levels))
    span = levels[high] - levels[low]
    if span <= 0:
        raise TransferError("the levels must not all be equal")
    slope = (codes[high] - codes[low]) / span
    intercept = codes[low] - slope * levels[low]
    error = np.max(np.abs(codes - (intercept + slope * levels)))
    return slope, intercept, float(error)


def transfer_faults(levels, codes, bits, offset_bound_v):
    """List what is wrong with a transfer beyond its endpoint-fit error.

    The fit removes offset and gain, so a stuck, halved or reversed
    transfer would fit perfectly. Each returned string names one fault.
    """
    slope, intercept, _ = endpoint_fit(levels, codes)
    full = 2 ** bits
    ideal = full / FULL_SCALE_V
    faults = []
    if not 0.9 * ideal <= slope <= 1.1 * ideal:
        faults.append(f"slope {slope:.1f} codes/V is not within 10% of {ideal:.1f}")
    offset_v = (intercept - (full - 1) / 2) / slope if slope > 0 else float("inf")
    if abs(offset_v) > offset_bound_v:
        faults.append(f"offset {offset_v * 1e3:.1f} mV exceeds {offset_bound_v * 1e3:.1f} mV")
    clipped = [int(c) for c in codes if c <= 0 or c >= full - 1]
    if clipped:
        faults.append(f"codes {clipped} are at the ends of the range")
    return faults
