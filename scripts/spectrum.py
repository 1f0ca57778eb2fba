"""Spectrum figures of a coherent record."""

import numpy as np
from scipy import fft


class SpectrumError(ValueError):
    """Raised when a record cannot give a spectrum."""


def check_record(record, minimum=8):
    """Return the record as a float array, or raise on a record that is no use."""
    try:
        data = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as err:
        raise SpectrumError(f"the record is not numeric ({err})") from err
    if data.ndim != 1:
        raise SpectrumError(f"the record must be one-dimensional, not of shape {data.shape}")
    if data.size < minimum:
        raise SpectrumError(f"the record has {data.size} points, fewer than {minimum}")
    if not np.all(np.isfinite(data)):
        raise SpectrumError("the record holds a value that is not finite")
    return data


def power_spectrum(record):
    """One-sided power of each bin from DC to Nyquist, in the record's unit squared.

    A full-scale sine of amplitude A reads A**2 / 2 in its bin. No window is
    applied, so the record must hold a whole number of input cycles.
    """
    data = check_record(record)
    n = data.size
    power = np.abs(fft.rfft(data)) ** 2 / n**2

    # fold the negative frequencies in, except at DC and at an even record's Nyquist bin
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2
    return power


def signal_bin(power):
    """Bin of the largest tone above DC."""
    return int(np.argmax(power[1:]) + 1)


def harmonic_bins(fundamental, length, count=7):
    """Bins where harmonics 2 to count of a tone land in a record of the given length."""
    bins = []
    for order in range(2, count + 1):
        folded = (order * fundamental) % length
        bins.append(int(min(folded, length - folded)))
    return bins


def _split(record, fundamental):
    power = power_spectrum(record)
    k = signal_bin(power) if fundamental is None else int(fundamental)
    if not 0 < k < power.size:
        raise SpectrumError(f"signal bin {k} is outside 1 to {power.size - 1}")
    rest = power.copy()
    rest[0] = 0.0
    rest[k] = 0.0
    return power[k], rest


def sfdr_db(record, fundamental=None):
    """Signal power over the largest other bin above DC, in dB."""
    signal, rest = _split(record, fundamental)
    spur = rest.max()
    if spur <= 0:
        return float("inf")
    return float(10 * np.log10(signal / spur))


def sndr_db(record, fundamental=None):
    """Signal power over the sum of every other bin above DC, in dB."""
    signal, rest = _split(record, fundamental)
    noise = rest.sum()
    if noise <= 0:
        return float("inf")
    return float(10 * np.log10(signal / noise))


def enob(sndr):
    """Effective number of bits of an SNDR in dB."""
    return (sndr - 1.76) / 6.02
