#!/usr/bin/env python3
"""Power and energy per conversion of the routed conversion control."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/sky130hd/scira_ctrl/base"
TYPICAL = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TESTBENCH = ROOT / "flow/tb_activity.sv"
SDC = ROOT / "flow/constraint.sdc"
STA_SCRIPT = ROOT / "flow/logic_power.tcl"

# Conversion length in each mode, and the conversions the testbench records
MODES = {"10b": 1.0, "8b": 0.5}
RECORDED = 16

UNITS = {"Watts": 1.0, "W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9}


class PowerError(Exception):
    pass


def total_power_w(report):
    """Total power in watts from an OpenSTA report_power table."""
    unit = None
    for line in report.splitlines():
        match = re.search(r"Power \((\w+)\)\s*$", line)
        if match:
            if match.group(1) not in UNITS:
                raise PowerError(f"unknown power unit {match.group(1)}")
            unit = UNITS[match.group(1)]
        elif line.startswith("Total") and unit is not None:
            fields = line.split()
            if len(fields) < 5:
                raise PowerError(f"short total line: {line.strip()}")
            try:
                return float(fields[4]) * unit
            except ValueError:
                raise PowerError(f"unreadable total power: {line.strip()}") from None
    if unit is None:
        raise PowerError("no power table in the report")
    raise PowerError("no total line in the power table")


def annotated_pins(report):
    """Pins annotated from the activity file, and those left unannotated."""
    vcd = re.search(r"^vcd\s+(\d+)\s*$", report, re.M)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", report, re.M)
    if not vcd or not missing:
        raise PowerError("no activity annotation summary in the report")
    return int(vcd.group(1)), int(missing.group(1))


def recorded_ns(log):
    """Length of the recorded window from the testbench's log."""
    start = re.search(r"recording (\d+) conversions from ([\d.]+) ns", log)
    end = re.search(r"(\d+) codes seen, (\d+) mode errors, ([\d.]+) ns recorded", log)
    if not start or not end:
        raise PowerError("the activity run did not record a whole window")
    if int(start.group(1)) != RECORDED:
        raise PowerError(f"{start.group(1)} conversions recorded, expected {RECORDED}")
    if int(end.group(1)) < RECORDED:
        raise PowerError(f"only {end.group(1)} codes in the activity run")
    if int(end.group(2)) != 0:
        raise PowerError(f"{end.group(2)} recorded conversions ran in the wrong mode")
    return float(end.group(3)) - float(start.group(2))


def energy_pj(power_uw, conversion_us):
    return power_uw * conversion_us


def run(command, log, env=None):
    print(f"logic_power: {' '.join(str(part) for part in command[:2])} ... > {log.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-10:]
        raise PowerError(f"{command[0]} failed, see {log}:\n" + "\n".join(tail))
    return log.read_text()


def measure(results, out, pdk_root):
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    cells = pdk_root / CELLS
    library = pdk_root / TYPICAL
    for path in (netlist, spef, library, cells / "primitives.v", cells / "sky130_fd_sc_hd.v"):
        if not path.is_file():
            raise PowerError(f"missing input {path}")
    out.mkdir(parents=True, exist_ok=True)

    # Compile the routed netlist with the kit's functional models
    image = out / "tb_activity.vvp"
    run(["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-DUNIT_DELAY=#0",
         "-s", "tb_activity", "-o", str(image), str(netlist), str(TESTBENCH),
         "-l", str(cells / "primitives.v"), "-l", str(cells / "sky130_fd_sc_hd.v")],
        out / "compile.log")

    figures = {}
    for mode, conversion_us in MODES.items():
        # Simulate the mode's conversions and dump their activity
        vcd = out / f"activity_{mode}.vcd"
        arguments = [f"+vcd={vcd}"] + (["+mode8"] if mode == "8b" else [])
        log = run(["vvp", "-n", str(image)] + arguments, out / f"activity_{mode}.log")
        window = recorded_ns(log)
        expected = RECORDED * conversion_us * 1e3
        if abs(window - expected) > 1e-6:
            raise PowerError(f"{mode}: recorded {window:g} ns, expected {expected:g} ns")

        # Weigh the activity with the typical Liberty and the routed parasitics
        env = dict(os.environ, SCIRA_LIB=str(library), SCIRA_NETLIST=str(netlist),
                   SCIRA_SDC=str(SDC), SCIRA_SPEF=str(spef), SCIRA_VCD=str(vcd))
        report = run(["sta", "-no_init", "-exit", str(STA_SCRIPT)], out / f"power_{mode}.log", env)
        annotated, missing = annotated_pins(report)
        if annotated == 0:
            raise PowerError(f"{mode}: no pin took its activity from {vcd.name}")
        print(f"logic_power: {mode}, {annotated} pins annotated, {missing} unannotated")
        power_uw = total_power_w(report) * 1e6
        figures[f"logic_{mode}_uw"] = power_uw
        figures[f"logic_{mode}_pj"] = energy_pj(power_uw, conversion_us)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, default=RESULTS, help="the flow's results folder")
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR or build/logic_power)")
    args = parser.parse_args(argv)
    out = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_power"))
    try:
        if not os.environ.get("PDK_ROOT"):
            raise PowerError("PDK_ROOT is not set")
        figures = measure(args.results, out, Path(os.environ["PDK_ROOT"]))
    except (PowerError, OSError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    for name in ("logic_10b_uw", "logic_8b_uw", "logic_10b_pj", "logic_8b_pj"):
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
