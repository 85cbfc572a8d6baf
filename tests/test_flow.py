import shutil
from pathlib import Path

import pytest

from shaflash import flow
from shaflash.flow import ReportError


CASES = Path(__file__).parent / "cases"
ROUTED = CASES / "flow_routed"


@pytest.fixture
def reports(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(ROUTED, folder)
    return folder


def test_routed_figures():
    values = flow.results(ROUTED)
    assert values["slack_slow_ns"] == pytest.approx(0.1375)
    assert values["slack_fast_ns"] == pytest.approx(-0.0625)
    assert values["violations"] == 2
    assert values["route_markers"] == 0
    assert values["power_mw"] == pytest.approx(1.0)
    assert values["internal_mw"] == pytest.approx(0.6)
    assert values["switching_mw"] == pytest.approx(0.4)
    assert values["leakage_uw"] == pytest.approx(0.015)
    assert values["leakage_fast_ua"] == pytest.approx(39e-6 / 1.95 * 1e6)


@pytest.mark.parametrize("setup, hold", [(0.5, 0.25), (0.25, 0.5)])
def test_worst_of_setup_and_hold(reports, setup, hold):
    (reports / "shaflash_figures.rpt").write_text(
        f"slack slow max {setup}\nslack slow min {hold}\nslack fast max 3\nslack fast min 2\n"
        "antenna_nets 0\nclock_gates 1\n")
    assert flow.results(reports)["slack_slow_ns"] == pytest.approx(0.25)
    assert flow.results(reports)["slack_fast_ns"] == pytest.approx(2.0)


def test_route_markers_add_to_antenna_nets(reports):
    shutil.copy(CASES / "flow_route_markers.rpt", reports / "5_route_drc.rpt")
    values = flow.results(reports)
    assert values["route_markers"] == 3
    assert values["violations"] == 5


@pytest.mark.parametrize("name", ["shaflash_figures.rpt", "5_route_drc.rpt", "shaflash_power_typical.rpt",
                                  "shaflash_power_fast.rpt"])
def test_missing_report_fails(reports, name, capsys):
    (reports / name).unlink()
    with pytest.raises(ReportError):
        flow.results(reports)
    assert flow.main(["flow", str(reports)]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_figures_fail(reports):
    shutil.copy(CASES / "flow_garbled_figures.rpt", reports / "shaflash_figures.rpt")
    with pytest.raises(ReportError):
        flow.results(reports)


def test_missing_corner_fails(reports):
    (reports / "shaflash_figures.rpt").write_text("slack slow max 1\nslack slow min 1\nantenna_nets 0\nclock_gates 1\n")
    with pytest.raises(ReportError):
        flow.results(reports)


def test_power_without_total_fails(reports):
    shutil.copy(CASES / "flow_power_no_total.rpt", reports / "shaflash_power_typical.rpt")
    with pytest.raises(ReportError):
        flow.results(reports)


def test_slack_not_a_number_fails(reports):
    text = (reports / "shaflash_figures.rpt").read_text().replace("2.25", "nan")
    (reports / "shaflash_figures.rpt").write_text(text)
    with pytest.raises(ReportError):
        flow.results(reports)


def test_main_prints_named_figures(capsys):
    assert flow.main(["flow", str(ROUTED)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["violations"]) == 2
    assert float(lines["slack_slow_ns"]) == pytest.approx(0.1375)
    assert float(lines["power_mw"]) == pytest.approx(1.0)
