#!/usr/bin/env python3
"""Datasheet curves from the run folders of one sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import endpoint  # noqa: E402
import fft  # noqa: E402
import power_bench  # noqa: E402
from records import RecordError  # noqa: E402
from spectrum import power_spectrum  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
LEVEL = re.compile(r"^level ([-+]\d+\.\d+) V: code (\d+)$")
RUN = re.compile(r"^run \d+: common mode (\S+) V,? SEL8 (\d)")
DECISION = re.compile(r"^decision \d+: sign \S+,? overdrive \S+ uV,? delay (\S+) ns")


class PlotError(RuntimeError):
    """Raised when a run folder lacks what a curve needs."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text(errors="replace")


def static_levels(spec):
    """Levels and codes of the static bench at typical."""
    pairs = [LEVEL.match(line.strip()) for line in read_text(spec / "static" / "tt" / "post.log").splitlines()]
    pairs = [(float(m.group(1)), int(m.group(2))) for m in pairs if m]
    if len(pairs) != 8:
        raise PlotError(f"the static bench at tt gave {len(pairs)} levels, expected 8")
    levels, codes = map(np.array, zip(*pairs))
    return levels, codes


def comparator_delays(spec, corner):
    """Worst delay of the 10-bit pair at each common mode, from the comparator bench."""
    worst = {}
    pair = None
    for line in read_text(spec / "comparator" / corner / "run.log").splitlines():
        run = RUN.match(line.strip())
        if run:
            pair = (float(run.group(1)), int(run.group(2)))
            continue
        decision = DECISION.match(line.strip())
        if decision and pair and pair[1] == 0:
            worst[pair[0]] = max(worst.get(pair[0], 0.0), float(decision.group(1)))
    if not worst:
        raise PlotError(f"no 10-bit decisions in the comparator bench at {corner}")
    cms = sorted(worst)
    return np.array(cms), np.array([worst[cm] for cm in cms])


def bench_figures(spec, bench, names):
    """The named figures that a command bench printed at typical, each exactly once."""
    try:
        return power_bench.read_figures(read_text(spec / bench / "tt" / "command.log"), names,
                                        f"the {bench} bench at tt")
    except RecordError as err:
        raise PlotError(str(err)) from err


def power_figures(spec):
    """Power of each block and mode from the power bench at typical."""
    blocks = ("core", "array", "logic")
    found = bench_figures(spec, "power", [f"{block}_{mode}_uw" for block in blocks for mode in ("10b", "8b")])
    return {block: [found[f"{block}_10b_uw"], found[f"{block}_8b_uw"]] for block in blocks}


def model_figures(spec):
    """SNDR of each mode from the model bench at typical."""
    return bench_figures(spec, "model", ("sndr_10b_db", "sndr_8b_db"))


def figures_of_merit(spec):
    """Walden and Schreier figures of each mode from SNDR and power at typical."""
    sndr = model_figures(spec)
    power = power_figures(spec)
    result = {}
    for index, (mode, rate) in enumerate((("10b", 1e6), ("8b", 2e6))):
        total_w = sum(values[index] for values in power.values()) * 1e-6
        walden, schreier = fft.figures_of_merit(sndr[f"sndr_{mode}_db"], rate, total_w)
        result[f"walden_{mode}_fj"] = walden
        result[f"schreier_{mode}_db"] = schreier
    return result


def plot_static(spec, out, run):
    levels, codes = static_levels(spec)
    slope, intercept, _ = endpoint.endpoint_fit(levels, codes)
    error = codes - (intercept + slope * levels)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(levels, codes, "o-")
    top.plot(levels, 512 + levels * 1024 / 2.4, ":", color="grey", label="ideal")
    top.set_ylabel("code")
    top.legend()
    bottom.stem(levels, error)
    bottom.axhline(1.5, color="red", linestyle="--")
    bottom.axhline(-1.5, color="red", linestyle="--")
    bottom.set_ylabel("error after endpoint fit (LSB)")
    bottom.set_xlabel("differential input (V)")
    top.set_title(f"Static transfer, 10-bit mode, tt (transistors)\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_spectra(spec, out, run):
    figure, axes = plt.subplots(2, 1, figsize=(6, 5))
    for axis, (mode, bits, rate) in zip(axes, (("10b", 10, 1e6), ("8b", 8, 2e6))):
        codes = fft.read_codes(spec / "model" / "tt" / f"codes_{mode}.txt", 4096)
        result = fft.analyse(codes, bits, rate)
        power = power_spectrum(codes)
        power_dbfs = 10 * np.log10(np.maximum(power, 1e-30) / ((2 ** (bits - 1)) ** 2 / 2))
        frequency = np.arange(power.size) * rate / 4096 / 1e3
        axis.plot(frequency[1:], power_dbfs[1:], linewidth=0.6)
        axis.set_ylim(-140, 5)
        axis.set_ylabel("dBFS")
        axis.set_title(f"{bits}-bit mode at {rate / 1e6:g} MS/s: SNDR {result['sndr_db']:.1f} dB, "
                       f"SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    axes[1].set_xlabel("frequency (kHz)")
    figure.suptitle(f"Model spectra, 4096 points, -1 dBFS, tt\n{run}", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.92))
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_delay(spec, out, run):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        cms, delays = comparator_delays(spec, corner)
        axis.plot(cms, delays, "o-", label=corner)
    axis.axhline(6, color="red", linestyle="--", label="limit")
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("delay at 0.5 mV (ns)")
    axis.set_title(f"Comparator decision, 10-bit pair (extracted)\n{run}", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_power(spec, out, run):
    blocks = power_figures(spec)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    bottom = np.zeros(2)
    labels = {"core": "switches and comparator (VDDA)", "array": "arrays and drivers (VREF)",
              "logic": "logic (routed)"}
    for block, values in blocks.items():
        axis.bar(["10-bit, 1 MS/s", "8-bit, 2 MS/s"], values, bottom=bottom, label=labels[block])
        bottom += values
    axis.set_ylim(0, bottom.max() * 1.4)
    axis.set_ylabel("power (uW)")
    axis.set_title(f"Power by block at tt\n{run}", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run, for example build/signoff/scira/spec")
    parser.add_argument("--run", required=True, help="the run's name, printed under each title")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the pictures")
    args = parser.parse_args(argv)
    plots = {"datasheet_static.png": plot_static, "datasheet_spectra.png": plot_spectra,
             "datasheet_comparator_delay.png": plot_delay, "datasheet_power.png": plot_power}
    try:
        for name, value in figures_of_merit(args.spec).items():
            print(f"{name} = {value:.4g}")
        for name, plot in plots.items():
            print(f"drawing {name}")
            plot(args.spec, args.out / name, args.run)
    except (PlotError, fft.FftError, endpoint.TransferError) as err:
        print(f"datasheet_plots: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
