"""Model parameter fit tests."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_deck  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402

SCRIPT = ROOT / "scripts" / "model_fit.py"

# held-sample coefficients of the synthetic switch
HELD = {
    "held_h0_v": -2.0e-3,
    "held_h1": 0.9975,
    "held_h2_per_v": 3.0e-3,
    "held_h3_per_v2": -4.0e-3,
    "held_t0_s": 2.0e-10,
    "held_t1_s_per_v": -5.0e-11,
    "held_t2_s_per_v2": 3.0e-11,
}
AMPLITUDE = 1.0693
FREQUENCY = 31 / 64 * 1e6
PHASE = 0.3
FIRST_FALL = 2.4755e-6
CM = 0.585


def pin_input(t):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * t + PHASE)


def pin_slope(t):
    return AMPLITUDE * 2 * np.pi * FREQUENCY * np.cos(2 * np.pi * FREQUENCY * t + PHASE)


def held_value(x, slope, coefficients=HELD):
    c = [coefficients[name] for name in model_fit.HELD_TERMS]
    return c[0] + c[1] * x + c[2] * x**2 + c[3] * x**3 + slope * (c[4] + c[5] * x + c[6] * x**2)


def write_held_wave(path, falls=33, swap=False, vdd=1.8):
    """What the held-sample deck writes: SAMPLE, both pins and both top plates.

    SAMPLE falls on a 1 ns ramp centred on each fall time, and the top plates
    hold the sample of the synthetic switch until SAMPLE rises again.
    """
    fall_times = FIRST_FALL + 1e-6 * np.arange(falls)
    dense = [fall + np.arange(-60e-9, 60e-9, 0.25e-9) for fall in fall_times]
    time = np.unique(np.round(np.concatenate([np.arange(0, fall_times[-1] + 100e-9, 20e-9)] + dense), 12))
    sample = np.zeros_like(time)
    for fall in fall_times:
        rising = fall - 0.4755e-6
        window = (time >= rising) & (time <= fall + 0.5e-9)
        sample[window] = vdd * np.clip((fall - time[window]) / 1e-9 + 0.5, 0, 1)
    x = pin_input(time)
    diff = x.copy()
    common = np.full_like(time, 0.6)
    for fall in fall_times:
        hold = (time > fall) & (time < fall + 0.525e-6)
        held = held_value(pin_input(fall), pin_slope(fall))
        diff[hold] = held
        common[hold] = CM + 0.002 * held
    vinp, vinn = 0.6 + x / 2, 0.6 - x / 2
    if swap:
        vinp, vinn = vinn, vinp
    table = np.column_stack([time, sample, vinp, vinn, common + diff / 2, common - diff / 2])
    header = " ".join(f"{name:>18}" for name in model_fit.HELD_COLUMNS)
    np.savetxt(path, table, fmt="%.12e", header=header, comments="")
    return path


def steps_table(atten_p=0.9764, atten_n=0.9752, cross=0.0004, vref=1.2):
    """Two conversions: the P plates move in A, the N plates in B."""
    units = np.array([0, 256, 384, 448, 480, 496, 504, 508, 510, 511], dtype=float)
    rows = []
    for group, side in ((0, "p"), (1, "n")):
        for moved in units:
            step = moved * vref / 512
            own = 1.184 - atten_p * step if side == "p" else 1.184 - atten_n * step
            other = 0.0055 - cross * step
            top_p, top_n = (own, other) if side == "p" else (other, own)
            rows.append((len(rows), group, moved if side == "p" else 0, moved if side == "n" else 0, top_p, top_n))
    return np.array(rows, dtype=float)


def write_table(path, columns, table):
    header = " ".join(f"{name:>18}" for name in columns)
    np.savetxt(path, table, fmt="%.10e", header=header, comments="")
    return path


OFFSET_LOG = """common mode 0.6 V, round 0: 4 low, offset between 0.0001 and 0.0005 V
offset_0p6_mv = 0.412
offset_0p3_mv = 0.318
offset_0p15_mv = 0.205
offset_0p02_mv = -0.150
shift_lsb = 0.24
search_failures = 0
"""

NOISE_OUTPUT = """noise_post: 10-bit pair is worst at 20 mV common mode
noise_10b_uv = 168.3
noise_8b_uv = 267.5
"""


def test_held_fit_gives_back_the_coefficients(tmp_path):
    print("fitting the held samples of a synthetic switch")
    points = model_fit.held_points(model_fit.load_wave(write_held_wave(tmp_path / "wave.txt")))
    assert points.shape == (32, 4)
    result, residual = model_fit.fit_held(points)
    for name, want in HELD.items():
        print(f"{name}: {result[name]:.6g} (want {want:.6g})")
    assert result["held_h0_v"] == pytest.approx(HELD["held_h0_v"], abs=2e-6)
    assert result["held_h1"] == pytest.approx(HELD["held_h1"], abs=2e-6)
    assert result["held_h2_per_v"] == pytest.approx(HELD["held_h2_per_v"], abs=1e-5)
    assert result["held_h3_per_v2"] == pytest.approx(HELD["held_h3_per_v2"], abs=1e-5)
    assert result["held_t0_s"] == pytest.approx(HELD["held_t0_s"], rel=1e-2)
    assert result["held_t1_s_per_v"] == pytest.approx(HELD["held_t1_s_per_v"], rel=2e-2)
    assert result["held_t2_s_per_v2"] == pytest.approx(HELD["held_t2_s_per_v2"], rel=2e-2)
    assert result["held_cm_v"] == pytest.approx(CM, abs=2e-3)
    assert residual < 2e-6


def test_held_fit_sees_swapped_pins(tmp_path):
    print("fitting with VINP and VINN swapped")
    points = model_fit.held_points(model_fit.load_wave(write_held_wave(tmp_path / "wave.txt", swap=True)))
    result, _ = model_fit.fit_held(points)
    assert result["held_h1"] == pytest.approx(-HELD["held_h1"], abs=1e-5)


def test_held_points_take_the_input_where_sample_falls(tmp_path):
    print("checking the input and its slope at each fall of SAMPLE")
    points = model_fit.held_points(model_fit.load_wave(write_held_wave(tmp_path / "wave.txt")))
    falls = FIRST_FALL + 1e-6 * np.arange(1, 33)
    assert np.allclose(points[:, 0], pin_input(falls), atol=1e-6)
    assert np.allclose(points[:, 1], pin_slope(falls), rtol=1e-3, atol=2e3)


def test_held_points_need_every_sample(tmp_path):
    print("cutting the record short by one sample")
    wave = model_fit.load_wave(write_held_wave(tmp_path / "wave.txt", falls=32))
    with pytest.raises(model_fit.FitError, match="expected 32"):
        model_fit.held_points(wave)


def test_atten_from_known_steps():
    print("fitting the steps of two arrays with unequal attenuation")
    result, worst = model_fit.fit_atten(steps_table(atten_p=0.9764, atten_n=0.9752, cross=0.0), 1.2)
    assert result["atten_p"] == pytest.approx(0.9764, abs=1e-9)
    assert result["atten_n"] == pytest.approx(0.9752, abs=1e-9)
    assert worst < 1e-9
    result, _ = model_fit.fit_atten(steps_table(atten_p=0.9752, atten_n=0.9764, cross=0.0), 1.2)
    assert result["atten_p"] == pytest.approx(0.9752, abs=1e-9)
    assert result["atten_n"] == pytest.approx(0.9764, abs=1e-9)


def test_atten_takes_the_other_plate_into_account():
    print("fitting steps that pull the other top plate along")
    result, _ = model_fit.fit_atten(steps_table(atten_p=0.9764, atten_n=0.9752, cross=0.0004), 1.2)
    assert result["atten_p"] == pytest.approx(0.9760, abs=1e-9)
    assert result["atten_n"] == pytest.approx(0.9748, abs=1e-9)


def test_atten_worst_departure_in_either_side():
    print("bending one side's steps, then the other's")
    for bent in (0, 1):
        table = steps_table()
        row = 10 * bent + 3
        table[row, 4 + bent] += 0.5e-3
        _, worst = model_fit.fit_atten(table, 1.2)
        assert 0.3e-3 < worst < 0.5e-3


def test_atten_needs_both_sides():
    print("dropping the N conversion")
    with pytest.raises(model_fit.FitError, match="N plates"):
        model_fit.fit_atten(steps_table()[:10], 1.2)


def test_atten_rejects_a_conversion_that_moves_both_sides():
    table = steps_table()
    table[5, 3] = 16
    with pytest.raises(model_fit.FitError, match="exactly one side"):
        model_fit.fit_atten(table, 1.2)


def test_capacitance_from_charge_steps():
    print("capacitance from 50 fC steps")
    capacitance, each = model_fit.fit_capacitance(np.array([[0, 50e-15, 17.5e-3], [1, 50e-15, 17.6e-3]]))
    assert capacitance == pytest.approx((50e-15 / 17.5e-3 + 50e-15 / 17.6e-3) / 2)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_capacitance(np.array([[0, 50e-15, -17.5e-3], [1, 50e-15, 17.6e-3]]))


def test_offsets_turn_sign_and_ascend():
    print("reading the offset bench's figures")
    assert model_fit.read_offsets(OFFSET_LOG) == pytest.approx([150e-6, -205e-6, -318e-6, -412e-6])


def test_offsets_fail_on_a_failed_search_or_a_missing_figure():
    with pytest.raises(model_fit.FitError, match="failed"):
        model_fit.read_offsets(OFFSET_LOG.replace("search_failures = 0", "search_failures = 1"))
    with pytest.raises(model_fit.FitError, match="offset_0p15_mv"):
        model_fit.read_offsets(OFFSET_LOG.replace("offset_0p15_mv = 0.205", "offset_0p15_mv = nan"))
    with pytest.raises(model_fit.FitError, match="offset_0p3_mv"):
        model_fit.read_offsets(OFFSET_LOG + "offset_0p3_mv = 0.3\n")


def test_noise_in_volts():
    assert model_fit.read_noise(NOISE_OUTPUT) == pytest.approx({10: 168.3e-6, 8: 267.5e-6})
    with pytest.raises(model_fit.FitError, match="noise_8b_uv"):
        model_fit.read_noise(NOISE_OUTPUT.replace("noise_8b_uv", "noise_8b"))


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            name, value = (part.strip() for part in line.split("=", 1))
            values[name] = [float(word) for word in value.split()]
    return values


# Array bench log: bit 8 is 1.5 units heavy and bit 3 half a unit light
# against a 5.45 fF unit fitted over all nine bits
WEIGHT_LOG = "".join(f"c{k}_ff = {5.45 * (2 ** k + {8: 1.5, 3: -0.5}.get(k, 0.0)):.6f}\n" for k in range(9))
WEIGHT_LOG += "dummy_ff = 5.46\n"
ATTEN_LOG = "clock_failures = 0\npin_step_v = 0.999\nfeed_ratio = 5.5e-4\n"


def test_weights_from_known_capacitances():
    print("bit 8 1.5 units heavy, bit 3 half a unit light, a 5.45 fF unit")
    capacitance = model_fit.read_weights(WEIGHT_LOG)
    weights, error = model_fit.fit_weights(capacitance)
    # The fit spreads bit 8's excess over the unit: u = 5.45 fF (1 + 1.5 * 256 / 87381 - 0.5 * 8 / 87381)
    unit = 1 + (1.5 * 256 - 0.5 * 8) / sum(4.0 ** k for k in range(9))
    assert weights[8] == pytest.approx(257.5 / unit, rel=1e-6)
    assert weights[3] == pytest.approx(7.5 / unit, rel=1e-6)
    assert weights[9] == pytest.approx(5.46 / 5.45 / unit, rel=1e-6)
    assert 1.9 < error < 2.1


def test_weights_need_ten_positive_capacitances():
    print("a log without the dummy unit, then one with a negative bit")
    with pytest.raises(model_fit.FitError, match="dummy_ff"):
        model_fit.read_weights(WEIGHT_LOG.replace("dummy_ff", "other_ff"))
    with pytest.raises(model_fit.FitError, match="positive"):
        model_fit.fit_weights([-1e-15] + [1e-15] * 9)


def test_feed_ratio_is_read_and_bounded():
    print("feed ratio 5.5e-4, then a negative one and none")
    assert model_fit.read_feed(ATTEN_LOG) == pytest.approx(5.5e-4)
    with pytest.raises(model_fit.FitError, match="outside"):
        model_fit.read_feed(ATTEN_LOG.replace("5.5e-4", "-5.5e-4"))
    with pytest.raises(model_fit.FitError, match="prints no feed_ratio"):
        model_fit.read_feed("clock_failures = 0\n")


def write_inputs(folder, offset_log=OFFSET_LOG):
    write_held_wave(folder / "wave.txt")
    (folder / "atten.log").write_text(ATTEN_LOG)
    (folder / "weights.log").write_text(WEIGHT_LOG)
    write_table(folder / "steps.txt", model_fit.STEP_COLUMNS, steps_table())
    write_table(folder / "charge.txt", model_fit.CHARGE_COLUMNS, np.array([[0, 50e-15, 17.5e-3], [1, 50e-15, 17.5e-3]]))
    (folder / "offset.log").write_text(offset_log)
    (folder / "noise.txt").write_text(NOISE_OUTPUT)


def run_cli(folder, *extra):
    command = [sys.executable, str(SCRIPT), "--held", str(folder / "wave.txt"), "--steps", str(folder / "steps.txt"),
               "--charge", str(folder / "charge.txt"), "--atten-log", str(folder / "atten.log"),
               "--weights", str(folder / "weights.log"), "--offset-10b", str(folder / "offset.log"),
               "--temp", "27", "--vref", "1.2", "--out", str(folder / "model.params"), *extra]
    return subprocess.run(command, capture_output=True, text=True)


def test_cli_writes_every_parameter(tmp_path):
    print("running model_fit.py on synthetic outputs")
    write_inputs(tmp_path)
    result = run_cli(tmp_path, "--offset-8b", str(tmp_path / "offset.log"), "--noise", str(tmp_path / "noise.txt"))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = read_params(tmp_path / "model.params")
    assert list(values) == model_fit.NAMES
    assert values["atten_p"] == pytest.approx([0.9760], abs=1e-9)
    assert values["c_array_f"] == pytest.approx([50e-15 / 17.5e-3])
    assert values["cmp_offset_cm_v"] == [0.02, 0.15, 0.3, 0.6]
    assert values["cmp_noise_10b_v"] == pytest.approx([168.3e-6])
    assert values["held_h1"] == pytest.approx([HELD["held_h1"]], abs=2e-6)
    assert values["temp_c"] == [27] and values["vref_v"] == [1.2]
    assert values["held_feed"] == pytest.approx([5.5e-4])
    assert len(values["dac_weights"]) == 10 and values["dac_weights"][8] > 256


def test_cli_marks_what_it_did_not_characterise(tmp_path):
    write_inputs(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0
    text = (tmp_path / "model.params").read_text()
    assert "# not characterised" in text
    assert read_params(tmp_path / "model.params")["cmp_noise_8b_v"] == [0]


def test_cli_fails_on_a_missing_input(tmp_path):
    print("running without the offset log")
    write_inputs(tmp_path)
    (tmp_path / "offset.log").unlink()
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "model.params").exists()


def test_cli_fails_on_a_garbled_table(tmp_path):
    print("running on a steps table with a word in it")
    write_inputs(tmp_path)
    path = tmp_path / "steps.txt"
    path.write_text(path.read_text().replace("2.5600000000e+02", "x.56e+02", 1))
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "model_fit: error" in result.stderr


def test_write_params_refuses_an_incomplete_set(tmp_path):
    with pytest.raises(model_fit.FitError, match="missing"):
        model_fit.write_params(tmp_path / "model.params", {"temp_c": 27})


def write_deck_case(folder):
    """A deck with a harness, a cell include, a kit include and an inner probe."""
    (folder / "header.spice").write_text("* tt\n.include /models.spice\n.temp 27\n.param vdd=1.7\n.param vref=1.2\n")
    (folder / "cells.spice").write_text(".subckt scira_core a b\nX0 a xcmp_xp b nfet\n.ends\n")
    (folder / "core.spice").write_text(".subckt scira_core a b\nxcmp a b cmp\n.ends\n")
    (folder / "top.spice").write_text(".subckt top a\nxcore a 0 scira_core\n.ends\n")
    (folder / "harness.spice").write_text("* harness\n.lib /kit/sky130.lib.spice tt\n.include core.spice\n"
                                          ".include top.spice\n.param vdd=1.8 vref=1.2 sel=0\n")
    deck = folder / "deck.sp"
    deck.write_text("* test deck\n.include harness.spice\n.include /opt/pdk/sky130A/libs.ref/cells.spice\n"
                    "r1 xcore.xcmp.xp 0 1k\n.model d d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n"
                    ".control\ntran 1n 1u\n.endc\n.end\n")
    return deck


def test_deck_takes_the_corner_and_the_netlist(tmp_path):
    print("assembling a deck for a command bench")
    deck = write_deck_case(tmp_path)
    text = bench_deck.assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice", params={"sel": 1},
                               root=Path("/project"))
    lines = text.splitlines()
    print(text)
    assert lines[0] == "* test deck"
    assert lines[1] == f".include {tmp_path / 'header.spice'}" and lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert ".lib" not in text and "core.spice" not in text and "libs.ref" not in text
    assert ".subckt top a" in text
    assert ".param vdd=1.8 vref=1.2 sel=1" in lines
    assert lines.index(".param vdd=1.7") > lines.index(".param vdd=1.8 vref=1.2 sel=1")
    assert "r1 xcore.xcmp_xp 0 1k" in lines
    assert "/project/build/x.vvp" in text
    assert lines[-1] == ".end" and text.count(".end\n") == 1


def test_deck_replaces_its_control_block(tmp_path):
    deck = write_deck_case(tmp_path)
    control = tmp_path / "control.spice"
    control.write_text("* other control\n.control\nop\n.endc\n")
    text = bench_deck.assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice", control=control)
    assert "tran 1n 1u" not in text and "\nop\n" in text


def test_deck_refuses_an_unknown_parameter_or_a_missing_file(tmp_path):
    deck = write_deck_case(tmp_path)
    with pytest.raises(bench_deck.DeckError, match="rounds"):
        bench_deck.assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice", params={"rounds": 1})
    (tmp_path / "top.spice").unlink()
    with pytest.raises(bench_deck.DeckError, match="missing"):
        bench_deck.assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_offset_search_widens_when_the_offset_lies_outside(tmp_path, monkeypatch):
    print("searching an offset that the narrow span misses")
    calls = []

    def fake_simulate(setting, deck, name, cpu, params=None, control=None):
        calls.append((name, params))
        failures = 1 if len(calls) == 1 else 0
        return tmp_path, OFFSET_LOG.replace("search_failures = 0", f"search_failures = {failures}")

    monkeypatch.setattr(model_bench, "simulate", fake_simulate)
    path = model_bench.search_offset({}, 8, {})
    assert [name for name, _ in calls] == ["offset_8b", "offset_8b_wide"]
    assert calls[0][1] == {"sel": 1, **model_bench.NARROW_SEARCH}
    assert calls[1][1] == {"sel": 1, **model_bench.WIDE_SEARCH}
    assert path.name == "offset_8b_wide.log"


def test_model_bench_fails_outside_signoff(tmp_path):
    print("running the model bench with no sign-off corner")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_a_failing_simulation_fails_the_run(tmp_path):
    print("running a deck with an unknown cell")
    text = "* broken deck\nv1 a 0 1\nr1 a 0 1k\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(bench_deck.DeckError):
        bench_deck.run(text, tmp_path, "broken", log=print)


def test_a_clean_simulation_runs(tmp_path):
    text = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho half = $&v(b)\n.endc\n.end\n"
    output, seconds = bench_deck.run(text, tmp_path, "divider", log=print)
    assert model_fit.find_figure(output, "half", "the divider") == pytest.approx(0.5)
    assert seconds >= 0


def test_steps_side_by_side_all_run_and_the_first_failure_is_raised():
    print("running three steps at once, two of them failing")
    finished = []

    def step(name, error=None):
        def task():
            finished.append(name)
            if error:
                raise error
            return name.upper()
        return task

    assert model_bench.run_side_by_side({"a": step("a"), "b": step("b")}) == {"a": "A", "b": "B"}
    finished.clear()
    with pytest.raises(model_bench.BenchError, match="first"):
        model_bench.run_side_by_side({"a": step("a"), "b": step("b", model_bench.BenchError("first")),
                                      "c": step("c", bench_deck.DeckError("second"))})
    assert sorted(finished) == ["a", "b", "c"]


def test_runs_side_by_side_count_their_own_cpu_time(tmp_path):
    print("one busy run beside one idle run")
    busy = ("* busy\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet i = 0\nwhile i < 40000\nlet i = i + 1\nend\n"
            "echo done = 1\n.endc\n.end\n")
    idle = "* idle\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho done = 1\n.endc\n.end\n"
    spent = model_bench.run_side_by_side({
        "busy": lambda: bench_deck.run(busy, tmp_path / "busy", "busy", log=print)[1],
        "idle": lambda: bench_deck.run(idle, tmp_path / "idle", "idle", log=print)[1]})
    print(spent)
    assert spent["busy"] > 0.2
    assert spent["idle"] < spent["busy"] / 4


def test_cosim_image_is_copied_beside_the_deck(tmp_path):
    print("a deck whose co-simulation image lies under a folder with capitals")
    source = tmp_path / "CI Clone" / "build"
    source.mkdir(parents=True)
    (source / "x.vvp").write_text("image")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    text = f'.model d d_cosim simulation="ivlng" sim_args=["{source / "x.vvp"}"] delay=100p\n'
    local = bench_deck.localise_cosim(text, run_folder)
    assert local == '.model d d_cosim simulation="ivlng" sim_args=["./cosim_0.vvp"] delay=100p\n'
    assert (run_folder / "cosim_0.vvp").read_text() == "image"
    print("a deck whose image is missing")
    with pytest.raises(bench_deck.DeckError, match="missing"):
        bench_deck.localise_cosim(text.replace("x.vvp", "y.vvp"), run_folder)
