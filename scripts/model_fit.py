#!/usr/bin/env python3
"""Parameters of the real-number model from the block simulations."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import RecordError, read_table  # noqa: E402

UNITS = 512
# Read the held sample where the sampler bench reads it, 5 ns before the
# first decision of a conversion.
HELD_AFTER_S = 20e-9
SLOPE_WINDOW_S = 30e-9
HELD_SAMPLES = 32
OFFSET_CM_V = (0.02, 0.15, 0.3, 0.6)
OFFSET_NAMES = {0.6: "offset_0p6_mv", 0.3: "offset_0p3_mv", 0.15: "offset_0p15_mv", 0.02: "offset_0p02_mv"}
DAC_UNIT_SIGMA = 0.00285
SEED = 1

HELD_COLUMNS = ["time", "sample", "vinp", "vinn", "topp", "topn"]
STEP_COLUMNS = ["index", "conversion", "moved_p", "moved_n", "top_p", "top_n"]
CHARGE_COLUMNS = ["side", "charge_c", "rise_v"]
HELD_TERMS = ["held_h0_v", "held_h1", "held_h2_per_v", "held_h3_per_v2",
              "held_t0_s", "held_t1_s_per_v", "held_t2_s_per_v2"]
NAMES = ["temp_c", "vref_v", "c_array_f", "atten_p", "atten_n", "held_cm_v"] + HELD_TERMS + [
    "held_feed", "dac_weights", "cmp_offset_cm_v", "cmp_offset_10b_v", "cmp_offset_8b_v",
    "cmp_noise_10b_v", "cmp_noise_8b_v",
    "dac_unit_sigma", "seed"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# Capacitance of each bit to the top plate, bits 0 to 8, then the dummy unit,
# as the array bench prints them
WEIGHT_FIGURES = [f"c{k}_ff" for k in range(9)] + ["dummy_ff"]
# A feed ratio outside this range is a broken measurement, not a switch
FEED_RANGE = (0.0, 0.01)


class FitError(RuntimeError):
    """Raised when a simulation's output cannot give a parameter."""


