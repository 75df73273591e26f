import importlib.util
from pathlib import Path

import pytest

from mbasp import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = bench("flow")
trim_logic = bench("trim_logic")


def test_slow_setup_and_fast_hold_are_worst():
    figures = flow.read_figures((CASES / "flow_figures_slow_setup.log").read_text())
    assert figures["setup_slack_ns"] == pytest.approx(14.2458387)
    assert figures["hold_slack_ns"] == pytest.approx(0.0903118)
    assert figures["antenna_nets"] == 0
    assert figures["unrouted_nets"] == 1


def test_fast_setup_and_slow_hold_are_worst():
    figures = flow.read_figures((CASES / "flow_figures_fast_setup.log").read_text())
    assert figures["setup_slack_ns"] == pytest.approx(-0.75)
    assert figures["hold_slack_ns"] == pytest.approx(-0.021)
    assert figures["antenna_nets"] == 2
    assert figures["setup_slack_slow_ns"] == pytest.approx(3.5)


@pytest.mark.parametrize("case", ["flow_figures_no_fast_hold.log", "flow_figures_no_path.log",
                                  "flow_figures_garbled.log"])
def test_incomplete_figures_fail(case):
    with pytest.raises(MeasureError):
        flow.read_figures((CASES / case).read_text())


def test_figure_printed_twice_fails():
    text = (CASES / "flow_figures_fast_setup.log").read_text()
    with pytest.raises(MeasureError):
        flow.read_figures(text + "hold_slack fast 0.5\n")


def test_route_markers_counted():
    assert flow.route_violations(CASES / "flow_route_drc_three.rpt") == 3


def test_empty_route_report_is_clean(tmp_path):
    report = tmp_path / "route.rpt"
    report.write_text("")
    assert flow.route_violations(report) == 0


@pytest.mark.parametrize("case", ["flow_route_drc_garbled.rpt", "flow_route_drc_missing.rpt"])
def test_bad_route_report_fails(case):
    with pytest.raises(MeasureError):
        flow.route_violations(CASES / case)


def test_klayout_items_less_density_rules():
    assert flow.klayout_violations(CASES / "flow_drc_two.lyrdb") == 2


@pytest.mark.parametrize("case", ["flow_drc_cut.lyrdb", "flow_drc_missing.lyrdb"])
def test_bad_klayout_report_fails(case):
    with pytest.raises(MeasureError):
        flow.klayout_violations(CASES / case)


def test_bench_count_read():
    assert trim_logic.figure((CASES / "trim_bench_three.log").read_text(), "failures", "case") == 3


@pytest.mark.parametrize("case, name", [("trim_bench_twice.log", "failures"), ("trim_bench_garbled.log", "unknown_outputs"),
                                        ("trim_bench_three.log", "unknown_outputs")])
def test_bad_bench_count_fails(case, name):
    with pytest.raises(MeasureError):
        trim_logic.figure((CASES / case).read_text(), name, "case")
