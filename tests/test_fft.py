"""FFT script tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import fft  # noqa: E402

SCRIPT = ROOT / "scripts" / "fft.py"
POINTS = 4096
SIGNAL_BIN = 2047


def sine_codes(bits, dbfs=-1.0, harmonics=(), points=POINTS, cycles=SIGNAL_BIN, window=None):
    """Offset-binary codes of a quantised sine, with harmonics given as (order, dBc)."""
    half = 2 ** (bits - 1)
    amplitude = half * 10 ** (dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(points) / points + 0.3
    wave = np.sin(phase)
    for order, dbc in harmonics:
        wave += 10 ** (dbc / 20) * np.sin(order * phase + 1.1)
    if window is not None:
        wave *= window
    return np.clip(np.floor(half + amplitude * wave), 0, 2 * half - 1).astype(int)


def write_codes(path, codes):
    lines = ["index input_v code"] + [f"{i} {0.0:.6e} {c}" for i, c in enumerate(codes)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def test_coherent_bin_of_the_record():
    print("4096 points give bin 2047, 1000 points give 499, 64 give 31")
    assert fft.coherent_bin(4096) == 2047
    assert fft.coherent_bin(1000) == 499
    assert fft.coherent_bin(64) == 31


@pytest.mark.parametrize("bits, expected", [(10, 60.96), (8, 48.92)])
def test_ideal_quantiser_at_minus_1_dbfs(bits, expected):
    # 6.02 N + 1.76 dB less the 1 dB of back-off
    print(f"ideal {bits}-bit sine at -1 dBFS, SNDR expected {expected} dB")
    result = fft.analyse(sine_codes(bits), bits, 1e6)
    assert result["signal_bin"] == SIGNAL_BIN
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert result["enob_bits"] == pytest.approx((expected - 1.76) / 6.02, abs=0.05)


@pytest.mark.parametrize("third, fifth", [(-70.0, -75.0), (-75.0, -70.0)])
def test_sfdr_follows_the_largest_harmonic(third, fifth):
    # 16 bits keep the quantiser's own spurs about 40 dB under the harmonics
    print(f"third harmonic at {third} dBc and fifth at {fifth} dBc, SFDR expected 70 dB")
    codes = sine_codes(16, harmonics=((3, third), (5, fifth)))
    result = fft.analyse(codes, 16, 1e6)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    expected_sndr = -10 * np.log10(10 ** (third / 10) + 10 ** (fifth / 10))
    assert result["sndr_db"] == pytest.approx(expected_sndr, abs=0.1)


def test_figures_of_merit_at_known_inputs():
    # 57.5 dB is 9.2591 bits, 2**9.2591 = 612.7 steps: 36 uW / (612.7 * 1 MS/s) = 58.75 fJ
    # Schreier: 57.5 + 10 log10(0.5 MHz / 36 uW) = 158.93 dB
    print("SNDR 57.5 dB at 1 MS/s and 36 uW")
    walden, schreier = fft.figures_of_merit(57.5, 1e6, 36e-6)
    assert walden == pytest.approx(58.75, abs=0.01)
    assert schreier == pytest.approx(158.93, abs=0.01)
    print("the same at 2 MS/s halves the Walden figure and adds 3 dB")
    walden, schreier = fft.figures_of_merit(57.5, 2e6, 36e-6)
    assert walden == pytest.approx(29.38, abs=0.01)
    assert schreier == pytest.approx(161.94, abs=0.01)


def test_script_prints_every_figure(tmp_path):
    print("script on an ideal 10-bit record at 1 MS/s with 36 uW")
    path = write_codes(tmp_path / "codes.txt", sine_codes(10))
    result = run_script(path, "--bits", 10, "--fs", 1e6, "--points", POINTS, "--power-uw", 36)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["sndr_db"] == pytest.approx(60.96, abs=0.3)
    enob = figures["enob_bits"]
    assert figures["walden_fj"] == pytest.approx(36e-6 / (2**enob * 1e6) * 1e15, rel=1e-3)
    assert figures["schreier_db"] == pytest.approx(figures["sndr_db"] + 10 * np.log10(0.5e6 / 36e-6), abs=1e-3)


def test_no_figures_of_merit_without_power(tmp_path):
    print("no power given, no figure of merit")
    path = write_codes(tmp_path / "codes.txt", sine_codes(8))
    result = run_script(path, "--bits", 8, "--fs", 2e6, "--points", POINTS)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert set(figures) == {"sndr_db", "sfdr_db", "enob_bits"}


def test_windowed_record_is_refused():
    print("Hann-windowed record")
    codes = sine_codes(10, dbfs=0.0, window=np.hanning(POINTS))
    with pytest.raises(fft.FftError, match="windowed or not coherent"):
        fft.analyse(codes, 10, 1e6)


def test_non_coherent_record_is_refused():
    print("sine a hundredth of a bin off the coherent bin")
    codes = sine_codes(10, cycles=SIGNAL_BIN + 0.01)
    with pytest.raises(fft.FftError, match="windowed or not coherent"):
        fft.analyse(codes, 10, 1e6)


def test_signal_in_the_wrong_bin_is_refused():
    print("sine in bin 2045 of 4096")
    with pytest.raises(fft.FftError, match="bin 2045, not in the signal bin 2047"):
        fft.analyse(sine_codes(10, cycles=2045), 10, 1e6)


def test_record_of_the_wrong_length_fails(tmp_path):
    print("4095 codes read as 4096")
    path = write_codes(tmp_path / "codes.txt", sine_codes(10, points=4095, cycles=2047))
    result = run_script(path, "--bits", 10, "--fs", 1e6, "--points", POINTS)
    assert result.returncode != 0
    assert "4095 codes, expected 4096" in result.stderr


def test_code_out_of_range_fails():
    print("a 10-bit record read as 8 bits")
    with pytest.raises(fft.FftError, match="8-bit code"):
        fft.analyse(sine_codes(10), 8, 1e6)


def test_missing_file_fails(tmp_path):
    print("missing codes file")
    result = run_script(tmp_path / "none.txt", "--bits", 10, "--fs", 1e6, "--points", POINTS)
    assert result.returncode != 0
    assert "missing" in result.stderr


@pytest.mark.parametrize("line", ["17 0.0 51x", "17 0.0", "17 0.0 512 3", "18 0.0 512"])
def test_garbled_line_fails(tmp_path, line):
    print(f"line 17 replaced by '{line}'")
    path = write_codes(tmp_path / "codes.txt", sine_codes(10))
    lines = path.read_text().splitlines()
    lines[18] = line
    path.write_text("\n".join(lines) + "\n")
    result = run_script(path, "--bits", 10, "--fs", 1e6, "--points", POINTS)
    assert result.returncode != 0
    assert "line" in result.stderr or "index" in result.stderr


def test_missing_header_fails(tmp_path):
    print("codes file without its header")
    path = write_codes(tmp_path / "codes.txt", sine_codes(10))
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    result = run_script(path, "--bits", 10, "--fs", 1e6, "--points", POINTS)
    assert result.returncode != 0
    assert "header" in result.stderr
