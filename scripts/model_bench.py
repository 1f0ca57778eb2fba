#!/usr/bin/env python3
"""Model bench: block characterisation at the corner, then the model's spectra."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_deck  # noqa: E402
import model_fit  # noqa: E402
from records import RecordError  # noqa: E402

ROOT = bench_deck.ROOT
BENCHES = ROOT / "benches"
POINTS = 4096
SAMPLE_RATE = {"10b": 1e6, "8b": 2e6}

# The offset search starts narrow, because without mismatch the comparator's
# offset is a fraction of a millivolt, and one round of eight levels then
# brackets it within 0.44 mV (0.89 mV for the 8-bit pair) at each common mode.
# A search that finds the offset outside the span runs again from the bench's
# own span.
NARROW_SEARCH = {"first_span": "2m", "rounds": 1, "next_span": "2m", "next_rounds": 1}
WIDE_SEARCH = {"first_span": "36m", "rounds": 2}
WEIGHTS_DECK = "cdac.sp"


class BenchError(RuntimeError):
    """Raised when a step of a command bench fails."""


# The block simulations run side by side, one ngspice thread each.
CPU_LOCK = threading.Lock()


def say(message):
    print(message, flush=True)


def corner():
    """What sign-off gives the command: folder, header, netlist, temperature and reference."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this as a sign-off command bench")
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
    }


def simulate(setting, deck, name, cpu, params=None, control=None):
    """Assemble one bench deck for the corner, run it, and count its CPU time."""
    text = bench_deck.assemble(BENCHES / deck, setting["header"], setting["netlist"], params=params,
                               control=None if control is None else BENCHES / control)
    folder = setting["folder"] / name
    log, spent = bench_deck.run(text, folder, name, log=say)
    with CPU_LOCK:
        cpu[name] = cpu.get(name, 0.0) + spent
    return folder, log


def search_offset(setting, bits, cpu):
    """Offset of one input pair at the four common modes, narrow search first."""
    pair = {"sel": 0 if bits == 10 else 1}
    folder, log = simulate(setting, "comparator_offset.sp", f"offset_{bits}b", cpu, params={**pair, **NARROW_SEARCH})
    failures = model_fit.find_figure(log, "search_failures", f"offset_{bits}b")
    if failures == 0:
        return folder / f"offset_{bits}b.log"
    say(f"offset_{bits}b: the offset lies outside the narrow span, searching again from the bench's span")
    folder, log = simulate(setting, "comparator_offset.sp", f"offset_{bits}b_wide", cpu, params={**pair, **WIDE_SEARCH})
    return folder / f"offset_{bits}b_wide.log"


def noise_figures(setting, cpu):
    """The comparator noise bench and its post step, as the noise rows run them."""
    folder, _ = simulate(setting, "comparator_noise.sp", "noise", cpu)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_post.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    path = folder / "noise_post.log"
    path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"noise_post.py failed: {result.stderr.strip()}")
    return path


def run_side_by_side(tasks):
    """Run independent steps at once and return their results by name.

    Every step runs to its end; the first failure, in the order given, is
    raised after all have finished.
    """
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
    failures = [future.exception() for future in futures.values() if future.exception() is not None]
    if failures:
        raise failures[0]
    return {name: future.result() for name, future in futures.items()}


