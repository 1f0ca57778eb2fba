"""OpenROAD flow report tests."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_report.py"
CASES = ROOT / "tests" / "cases"
STEM = Path("sky130hd/scira_ctrl/base")


def make_flow(folder, slow=None, fast=None, route=None):
    """Lay out a flow folder from the case files, each optionally rewritten."""
    logs = folder / "logs" / STEM
    reports = folder / "reports" / STEM
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for case, target, text in (
        ("flow_route.json", logs / "5_2_route.json", route),
        ("flow_slow.rpt", reports / "scira_slow.rpt", slow),
        ("flow_fast.rpt", reports / "scira_fast.rpt", fast),
    ):
        if text is None:
            shutil.copy(CASES / case, target)
        elif text is not False:
            target.write_text(text)
    return folder


def case(name):
    return (CASES / name).read_text()


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--flow", str(folder)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def paths(text, check):
    """Header, the section's paths and the rest of a corner report."""
    head, rest = text.split(f"== {check}\n")
    body, _, tail = rest.partition("\n== ")
    blocks = ["Startpoint" + block for block in body.split("Startpoint")[1:]]
    return head + f"== {check}\n", blocks, ("\n== " + tail) if tail else ""


def test_known_figures(tmp_path):
    values = figures(run(make_flow(tmp_path)))
    assert values == {"route_violations": 0, "setup_slack_ns": 5.06, "hold_slack_ns": 0.143}


def test_route_count(tmp_path):
    route = case("flow_route.json").replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 3')
    assert figures(run(make_flow(tmp_path, route=route)))["route_violations"] == 3


def test_negative_slack_is_read_negative(tmp_path):
    slow = case("flow_slow.rpt").replace("5.060   slack (MET)", "-1.250   slack (VIOLATED)")
    fast = case("flow_fast.rpt").replace("0.143   slack (MET)", "-0.031   slack (VIOLATED)")
    values = figures(run(make_flow(tmp_path, slow=slow, fast=fast)))
    assert values["setup_slack_ns"] == -1.25
    assert values["hold_slack_ns"] == -0.031


def test_worst_path_in_either_order(tmp_path):
    for index, order in enumerate((1, -1)):
        head, blocks, tail = paths(case("flow_slow.rpt"), "setup")
        slow = head + "".join(blocks[::order]) + tail
        head, blocks, tail = paths(case("flow_fast.rpt"), "hold")
        fast = head + "".join(blocks[::order]) + tail
        values = figures(run(make_flow(tmp_path / str(index), slow=slow, fast=fast)))
        assert values["setup_slack_ns"] == 5.06
        assert values["hold_slack_ns"] == 0.143


def test_each_figure_from_its_own_corner(tmp_path):
    # The slow report's hold path and the fast report's setup path are decoys
    slow = case("flow_slow.rpt").replace("0.223   slack (MET)", "0.001   slack (MET)")
    fast = case("flow_fast.rpt").replace("21.878   slack (MET)", "0.002   slack (MET)")
    values = figures(run(make_flow(tmp_path, slow=slow, fast=fast)))
    assert values["setup_slack_ns"] == 5.06
    assert values["hold_slack_ns"] == 0.143


def test_missing_reports_fail(tmp_path):
    for index, missing in enumerate(("slow", "fast", "route")):
        result = run(make_flow(tmp_path / str(index), **{missing: False}))
        assert result.returncode != 0
        assert "missing" in result.stderr


def test_missing_or_empty_section_fails(tmp_path):
    head, _, _ = paths(case("flow_fast.rpt"), "hold")
    assert run(make_flow(tmp_path / "a", fast=head.replace("== hold\n", ""))).returncode != 0
    assert run(make_flow(tmp_path / "b", fast=head + "No paths found.\n")).returncode != 0
    slow = case("flow_slow.rpt").replace("== setup", "== other")
    assert run(make_flow(tmp_path / "c", slow=slow)).returncode != 0


def test_garbled_input_fails(tmp_path):
    slow = case("flow_slow.rpt").replace("5.060   slack (MET)", "5.0x0   slack (MET)")
    assert run(make_flow(tmp_path / "a", slow=slow)).returncode != 0
    fast = case("flow_fast.rpt").replace("0.143   slack (MET)", "-0.143   slack (MET)")
    assert run(make_flow(tmp_path / "b", fast=fast)).returncode != 0
    assert run(make_flow(tmp_path / "c", fast=case("flow_slow.rpt"))).returncode != 0
    route = case("flow_route.json").replace('"detailedroute__route__drc_errors": 0,', "")
    assert run(make_flow(tmp_path / "d", route=route)).returncode != 0
    assert run(make_flow(tmp_path / "e", route="{")).returncode != 0
