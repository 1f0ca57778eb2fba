"""Agreement bench tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import agreement_bench  # noqa: E402

LEVELS = [-1.14, -0.81428, -0.48857, -0.16286, 0.16286, 0.48857, 0.81428, 1.14]
CODES = [14, 157, 300, 442, 585, 728, 871, 1010]


def pairs(codes, levels=LEVELS):
    return list(zip(levels, codes))


def test_equal_codes_differ_by_nothing():
    print("comparing equal codes")
    assert agreement_bench.largest_difference(pairs(CODES), pairs(CODES)) == 0


def test_largest_difference_in_both_orders():
    print("comparing codes that differ by 1 at one level and 3 at another, both ways round")
    model = list(CODES)
    model[1] += 1
    model[6] -= 3
    assert agreement_bench.largest_difference(pairs(CODES), pairs(model)) == 3
    assert agreement_bench.largest_difference(pairs(model), pairs(CODES)) == 3
    model = list(CODES)
    model[1] -= 3
    model[6] += 1
    assert agreement_bench.largest_difference(pairs(CODES), pairs(model)) == 3
    assert agreement_bench.largest_difference(pairs(model), pairs(CODES)) == 3


def test_a_missing_level_fails():
    print("dropping the last level of the model")
    with pytest.raises(agreement_bench.AgreementError, match="8 levels"):
        agreement_bench.largest_difference(pairs(CODES), pairs(CODES)[:-1])
    with pytest.raises(agreement_bench.AgreementError, match="8 levels"):
        agreement_bench.largest_difference(pairs(CODES)[1:], pairs(CODES))


def test_levels_out_of_step_fail():
    print("shifting the model's levels by one place")
    shifted = LEVELS[1:] + [1.3]
    with pytest.raises(agreement_bench.AgreementError, match="meets"):
        agreement_bench.largest_difference(pairs(CODES), pairs(CODES, shifted))


def write_codes(path, rows):
    lines = ["index input_v code"] + [f"{i} {level:.6f} {code}" for i, (level, code) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_codes_are_read(tmp_path):
    rows = agreement_bench.read_model_codes(write_codes(tmp_path / "codes.txt", pairs(CODES)))
    assert [code for _, code in rows] == CODES
    assert [level for level, _ in rows] == pytest.approx(LEVELS, abs=1e-6)


def test_garbled_or_missing_model_codes_fail(tmp_path):
    print("reading a codes file with a broken line, then one that is missing")
    path = write_codes(tmp_path / "codes.txt", pairs(CODES))
    path.write_text(path.read_text().replace(" 585", " x85"))
    with pytest.raises(agreement_bench.AgreementError, match="unreadable"):
        agreement_bench.read_model_codes(path)
    with pytest.raises(agreement_bench.AgreementError, match="missing"):
        agreement_bench.read_model_codes(tmp_path / "none.txt")


def test_bench_fails_outside_signoff(tmp_path):
    print("running the bench with no sign-off corner")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "agreement_bench.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_held_estimate_of_known_codes():
    print("code 600 with +0.5 LSB of residue, code 601 with -0.25 LSB, at a 2.285 mV LSB")
    lsb = 2.285e-3
    # bit 0 clear gives 600, so the threshold is 601
    assert agreement_bench.held_estimate(600, 0.5 * lsb, lsb) == pytest.approx(601.5)
    assert agreement_bench.held_estimate(601, -0.25 * lsb, lsb) == pytest.approx(600.75)
    assert agreement_bench.held_estimate(601, 0.25 * lsb, lsb) == pytest.approx(601.25)
    with pytest.raises(agreement_bench.AgreementError):
        agreement_bench.held_estimate(601, float("nan"), lsb)


def test_largest_estimate_difference_in_both_orders():
    print("estimates 0.2 LSB apart at one level and 0.45 at another, both ways round")
    base = [float(code) for code in CODES]
    other = list(base)
    other[2] += 0.2
    other[5] -= 0.45
    assert agreement_bench.largest_estimate_difference(base, other) == pytest.approx(0.45)
    assert agreement_bench.largest_estimate_difference(other, base) == pytest.approx(0.45)
    with pytest.raises(agreement_bench.AgreementError, match="8 estimates"):
        agreement_bench.largest_estimate_difference(base[:-1], other)


def step_record(delays, period=1e-6, fall=475e-9):
    """SAMPLE falling every period, and the input stepping each delay after a fall."""
    time = np.arange(0.0, period * (len(delays) + 1), 1e-9)
    sample = np.where((time % period) < fall, 1.8, 0.0)
    vin = np.zeros_like(time)
    for index, delay in enumerate(delays):
        vin[time >= index * period + fall + delay] = 0.3 * (index + 1)
    return {"time": time, "vin": vin, "sample": sample, "vddd": np.full_like(time, 1.8)}


def test_level_step_delay_is_read_from_the_record():
    print("steps 300 ns after each fall of SAMPLE")
    assert agreement_bench.level_step_delay(step_record([300e-9] * 4)) == pytest.approx(300e-9, abs=1.5e-9)


def test_level_steps_at_different_points_fail():
    print("steps 300 ns and 350 ns after SAMPLE falls")
    with pytest.raises(agreement_bench.AgreementError, match="not at one point"):
        agreement_bench.level_step_delay(step_record([300e-9, 350e-9, 300e-9]))
    print("a record with no step")
    with pytest.raises(agreement_bench.AgreementError, match="no step"):
        agreement_bench.level_step_delay(step_record([]))


def test_missing_model_residues_fail(tmp_path):
    print("no residues file, then one with a short count")
    with pytest.raises(agreement_bench.AgreementError, match="missing"):
        agreement_bench.read_model_residues(tmp_path / "none.txt")
    path = tmp_path / "residues.txt"
    path.write_text("index residue_v\n0 1e-4\n")
    with pytest.raises(agreement_bench.AgreementError, match="expected 8"):
        agreement_bench.read_model_residues(path)
