"""Tests of the power bench's arithmetic and reading."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import power_bench  # noqa: E402
from records import RecordError  # noqa: E402

ANALOG_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
pa10                =  5.000000e-06 from=  1.550000e-06 to=  5.550021e-06
pr10                =  3.000000e-06
pa8                 =  7.000000e-06
pr8                 =  4.000000e-06
mode8_seen          =  1.800000e+00
analog_10b_uw = 8
"""

LOGIC_LOG = """running 10-bit activity
logic_10b_uw = 12
logic_8b_uw = 14
"""


def table(analog=ANALOG_LOG, logic=LOGIC_LOG):
    return power_bench.power_table(
        power_bench.read_figures(analog, power_bench.ANALOG, "analog"),
        power_bench.read_figures(logic, power_bench.LOGIC, "logic"),
    )


def test_known_totals_and_ratio():
    print("checking the totals and the 8-bit energy share")
    result = table()
    assert result["core_10b_uw"] == pytest.approx(5.0)
    assert result["array_8b_uw"] == pytest.approx(4.0)
    assert result["total_10b_uw"] == pytest.approx(20.0)
    assert result["total_8b_uw"] == pytest.approx(25.0)
    # 8-bit conversions take half the time: 25 uW x 0.5 us against 20 uW x 1 us
    assert result["energy_10b_pj"] == pytest.approx(20.0)
    assert result["energy_8b_pj"] == pytest.approx(12.5)
    assert result["energy_ratio_pct"] == pytest.approx(62.5)


def test_modes_not_swapped():
    print("checking that the 10-bit and 8-bit figures keep their modes")
    swapped = LOGIC_LOG.replace("logic_10b_uw = 12", "logic_10b_uw = 40")
    result = table(logic=swapped)
    assert result["total_10b_uw"] == pytest.approx(48.0)
    assert result["total_8b_uw"] == pytest.approx(25.0)
    assert result["energy_ratio_pct"] == pytest.approx(12.5 / 48.0 * 100)


def test_missing_figure_fails():
    print("checking that a missing figure fails")
    with pytest.raises(RecordError):
        table(analog=ANALOG_LOG.replace("pr8 ", "prx "))
    with pytest.raises(RecordError):
        table(logic="logic_10b_uw = 12\n")


def test_garbled_and_repeated_figures_fail():
    print("checking that a garbled or repeated figure fails")
    with pytest.raises(RecordError):
        table(logic=LOGIC_LOG.replace("= 14", "= 1x4"))
    with pytest.raises(RecordError):
        table(logic=LOGIC_LOG + "logic_8b_uw = 15\n")


def test_run_without_8b_mode_fails():
    print("checking that a run that never reached 8-bit mode fails")
    with pytest.raises(RecordError):
        table(analog=ANALOG_LOG.replace("1.800000e+00", "0.000000e+00"))


def test_missing_log_file_fails(tmp_path, capsys):
    print("checking that a missing log file fails")
    logic = tmp_path / "logic.log"
    logic.write_text(LOGIC_LOG)
    assert power_bench.main(["--analog-log", str(tmp_path / "none.log"), "--logic-log", str(logic)]) == 1
    analog = tmp_path / "analog.log"
    analog.write_text(ANALOG_LOG)
    assert power_bench.main(["--analog-log", str(analog), "--logic-log", str(logic)]) == 0
    assert "energy_ratio_pct = 62.5" in capsys.readouterr().out
