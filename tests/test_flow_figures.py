import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def corner_text(corner, setup, hold, antennas=0):
    return f"corner = {corner}\nantenna_nets = {antennas}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


def run(tmp_path, capsys, drc=None, metrics=None, slow=None, fast=None):
    """figures.main on the cases given, and on the four-violation report with its metrics otherwise."""
    paths = {
        "drc": CASES / "route_drc_four.rpt",
        "metrics": CASES / "route_metrics_four.json",
    }
    for name, text in (("drc", drc), ("metrics", metrics)):
        if text is not None:
            paths[name] = tmp_path / name
            paths[name].write_text(text)
    for name, text in (("slow", slow), ("fast", fast)):
        paths[name] = tmp_path / f"{name}.txt"
        if text is not None:
            paths[name].write_text(text)
    code = figures.main([f"--{name}={path}" for name, path in paths.items()])
    printed = capsys.readouterr().out
    return code, [tuple(line.split(" = ")) for line in printed.splitlines()]


def test_known_figures_in_their_order(tmp_path, capsys):
    # Four routing violations and one antenna net make five. Each slack keeps its corner, kind and sign.
    code, lines = run(tmp_path, capsys, slow=corner_text("slow", 1.25, 0.5, 1), fast=corner_text("fast", 2.0, -0.125, 1))
    assert code == 0
    assert lines == [
        ("violations", "5"),
        ("setup_slack_slow_ns", "1.2500"),
        ("hold_slack_slow_ns", "0.5000"),
        ("setup_slack_fast_ns", "2.0000"),
        ("hold_slack_fast_ns", "-0.1250"),
    ]


def test_clean_routing_reads_zero(tmp_path, capsys):
    # The router leaves its report empty when nothing is left.
    code, lines = run(tmp_path, capsys, drc="", metrics='{"detailedroute__route__drc_errors": 0}',
                      slow=corner_text("slow", 1.0, 0.25), fast=corner_text("fast", 1.5, 0.075))
    assert code == 0
    assert lines[0] == ("violations", "0")


def test_route_violations_counts_each_entry():
    report = (CASES / "route_drc_four.rpt").read_text()
    assert figures.route_violations(report) == 4
    assert figures.route_violations(report + report) == 8


def test_last_count_of_the_router_is_taken():
    # The cases' first pass left five violations and the last four.
    assert figures.route_metric((CASES / "route_metrics_four.json").read_text()) == 4


@pytest.mark.parametrize("slow, fast", [(0, 2), (2, 0)])
def test_antenna_counts_that_differ_fail_in_either_order(tmp_path, capsys, slow, fast):
    code, lines = run(tmp_path, capsys, slow=corner_text("slow", 1, 1, slow), fast=corner_text("fast", 1, 1, fast))
    assert code != 0 and lines == []


def test_report_and_router_count_that_differ_fail(tmp_path, capsys):
    code, lines = run(tmp_path, capsys, drc="", slow=corner_text("slow", 1, 1), fast=corner_text("fast", 1, 1))
    assert code != 0 and lines == []


def test_swapped_corners_fail(tmp_path, capsys):
    code, lines = run(tmp_path, capsys, slow=corner_text("fast", 1, 1), fast=corner_text("slow", 1, 1))
    assert code != 0 and lines == []


@pytest.mark.parametrize("slow", [
    None,
    "",
    "corner = slow\nantenna_nets = 0\nsetup_slack_ns = 1.0\n",
    corner_text("slow", "1.0ns", 0.5),
    corner_text("slow", 1e30, 0.5),
    corner_text("slow", "INF", 0.5),
    corner_text("slow", 1.0, 0.5, -1),
    corner_text("slow", 1.0, 0.5) + "setup_slack_ns = 2.0\n",
    corner_text("slow", 1.0, 0.5) + "worst slack max 1.0\n",
], ids=["missing", "empty", "no_hold", "unit", "untimed", "infinite", "negative_count", "twice", "stray_line"])
def test_bad_corner_figures_fail(tmp_path, capsys, slow):
    code, lines = run(tmp_path, capsys, slow=slow, fast=corner_text("fast", 1, 1))
    assert code != 0 and lines == []


@pytest.mark.parametrize("drc, metrics", [
    ("violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1, 2) - (3, 4) on Layer Metal2\nrouting ended early\n", None),
    ("\tsrcs: net:a net:b\n", None),
    (None, '{"detailedroute__route__drc_errors__iter:0": 4}'),
    (None, '{"detailedroute__route__drc_errors": "4"}'),
    (None, '{"detailedroute__route__drc_errors": -1}'),
    (None, "detailedroute__route__drc_errors 4"),
], ids=["stray_line", "no_type", "no_final_count", "text_count", "negative_count", "not_json"])
def test_bad_routing_reports_fail(tmp_path, capsys, drc, metrics):
    code, lines = run(tmp_path, capsys, drc=drc, metrics=metrics,
                      slow=corner_text("slow", 1, 1), fast=corner_text("fast", 1, 1))
    assert code != 0 and lines == []


def test_missing_drc_report_fails(tmp_path, capsys):
    (tmp_path / "slow.txt").write_text(corner_text("slow", 1, 1))
    (tmp_path / "fast.txt").write_text(corner_text("fast", 1, 1))
    code = figures.main([f"--drc={tmp_path / 'none.rpt'}", f"--metrics={CASES / 'route_metrics_four.json'}",
                         f"--slow={tmp_path / 'slow.txt'}", f"--fast={tmp_path / 'fast.txt'}"])
    assert code != 0 and capsys.readouterr().out == ""
