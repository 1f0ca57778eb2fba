#!/usr/bin/env python3
"""Dynamic figures of a coherent ADC record."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import SpectrumError, power_spectrum  # noqa: E402

HEADER = ["index", "input_v", "code"]
# Bins next to the signal hold only noise in a coherent, unwindowed record.
# A window or a frequency error spreads the tone into them, far above the
# median noise bin, so a record is refused once they stand this far above it.
LEAKAGE_LIMIT_DB = 20.0


class FftError(RuntimeError):
    """Raised when a record cannot give the figures."""


def coherent_bin(points):
    """Largest odd bin below half the record length that is coprime with it."""
    for candidate in range((points - 1) // 2, 0, -1):
        if 2 * candidate < points and candidate % 2 == 1 and math.gcd(candidate, points) == 1:
            return candidate
    raise FftError(f"no coherent bin for a record of {points} points")


def read_codes(path, points):
    """Codes of a codes file, in index order."""
    path = Path(path)
    if not path.is_file():
        raise FftError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != HEADER:
        raise FftError(f"{path}: header is not '{' '.join(HEADER)}'")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            index, _, code = int(words[0]), float(words[1]), int(words[2])
        except ValueError:
            raise FftError(f"{path}:{number}: unreadable line '{line}'") from None
        if index != len(codes):
            raise FftError(f"{path}:{number}: index {index}, expected {len(codes)}")
        codes.append(code)
    if len(codes) != points:
        raise FftError(f"{path}: {len(codes)} codes, expected {points}")
    return np.array(codes)


def figures_of_merit(sndr_db, fs, power_w):
    """Walden figure in fJ per conversion step and Schreier figure in dB."""
    if power_w <= 0 or fs <= 0:
        raise FftError(f"power {power_w} W and sample rate {fs} Hz must be positive")
    enob = (sndr_db - 1.76) / 6.02
    walden_fj = power_w / (2**enob * fs) * 1e15
    schreier_db = sndr_db + 10 * np.log10(fs / 2 / power_w)
    return float(walden_fj), float(schreier_db)


def analyse(codes, bits, fs, power_w=None, signal_bin=None):
    """SNDR, SFDR and ENOB of a coherent record of codes, plus the figures of merit.

    The record is taken as it is, with no window. The signal must sit in
    signal_bin, by default the coherent bin of the record's length.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise FftError(f"a record needs at least 16 codes, not {codes.size}")
    if not np.all(codes == np.round(codes)) or codes.min() < 0 or codes.max() > 2**bits - 1:
        raise FftError(f"the record holds a value that is not a {bits}-bit code")
    if fs <= 0:
        raise FftError(f"sample rate {fs} Hz must be positive")
    expected = coherent_bin(codes.size) if signal_bin is None else signal_bin

    try:
        power = power_spectrum(codes)
    except SpectrumError as err:
        raise FftError(str(err)) from err
    found = int(np.argmax(power[1:]) + 1)
    if found != expected:
        raise FftError(f"the largest tone is in bin {found}, not in the signal bin {expected}")

    # Refuse a windowed or non-coherent record
    signal = power[found]
    beside = [k for k in (found - 1, found + 1) if 0 < k < power.size]
    floor = max(np.median(np.delete(power, [0, found, *beside])), signal * 1e-15)
    leakage_db = 10 * np.log10(max(power[beside].max(), floor) / floor)
    if leakage_db > LEAKAGE_LIMIT_DB:
        raise FftError(
            f"bins next to the signal stand {leakage_db:.1f} dB above the median bin, "
            f"so the record is windowed or not coherent"
        )

    rest = power.copy()
    rest[[0, found]] = 0.0
    noise = rest.sum()
    spur = rest.max()
    if noise <= 0:
        raise FftError("the record holds no noise, so it is not a converter's output")
    sndr = float(10 * np.log10(signal / noise))
    result = {
        "signal_bin": found,
        "signal_dbfs": float(10 * np.log10(signal / (2 ** (bits - 1)) ** 2 * 2)),
        "sndr_db": sndr,
        "sfdr_db": float(10 * np.log10(signal / spur)),
        "enob_bits": (sndr - 1.76) / 6.02,
    }
    if power_w is not None:
        result["walden_fj"], result["schreier_db"] = figures_of_merit(sndr, fs, power_w)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="codes file of the model run")
    parser.add_argument("--bits", type=int, required=True, choices=(8, 10))
    parser.add_argument("--fs", type=float, required=True, help="sample rate in Hz")
    parser.add_argument("--points", type=int, required=True, help="record length")
    parser.add_argument("--power-uw", type=float, help="power at this rate in uW, for the figures of merit")
    args = parser.parse_args(argv)
    try:
        print(f"reading {args.points} codes of {args.bits} bits from {args.codes}", flush=True)
        codes = read_codes(args.codes, args.points)
        power_w = None if args.power_uw is None else args.power_uw * 1e-6
        result = analyse(codes, args.bits, args.fs, power_w)
    except FftError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(f"signal in bin {result['signal_bin']} at {result['signal_dbfs']:.2f} dBFS")
    for name in ("sndr_db", "sfdr_db", "enob_bits", "walden_fj", "schreier_db"):
        if name in result:
            print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
