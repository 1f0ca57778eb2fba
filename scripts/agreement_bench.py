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

LEVELS = 8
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


def transistor_codes(setting, cpu):
    """Run the static bench on the transistors and read its tagged codes."""
    folder, _ = model_bench.simulate(setting, "static.sp", "static", cpu)
    found = adc_post.conversions(adc_post.load_record(folder / "adc.txt"))
    points = [c for c in found if c["tag"] == 1]
    if any(c["mode"] != 0 for c in points):
        raise AgreementError("a static conversion came out in 8-bit mode")
    return [(c["vin"], c["code"]) for c in points]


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


def main():
    try:
        setting = model_bench.corner()

        # characterise the blocks, leaving out the noise and the 8-bit pair, while
        # the transistors convert the levels
        params, values, figures, cpu, done = model_bench.characterise(
            setting, noise=False, pairs=(10,), extra={"static": lambda cpu: transistor_codes(setting, cpu)})
        model_bench.print_parameters(values, figures, skip=("cmp_offset_8b_v", "cmp_noise_10b_v", "cmp_noise_8b_v"))
        transistor = done["static"]
        if len(transistor) != LEVELS:
            raise AgreementError(f"expected {LEVELS} tagged conversions from the transistors, found {len(transistor)}")

        # convert the same levels in the model, noise and mismatch off
        levels = " ".join(f"{level:.6f}" for level, _ in transistor)
        codes = setting["folder"] / "codes_levels.txt"
        model_bench.run_model(params, "10b", codes, ["--noise", "off", "--mismatch", "off", "--levels", levels])
        model = read_model_codes(codes)

        worst = largest_difference(transistor, model)
    except (AgreementError, model_bench.BenchError, bench_deck.DeckError, model_fit.FitError, RecordError,
            TransferError, OSError) as err:
        print(f"agreement_bench: error: {err}", file=sys.stderr)
        return 1
    for (level, code_t), (_, code_m) in zip(transistor, model):
        say(f"level {level:+.4f} V: transistors {code_t}, model {code_m}, difference {code_m - code_t:+d}")
    say("codes of the extracted core's transistors against the real-number model with its noise and mismatch off")
    say(f"code_diff_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
