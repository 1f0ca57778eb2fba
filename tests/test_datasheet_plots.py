"""Tests of the datasheet script's reading and figures of merit."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots  # noqa: E402

POWER_LOG = """running power in analog
core_10b_uw = 8
array_10b_uw = 2
core_8b_uw = 10
array_8b_uw = 5
logic_10b_uw = 26
logic_8b_uw = 30
"""

MODEL_LOG = """held: 60 CPU s
sndr_10b_db = 61.96
sndr_8b_db = 49.92
"""

COMPARATOR_LOG = """run 0: common mode 0.6 V SEL8 0
decision 1: sign 1 overdrive 510.2 uV delay 2.6571 ns
decision 2: sign -1 overdrive 512.7 uV delay 2.8115 ns
run 1: common mode 0.3 V SEL8 0
decision 1: sign 1 overdrive 509.3 uV delay 2.2307 ns
decision 2: sign -1 overdrive 512.7 uV delay 2.0692 ns
run 3: common mode 0.6 V SEL8 1
decision 1: sign 1 overdrive 509.3 uV delay 4.9 ns
"""


def make_spec(folder, power=POWER_LOG, model=MODEL_LOG):
    for bench, name, text in (("power", "command.log", power), ("model", "command.log", model),
                              ("comparator", "run.log", COMPARATOR_LOG)):
        path = folder / bench / "tt" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if text is not None:
            path.write_text(text)
    return folder


def test_figures_of_merit_known_answer(tmp_path):
    print("checking the Walden and Schreier figures of each mode")
    result = datasheet_plots.figures_of_merit(make_spec(tmp_path))
    # 10-bit: 36 uW, ENOB exactly 10, 1 MS/s gives 36e-6 / (1024 * 1e6) = 35.16 fJ
    assert result["walden_10b_fj"] == pytest.approx(35.156, rel=1e-3)
    # 8-bit: 45 uW, ENOB exactly 8, 2 MS/s gives 45e-6 / (256 * 2e6) = 87.89 fJ
    assert result["walden_8b_fj"] == pytest.approx(87.891, rel=1e-3)
    assert result["schreier_10b_db"] == pytest.approx(61.96 + 101.427, abs=0.01)
    assert result["schreier_8b_db"] == pytest.approx(49.92 + 103.468, abs=0.01)


def test_worst_delay_of_each_common_mode_in_both_orders(tmp_path):
    print("checking that the worst 10-bit delay is taken at each common mode")
    make_spec(tmp_path)
    cms, delays = datasheet_plots.comparator_delays(tmp_path, "tt")
    assert list(cms) == [0.3, 0.6]
    assert list(delays) == [2.2307, 2.8115]


def test_missing_inputs_fail(tmp_path):
    print("checking that a missing log or figure fails")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.figures_of_merit(make_spec(tmp_path / "a", model=None))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.figures_of_merit(make_spec(tmp_path / "b", power=POWER_LOG.replace("logic_8b_uw", "logic_x")))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.comparator_delays(tmp_path / "c", "tt")