def falling_edges(time, signal, threshold):
    """Times at which a signal falls through the threshold, interpolated."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (threshold - s0) * (t1 - t0) / (s1 - s0)


def input_at(time, x, moment):
    """Value and slope of the input at a moment, from a cubic over the window before it."""
    inside = (time >= moment - SLOPE_WINDOW_S) & (time <= moment)
    if np.count_nonzero(inside) < 6:
        raise FitError(f"too few points in the {SLOPE_WINDOW_S * 1e9:g} ns before {moment * 1e6:.4f} us")
    span = time[inside] - moment
    coefficients = np.polyfit(span / SLOPE_WINDOW_S, x[inside], 3)
    return float(np.polyval(coefficients, 0.0)), float(coefficients[-2] / SLOPE_WINDOW_S)


def held_points(wave, samples=HELD_SAMPLES):
    """Input, its slope, the held difference and the held common mode at each sampling instant.

    The first fall of SAMPLE only primes the switches and is skipped.
    """
    time, sample = wave["time"], wave["sample"]
    threshold = 0.5 * float(np.max(sample))
    if threshold < 0.5:
        raise FitError(f"SAMPLE never rises above {2 * threshold:.3f} V")
    falls = falling_edges(time, sample, threshold)[1:]
    falls = falls[falls + HELD_AFTER_S <= time[-1]]
    if falls.size != samples:
        raise FitError(f"expected {samples} sampling instants after the priming one, found {falls.size}")
    x = wave["vinp"] - wave["vinn"]
    diff = wave["topp"] - wave["topn"]
    common = (wave["topp"] + wave["topn"]) / 2
    rows = []
    for fall in falls:
        value, slope = input_at(time, x, fall)
        at = fall + HELD_AFTER_S
        rows.append((value, slope, np.interp(at, time, diff), np.interp(at, time, common)))
    return np.array(rows)


def held_design(x, slope):
    return np.column_stack([np.ones_like(x), x, x**2, x**3, slope, x * slope, x**2 * slope])


def fit_held(points):
    """Least-squares coefficients of the held sample against the input and its slope.

    Returns the coefficients by parameter name, the held common mode and the
    rms residual of the fit.
    """
    x, slope, held, common = points.T
    if x.size < 16:
        raise FitError(f"{x.size} held samples are too few for a fit of 7 coefficients")
    if np.ptp(x) < 0.5 or np.ptp(slope) <= 0:
        raise FitError("the held samples do not span the input range")
    design = held_design(x, slope)
    scale = np.max(np.abs(design), axis=0)
    coefficients, _, rank, _ = np.linalg.lstsq(design / scale, held, rcond=None)
    if rank < design.shape[1]:
        raise FitError("the held samples cannot separate the seven terms")
    coefficients = coefficients / scale
    residual = held - design @ coefficients
    result = dict(zip(HELD_TERMS, (float(c) for c in coefficients)))
    result["held_cm_v"] = float(np.mean(common))
    return result, float(np.sqrt(np.mean(residual**2)))


def load_wave(path):
    table = read_table(path, HELD_COLUMNS, min_rows=100)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return dict(zip(HELD_COLUMNS, table.T))


def fit_atten(steps, vref):
    """Step of each side's top plate against the difference, per ideal step.

    Each conversion of the table moves the plates of one side only. The slope
    is taken on TOPP - TOPN, so the coupling between the top plates through
    the comparator is part of the figure. Returns the attenuations and the
    largest departure from the fitted line in volts.
    """
    conversion, moved_p, moved_n, top_p, top_n = steps[:, 1:].T
    result = {}
    worst = 0.0
    for group in np.unique(conversion):
        rows = conversion == group
        if np.any(moved_p[rows] > 0) == np.any(moved_n[rows] > 0):
            raise FitError(f"conversion {group:g} must move the plates of exactly one side")
        side, sign = ("p", 1.0) if np.any(moved_p[rows] > 0) else ("n", -1.0)
        own = (moved_p if side == "p" else moved_n)[rows]
        if f"atten_{side}" in result:
            raise FitError(f"two conversions move the {side.upper()} plates")
        if np.count_nonzero(own > 0) < 2 or np.ptp(own) < UNITS / 2:
            raise FitError(f"the {side.upper()} plates move too little to fit their step")
        ideal = own * vref / UNITS
        diff = sign * (top_p[rows] - top_n[rows])
        slope, intercept = np.polyfit(ideal, diff, 1)
        result[f"atten_{side}"] = float(-slope)
        worst = max(worst, float(np.max(np.abs(diff - (slope * ideal + intercept)))))
    for side in ("p", "n"):
        if f"atten_{side}" not in result:
            raise FitError(f"no conversion moves the {side.upper()} plates")
        if not 0.8 < result[f"atten_{side}"] < 1.0:
            raise FitError(f"atten_{side} = {result[f'atten_{side}']:.5f} is outside 0.8 to 1")
    return result, worst


def fit_capacitance(charge):
    """Top-plate capacitance from the charge put on each plate and the step it made."""
    values = charge[:, 1] / charge[:, 2]
    if np.any(charge[:, 1] <= 0) or np.any(charge[:, 2] <= 0) or not np.all(np.isfinite(values)):
        raise FitError("a charge step on the top plates is not positive")
    return float(np.mean(values)), values


def fit_weights(capacitance):
    """Weights of bits 0 to 8 and the dummy unit in units of the fitted unit.

    The unit is the least-squares fit of C_k = u 2^k over the nine bits, as the
    array's weight row takes it. Returns the ten weights and the sum of the
    nine bits' error magnitudes in units.
    """
    values = np.asarray(capacitance, dtype=float)
    if values.shape != (10,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FitError(f"expected ten positive capacitances, found {list(values)}")
    ideal = 2.0 ** np.arange(9)
    unit = float(np.dot(values[:9], ideal) / np.dot(ideal, ideal))
    weights = values / unit
    return [float(w) for w in weights], float(np.sum(np.abs(weights[:9] - ideal)))


def read_weights(text, where="the array log"):
    """Capacitance of each bit and the dummy unit, in F, from the array bench's log."""
    return [find_figure(text, name, where) * 1e-15 for name in WEIGHT_FIGURES]


def read_feed(text, where="the array deck's log"):
    """Share of a differential pin step that reaches the held difference."""
    feed = find_figure(text, "feed_ratio", where)
    if not FEED_RANGE[0] <= feed < FEED_RANGE[1]:
        raise FitError(f"{where}: feed_ratio {feed:g} is outside {FEED_RANGE[0]:g} to {FEED_RANGE[1]:g}")
    return feed


