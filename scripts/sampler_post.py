#!/usr/bin/env python3
"""Held-sample SFDR and device stress of the sampler bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import RecordError, read_table  # noqa: E402
from spectrum import SpectrumError, power_spectrum, sfdr_db, signal_bin, sndr_db  # noqa: E402
from stress import device_stress, read_devices, worst  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "scira_bootstrap.spice"
CELL = "scira_bootstrap"
SIDES = ("p", "n")
RECORD = "sampler_samples.txt"
NODES = "sampler_nodes.txt"
COLUMNS = ["sample_index", "diff_v"]
SAMPLES = 64
CYCLES = 31


def load_samples(path):
    """Read the held differential samples that the deck wrote with wrdata."""
    table = read_table(path, COLUMNS, rows=SAMPLES)
    if not np.array_equal(table[:, 0], np.arange(SAMPLES)):
        raise RecordError(f"{path}: sample indices are not 0 to {SAMPLES - 1} in order")
    return table[:, 1]


def figures(samples):
    """SFDR and SNDR of the record, checked to hold the deck's coherent tone."""
    found = signal_bin(power_spectrum(samples))
    if found != CYCLES:
        raise RecordError(f"the largest tone is in bin {found}, not in bin {CYCLES} where the deck puts its input")
    return {"sfdr_db": sfdr_db(samples, CYCLES), "sndr_db": sndr_db(samples, CYCLES)}


def load_nodes(path):
    """Read the switches' node voltages, one column per side and net."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing: the deck wrote no record")
    with path.open() as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise RecordError(f"{path}: the first column is not time")
    table = read_table(path, names, min_rows=100)
    return {name: table[:, index] for index, name in enumerate(names)}


def stress_figures(nodes, netlist=NETLIST):
    """Largest terminal voltages over both switches' devices.

    The boosted gate's voltage to the substrate is no figure here: it may
    exceed the rule while the switch is on, and gate_off_max_v shows that the
    gate is low while the switch is off.
    """
    _, devices = read_devices(netlist, CELL)
    rows = []
    gate_off = -np.inf
    for side in SIDES:
        voltage = {}
        for name, wave in nodes.items():
            if name.startswith(side + "_"):
                voltage[name[len(side) + 1:]] = wave
        lowered = [(f"{side}.{name}", kind, *(net.lower() for net in nets)) for name, kind, *nets in devices]
        rows += device_stress(lowered, voltage)
        off = (voltage["sample"] < 0.1) & (voltage["sd"] < 0.1)
        if not np.any(off):
            raise RecordError(f"switch {side} is never off in the record")
        gate_off = max(gate_off, float(np.max(voltage["gate"][off])))
    result = {}
    for key in ("vgs", "vgd", "vds"):
        row = worst(rows, key)
        print(f"sampler_post: largest abs(V{key[1:]}) {row[key]:.3f} V at {row['device']}")
        result[f"max_{key}_v"] = row[key]
    row = worst(rows, "body")
    print(f"sampler_post: largest junction forward bias {row['body']:.3f} V at {row['device']}")
    result["stress_v"] = max(result["max_vgs_v"], result["max_vgd_v"], result["max_vds_v"])
    result["max_vbs_v"] = row["body"]
    result["gate_off_max_v"] = gate_off
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST), help="schematic netlist of the switch")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    path = folder / RECORD
    print(f"sampler_post: reading {path}")
    try:
        samples = load_samples(path)
        result = figures(samples)
        print(f"sampler_post: reading {folder / NODES}")
        result.update(stress_figures(load_nodes(folder / NODES), args.netlist))
    except (RecordError, SpectrumError) as err:
        print(f"sampler_post: error: {err}", file=sys.stderr)
        return 1
    print(f"sampler_post: {samples.size} samples, {np.ptp(samples):.4f} V peak to peak")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
