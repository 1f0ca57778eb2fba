"""Logic power script tests."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "logic_power.py"
REPORT = (ROOT / "tests" / "cases" / "logic_power_10b.txt").read_text()

spec = importlib.util.spec_from_file_location("logic_power", SCRIPT)
logic_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_power)


def in_milliwatts(report):
    """The same table as OpenSTA prints it in mW."""
    lines = []
    for line in report.splitlines():
        if line.rstrip().endswith("Power (Watts)"):
            line = line.replace("(Watts)", "(mW)")
        elif line.split() and line.split()[0] in ("Sequential", "Combinational", "Clock", "Total"):
            fields = line.split()
            scaled = [f"{float(value) * 1e3:.4e}" for value in fields[1:5]]
            line = " ".join([fields[0]] + scaled + fields[5:])
        lines.append(line)
    return "\n".join(lines)


def test_total_in_watts():
    assert logic_power.total_power_w(REPORT) == pytest.approx(25.135e-6, rel=1e-4)


def test_total_in_milliwatts():
    assert logic_power.total_power_w(in_milliwatts(REPORT)) == pytest.approx(25.135e-6, rel=1e-4)


def test_missing_or_garbled_total_fails():
    without_total = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
    with pytest.raises(logic_power.PowerError):
        logic_power.total_power_w(without_total)
    with pytest.raises(logic_power.PowerError):
        logic_power.total_power_w(REPORT.replace("2.5135e-05", "2.51x5e-05"))
    with pytest.raises(logic_power.PowerError):
        logic_power.total_power_w("Annotated 0 pin activities.\n")
    with pytest.raises(logic_power.PowerError):
        logic_power.total_power_w(REPORT.replace("(Watts)", "(furlongs)"))


def test_energy_per_conversion():
    # 1 us per 10-bit and 0.5 us per 8-bit conversion
    assert logic_power.energy_pj(25.135, logic_power.MODES["10b"]) == pytest.approx(25.135)
    assert logic_power.energy_pj(29.933, logic_power.MODES["8b"]) == pytest.approx(14.9665)


def test_annotation_summary():
    assert logic_power.annotated_pins(REPORT) == (647, 0)
    with pytest.raises(logic_power.PowerError):
        logic_power.annotated_pins(REPORT.replace("unannotated", "other"))


def test_recorded_window():
    log = "recording 16 conversions from 1325.0 ns\n17 codes seen, 0 mode errors, 9325.0 ns recorded\n"
    assert logic_power.recorded_ns(log) == 8000.0
    for broken in (log.replace("16 conversions", "15 conversions"),
                   log.replace("0 mode errors", "2 mode errors"),
                   log.replace("17 codes", "3 codes"),
                   log.splitlines()[0]):
        with pytest.raises(logic_power.PowerError):
            logic_power.recorded_ns(broken)


def test_missing_flow_results_fail(tmp_path):
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", str(tmp_path)))
    result = subprocess.run([sys.executable, str(SCRIPT), "--results", str(tmp_path / "none"),
                             "--out", str(tmp_path / "out")], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "missing input" in result.stderr
    assert "logic_10b_uw" not in result.stdout
