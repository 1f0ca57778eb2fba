#!/usr/bin/env python3
"""SCIRA real-number model run."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from fft import FftError, coherent_bin  # noqa: E402

MODEL = ROOT / "model"
RTL = ROOT / "rtl" / "scira_ctrl.sv"
TOP = "scira_model_tb"

NAMES = (
    "temp_c",
    "vref_v",
    "c_array_f",
    "atten_p",
    "atten_n",
    "held_cm_v",
    "held_h0_v",
    "held_h1",
    "held_h2_per_v",
    "held_h3_per_v2",
    "held_t0_s",
    "held_t1_s_per_v",
    "held_t2_s_per_v2",
    "held_feed",
    "dac_weights",
    "cmp_offset_cm_v",
    "cmp_offset_10b_v",
    "cmp_offset_8b_v",
    "cmp_noise_10b_v",
    "cmp_noise_8b_v",
    "dac_unit_sigma",
    "seed",
)
# Table lengths: the offset tables at four common modes, and the array's
# weights of bits 0 to 8 and the dummy unit
TABLES = {"cmp_offset_cm_v": 4, "cmp_offset_10b_v": 4, "cmp_offset_8b_v": 4, "dac_weights": 10}
POSITIVE = ("vref_v", "c_array_f", "atten_p", "atten_n")
NOT_NEGATIVE = ("cmp_noise_10b_v", "cmp_noise_8b_v", "dac_unit_sigma")

CLOCK_HZ = 20e6
CYCLES = {"10b": 20, "8b": 10}
FULL_SCALE_V = 2.4
INPUT_CM_V = 0.6
SINE_DBFS = -1.0
SINE_PHASE_RAD = 0.3


class ModelError(RuntimeError):
    """Raised when the model cannot be run or its output is wrong."""


def read_params(path):
    """Read and check a parameter file; returns name -> float or list of floats."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: parameter file is missing")
    params = {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        where = f"{path}:{number}"
        if not equals or not name or not value:
            raise ModelError(f"{where}: expected 'name = value', found '{raw.strip()}'")
        if name not in NAMES:
            raise ModelError(f"{where}: unknown parameter '{name}'")
        if name in params:
            raise ModelError(f"{where}: '{name}' is given twice")
        try:
            numbers = [float(word) for word in value.split()]
        except ValueError:
            raise ModelError(f"{where}: '{value}' is not a number for {name}") from None
        if not all(math.isfinite(x) for x in numbers):
            raise ModelError(f"{where}: '{value}' is not finite for {name}")
        if name in TABLES:
            if len(numbers) != TABLES[name]:
                raise ModelError(f"{where}: {name} needs {TABLES[name]} values, found {len(numbers)}")
            params[name] = numbers
        else:
            if len(numbers) != 1:
                raise ModelError(f"{where}: {name} needs one value, found {len(numbers)}")
            params[name] = numbers[0]

    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    check_params(path, params)
    return params


def check_params(path, params):
    for name in POSITIVE:
        if params[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive, not {params[name]}")
    for name in NOT_NEGATIVE:
        if params[name] < 0:
            raise ModelError(f"{path}: {name} must not be negative, not {params[name]}")
    if params["temp_c"] <= -273.15:
        raise ModelError(f"{path}: temp_c {params['temp_c']} is below absolute zero")
    weights = params["dac_weights"]
    if any(w <= 0 for w in weights):
        raise ModelError(f"{path}: dac_weights must be positive, not {weights}")
    cm = params["cmp_offset_cm_v"]
    if any(high <= low for low, high in zip(cm, cm[1:])):
        raise ModelError(f"{path}: cmp_offset_cm_v must ascend, not {cm}")
    seed = params["seed"]
    if seed != int(seed) or not 0 <= seed < 2**31:
        raise ModelError(f"{path}: seed must be an integer from 0 to 2**31 - 1, not {seed}")
    params["seed"] = int(seed)


def plusargs(params, noise=True, mismatch=True):
    """Simulator arguments that hand the parameters to the model."""
    args = []
    for name in NAMES:
        value = params[name]
        if name in TABLES:
            args.append(f"+{name}=" + ",".join(repr(x) for x in value))
        elif name == "seed":
            args.append(f"+seed={value}")
        else:
            args.append(f"+{name}={value!r}")
    if not noise:
        args.append("+noise_off")
    if not mismatch:
        args.append("+mismatch_off")
    return args


def sample_rate(mode):
    return CLOCK_HZ / CYCLES[mode]


def sources():
    """Model files with the package first, then the conversion control."""
    files = sorted(MODEL.glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    return [str(path) for path in files] + [str(RTL)]


def compile_model(folder, stem):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cells = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for cell in cells:
        if not cell.is_file():
            raise ModelError(f"missing cell model {cell}")
    image = folder / f"{stem}.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#0",
               "-s", TOP, "-o", str(image), *sources()]
    for cell in cells:
        command += ["-l", str(cell)]
    print(f"compiling the model into {image}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log = folder / f"{stem}.compile.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"Icarus could not compile the model, see {log}")
    return image


def read_codes(path, count, bits):
    """Check the codes file that the model wrote."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["index", "input_v", "code"]:
        raise ModelError(f"{path}: the header is missing")
    rows = lines[1:]
    if len(rows) != count:
        raise ModelError(f"{path}: {len(rows)} codes, expected {count}")
    for number, row in enumerate(rows):
        words = row.split()
        try:
            index, _, code = int(words[0]), float(words[1]), int(words[2])
        except (IndexError, ValueError):
            raise ModelError(f"{path}: unreadable line '{row}'") from None
        if len(words) != 3 or index != number or not 0 <= code < 2**bits:
            raise ModelError(f"{path}: bad line '{row}'")


def read_residues(path, count):
    """Check the residues file that the model wrote; returns the residues in V."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["index", "residue_v"]:
        raise ModelError(f"{path}: the header is missing")
    values = []
    for number, row in enumerate(lines[1:]):
        words = row.split()
        try:
            if len(words) != 2 or int(words[0]) != number:
                raise ValueError
            value = float(words[1])
        except ValueError:
            raise ModelError(f"{path}: bad line '{row}'") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: residue '{words[1]}' is not finite")
        values.append(value)
    if len(values) != count:
        raise ModelError(f"{path}: {len(values)} residues, expected {count}")
    return values


def run(params_path, mode, out, sine=None, levels=None, noise=True, mismatch=True, residues=None,
        level_step_ns=None):
    params = read_params(params_path)
    out = Path(out).resolve()
    folder = out.parent
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus (iverilog and vvp) is not on the path")

    # Build the stimulus
    args = plusargs(params, noise, mismatch) + [f"+codes={out}", f"+input_cm_v={INPUT_CM_V!r}"]
    if mode == "8b":
        args.append("+mode8")
    if sine is not None:
        if sine < 8:
            raise ModelError(f"a sine record needs at least 8 points, not {sine}")
        count = sine
        try:
            signal_bin = coherent_bin(sine)
        except FftError as err:
            raise ModelError(str(err)) from None
        frequency = signal_bin / sine * sample_rate(mode)
        amplitude = FULL_SCALE_V / 2 * 10 ** (SINE_DBFS / 20)
        args += [f"+frequency_hz={frequency!r}", f"+amplitude_v={amplitude!r}", f"+phase_rad={SINE_PHASE_RAD!r}"]
        print(f"sine of {amplitude:.4f} V peak at {frequency:.1f} Hz (bin {signal_bin} of {sine})", flush=True)
    else:
        if not levels:
            raise ModelError("no levels given")
        count = len(levels)
        level_file = folder / (out.stem + ".levels")
        level_file.write_text("".join(f"{level!r}\n" for level in levels))
        args.append(f"+levels={level_file}")
        if level_step_ns is not None:
            if level_step_ns <= 0:
                raise ModelError(f"a level step needs a positive delay, not {level_step_ns}")
            args.append(f"+level_step_ns={level_step_ns!r}")
    if residues is not None:
        residues = Path(residues).resolve()
        residues.unlink(missing_ok=True)
        args.append(f"+residues={residues}")
    args.append(f"+count={count}")

    # Compile and run
    image = compile_model(folder, out.stem)
    if out.exists():
        out.unlink()
    print(f"running {count} conversions in {mode} mode, noise {'on' if noise else 'off'}, "
          f"mismatch {'on' if mismatch else 'off'}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True)
    log = folder / f"{out.stem}.run.log"
    log.write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if "$finish" not in line:
            print(line, flush=True)
    # Remove a partial codes file, so that nothing downstream reads it
    try:
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise ModelError(f"the model run failed, see {log}")
        if not out.is_file():
            raise ModelError(f"the model wrote no codes to {out}")
        read_codes(out, count, 8 if mode == "8b" else 10)
        if residues is not None:
            if not residues.is_file():
                raise ModelError(f"the model wrote no residues to {residues}")
            read_residues(residues, count)
    except ModelError:
        out.unlink(missing_ok=True)
        if residues is not None:
            residues.unlink(missing_ok=True)
        raise
    print(f"wrote {count} codes to {out}", flush=True)


def parse_levels(text):
    try:
        return [float(word) for word in text.split()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"levels must be numbers, not '{text}'") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file")
    parser.add_argument("--mode", required=True, choices=sorted(CYCLES))
    parser.add_argument("--out", required=True, help="codes file to write")
    parser.add_argument("--noise", choices=("on", "off"), default="on")
    parser.add_argument("--mismatch", choices=("on", "off"), default="on")
    stimulus = parser.add_mutually_exclusive_group(required=True)
    stimulus.add_argument("--sine", type=int, metavar="POINTS", help="coherent near-Nyquist sine at -1 dBFS")
    stimulus.add_argument("--levels", type=parse_levels, help="differential DC levels in V, space separated")
    parser.add_argument("--level-step-ns", type=float,
                        help="with --levels: step to the next level this long after each fall of SAMPLE")
    parser.add_argument("--residues", help="file for the top-plate difference at each code's last decision")
    args = parser.parse_args(argv)
    try:
        run(args.params, args.mode, args.out, sine=args.sine, levels=args.levels,
            noise=args.noise == "on", mismatch=args.mismatch == "on", residues=args.residues,
            level_step_ns=args.level_step_ns)
    except (ModelError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
