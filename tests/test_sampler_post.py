"""Sampler bench post-processing tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sampler_post.py"
CASE = ROOT / "tests" / "cases" / "stress_switch.spice"


def held_samples(third_dbc=-75.0, cycles=31, n=64):
    t = np.arange(n)
    amplitude = 1.0695
    samples = amplitude * np.sin(2 * np.pi * cycles * t / n + 0.7)
    samples += amplitude * 10 ** (third_dbc / 20) * np.sin(2 * np.pi * 3 * cycles * t / n + 0.2)
    return samples


def write_record(folder, samples, header="sample_index    diff_v"):
    lines = [f" {header}"]
    lines += [f" {i:.8e}  {value:.8e} " for i, value in enumerate(samples)]
    path = folder / "sampler_samples.txt"
    path.write_text("\n".join(lines) + "\n")
    write_nodes(folder)
    return path


def write_nodes(folder, gate_peak=(3.0, 2.9), vin_low=(0.1, 0.2)):
    """Node record of the two-device case switch on both sides.

    Side p's gate peaks at gate_peak[0] over an input at vin_low[0], and
    side n likewise, so the worse side's abs(Vgs) is known.
    """
    time = np.linspace(0.0, 2e-6, 400)
    on = (time > 0.5e-6) & (time < 1e-6)
    columns = {"time": time}
    for index, side in enumerate(("p", "n")):
        columns[f"{side}_vin"] = np.full(time.size, vin_low[index])
        columns[f"{side}_vout"] = np.full(time.size, vin_low[index])
        columns[f"{side}_sample"] = np.where(on, 1.8, 0.0)
        columns[f"{side}_vdda"] = np.full(time.size, 1.8)
        columns[f"{side}_vss"] = np.zeros(time.size)
        columns[f"{side}_gate"] = np.where(on, gate_peak[index], 0.0)
        columns[f"{side}_sd"] = np.where(on, 1.8, 0.0)
    names = list(columns)
    path = folder / "sampler_nodes.txt"
    np.savetxt(path, np.column_stack([columns[n] for n in names]), header=" ".join(names), comments="", fmt="%.9e")
    return path


def run_post(folder=None, cwd=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(CASE)], env=env, cwd=cwd or ROOT,
                          capture_output=True, text=True)


def figure(output, name):
    values = [line.split("=")[1] for line in output.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, output
    return float(values[0])


def test_known_third_harmonic(tmp_path):
    print("record with the third harmonic at -75 dBc")
    write_record(tmp_path, held_samples(-75.0))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "sfdr_db") == pytest.approx(75.0, abs=0.1)
    assert figure(result.stdout, "sndr_db") == pytest.approx(75.0, abs=0.1)


def test_reads_current_folder_without_signoff_dir(tmp_path):
    print("no SIGNOFF_DIR: the record is taken from the current folder")
    write_record(tmp_path, held_samples(-68.0))
    result = run_post(cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "sfdr_db") == pytest.approx(68.0, abs=0.1)


def test_missing_record_fails(tmp_path):
    print("no record at all")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "sfdr_db" not in result.stdout


def test_short_record_fails(tmp_path):
    print("63 samples in place of 64")
    write_record(tmp_path, held_samples()[:63])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "64 rows" in result.stderr


@pytest.mark.parametrize("damage", ["text", "nan", "columns", "header", "order"])
def test_garbled_record_fails(tmp_path, damage):
    print(f"garbled record: {damage}")
    path = write_record(tmp_path, held_samples())
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[10] = " 9.00000000e+00  garbage "
    elif damage == "nan":
        lines[10] = " 9.00000000e+00  nan "
    elif damage == "columns":
        lines[10] = " 9.00000000e+00 "
    elif damage == "header":
        lines[0] = " sample_index    topp"
    else:
        lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "sfdr_db" not in result.stdout


def test_tone_in_the_wrong_bin_fails(tmp_path):
    print("a tone that is not the deck's 31 cycles in 64 samples")
    write_record(tmp_path, held_samples(cycles=29))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "bin 29" in result.stderr


@pytest.mark.parametrize("peaks", [((3.0, 2.9), (0.1, 0.2)), ((2.9, 3.0), (0.2, 0.1))])
def test_known_stress_on_the_worse_side(tmp_path, peaks):
    gate_peak, vin_low = peaks
    print(f"gate peaks {gate_peak} over inputs {vin_low}")
    write_record(tmp_path, held_samples())
    write_nodes(tmp_path, gate_peak, vin_low)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "max_vgs_v") == pytest.approx(2.9, abs=1e-3)
    assert figure(result.stdout, "stress_v") == pytest.approx(2.9, abs=1e-3)
    assert figure(result.stdout, "max_vds_v") == pytest.approx(1.8, abs=1e-3)
    assert figure(result.stdout, "gate_off_max_v") == pytest.approx(0.0, abs=1e-3)


def test_missing_node_record_fails(tmp_path):
    print("held samples without the node record")
    write_record(tmp_path, held_samples())
    (tmp_path / "sampler_nodes.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "stress_v" not in result.stdout


@pytest.mark.parametrize("damage", ["net", "text"])
def test_garbled_node_record_fails(tmp_path, damage):
    print(f"garbled node record: {damage}")
    write_record(tmp_path, held_samples())
    path = tmp_path / "sampler_nodes.txt"
    lines = path.read_text().splitlines()
    if damage == "net":
        lines[0] = lines[0].replace("p_gate", "p_gote")
    else:
        lines[20] = lines[20].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "stress_v" not in result.stdout