def characterise(setting, noise=True, pairs=(10, 8), extra=None):
    """Run the block simulations at the corner and write the model's parameter file.

    The simulations run side by side, with any extra steps given by name.
    Returns the path of the parameter file, the fitted values, the fit's own
    figures, the CPU seconds of each simulation and the extra steps' results.
    """
    cpu = {}
    say(f"characterising the blocks at {setting['name']}, {setting['temp']:g} C, VREF {setting['vref']:g} V")

    def atten():
        # step the arrays with the extracted core as their load
        folder, log = simulate(setting, "model_atten.sp", "atten", cpu)
        if model_fit.find_figure(log, "clock_failures", "atten") != 0:
            raise BenchError("the array deck found no CLKC edge before a decision")
        return folder

    def held():
        # take held samples in the sampler bench's circuit
        return simulate(setting, "sampler.sp", "held", cpu, control="model_held.spice")[0]

    def weights():
        # measure each bit's capacitance to the top plate on the array alone
        return simulate(setting, WEIGHTS_DECK, "weights", cpu)[0]

    tasks = {"atten": atten, "held": held, "weights": weights}
    # search the comparator's offset, and estimate its noise
    for bits in pairs:
        tasks[f"offset_{bits}b"] = lambda bits=bits: search_offset(setting, bits, cpu)
    if noise:
        tasks["noise"] = lambda: noise_figures(setting, cpu)
    for name, task in (extra or {}).items():
        tasks[name] = lambda task=task: task(cpu)
    done = run_side_by_side(tasks)

    params = setting["folder"] / "model.params"
    values, notes, figures = model_fit.fit_all(done["held"] / "model_held_wave.txt",
                                               done["atten"] / "model_atten_steps.txt",
                                               done["atten"] / "model_atten_charge.txt",
                                               done["atten"] / "atten.log", done["weights"] / "weights.log",
                                               done["offset_10b"],
                                               done.get("offset_8b"), done.get("noise"), setting["temp"],
                                               setting["vref"])
    model_fit.write_params(params, values, notes)
    say(f"wrote {params}")
    for name in sorted(cpu):
        say(f"{name}: {cpu[name]:.1f} CPU s")
    say(f"block simulations: {sum(cpu.values()):.1f} CPU s")
    return params, values, figures, cpu, {name: done[name] for name in (extra or {})}


def print_parameters(values, figures, skip=()):
    """Every fitted parameter as a figure line, tables one point a line."""
    for name in model_fit.NAMES:
        if name in ("cmp_offset_cm_v", "seed", "dac_unit_sigma", "temp_c", "vref_v") or name in skip:
            continue
        value = values[name]
        if name == "dac_weights":
            for label, weight in zip([f"bit{k}" for k in range(9)] + ["dummy"], value):
                say(f"dac_weight_{label} = {weight:.6g}")
        elif isinstance(value, list):
            for cm, point in zip(model_fit.OFFSET_CM_V, value):
                say(f"{name[:-2]}_{int(round(cm * 1000))}mv_v = {point:.6g}")
        else:
            say(f"{name} = {value:.6g}")
    for name, value in figures.items():
        say(f"{name} = {value:.4f}")


def run_model(params, mode, out, extra):
    """Run the real-number model and return its printed output."""
    command = [sys.executable, str(ROOT / "model" / "run_model.py"), "--params", str(params), "--mode", mode,
               "--out", str(out), *extra]
    say("running " + " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(str(out) + ".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model failed in {mode} mode: {(result.stderr or result.stdout).strip()[-400:]}")
    return result.stdout


def spectrum(codes, mode):
    """Figures of the model's codes from scripts/fft.py."""
    bits = 10 if mode == "10b" else 8
    command = [sys.executable, str(ROOT / "scripts" / "fft.py"), str(codes), "--bits", str(bits),
               "--fs", f"{SAMPLE_RATE[mode]:g}", "--points", str(POINTS)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"fft.py failed on {codes}: {result.stderr.strip()}")
    figures = {}
    for name in ("sndr_db", "sfdr_db", "enob_bits"):
        match = re.search(rf"^{name} = ({model_fit.NUMBER})$", result.stdout, re.MULTILINE)
        if not match:
            raise BenchError(f"fft.py printed no {name} for {codes}")
        figures[name] = float(match.group(1))
    return figures


def sine_figures(params, folder, mode):
    """The model's spectrum figures for a near-Nyquist sine in one mode."""
    codes = folder / f"codes_{mode}.txt"
    run_model(params, mode, codes, ["--sine", str(POINTS)])
    return spectrum(codes, mode)


def main():
    try:
        setting = corner()
        params, values, figures, _, _ = characterise(setting)
        print_parameters(values, figures)
        results = run_side_by_side({mode: lambda mode=mode: sine_figures(params, setting["folder"], mode)
                                    for mode in ("10b", "8b")})
    except (BenchError, bench_deck.DeckError, model_fit.FitError, RecordError, OSError) as err:
        print(f"model_bench: error: {err}", file=sys.stderr)
        return 1
    say("model figures, from the real-number model with parameters from this corner's block simulations")
    for mode in ("10b", "8b"):
        for name, value in results[mode].items():
            stem, unit = name.split("_", 1)
            say(f"{stem}_{mode}_{unit} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
