import shutil
from pathlib import Path

import pytest

from colmox import flow
from colmox.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, timing="flow_timing.rpt", sdc="flow_timing.sdc", metrics="flow_route.json",
                drc=None):
    """A work folder laid out as the flow leaves it, from the cases given."""
    reports = tmp_path / "reports" / flow.RUN
    logs = tmp_path / "logs" / flow.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, target in ((timing, reports / "6_colmox_timing.rpt"),
                           (sdc, reports / "6_colmox_timing.sdc"),
                           (metrics, logs / "5_2_route.json")):
        if source:
            shutil.copy(CASES / source, target)
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    return tmp_path


# Known answers

def test_figures_of_the_routed_sequencer(tmp_path):
    found = flow.figures(work_folder(tmp_path))
    assert found == {
        "route_violations": 0,
        "setup_slack_ns": pytest.approx(297.4922, abs=1e-9),
        "hold_slack_ns": pytest.approx(0.2072, abs=1e-9),
        "derate_pct": pytest.approx(5.0, abs=1e-9),
        "period_ns": pytest.approx(1000.0, abs=1e-9),
    }


def test_main_prints_every_figure(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_violations = 0", "setup_slack_ns = 297.4922", "hold_slack_ns = 0.2072",
                     "derate_pct = 5.0", "period_ns = 1000.0"]


def test_violations_counted_and_listed():
    assert flow.route_violations(case("flow_route_three.json"), case("flow_route_three.rpt")) == 3


def test_picoseconds_scaled_to_ns():
    sections = flow.timing_sections(case("flow_timing.rpt").replace("time 1ns", "time 1ps"))
    assert flow.time_unit_ns(sections) == pytest.approx(1e-3)


# Worst of unequal slacks

def test_setup_worst_at_slow_and_hold_worst_at_fast():
    worst = flow.worst_slacks(flow.timing_sections(case("flow_timing.rpt")))
    assert worst == {"setup": 297.4922, "hold": 0.2072}


def test_setup_worst_at_fast_and_hold_worst_at_slow():
    worst = flow.worst_slacks(flow.timing_sections(case("flow_timing_swapped.rpt")))
    assert worst == {"setup": 296.8112, "hold": 0.1518}


def test_negative_slack_stays_negative():
    worst = flow.worst_slacks(flow.timing_sections(case("flow_timing_negative.rpt")))
    assert worst["hold"] == -0.0831


def test_smallest_derate_of_any_delay():
    assert flow.derate_pct(case("flow_timing_uneven.sdc")) == pytest.approx(4.0)


def test_instance_derate_lowers_the_figure():
    assert flow.derate_pct(case("flow_timing_instance.sdc")) == pytest.approx(2.0)


# Missing or garbled reports

def test_no_paths_fails():
    with pytest.raises(FlowError, match="hold fast"):
        flow.worst_slacks(flow.timing_sections(case("flow_timing_garbled.rpt")))


def test_missing_corner_fails():
    report = case("flow_timing.rpt").split("setup fast")[0]
    with pytest.raises(FlowError, match="no section 'setup fast'"):
        flow.worst_slacks(flow.timing_sections(report))


def test_missing_clock_fails():
    report = case("flow_timing.rpt").replace("clk                    1000.00", "core_clock             1000.00")
    with pytest.raises(FlowError, match="no clock clk"):
        flow.clock_period(flow.timing_sections(report))


def test_derate_on_cells_alone_fails():
    with pytest.raises(FlowError, match="net delays"):
        flow.derate_pct(case("flow_timing_cell_only.sdc"))


def test_sdc_without_derate_fails():
    sdc = "\n".join(line for line in case("flow_timing.sdc").splitlines()
                    if not line.startswith("set_timing_derate"))
    with pytest.raises(FlowError, match="no early derate"):
        flow.derate_pct(sdc)


def test_unfinished_routing_fails():
    with pytest.raises(FlowError, match="no final violation count"):
        flow.route_violations(case("flow_route_unfinished.json"), "")


def test_report_that_disagrees_with_the_metrics_fails():
    with pytest.raises(FlowError, match="lists 3"):
        flow.route_violations(case("flow_route.json"), case("flow_route_three.rpt"))


@pytest.mark.parametrize("missing", ["timing", "sdc", "metrics"])
def test_missing_report_prints_no_figure(tmp_path, capsys, missing):
    assert flow.main([str(work_folder(tmp_path, **{missing: None}))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "is missing" in output.err
