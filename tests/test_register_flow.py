"""Figure reader of the register's flow on known slack reports and route metrics."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "logic" / "flow" / "flow_figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

ROUTE_ZERO = '{"detailedroute__route__drc_errors__iter:0": 7, "detailedroute__route__drc_errors": 0}'


def slack_text(slow, fast):
    return "".join(f"corner {name} setup_slack_ns {setup} hold_slack_ns {hold}\n"
                   for name, (setup, hold) in (("slow", slow), ("fast", fast)))


def figures_of(tmp_path, slack, route, capsys):
    slack_path, route_path = tmp_path / "slack.rpt", tmp_path / "route.json"
    slack_path.write_text(slack)
    route_path.write_text(route)
    code = flow_figures.main(slack_path, route_path)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return code, printed


def test_known_report(capsys):
    """The committed report and metrics give the worst corner of each slack and the final route count."""
    code = flow_figures.main(CASES / "register_slack.rpt", CASES / "register_route.json")
    out = capsys.readouterr().out
    assert code == 0
    assert "setup_slack_ns = 14.3593" in out
    assert "hold_slack_ns = 0.1985" in out
    assert "route_violations = 3" in out


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((2.5, 0.8), (5.0, 0.4), 2.5, 0.4),
    ((5.0, 0.4), (2.5, 0.8), 2.5, 0.4),
    ((-1.25, 0.3), (3.0, -0.05), -1.25, -0.05),
])
def test_worst_of_both_corners(tmp_path, capsys, slow, fast, setup, hold):
    """Each figure is the lower corner whichever corner holds it, and negative slack keeps its sign."""
    code, printed = figures_of(tmp_path, slack_text(slow, fast), ROUTE_ZERO, capsys)
    assert code == 0
    assert printed == {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": 0}


def test_garbled_report_fails(capsys):
    code = flow_figures.main(CASES / "register_slack_garbled.rpt", CASES / "register_route.json")
    assert code != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("slack", [
    "corner slow setup_slack_ns 1.0 hold_slack_ns 0.5\n",
    slack_text((1.0, 0.5), (2.0, 0.6)) + "corner fast setup_slack_ns 3.0 hold_slack_ns 0.7\n",
    slack_text((1.0, 0.5), (2.0, 0.6)).replace("slow", "typical"),
    slack_text((1.0, 0.5), (2.0, 0.6)) + "worst slack max 1.00\n",
    "",
])
def test_incomplete_report_fails(tmp_path, capsys, slack):
    """A missing or doubled corner, a foreign line or an empty report gives no figures."""
    code, printed = figures_of(tmp_path, slack, ROUTE_ZERO, capsys)
    assert code != 0
    assert printed == {}


@pytest.mark.parametrize("route", [
    "{}",
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 2.5}',
    '{"detailedroute__route__drc_errors": 0',
])
def test_garbled_route_metrics_fail(tmp_path, capsys, route):
    code, printed = figures_of(tmp_path, slack_text((1.0, 0.5), (2.0, 0.6)), route, capsys)
    assert code != 0
    assert printed == {}


def test_missing_reports_fail(tmp_path, capsys):
    assert flow_figures.main(tmp_path / "absent.rpt", CASES / "register_route.json") != 0
    assert flow_figures.main(CASES / "register_slack.rpt", tmp_path / "absent.json") != 0
    assert " = " not in capsys.readouterr().out
