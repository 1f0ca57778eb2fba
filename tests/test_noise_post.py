"""Comparator noise post-processing tests."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "noise_post.py"
CASES = [(10, 600), (10, 300), (10, 20), (8, 600), (8, 300), (8, 20)]
FREQUENCY = np.geomspace(1e3, 1e11, 161)


def flat(level):
    return np.full(FREQUENCY.size, level)


def write_case(folder, bits, cm_mv, density, frequency=FREQUENCY):
    lines = [" frequency       inoise_spectrum"]
    lines += [f" {f:.8e}  {d:.8e} " for f, d in zip(frequency, density)]
    path = folder / f"noise_{bits}b_{cm_mv}mv.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_bench(folder, densities=None, windows=None):
    """Write what the deck writes: one spectrum per case and the window table.

    Every case defaults to 10 nV/rtHz and a 1 ns window.
    """
    densities = densities or {}
    windows = windows or {}
    rows = ["bits cm_v window_s takeover_v"]
    for bits, cm_mv in CASES:
        write_case(folder, bits, cm_mv, densities.get((bits, cm_mv), flat(10e-9)))
        rows.append(f"{bits} {cm_mv / 1000:g} {windows.get((bits, cm_mv), 1e-9):.5E} 0.61")
    path = folder / "noise_windows.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def run_post(folder=None, cwd=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, cwd=cwd or ROOT, capture_output=True, text=True)


def figure(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, output
    return float(values[0])


def assert_failed(result):
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "noise_10b_uv" not in result.stdout
    assert "noise_8b_uv" not in result.stdout


@pytest.mark.parametrize("window, expected", [(1e-9, 223.6), (0.25e-9, 447.2), (4e-9, 111.8)])
def test_flat_density_known_answer(tmp_path, window, expected):
    print(f"10 nV/rtHz everywhere, {window * 1e9:g} ns window")
    write_bench(tmp_path, windows={case: window for case in CASES})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "noise_10b_uv") == pytest.approx(expected, rel=2e-3)
    assert figure(result.stdout, "noise_8b_uv") == pytest.approx(expected, rel=2e-3)
    assert "estimate" in result.stdout


@pytest.mark.parametrize("pole_hz, window", [(1e8, 1e-9), (1e9, 1e-9), (3e9, 0.5e-9)])
def test_single_pole_density_known_answer(tmp_path, pole_hz, window):
    # A moving average of one-pole noise has a closed-form variance.
    print(f"one-pole density at {pole_hz:g} Hz, {window * 1e9:g} ns window")
    level = 1e-16
    tau = 1 / (2 * math.pi * pole_hz)
    total = level * math.pi * pole_hz / 2
    ratio = tau / window
    expected = math.sqrt(2 * total * ratio * (1 - ratio * (1 - math.exp(-1 / ratio)))) * 1e6
    density = np.sqrt(level / (1 + (FREQUENCY / pole_hz) ** 2))
    write_bench(tmp_path, densities={case: density for case in CASES}, windows={case: window for case in CASES})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "noise_10b_uv") == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("worst", [(10, 600), (10, 20)])
def test_worst_common_mode_by_density(tmp_path, worst):
    print(f"the 10-bit pair noisier at {worst[1]} mV")
    write_bench(tmp_path, densities={worst: flat(20e-9)})
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "noise_10b_uv") == pytest.approx(447.2, rel=2e-3)
    assert figure(result.stdout, "noise_8b_uv") == pytest.approx(223.6, rel=2e-3)
    assert f"10-bit pair is worst at {worst[1]} mV" in result.stdout


@pytest.mark.parametrize("worst", [(8, 600), (8, 20)])
def test_worst_common_mode_by_window(tmp_path, worst):
    print(f"the 8-bit pair with the shortest window at {worst[1]} mV")
    windows = {(8, 600): 2e-9, (8, 300): 2e-9, (8, 20): 2e-9}
    windows[worst] = 0.5e-9
    write_bench(tmp_path, windows=windows)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "noise_8b_uv") == pytest.approx(316.2, rel=2e-3)
    assert figure(result.stdout, "noise_10b_uv") == pytest.approx(223.6, rel=2e-3)


def test_reads_current_folder_without_signoff_dir(tmp_path):
    print("no SIGNOFF_DIR: the records are taken from the current folder")
    write_bench(tmp_path)
    result = run_post(cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "noise_10b_uv") == pytest.approx(223.6, rel=2e-3)


def test_missing_windows_fail(tmp_path):
    print("no window table")
    write_bench(tmp_path).unlink()
    result = run_post(tmp_path)
    assert_failed(result)
    assert "missing" in result.stderr


def test_missing_spectrum_fails(tmp_path):
    print("no spectrum for the 8-bit pair at 20 mV")
    write_bench(tmp_path)
    (tmp_path / "noise_8b_20mv.txt").unlink()
    result = run_post(tmp_path)
    assert_failed(result)
    assert "missing" in result.stderr


@pytest.mark.parametrize("damage", ["text", "nan", "header", "order", "negative", "columns"])
def test_garbled_spectrum_fails(tmp_path, damage):
    print(f"garbled spectrum: {damage}")
    write_bench(tmp_path)
    path = tmp_path / "noise_10b_300mv.txt"
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[40] = " 1.00000000e+05  garbage "
    elif damage == "nan":
        lines[40] = " 1.00000000e+05  nan "
    elif damage == "header":
        lines[0] = " frequency       onoise_spectrum"
    elif damage == "order":
        lines[40], lines[41] = lines[41], lines[40]
    elif damage == "negative":
        lines[40] = " 1.00000000e+05  -1.0e-08 "
    else:
        lines[40] = " 1.00000000e+05 "
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert_failed(result)


@pytest.mark.parametrize("damage", ["no window", "swapped columns", "missing case", "twice", "unknown case", "text"])
def test_garbled_windows_fail(tmp_path, damage):
    print(f"garbled window table: {damage}")
    path = write_bench(tmp_path)
    lines = path.read_text().splitlines()
    if damage == "no window":
        # the deck writes -1 when an edge is not found
        lines[2] = "10 0.3 -1 -1"
    elif damage == "swapped columns":
        lines[0] = "bits cm_v takeover_v window_s"
    elif damage == "missing case":
        del lines[6]
    elif damage == "twice":
        lines[3] = lines[2]
    elif damage == "unknown case":
        lines[3] = "10 0.15 1E-09 0.61"
    else:
        lines[4] = "8 0.6 1E-09x 0.61"
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert_failed(result)
