"""Agreement bench tests."""

import os
import subprocess
import sys
from pathlib import Path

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
