"""Offset sigma tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import offset_sigma  # noqa: E402


def write_logs(folder, offsets, line="offset_0p6_mv = {value}"):
    folder.mkdir(parents=True, exist_ok=True)
    for index, value in enumerate(offsets):
        text = "common mode 0.6 V round 2: 4 low\n" + line.format(value=value) + "\nsearch_failures = 0\n"
        (folder / f"sample_{index + 1}.log").write_text(text)
    return folder


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_known_sigma_is_the_sample_deviation(tmp_path, capsys):
    print("offsets 1, -1, 3, -3 mV: sample sigma sqrt(20/3)")
    folder = write_logs(tmp_path / "pair", [1.0, -1.0, 3.0, -3.0])
    assert offset_sigma.main(["--samples", "4", f"10b={folder}"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["sigma_10b_mv"] == pytest.approx((20 / 3) ** 0.5, abs=1e-3)
    assert got["mean_10b_mv"] == pytest.approx(0.0, abs=1e-9)


def test_mean_keeps_its_sign(tmp_path, capsys):
    folder = write_logs(tmp_path / "pair", [-4.0, -6.0, -5.0])
    assert offset_sigma.main(["--samples", "3", f"8b={folder}"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["mean_8b_mv"] == pytest.approx(-5.0)
    assert got["sigma_8b_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [("10b", "8b"), ("8b", "10b")])
def test_each_pair_gets_its_own_figure_in_either_order(tmp_path, capsys, order):
    spreads = {"10b": [2.0, -2.0, 0.0], "8b": [8.0, -8.0, 0.0]}
    args = ["--samples", "3"] + [f"{name}={write_logs(tmp_path / name, spreads[name])}" for name in order]
    assert offset_sigma.main(args) == 0
    got = figures(capsys.readouterr().out)
    assert got["sigma_10b_mv"] == pytest.approx(2.0)
    assert got["sigma_8b_mv"] == pytest.approx(8.0)


def test_missing_sample_logs_fail(tmp_path, capsys):
    folder = write_logs(tmp_path / "pair", [1.0, 2.0])
    assert offset_sigma.main(["--samples", "200", f"10b={folder}"]) == 1
    err = capsys.readouterr()
    assert "expected 200" in err.err
    assert "sigma_10b_mv" not in err.out


@pytest.mark.parametrize("line", ["offset_0p6_mv = 1.2x{value}", "offset_0p3_mv = {value}",
                                  "offset_0p6_mv = {value}\noffset_0p6_mv = {value}", "offset_0p6_mv = nan"])
def test_garbled_or_absent_figure_fails(tmp_path, capsys, line):
    folder = write_logs(tmp_path / "pair", [1.0, 2.0, 3.0], line=line)
    assert offset_sigma.main(["--samples", "3", f"10b={folder}"]) == 1
    assert "error" in capsys.readouterr().err


def test_argument_without_a_folder_fails(capsys):
    assert offset_sigma.main(["--samples", "3", "10b"]) == 1
    assert "NAME=FOLDER" in capsys.readouterr().err
