#!/usr/bin/env python3
"""Codes of the whole-ADC benches."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from endpoint import TransferError, endpoint_fit, transfer_faults  # noqa: E402
from records import RecordError, read_table  # noqa: E402

BITS = {0: 10, 1: 8}
FULL_SCALE_V = 2.4
OVERRANGE_V = FULL_SCALE_V / 2
# Comparator offset at 4.6 sigma of each pair, as budgeted against the range.
OFFSET_BOUND_V = {10: 0.023, 8: 0.046}
# Tags of the function bench: 10-bit, 8-bit, and the first of each after a reset
EXPECTED_MODE = {1: 0, 2: 1, 3: 0, 4: 1}
FIRST_CODES = 2
COLUMNS = ["time", "vin", "tag", "vddd", "sample", "clkc", "dvalid", "dmode", "topp", "topn"] + [
    f"dout{i}" for i in range(9, -1, -1)
]


def column_name(header):
    """Key of a wrdata column: v(xdut.sample) reads as sample."""
    name = header
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def load_record(path):
    """Read the wrdata table that the deck wrote, one named column each.

    The columns are found by the names in the header, so the deck's record
    list and this reader cannot drift apart unnoticed.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing: the deck wrote no record")
    with path.open() as handle:
        names = [column_name(word) for word in handle.readline().split()]
    if sorted(names) != sorted(COLUMNS):
        raise RecordError(f"{path}: header {names} does not name the columns {COLUMNS}")
    table = read_table(path, len(COLUMNS), min_rows=10)
    if np.any(np.diff(table[:, names.index("time")]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return dict(zip(names, table.T))


def edges(time, signal, threshold, rising):
    """Times at which a signal crosses the threshold in one direction."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (threshold - s0) * (t1 - t0) / (s1 - s0)


def conversions(record):
    """One entry per finished conversion: level, tag, mode, code, residue."""
    time = record["time"]
    half = 0.5 * record["vddd"]
    threshold = float(np.median(half[len(half) // 2:]))
    sample_falls = edges(time, record["sample"], threshold, rising=False)
    valid_rises = edges(time, record["dvalid"], threshold, rising=True)
    clkc_rises = edges(time, record["clkc"], threshold, rising=True)
    period = np.median(np.diff(clkc_rises)) if clkc_rises.size > 1 else 50e-9
    found = []
    for rise in valid_rises:
        before = sample_falls[sample_falls < rise]
        strobe = rise + 0.4 * period
        if before.size == 0 or strobe > time[-1]:
            continue
        taken = before[-1]
        bits = [np.interp(strobe, time, record[f"dout{i}"]) > threshold for i in range(9, -1, -1)]
        mode = int(np.interp(strobe, time, record["dmode"]) > threshold)
        code = int("".join("1" if b else "0" for b in bits), 2)
        if mode == 1:
            code >>= 2
        last = clkc_rises[(clkc_rises > taken) & (clkc_rises < rise)]
        residue = np.nan
        if last.size:
            at = last[-1]
            residue = np.interp(at, time, record["topp"]) - np.interp(at, time, record["topn"])
        found.append(
            {
                "vin": float(np.interp(taken, time, record["vin"])),
                "tag": int(round(float(np.interp(taken, time, record["tag"])))),
                "mode": mode,
                "code": code,
                "residue": float(residue),
            }
        )
    return found


def report_static(found):
    """Figures of the static bench, 10-bit mode."""
    points = [c for c in found if c["tag"] == 1]
    if len(points) != 8:
        raise RecordError(f"expected 8 tagged conversions, found {len(points)}")
    if any(c["mode"] != 0 for c in points):
        raise RecordError("a static conversion came out in 8-bit mode")
    levels = [c["vin"] for c in points]
    codes = [c["code"] for c in points]
    for c in points:
        print(f"level {c['vin']:+.4f} V: code {c['code']}")
    slope, _, error = endpoint_fit(levels, codes)
    ends = [codes[int(np.argmin(levels))], codes[int(np.argmax(levels))]]
    faults = transfer_faults(levels, codes, 10, OFFSET_BOUND_V[10])
    for fault in faults:
        print(f"transfer fault: {fault}")
    residue = points[-1]["residue"]
    if not np.isfinite(residue):
        raise RecordError("no decision found in the last conversion")
    print(f"error_lsb = {error:.3f}")
    # Full scale of the fitted line: the span of 1024 codes in volts
    print(f"full_scale_v = {2 ** BITS[0] / slope:.4f}")
    print(f"end_clipped = {sum(1 for c in ends if c in (0, 1023))}")
    print(f"transfer_faults = {len(faults)}")
    print(f"residue_mv = {residue * 1e3:.4f}")


def report_function(found):
    """Figures of the function bench, both modes, the first codes after reset and the over-range levels."""
    counted = [c for c in found if c["tag"] in EXPECTED_MODE]
    regular = [c for c in counted if c["tag"] in (1, 2) and abs(c["vin"]) < OVERRANGE_V]
    over = [c for c in counted if c["tag"] in (1, 2) and abs(c["vin"]) >= OVERRANGE_V]
    first = [c for c in counted if c["tag"] in (3, 4)]
    mode_errors = sum(1 for c in counted if c["mode"] != EXPECTED_MODE[c["tag"]])
    for c in counted:
        kind = " (first after reset)" if c["tag"] in (3, 4) else ""
        print(f"level {c['vin']:+.4f} V, mode {BITS[c['mode']]}-bit: code {c['code']}{kind}")
    if len(first) != FIRST_CODES:
        raise RecordError(f"expected {FIRST_CODES} first conversions after reset, found {len(first)}")
    worst = 0.0
    worst_first = 0.0
    faults = 0
    for mode, bits in BITS.items():
        points = [c for c in regular if c["mode"] == mode]
        if len(points) < 4:
            raise RecordError(f"{bits}-bit mode has {len(points)} conversions, at least 4 are needed")
        levels = [c["vin"] for c in points]
        codes = [c["code"] for c in points]
        slope, intercept, error = endpoint_fit(levels, codes)
        worst = max(worst, error)
        for fault in transfer_faults(levels, codes, bits, OFFSET_BOUND_V[bits]):
            print(f"transfer fault, {bits}-bit: {fault}")
            faults += 1

        # First codes after reset against the same mode's fit
        for c in first:
            if c["mode"] == mode:
                worst_first = max(worst_first, abs(c["code"] - (intercept + slope * c["vin"])))
    if len(over) != 2:
        raise RecordError(f"expected 2 over-range conversions, found {len(over)}")
    over_errors = 0
    for c in over:
        want = (2 ** BITS[c["mode"]] - 1) if c["vin"] > 0 else 0
        if c["code"] != want:
            print(f"over-range level {c['vin']:+.4f} V gave {c['code']}, not {want}")
            over_errors += 1
    print(f"error_lsb = {worst:.3f}")
    print(f"first_error_lsb = {worst_first:.3f}")
    print(f"transfer_faults = {faults}")
    print(f"mode_errors = {mode_errors}")
    print(f"overrange_errors = {over_errors}")


def report_codes(found):
    """Each counted conversion beside the ideal code of its level."""
    counted = [c for c in found if c["tag"]]
    if not counted:
        raise RecordError("no counted conversion finished")
    for c in counted:
        bits = BITS[c["mode"]]
        full = 2 ** bits
        ideal = min(max(int(np.floor(c["vin"] * full / FULL_SCALE_V + full / 2)), 0), full - 1)
        print(f"level {c['vin']:+.4f} V, {bits}-bit: code {c['code']} (ideal {ideal})")
    print(f"conversions = {len(counted)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["static", "function", "codes"])
    parser.add_argument("--record", help="wrdata table (default: adc.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record_path = Path(args.record) if args.record else folder / "adc.txt"
    try:
        found = conversions(load_record(record_path))
        print(f"{len(found)} conversions read from {record_path}")
        report = {"static": report_static, "function": report_function, "codes": report_codes}
        report[args.bench](found)
    except (RecordError, TransferError) as err:
        print(f"adc_post: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