def find_figure(text, name, where):
    """The value printed as `name = number`, exactly once."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if not found:
        raise FitError(f"{where} prints no {name}")
    if len(found) > 1:
        raise FitError(f"{where} prints {name} {len(found)} times")
    return float(found[0])


def read_offsets(text, where="the offset log"):
    """Offsets at the model's common modes, ascending, in the model's sign.

    The offset bench prints the top-plate difference at which the decision
    flips. The model adds its offset to the difference, so the sign is turned.
    """
    if find_figure(text, "search_failures", where) != 0:
        raise FitError(f"{where} reports a failed offset search")
    return [0.0 - find_figure(text, OFFSET_NAMES[cm], where) * 1e-3 for cm in OFFSET_CM_V]


def read_noise(text, where="the noise post step"):
    """Worst input-referred noise of each pair in V rms."""
    return {bits: find_figure(text, f"noise_{bits}b_uv", where) * 1e-6 for bits in (10, 8)}


def format_value(value):
    if isinstance(value, (list, tuple)):
        return " ".join(format_value(item) for item in value)
    if isinstance(value, int):
        return str(value)
    return f"{value:.9g}"


def write_params(path, values, notes=None):
    """Write the parameter file, one `name = value` a line, with optional notes."""
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise FitError(f"parameters missing: {missing}, unknown: {extra}")
    lines = ["# SCIRA model parameters from block simulations"]
    for name in NAMES:
        if notes and name in notes:
            lines.append(f"# {notes[name]}")
        lines.append(f"{name} = {format_value(values[name])}")
    Path(path).write_text("\n".join(lines) + "\n")


def fit_all(held_wave, steps, charge, atten_log, weights_log, offset_10b, offset_8b, noise, temp, vref):
    """Every parameter from the outputs of the block simulations.

    offset_8b and noise may be None, for a run that never uses them; their
    parameters are then written as zero with a note.
    """
    values = {"temp_c": float(temp), "vref_v": float(vref)}
    notes = {}
    figures = {}

    # held samples
    held, residual = fit_held(held_points(load_wave(held_wave)))
    values.update(held)
    figures["held_fit_rms_uv"] = residual * 1e6

    # arrays
    atten, worst = fit_atten(read_table(steps, STEP_COLUMNS, min_rows=6), vref)
    values.update(atten)
    figures["atten_worst_mv"] = worst * 1e3
    capacitance, each = fit_capacitance(read_table(charge, CHARGE_COLUMNS, rows=2))
    values["c_array_f"] = capacitance
    figures["unit_cap_ff"] = capacitance * (atten["atten_p"] + atten["atten_n"]) / 2 / UNITS * 1e15
    figures["c_array_side_diff_pct"] = float(np.ptp(each) / capacitance * 100)
    values["held_feed"] = read_feed(Path(atten_log).read_text(errors="replace"), atten_log)
    values["dac_weights"], figures["weight_error_unit"] = fit_weights(
        read_weights(Path(weights_log).read_text(errors="replace"), weights_log))

    # comparator
    values["cmp_offset_cm_v"] = list(OFFSET_CM_V)
    values["cmp_offset_10b_v"] = read_offsets(Path(offset_10b).read_text(errors="replace"), offset_10b)
    if offset_8b is None:
        values["cmp_offset_8b_v"] = [0.0] * len(OFFSET_CM_V)
        notes["cmp_offset_8b_v"] = "not characterised: this run converts in 10-bit mode only"
    else:
        values["cmp_offset_8b_v"] = read_offsets(Path(offset_8b).read_text(errors="replace"), offset_8b)
    if noise is None:
        values["cmp_noise_10b_v"] = 0.0
        values["cmp_noise_8b_v"] = 0.0
        notes["cmp_noise_10b_v"] = "not characterised: this run keeps the model's noise off"
    else:
        sigma = read_noise(Path(noise).read_text(errors="replace"), noise)
        values["cmp_noise_10b_v"] = sigma[10]
        values["cmp_noise_8b_v"] = sigma[8]

    values["dac_unit_sigma"] = DAC_UNIT_SIGMA
    values["seed"] = SEED
    return values, notes, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--held", required=True, help="model_held_wave.txt of the sampler circuit")
    parser.add_argument("--steps", required=True, help="model_atten_steps.txt")
    parser.add_argument("--charge", required=True, help="model_atten_charge.txt")
    parser.add_argument("--atten-log", required=True, help="log of the array deck, with its feed ratio")
    parser.add_argument("--weights", required=True, help="log of the array bench, with each bit's capacitance")
    parser.add_argument("--offset-10b", required=True, help="log of the offset bench, 10-bit pair")
    parser.add_argument("--offset-8b", help="log of the offset bench, 8-bit pair")
    parser.add_argument("--noise", help="output of scripts/noise_post.py")
    parser.add_argument("--temp", type=float, required=True, help="temperature in C")
    parser.add_argument("--vref", type=float, required=True, help="reference in V")
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv)
    try:
        values, notes, figures = fit_all(args.held, args.steps, args.charge, args.atten_log, args.weights,
                                         args.offset_10b, args.offset_8b, args.noise, args.temp, args.vref)
        write_params(args.out, values, notes)
    except (FitError, RecordError, OSError) as err:
        print(f"model_fit: error: {err}", file=sys.stderr)
        return 1
    print(f"model_fit: wrote {args.out}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
