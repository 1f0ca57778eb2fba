#!/usr/bin/env python3
"""Agreement bench: model codes against transistor codes at the static levels."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_post  # noqa: E402
import bench_deck  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from endpoint import TransferError  # noqa: E402
from records import RecordError  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import run_model  # noqa: E402

LEVELS = 8
UNITS = 512
LEVEL_TOLERANCE_V = 1e-4
say = model_bench.say


class AgreementError(RuntimeError):
    """Raised when the two sets of codes cannot be compared."""


def largest_difference(transistor, model):
    """Largest absolute code difference over the levels, in LSB.

    Both arguments are lists of (level in V, code), one per level in the
    same order. A missing level or a level that differs fails.
    """
    if len(transistor) != LEVELS or len(model) != LEVELS:
        raise AgreementError(f"expected {LEVELS} levels from each, found {len(transistor)} and {len(model)}")
    worst = 0
    for (level_t, code_t), (level_m, code_m) in zip(transistor, model):
        if not (np.isfinite(level_t) and np.isfinite(level_m)) or abs(level_t - level_m) > LEVEL_TOLERANCE_V:
            raise AgreementError(f"level {level_t:+.5f} V of the transistors meets {level_m:+.5f} V of the model")
        worst = max(worst, abs(int(code_t) - int(code_m)))
    return worst


def held_estimate(code, residue, lsb):
    """The held input in LSB from a 10-bit code and its last decision's residue.

    The last decision compares the top-plate difference left after the nine
    moves with the threshold between the code with bit 0 clear and the one
    above it, so the input sits at that threshold plus the residue.
    """
    if not np.isfinite(residue) or lsb <= 0:
        raise AgreementError(f"no estimate from residue {residue} and LSB {lsb}")
    return (int(code) & ~1) + 1 + residue / lsb


def largest_estimate_difference(transistor, model):
    """Largest absolute difference of the two held-input estimates, in LSB."""
    if len(transistor) != LEVELS or len(model) != LEVELS:
        raise AgreementError(f"expected {LEVELS} estimates from each, found {len(transistor)} and {len(model)}")
    values = [abs(m - t) for t, m in zip(transistor, model)]
    if not all(np.isfinite(values)):
        raise AgreementError("an estimate is not finite")
    return max(values)


def level_step_delay(record, tolerance_s=2e-9):
    """Time from each fall of SAMPLE to the pins' step to the next level.

    Every step of the static bench must come at the same point of its hold
    phase, because the model repeats one delay for all of them.
    """
    time, vin = record["time"], record["vin"]
    threshold = 0.5 * float(np.median(record["vddd"][len(time) // 2:]))
    falls = adc_post.edges(time, record["sample"], threshold, rising=False)
    moving = time[1:][np.abs(np.diff(vin)) > 0.05]
    # take each step at its first time point, since a ramp spans several
    starts = moving[np.insert(np.diff(moving) > 5e-9, 0, True)] if moving.size else moving
    delays = []
    for start in starts:
        before = falls[falls < start]
        if before.size:
            delays.append(start - before[-1])
    if not delays:
        raise AgreementError("the static record shows no step of the input after a fall of SAMPLE")
    if max(delays) - min(delays) > tolerance_s:
        raise AgreementError(f"the level steps come {min(delays) * 1e9:.1f} to {max(delays) * 1e9:.1f} ns "
                             "after SAMPLE falls, not at one point of the hold")
    return float(np.median(delays))


def transistor_codes(setting, cpu):
    """Run the static bench on the transistors: its tagged codes and the level step's delay."""
    folder, _ = model_bench.simulate(setting, "static.sp", "static", cpu)
    record = adc_post.load_record(folder / "adc.txt")
    found = adc_post.conversions(record)
    points = [c for c in found if c["tag"] == 1]
    if any(c["mode"] != 0 for c in points):
        raise AgreementError("a static conversion came out in 8-bit mode")
    return [(c["vin"], c["code"], c["residue"]) for c in points], level_step_delay(record)


def read_model_codes(path):
    """Levels and codes of the model's codes file."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["index", "input_v", "code"]:
        raise AgreementError(f"{path}: the header is not 'index input_v code'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            if len(words) != 3 or int(words[0]) != len(rows):
                raise ValueError
            rows.append((float(words[1]), int(words[2])))
        except ValueError:
            raise AgreementError(f"{path}:{number}: unreadable line '{line}'") from None
    return rows


def read_model_residues(path):
    """Residues of the model's residues file, in V."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path} is missing")
    try:
        return run_model.read_residues(path, LEVELS)
    except run_model.ModelError as err:
        raise AgreementError(str(err)) from None


def main():
    try:
        setting = model_bench.corner()

        # characterise the blocks, leaving out the noise and the 8-bit pair, while
        # the transistors convert the levels
        params, values, figures, cpu, done = model_bench.characterise(
            setting, noise=False, pairs=(10,), extra={"static": lambda cpu: transistor_codes(setting, cpu)})
        model_bench.print_parameters(values, figures, skip=("cmp_offset_8b_v", "cmp_noise_10b_v", "cmp_noise_8b_v"))
        transistor, step_delay = done["static"]
        if len(transistor) != LEVELS:
            raise AgreementError(f"expected {LEVELS} tagged conversions from the transistors, found {len(transistor)}")

        # convert the same levels in the model, noise and mismatch off, with
        # the pins stepped at the same point of each hold phase
        levels = " ".join(f"{level:.6f}" for level, _, _ in transistor)
        codes = setting["folder"] / "codes_levels.txt"
        residues = setting["folder"] / "residues_levels.txt"
        model_bench.run_model(params, "10b", codes, ["--noise", "off", "--mismatch", "off", "--levels", levels,
                                                      "--level-step-ns", f"{step_delay * 1e9:.3f}",
                                                      "--residues", str(residues)])
        model = read_model_codes(codes)
        model_residues = read_model_residues(residues)

        worst = largest_difference([(level, code) for level, code, _ in transistor], model)
        lsb = (values["atten_p"] + values["atten_n"]) / 2 * values["vref_v"] / UNITS
        estimates_t = [held_estimate(code, residue, lsb) for _, code, residue in transistor]
        estimates_m = [held_estimate(code, residue, lsb) for (_, code), residue in zip(model, model_residues)]
        worst_estimate = largest_estimate_difference(estimates_t, estimates_m)
    except (AgreementError, model_bench.BenchError, bench_deck.DeckError, model_fit.FitError, RecordError,
            TransferError, OSError) as err:
        print(f"agreement_bench: error: {err}", file=sys.stderr)
        return 1
    say(f"the pins step to the next level {step_delay * 1e9:.1f} ns after SAMPLE falls")
    for (level, code_t, _), (_, code_m), est_t, est_m in zip(transistor, model, estimates_t, estimates_m):
        say(f"level {level:+.4f} V: transistors {code_t} ({est_t:.3f}), model {code_m} ({est_m:.3f}), "
            f"difference {code_m - code_t:+d} ({est_m - est_t:+.3f}) LSB")
    say("codes of the extracted core's transistors against the real-number model with its noise and mismatch off;")
    say("in parentheses each one's estimate of the held input, code plus the residue after the last decision")
    say(f"code_diff_lsb = {worst}")
    say(f"estimate_diff_lsb = {worst_estimate:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
