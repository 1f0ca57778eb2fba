"""Real-number model runner tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import fft  # noqa: E402
import run_model  # noqa: E402

RUNNER = ROOT / "model" / "run_model.py"
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"

# The 10-bit step is atten * vref / 512 = 0.975 * 1.2 V / 512 = 2.2852 mV and the
# code is 512 + floor(level / step), clipped to 0 and 1023. +0.9 V is 393.85
# steps, so 905, and -0.9 V gives 512 - 394 = 118. The 8-bit step is 9.1406 mV
# and the code 128 + floor(level / step), so +0.9 V reads 226 and -0.9 V 29.
LEVELS = [0.9, -0.9, 0.3, -0.05, 1.1, -1.1, 1.3, -1.3]
CODES_10B = [905, 118, 643, 490, 993, 30, 1023, 0]
CODES_8B = [226, 29, 160, 122, 248, 7, 255, 0]


def run(tmp_path, *args, params=NOMINAL, name="codes.txt"):
    out = tmp_path / name
    command = [sys.executable, str(RUNNER), "--params", str(params), "--out", str(out), *args]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout)
    return result, out


def read_codes(path):
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    return table[:, 1], table[:, 2].astype(int)


def edited_params(tmp_path, changes=None, extra=None):
    """Copy of the nominal file with lines replaced (name -> new line, None drops it)."""
    changes = changes or {}
    lines = []
    for text in NOMINAL.read_text().splitlines():
        name = text.split("=")[0].strip()
        if name in changes:
            if changes[name] is not None:
                lines.append(changes[name])
            continue
        lines.append(text)
    if extra is not None:
        lines.append(extra)
    path = tmp_path / "edited.params"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("mode, expected", [("10b", CODES_10B), ("8b", CODES_8B)])
def test_dc_levels_match_the_ideal_transfer(tmp_path, mode, expected):
    print(f"{mode} mode, noise and mismatch off, levels {LEVELS}")
    levels = " ".join(str(level) for level in LEVELS)
    result, out = run(tmp_path, "--mode", mode, "--noise", "off", "--mismatch", "off", "--levels", levels)
    assert result.returncode == 0, result.stderr
    inputs, codes = read_codes(out)
    assert list(codes) == expected
    assert inputs == pytest.approx(LEVELS, abs=1e-9)


def test_seed_repeats_a_noisy_run(tmp_path):
    levels = " ".join(f"{0.0005 * i:.4f}" for i in range(-16, 16))
    print("32 levels near mid-scale with noise on: seed 1 twice, then seed 2")
    first, first_out = run(tmp_path, "--mode", "10b", "--levels", levels, name="first.txt")
    second, second_out = run(tmp_path, "--mode", "10b", "--levels", levels, name="second.txt")
    other_params = edited_params(tmp_path, {"seed": "seed = 2"})
    other, other_out = run(tmp_path, "--mode", "10b", "--levels", levels, params=other_params, name="other.txt")
    assert first.returncode == second.returncode == other.returncode == 0
    assert first_out.read_text() == second_out.read_text()
    assert list(read_codes(first_out)[1]) != list(read_codes(other_out)[1])


def test_mismatch_flag(tmp_path):
    params = edited_params(tmp_path, {"dac_unit_sigma": "dac_unit_sigma = 0.2"})
    levels = " ".join(str(level) for level in LEVELS)
    print("unit sigma 0.2 moves codes off the ideal transfer, --mismatch off puts them back")
    result, out = run(tmp_path, "--mode", "10b", "--noise", "off", "--levels", levels, params=params, name="on.txt")
    assert result.returncode == 0, result.stderr
    assert list(read_codes(out)[1]) != CODES_10B
    result, out = run(tmp_path, "--mode", "10b", "--noise", "off", "--mismatch", "off", "--levels", levels,
                      params=params, name="off.txt")
    assert result.returncode == 0, result.stderr
    assert list(read_codes(out)[1]) == CODES_10B


def reference_conversion(level, weights, step=0.975 * 1.2 / 512, shift=0.0, shift_from=None):
    """Monotonic 10-bit conversion of a held difference: code and last residue.

    weights lists bits 0 to 8 and the dummy unit; they are scaled to 512
    units in all. shift is added to the difference from decision shift_from
    (1 to 10) on.
    """
    scaled = [w * 512 / sum(weights) for w in weights]
    difference = level
    code = 0
    for decision, bit in enumerate(range(8, -2, -1), start=1):
        if shift_from is not None and decision == shift_from:
            difference += shift
        high = difference > 0
        code = 2 * code + int(high)
        if bit >= 0:
            difference += -step * scaled[bit] if high else step * scaled[bit]
    return code, difference


def read_residues(path):
    return np.loadtxt(path, skiprows=1, ndmin=2)[:, 1]


def test_reference_conversion_is_the_ideal_transfer():
    print("the tests' own reference conversion against the ideal codes")
    ideal = [1, 2, 4, 8, 16, 32, 64, 128, 256, 1]
    assert [reference_conversion(level, ideal)[0] for level in LEVELS[:6]] == CODES_10B[:6]


def test_array_weights_and_residues(tmp_path):
    # An MSB of 258 units and a bit 4 of 15 change the steps of those bits and,
    # through the scaling to 512 units, of every other bit
    weights = [1, 2, 4, 8, 15, 32, 64, 128, 258, 1]
    params = edited_params(tmp_path, {"dac_weights": "dac_weights = " + " ".join(str(w) for w in weights)})
    levels = [0.9, -0.9, 0.3, -0.05, 0.0012]
    expected = [reference_conversion(level, weights) for level in levels]
    print(f"weights {weights}: expected codes {[code for code, _ in expected]}")
    residues = tmp_path / "residues.txt"
    result, out = run(tmp_path, "--mode", "10b", "--noise", "off", "--mismatch", "off",
                      "--levels", " ".join(str(level) for level in levels), "--residues", str(residues),
                      params=params)
    assert result.returncode == 0, result.stderr
    assert list(read_codes(out)[1]) == [code for code, _ in expected]
    assert list(read_codes(out)[1]) != [reference_conversion(level, [1, 2, 4, 8, 16, 32, 64, 128, 256, 1])[0]
                                        for level in levels]
    assert read_residues(residues) == pytest.approx([residue for _, residue in expected], abs=1e-9)


def test_feedthrough_of_a_level_step_in_hold(tmp_path):
    # The next level comes 300 ns after SAMPLE falls, between the sixth
    # decision (275 ns) and the seventh (325 ns). With a feed of 0.01 each
    # held plate follows its pin by a hundredth, so a step of the difference
    # by D adds 0.01 D from the seventh decision on.
    params = edited_params(tmp_path, {"held_feed": "held_feed = 0.01"})
    levels = [0.3, -0.9, 0.9001, 0.5]
    expected = [reference_conversion(level, [1, 2, 4, 8, 16, 32, 64, 128, 256, 1],
                                     shift=0.01 * (after - level), shift_from=7)[0]
                for level, after in zip(levels, levels[1:] + levels[-1:])]
    still = [reference_conversion(level, [1, 2, 4, 8, 16, 32, 64, 128, 256, 1])[0] for level in levels]
    print(f"levels {levels} stepped 300 ns into each hold: expected {expected}, without feed {still}")
    assert expected != still
    result, out = run(tmp_path, "--mode", "10b", "--noise", "off", "--mismatch", "off",
                      "--levels", " ".join(str(level) for level in levels), "--level-step-ns", "300",
                      params=params)
    assert result.returncode == 0, result.stderr
    inputs, codes = read_codes(out)
    assert inputs == pytest.approx(levels, abs=1e-9)
    assert list(codes) == expected


def test_comparator_offset_of_each_pair(tmp_path):
    # A decision is (TOPP - TOPN) + offset > 0, so +5 mV lowers every threshold
    # by 5 mV: 512 + floor(0.905 V / 2.2852 mV) = 908 and 512 + floor(-0.895 V /
    # 2.2852 mV) = 120. The 8-bit pair's -20 mV gives 128 + floor(0.88 V /
    # 9.1406 mV) = 224 and 128 + floor(-0.92 V / 9.1406 mV) = 27.
    params = edited_params(tmp_path, {
        "cmp_offset_10b_v": "cmp_offset_10b_v = 0.005 0.005 0.005 0.005",
        "cmp_offset_8b_v": "cmp_offset_8b_v = -0.02 -0.02 -0.02 -0.02",
    })
    for mode, expected in (("10b", [908, 120]), ("8b", [224, 27])):
        print(f"{mode} mode, offsets +5 mV (10-bit pair) and -20 mV (8-bit pair)")
        result, out = run(tmp_path, "--mode", mode, "--noise", "off", "--mismatch", "off",
                          "--levels", "0.9 -0.9", params=params, name=f"{mode}.txt")
        assert result.returncode == 0, result.stderr
        assert list(read_codes(out)[1]) == expected


def test_held_sample_polynomial(tmp_path):
    # held = 0.01 + 0.98 x + 0.05 x^2 - 0.1 x^3: +0.9 V holds 0.8596 V, 376.17
    # steps, so 888; -0.8 V holds -0.6908 V, -302.30 steps, so 209; +0.3 V holds
    # 0.3058 V, 133.82 steps, so 645
    params = edited_params(tmp_path, {
        "held_h0_v": "held_h0_v = 0.01",
        "held_h1": "held_h1 = 0.98",
        "held_h2_per_v": "held_h2_per_v = 0.05",
        "held_h3_per_v2": "held_h3_per_v2 = -0.1",
    })
    print("held-sample polynomial at +0.9, -0.8 and +0.3 V")
    result, out = run(tmp_path, "--mode", "10b", "--noise", "off", "--mismatch", "off",
                      "--levels", "0.9 -0.8 0.3", params=params)
    assert result.returncode == 0, result.stderr
    assert list(read_codes(out)[1]) == [888, 209, 645]


def test_held_sample_slope_term(tmp_path):
    # t0 = 100 ns adds 100 ns times the slope, so at 499.76 kHz the held sine
    # leads the input by atan(0.314) with a gain of sqrt(1 + 0.314^2)
    params = edited_params(tmp_path, {"held_t0_s": "held_t0_s = 100e-9"})
    print("sine with a 100 ns slope term, gain expected 1 + 0.314j in steps of 2.2852 mV")
    result, out = run(tmp_path, "--mode", "10b", "--noise", "off", "--mismatch", "off", "--sine", "4096",
                      params=params)
    assert result.returncode == 0, result.stderr
    inputs, codes = read_codes(out)
    gain = np.fft.rfft(codes)[2047] / np.fft.rfft(inputs)[2047] * (0.975 * 1.2 / 512)
    print(f"gain {gain:.4f}")
    assert gain.real == pytest.approx(1.0, abs=0.01)
    assert gain.imag == pytest.approx(0.314, abs=0.01)


@pytest.mark.parametrize(
    "mode, noise, expected, changes",
    [
        # Quantisation alone: 6.02 N + 1.76 dB at -0.78 dBFS, because the sine's
        # 1.0695 V peak stands against a 1.170 V full scale after attenuation
        ("10b", "off", 61.18, {}),
        ("8b", "off", 49.14, {}),
        # 0.2887 LSB of quantisation, 0.131 LSB of comparator noise and 0.024 LSB
        # of kT/C against a 330.9 LSB rms sine
        ("10b", "on", 60.35, {}),
        # kT/C of 2.79 fF alone: 1.219 mV on each plate, 0.754 LSB differential
        ("10b", "on", 52.25, {
            "c_array_f": "c_array_f = 2.79e-15",
            "cmp_noise_10b_v": "cmp_noise_10b_v = 0",
            "cmp_noise_8b_v": "cmp_noise_8b_v = 0",
        }),
        # 2.5 mV on the 8-bit pair alone: 0.274 of a 9.14 mV LSB against 82.73 LSB
        # rms. Noise much above this reads better than the input-referred sum,
        # because a SAR decision error costs only the residue, not the noise.
        ("8b", "on", 46.36, {"cmp_noise_10b_v": "cmp_noise_10b_v = 0", "cmp_noise_8b_v": "cmp_noise_8b_v = 2.5e-3"}),
    ],
)
def test_sine_sndr(tmp_path, mode, noise, expected, changes):
    print(f"4096-point sine in {mode} mode, noise {noise}, {changes or 'nominal'}, SNDR expected {expected} dB")
    params = edited_params(tmp_path, changes)
    result, out = run(tmp_path, "--mode", mode, "--noise", noise, "--mismatch", "off", "--sine", "4096", params=params)
    assert result.returncode == 0, result.stderr
    bits, fs = (10, 1e6) if mode == "10b" else (8, 2e6)
    figures = fft.analyse(fft.read_codes(out, 4096), bits, fs)
    print(figures)
    assert figures["signal_bin"] == 2047
    # Noise cases rest on one fixed-seed draw, whose SNDR scatters by about 0.1 dB
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3 if noise == "off" else 0.5)


@pytest.mark.parametrize(
    "name, line, message",
    [
        ("atten_n", None, "missing atten_n"),
        (None, "atten_x = 0.97", "unknown parameter 'atten_x'"),
        ("held_h1", "held_h1 = 1.0.2", "not a number for held_h1"),
        ("cmp_offset_8b_v", "cmp_offset_8b_v = 0 0 0", "needs 4 values"),
        ("dac_weights", "dac_weights = 1 2 4 8 16 32 64 128 256", "needs 10 values"),
        ("dac_weights", "dac_weights = 1 2 4 8 16 32 64 128 256 0", "must be positive"),
        ("vref_v", "vref_v 1.2", "expected 'name = value'"),
        ("seed", "seed = 1.5", "seed must be an integer"),
    ],
)
def test_bad_parameter_file_fails(tmp_path, name, line, message):
    print(f"parameter file with {line or 'no ' + name}")
    params = edited_params(tmp_path, {name: line}) if name else edited_params(tmp_path, extra=line)
    result, out = run(tmp_path, "--mode", "10b", "--levels", "0.1", params=params)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_missing_parameter_file_fails(tmp_path):
    print("no parameter file")
    result, _ = run(tmp_path, "--mode", "10b", "--levels", "0.1", params=tmp_path / "none.params")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_bad_residues_file_is_refused(tmp_path):
    print("residues file with 1 of 2 residues, then one that is not a number")
    path = tmp_path / "residues.txt"
    path.write_text("index residue_v\n0 1e-4\n")
    with pytest.raises(run_model.ModelError, match="1 residues, expected 2"):
        run_model.read_residues(path, 2)
    path.write_text("index residue_v\n0 1e-4\n1 nan\n")
    with pytest.raises(run_model.ModelError, match="not finite"):
        run_model.read_residues(path, 2)


def test_short_codes_file_is_refused(tmp_path):
    print("codes file with 2 of 3 codes")
    path = tmp_path / "codes.txt"
    path.write_text("index input_v code\n0 0.1 556\n1 0.2 599\n")
    with pytest.raises(run_model.ModelError, match="2 codes, expected 3"):
        run_model.read_codes(path, 3, 10)
    print("codes file with an unknown code")
    path.write_text("index input_v code\n0 0.1 556\n1 0.2 x\n")
    with pytest.raises(run_model.ModelError, match="unreadable"):
        run_model.read_codes(path, 2, 10)
