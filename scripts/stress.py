"""Terminal voltages of a block's transistors over a transient."""

import re
from pathlib import Path

import numpy as np

from records import RecordError

MOS_MODEL = re.compile(r"sky130_fd_pr__([np])fet_\w+")


def read_devices(netlist, cell):
    """MOSFETs of one subcircuit: name, kind (1 NMOS, -1 PMOS), drain, gate, source, body.

    Also returns the subcircuit's port names in order.
    """
    path = Path(netlist)
    if not path.is_file():
        raise RecordError(f"{path} is missing: no netlist to read the devices from")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = None
    devices = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            continue
        if ports is None:
            continue
        if words[0].lower().startswith(".ends"):
            break
        if words[0][0] in "xXmM" and len(words) > 5:
            match = MOS_MODEL.fullmatch(words[5])
            if match:
                kind = 1 if match.group(1) == "n" else -1
                devices.append((words[0], kind, *words[1:5]))
    if ports is None:
        raise RecordError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise RecordError(f"{path}: subcircuit {cell} holds no MOSFET")
    return ports, devices


def device_stress(devices, voltage):
    """Largest abs(Vgs), abs(Vgd), abs(Vds) and junction forward bias of each device.

    `voltage` maps a net name to its waveform. The forward bias is that of the
    worse of the two junctions, positive when forward.
    """
    rows = []
    for name, kind, drain, gate, source, body in devices:
        try:
            d, g, s, b = (voltage[net] for net in (drain, gate, source, body))
        except KeyError as err:
            raise RecordError(f"net {err.args[0]} of {name} is not in the record") from err
        rows.append(
            {
                "device": name,
                "vgs": float(np.max(np.abs(g - s))),
                "vgd": float(np.max(np.abs(g - d))),
                "vds": float(np.max(np.abs(d - s))),
                "body": float(max(np.max(kind * (b - s)), np.max(kind * (b - d)))),
            }
        )
    return rows


def worst(rows, key):
    """The row with the largest value of one figure."""
    if not rows:
        raise RecordError("no device to judge")
    return max(rows, key=lambda row: row[key])
