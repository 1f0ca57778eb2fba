"""Whole-ADC bench post-processing tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_post  # noqa: E402

VDD = 1.8
PERIOD = 50e-9
STATIC_LEVELS = np.linspace(-1.14, 1.14, 8)


def ideal_code(vin, bits):
    full = 2 ** bits
    return int(np.clip(np.floor(vin * full / 2.4 + full / 2), 0, full - 1))


def synthetic_record(plan, step=1e-9, converter=ideal_code):
    """Build the deck's table for a list of (vin, tag, mode) conversions.

    The input is changed right after SAMPLE falls, as in the benches, so a
    reader that takes the level at the wrong edge gets the next level.
    """
    cycles = [20 if mode == 0 else 10 for _, _, mode in plan]
    length = (sum(cycles) + 4) * PERIOD
    time = np.arange(0.0, length, step)
    rec = {name: np.zeros_like(time) for name in adc_post.COLUMNS}
    rec["time"] = time
    rec["vddd"][:] = VDD
    start = PERIOD
    previous = None
    for index, ((vin, tag, mode), count) in enumerate(zip(plan, cycles)):
        track = 9.5 if mode == 0 else 1.5
        fall = start + track * PERIOD
        after = plan[index + 1][0] if index + 1 < len(plan) else vin
        after_tag = plan[index + 1][1] if index + 1 < len(plan) else tag
        window = (time >= start) & (time < start + count * PERIOD)
        rec["vin"][window & (time < fall + 5e-9)] = vin
        rec["vin"][window & (time >= fall + 5e-9)] = after
        rec["tag"][window & (time < fall + 5e-9)] = tag
        rec["tag"][window & (time >= fall + 5e-9)] = after_tag
        rec["sample"][window & (time < fall)] = VDD
        for decision in range(10 if mode == 0 else 8):
            edge = fall + (0.5 + decision) * PERIOD
            rec["clkc"][(time >= edge) & (time < edge + PERIOD / 2)] = VDD
        rec["topp"][window] = 0.3 + 0.001 * index
        rec["topn"][window] = 0.3
        if previous is not None:
            rec["dvalid"][(time >= start) & (time < start + PERIOD)] = VDD
        previous = (converter(vin, 10 if mode == 0 else 8), mode)
        stop = start + count * PERIOD
        code, was_mode = previous
        held = (time >= stop) & (time < stop + (cycles[index + 1] if index + 1 < len(plan) else 4) * PERIOD)
        word = code << 2 if was_mode == 1 else code
        for bit in range(10):
            if word >> bit & 1:
                rec[f"dout{bit}"][held] = VDD
        rec["dmode"][held] = VDD * was_mode
        start = stop
    rec["dvalid"][(time >= start) & (time < start + PERIOD)] = VDD
    return rec


def write_record(path, rec):
    table = np.column_stack([rec[name] for name in adc_post.COLUMNS])
    header = " ".join(adc_post.COLUMNS)
    np.savetxt(path, table, header=header, comments="", fmt="%.9e")
    return path


def static_plan():
    return [(0.0, 0, 0)] + [(v, 1, 0) for v in STATIC_LEVELS]


FIRST_10B_V = 0.0
FIRST_8B_V = -0.6


def function_plan():
    plan = [(0.0, 0, 0), (FIRST_10B_V, 3, 0)]
    plan += [(v, 1, 0) for v in (-1.0, -0.35, 0.35, 1.0)]
    plan += [(v, 2, 1) for v in (-1.0, -0.35, 0.35, 1.0)]
    plan += [(FIRST_8B_V, 4, 1)]
    plan += [(0.6, 1, 0), (1.26, 1, 0), (-1.26, 1, 0)]
    return plan


def first_codes_off(step_10b, step_8b):
    """A converter whose first codes after reset are off by the given steps."""

    def converter(vin, bits):
        code = ideal_code(vin, bits)
        if bits == 10 and vin == FIRST_10B_V:
            code += step_10b
        if bits == 8 and vin == FIRST_8B_V:
            code += step_8b
        return code

    return converter


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_codes_and_levels_come_from_the_right_edges():
    found = adc_post.conversions(synthetic_record(static_plan()))
    tagged = [c for c in found if c["tag"] == 1]
    assert [round(c["vin"], 4) for c in tagged] == [round(v, 4) for v in STATIC_LEVELS]
    assert [c["code"] for c in tagged] == [ideal_code(v, 10) for v in STATIC_LEVELS]


def test_static_figures_of_an_ideal_converter(tmp_path, capsys):
    path = write_record(tmp_path / "adc.txt", synthetic_record(static_plan()))
    assert adc_post.main(["static", "--record", str(path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["error_lsb"] <= 1.0
    assert got["end_clipped"] == 0
    assert got["transfer_faults"] == 0
    assert got["residue_mv"] == pytest.approx(8.0, abs=0.01)


def test_static_error_reads_a_known_step(tmp_path, capsys):
    def bent(vin, bits):
        return ideal_code(vin, bits) + (3 if abs(vin - STATIC_LEVELS[5]) < 1e-6 else 0)

    path = write_record(tmp_path / "adc.txt", synthetic_record(static_plan(), converter=bent))
    assert adc_post.main(["static", "--record", str(path)]) == 0
    got = figures(capsys.readouterr().out)
    assert 2.0 < got["error_lsb"] < 4.0


def test_static_full_scale_of_a_known_gain(tmp_path, capsys):
    # A converter 3% above ideal gain spans 2.4 V / 1.03 of input
    def steep(vin, bits):
        return ideal_code(vin * 1.03, bits)

    path = write_record(tmp_path / "adc.txt", synthetic_record(static_plan()))
    assert adc_post.main(["static", "--record", str(path)]) == 0
    assert figures(capsys.readouterr().out)["full_scale_v"] == pytest.approx(2.4, abs=0.01)
    path = write_record(tmp_path / "steep.txt", synthetic_record(static_plan(), converter=steep))
    assert adc_post.main(["static", "--record", str(path)]) == 0
    assert figures(capsys.readouterr().out)["full_scale_v"] == pytest.approx(2.4 / 1.03, abs=0.01)


def test_static_end_codes_at_the_rails_are_counted(tmp_path, capsys):
    def saturated(vin, bits):
        return 0 if vin < -1.0 else ideal_code(vin, bits)

    path = write_record(tmp_path / "adc.txt", synthetic_record(static_plan(), converter=saturated))
    assert adc_post.main(["static", "--record", str(path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["end_clipped"] == 1
    assert got["transfer_faults"] >= 1


def test_function_figures_of_an_ideal_converter(tmp_path, capsys):
    path = write_record(tmp_path / "adc.txt", synthetic_record(function_plan()))
    assert adc_post.main(["function", "--record", str(path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["error_lsb"] <= 1.0
    assert got["first_error_lsb"] <= 1.0
    assert got["transfer_faults"] == 0
    assert got["mode_errors"] == 0
    assert got["overrange_errors"] == 0


def test_function_reads_a_known_first_code_error(tmp_path, capsys):
    path = write_record(tmp_path / "adc.txt", synthetic_record(function_plan(), converter=first_codes_off(21, 0)))
    assert adc_post.main(["function", "--record", str(path)]) == 0
    got = figures(capsys.readouterr().out)
    assert 20.0 <= got["first_error_lsb"] <= 22.0
    assert got["error_lsb"] <= 1.0


def test_function_gives_the_first_eight_bit_error_in_its_own_lsb(tmp_path, capsys):
    path = write_record(tmp_path / "adc.txt", synthetic_record(function_plan(), converter=first_codes_off(0, -5)))
    assert adc_post.main(["function", "--record", str(path)]) == 0
    assert 4.0 <= figures(capsys.readouterr().out)["first_error_lsb"] <= 6.0


@pytest.mark.parametrize("steps", [(3, 6), (6, 3), (-6, 3), (3, -6)])
def test_function_takes_the_worse_first_code(tmp_path, capsys, steps):
    path = write_record(tmp_path / "adc.txt", synthetic_record(function_plan(), converter=first_codes_off(*steps)))
    assert adc_post.main(["function", "--record", str(path)]) == 0
    assert 5.0 <= figures(capsys.readouterr().out)["first_error_lsb"] <= 7.0


def test_function_without_its_first_codes_fails(tmp_path, capsys):
    plan = [c for c in function_plan() if c[1] not in (3, 4)]
    path = write_record(tmp_path / "adc.txt", synthetic_record(plan))
    assert adc_post.main(["function", "--record", str(path)]) == 1
    assert "first conversions" in capsys.readouterr().err


def test_record_columns_are_found_by_name(tmp_path, capsys):
    rec = synthetic_record(static_plan())
    names = ["time", "vin"] + [f"v(xdut.{n})" if n in ("sample", "clkc", "topp", "topn") else f"v({n})" for n in adc_post.COLUMNS[2:]]
    order = [0, 1] + list(range(len(names) - 1, 1, -1))
    table = np.column_stack([rec[adc_post.COLUMNS[i]] for i in order])
    path = tmp_path / "adc.txt"
    np.savetxt(path, table, header=" ".join(names[i] for i in order), comments="", fmt="%.9e")
    assert adc_post.main(["static", "--record", str(path)]) == 0
    assert figures(capsys.readouterr().out)["error_lsb"] <= 1.0


def test_record_without_a_column_fails(tmp_path, capsys):
    rec = synthetic_record(static_plan())
    names = [n for n in adc_post.COLUMNS if n != "dmode"]
    path = tmp_path / "adc.txt"
    np.savetxt(path, np.column_stack([rec[n] for n in names]), header=" ".join(names), comments="", fmt="%.9e")
    assert adc_post.main(["static", "--record", str(path)]) == 1
    assert "header" in capsys.readouterr().err


def test_function_catches_a_stuck_eight_bit_mode(tmp_path, capsys):
    def stuck(vin, bits):
        return 0 if bits == 8 else ideal_code(vin, bits)

    path = write_record(tmp_path / "adc.txt", synthetic_record(function_plan(), converter=stuck))
    assert adc_post.main(["function", "--record", str(path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["transfer_faults"] >= 1


def test_function_catches_a_wrapped_overrange(tmp_path, capsys):
    def wraps(vin, bits):
        full = 2 ** bits
        return int(np.floor(vin * full / 2.4 + full / 2)) % full

    path = write_record(tmp_path / "adc.txt", synthetic_record(function_plan(), converter=wraps))
    assert adc_post.main(["function", "--record", str(path)]) == 0
    assert figures(capsys.readouterr().out)["overrange_errors"] == 2


def test_function_catches_a_wrong_mode_label(tmp_path, capsys):
    plan = function_plan()
    plan[6] = (plan[6][0], 1, 1)
    path = write_record(tmp_path / "adc.txt", synthetic_record(plan))
    assert adc_post.main(["function", "--record", str(path)]) == 0
    assert figures(capsys.readouterr().out)["mode_errors"] == 1


def test_missing_record_fails(tmp_path, capsys):
    assert adc_post.main(["static", "--record", str(tmp_path / "none.txt")]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    path = write_record(tmp_path / "adc.txt", synthetic_record(static_plan()))
    text = path.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    assert adc_post.main(["static", "--record", str(path)]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_short_static_run_fails(tmp_path, capsys):
    path = write_record(tmp_path / "adc.txt", synthetic_record(static_plan()[:5]))
    assert adc_post.main(["static", "--record", str(path)]) == 1
    assert "expected 8" in capsys.readouterr().err


def test_codes_listing_names_each_counted_conversion(tmp_path, capsys):
    plan = [(0.0, 0, 0), (0.5, 1, 0), (-0.5, 2, 1)]
    path = write_record(tmp_path / "adc.txt", synthetic_record(plan))
    assert adc_post.main(["codes", "--record", str(path)]) == 0
    out = capsys.readouterr().out
    assert f"code {ideal_code(0.5, 10)} (ideal {ideal_code(0.5, 10)})" in out
    assert f"8-bit: code {ideal_code(-0.5, 8)}" in out
    assert figures(out)["conversions"] == 2
