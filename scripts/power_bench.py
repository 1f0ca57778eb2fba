#!/usr/bin/env python3
"""SCIRA power in each mode, analog part and routed logic."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_deck  # noqa: E402
from records import RecordError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "power.sp"

# conversion time of each mode, in us, so that uW times it gives pJ
CONVERSION_US = {"10b": 1.0, "8b": 0.5}

ANALOG = ("pa10", "pr10", "pa8", "pr8", "mode8_seen")
LOGIC = ("logic_10b_uw", "logic_8b_uw")
# ngspice's meas lines carry their window after the value
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s+from=.*)?\s*$")


def read_figures(text, names, source):
    """The named 'name = number' figures of a log, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError as err:
            raise RecordError(f"{source}: unreadable figure line '{line.strip()}'") from err
        if name in found:
            raise RecordError(f"{source}: {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{source}: no line gives {', '.join(missing)}")
    return found


def power_table(analog, logic):
    """Power by block and mode in uW, the totals, energies and the 8-bit share.

    The analog figures are the deck's average powers in W; the logic's are in uW.
    """
    if analog["mode8_seen"] < 0.5:
        raise RecordError("the power run never reached 8-bit mode (DMODE low at its end)")
    table = {
        "core_10b_uw": analog["pa10"] * 1e6,
        "array_10b_uw": analog["pr10"] * 1e6,
        "core_8b_uw": analog["pa8"] * 1e6,
        "array_8b_uw": analog["pr8"] * 1e6,
        "logic_10b_uw": logic["logic_10b_uw"],
        "logic_8b_uw": logic["logic_8b_uw"],
    }
    for name, value in table.items():
        if not value > 0:
            raise RecordError(f"{name} is {value:g}, but every block draws power")
    for mode in CONVERSION_US:
        total = table[f"core_{mode}_uw"] + table[f"array_{mode}_uw"] + table[f"logic_{mode}_uw"]
        table[f"analog_{mode}_uw"] = table[f"core_{mode}_uw"] + table[f"array_{mode}_uw"]
        table[f"total_{mode}_uw"] = total
        table[f"energy_{mode}_pj"] = total * CONVERSION_US[mode]
    table["energy_ratio_pct"] = 100 * table["energy_8b_pj"] / table["energy_10b_pj"]
    return table


def run_analog(folder):
    """Run the power deck on the sign-off netlist and return its log."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RecordError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run this as a command bench")
    text = bench_deck.assemble(DECK, header, netlist)
    output, _ = bench_deck.run(text, folder, "power")
    return output


def run_logic(folder):
    """Run the routed logic's power script and return its log."""
    command = [sys.executable, str(ROOT / "scripts" / "logic_power.py"), "--out", str(folder)]
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "logic_power.log"
    print(f"running the logic power script, log in {log}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"logic_power.py exited with {result.returncode}, see {log}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--analog-log", help="read this power deck log in place of running the deck")
    parser.add_argument("--logic-log", help="read this logic power log in place of running the script")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "power"))
    try:
        if args.analog_log:
            analog_text = Path(args.analog_log).read_text() if Path(args.analog_log).is_file() else None
            if analog_text is None:
                raise RecordError(f"{args.analog_log} is missing")
        else:
            analog_text = run_analog(folder / "analog")
        if args.logic_log:
            logic_text = Path(args.logic_log).read_text() if Path(args.logic_log).is_file() else None
            if logic_text is None:
                raise RecordError(f"{args.logic_log} is missing")
        else:
            logic_text = run_logic(folder / "logic")
        analog = read_figures(analog_text, ANALOG, "power deck")
        logic = read_figures(logic_text, LOGIC, "logic power")
        table = power_table(analog, logic)
    except (RecordError, bench_deck.DeckError) as err:
        print(f"power_bench: {err}", file=sys.stderr)
        return 1
    for name, value in table.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
