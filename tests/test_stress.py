"""Device stress tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from records import RecordError  # noqa: E402
from stress import device_stress, read_devices, worst  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "stress_switch.spice"
TIME = np.linspace(0.0, 1e-6, 101)


def pulse(low, high, start=40, stop=60):
    wave = np.full(TIME.size, float(low))
    wave[start:stop] = high
    return wave


def test_netlist_gives_ports_and_mosfets_only():
    print("reading the two-device case netlist")
    ports, devices = read_devices(CASE, "scira_bootstrap")
    assert ports == ["VIN", "VOUT", "SAMPLE", "VDDA", "VSS"]
    assert devices == [
        ("XMSW", 1, "VIN", "GATE", "VOUT", "VSS"),
        ("XMSD", -1, "SD", "SAMPLE", "VDDA", "VDDA"),
    ]


def test_known_terminal_voltages():
    print("NMOS with its gate pulsed to 2.0 V over a 0.1 V source and a 0 V drain")
    devices = [("m1", 1, "d", "g", "s", "b")]
    voltage = {"d": pulse(0.0, 0.0), "g": pulse(0.0, 2.0), "s": pulse(0.1, 0.1), "b": pulse(0.0, 0.0)}
    (row,) = device_stress(devices, voltage)
    assert row["vgs"] == pytest.approx(1.9)
    assert row["vgd"] == pytest.approx(2.0)
    assert row["vds"] == pytest.approx(0.1)
    assert row["body"] == pytest.approx(0.0)


def test_body_bias_sign_follows_the_device_kind():
    print("forward bias of 0.2 V on an NMOS drain and 0.3 V on a PMOS source")
    voltage = {"lo": pulse(0.0, -0.2), "hi": pulse(1.8, 1.8), "top": pulse(1.8, 2.1), "zero": pulse(0.0, 0.0)}
    nmos = ("mn", 1, "lo", "zero", "zero", "zero")
    pmos = ("mp", -1, "hi", "zero", "top", "hi")
    rows = device_stress([nmos, pmos], voltage)
    assert rows[0]["body"] == pytest.approx(0.2)
    assert rows[1]["body"] == pytest.approx(0.3)
    reverse = device_stress([("mr", 1, "hi", "zero", "hi", "zero")], voltage)
    assert reverse[0]["body"] == pytest.approx(-1.8)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_larger_in_either_order(order):
    rows = [{"device": "a", "vgs": 1.2}, {"device": "b", "vgs": 1.9}]
    rows = [rows[i] for i in order]
    print(f"rows in order {order}")
    assert worst(rows, "vgs")["device"] == "b"


def test_missing_net_fails():
    print("a device net that the record lacks")
    with pytest.raises(RecordError, match="net g of m1"):
        device_stress([("m1", 1, "d", "g", "s", "b")], {"d": TIME, "s": TIME, "b": TIME})


def test_missing_netlist_or_cell_fails(tmp_path):
    print("no netlist, then a netlist without the cell")
    with pytest.raises(RecordError, match="missing"):
        read_devices(tmp_path / "none.spice", "scira_bootstrap")
    with pytest.raises(RecordError, match="no subcircuit"):
        read_devices(CASE, "scira_comparator")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt scira_bootstrap A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(RecordError, match="no MOSFET"):
        read_devices(empty, "scira_bootstrap")


def test_worst_of_nothing_fails():
    with pytest.raises(RecordError):
        worst([], "vgs")
