"""Bench decks for command benches, and their ngspice runs."""

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# Simulator settings of every run, as the sign-off runs use them
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE)
ENDC = re.compile(r"^\s*\.endc\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
PROBE = re.compile(r"\b(x\w+)\.(x\w+)\.(\w+)\b", re.IGNORECASE)
COSIM_IMAGE = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.IGNORECASE)


class DeckError(RuntimeError):
    """Raised when a deck cannot be assembled or its run fails."""


def subckt_names(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def flat_nets(text):
    """Every net and instance token of a netlist, in lower case."""
    return {word.lower() for line in text.splitlines() if not line.startswith("*") for word in line.split()}


def included_path(word, folder):
    name = word.strip("'\"")
    name = name.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = Path(name)
    return path if path.is_absolute() else (folder / path).resolve()


def is_kit_file(path):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    return str(path).startswith(kit.rstrip("/") + "/") or "libs.tech" in path.parts or "libs.ref" in path.parts


def expand(path, cells, depth=0):
    """Deck lines with its own includes inlined and its cell and kit includes dropped.

    A file is dropped when the sign-off netlist defines every subcircuit in
    it, or when it belongs to the kit. Other included files (the harness, the
    record, the top level) are inlined.
    """
    if depth > 8:
        raise DeckError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if re.match(r"^\s*\.lib\s", line, re.IGNORECASE):
            continue
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = included_path(match.group(1), path.parent)
        if is_kit_file(target):
            continue
        if not target.is_file():
            raise DeckError(f"{path}: included file {target} is missing")
        defined = subckt_names(target.read_text())
        if defined and defined <= cells:
            continue
        lines.append(f"* from {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")
        lines += expand(target, cells, depth + 1)
    return lines


def set_params(lines, values):
    """Give new values to parameters of the deck's .param lines."""
    left = dict(values)
    result = []
    for line in lines:
        if PARAM.match(line):
            for name in list(left):
                pattern = re.compile(rf"(\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|\S+)", re.IGNORECASE)
                if pattern.search(line):
                    line = pattern.sub(lambda m, n=name: m.group(1) + str(left[n]), line, count=1)
                    del left[name]
        result.append(line)
    if left:
        raise DeckError(f"the deck has no .param for {', '.join(sorted(left))}")
    return result


def replace_control(lines, control_lines):
    """Drop every .control block and put the given one in place of the first."""
    result = []
    inside = False
    placed = False
    for line in lines:
        if CONTROL.match(line):
            inside = True
            if not placed:
                result += control_lines
                placed = True
            continue
        if inside:
            inside = not ENDC.match(line)
            continue
        result.append(line)
    if not placed:
        raise DeckError("the deck has no .control block to replace")
    return result


def rename_probes(lines, netlist_text):
    """Point schematic probes such as xcore.xcmp.xp at the extracted net xcore.xcmp_xp.

    A command bench gets no net renaming from sign-off. A probe is renamed
    only when the netlist has the flattened net and no instance of that name.
    """
    tokens = flat_nets(netlist_text)

    def flatten(match):
        top, inner, net = match.groups()
        joined = f"{inner}_{net}"
        if joined.lower() in tokens and inner.lower() not in tokens:
            return f"{top}.{joined}"
        return match.group(0)

    return [PROBE.sub(flatten, line) for line in lines]


def assemble(deck, header, netlist, params=None, control=None, root=ROOT):
    """Deck text for ngspice with the sign-off header and netlist in place of .lib and cells.

    The header's .param lines are repeated at the end, so that the corner's
    supply and reference win over the deck's own defaults.
    """
    header = Path(header)
    netlist = Path(netlist)
    for path in (header, netlist):
        if not path.is_file():
            raise DeckError(f"{path} is missing")
    netlist_text = netlist.read_text()
    cells = subckt_names(netlist_text)
    lines = expand(Path(deck).resolve(), cells)
    if not lines or not lines[0].startswith("*"):
        raise DeckError(f"{deck}: the first line is no title")
    if params:
        lines = set_params(lines, params)
    if control is not None:
        lines = replace_control(lines, expand(Path(control).resolve(), cells))
    lines = rename_probes(lines, netlist_text)
    lines = [line.replace("$ROOT", str(root)) for line in lines]

    # put the corner's models first and its parameters last
    corner = [line for line in header.read_text().splitlines() if PARAM.match(line)]
    body = [line for line in lines[1:] if not END.match(line)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + corner + [".end"]) + "\n"


def localise_cosim(text, folder):
    """Copy each co-simulation image into the run folder and name it there.

    ngspice lowercases a .model line, quoted arguments too, so an absolute
    path with a capital letter in it would not be found. Returns the text.
    """
    count = 0

    def copy(match):
        nonlocal count
        image = Path(match.group(2))
        if not image.is_file():
            raise DeckError(f"the co-simulation image {image} is missing")
        local = f"cosim_{count}.vvp"
        count += 1
        shutil.copyfile(image, Path(folder) / local)
        return f"{match.group(1)}./{local}{match.group(3)}"

    return COSIM_IMAGE.sub(copy, text)


def run(text, folder, name, log=print):
    """Run one deck in its own folder and return (log text, CPU seconds).

    The run fails on a non-zero exit or on an error line in its log. The CPU
    time is the run's own, so that runs started side by side count apart.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(localise_cosim(text, folder))
    log_path = folder / f"{name}.log"
    log(f"running {name} in {folder}")
    wall = time.monotonic()
    with log_path.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    spent = usage.ru_utime + usage.ru_stime
    output = log_path.read_text(errors="replace")
    log(f"{name}: {spent:.1f} CPU s, {time.monotonic() - wall:.1f} s of wall time")
    if process.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {process.returncode}, see {log_path}")
    bad = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise DeckError(f"{name}: {bad[0].strip()} (see {log_path})")
    return output, spent
