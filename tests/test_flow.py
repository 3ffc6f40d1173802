import sys
from pathlib import Path

import pytest

from anaphix import flow
from anaphix.flow import FlowError, TimingPath

CASES = Path(__file__).parent / "cases"


def test_setup_report_gives_each_group_its_slack_and_ends():
    paths = flow.read_paths(CASES / "flow_setup.rpt", "max")
    assert {found.group: found.slack for found in paths} == {"q16": 1.234, "sclk": 9.870, "path delay": 6.5}
    assert (paths[0].start, paths[0].end) == ("code[2]$_DFF_PN0_", "sel[7]")
    assert paths[1].end == "shift[0]$_DFFE_PN0P_"


def test_violated_hold_is_negative():
    paths = flow.read_paths(CASES / "flow_hold.rpt", "min")
    assert [found.slack for found in paths] == [-0.042, 0.125]


def test_report_of_the_other_path_type_fails():
    with pytest.raises(FlowError, match="type max"):
        flow.read_paths(CASES / "flow_setup.rpt", "min")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_path_is_picked_over_corners_and_clocks(order):
    first, second = order
    paths = {
        first: [TimingPath("q16", "a", "b", 0.80), TimingPath("sclk", "c", "d", 0.31)],
        second: [TimingPath("sclk", "e", "f", 0.30), TimingPath("q16", "g", "h", 2.0)],
    }
    corner, found = flow.worst(paths)
    assert (corner, found.end, found.slack) == (second, "f", 0.30)
    paths[first][0].slack = -0.5
    corner, found = flow.worst(paths)
    assert (corner, found.end, found.slack) == (first, "b", -0.5)


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="can't be read"):
        flow.read_paths(CASES / "flow_setup_garbled.rpt", "max")


def test_missing_report_fails():
    with pytest.raises(FlowError, match="missing"):
        flow.read_paths(CASES / "flow_none.rpt", "max")


def test_report_without_paths_fails(tmp_path):
    empty = tmp_path / "setup.rpt"
    empty.write_text("No paths found.\n")
    with pytest.raises(FlowError, match="no timing path"):
        flow.read_paths(empty, "max")


def test_report_without_a_clock_fails(tmp_path):
    text = (CASES / "flow_hold.rpt").read_text()
    alone = tmp_path / "hold.rpt"
    alone.write_text(text[:text.index("Startpoint: ack_meta")])
    with pytest.raises(FlowError, match="no path of sclk"):
        flow.read_paths(alone, "min")


def test_slack_sign_against_its_verdict(tmp_path):
    swapped = tmp_path / "hold.rpt"
    swapped.write_text((CASES / "flow_hold.rpt").read_text().replace("-0.042   slack (VIOLATED)", "-0.042   slack (MET)"))
    with pytest.raises(FlowError, match="marked MET"):
        flow.read_paths(swapped, "min")


def test_drc_report_counts_violations(tmp_path):
    assert flow.read_drc(CASES / "flow_drc.rpt") == 3
    clean = tmp_path / "5_route_drc.rpt"
    clean.write_text("")
    assert flow.read_drc(clean) == 0


def test_garbled_or_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no violation"):
        flow.read_drc(CASES / "flow_drc_garbled.rpt")
    without_box = tmp_path / "5_route_drc.rpt"
    without_box.write_text("violation type: Short\n\tsrcs: net:a net:b\n")
    with pytest.raises(FlowError, match="1 violations with 0 boxes"):
        flow.read_drc(without_box)
    with pytest.raises(FlowError, match="missing"):
        flow.read_drc(tmp_path / "none.rpt")


def test_layout_summary(tmp_path):
    layout = flow.read_layout(CASES / "flow_layout.txt")
    assert layout == {"die_um": [158.37, 120.5], "cells": [268], "registers": [76], "antenna_nets": [2]}
    short = tmp_path / "layout.txt"
    short.write_text("die_um 158.37 120.5\ncells 268\nregisters 76\n")
    with pytest.raises(FlowError, match="lacks antenna_nets"):
        flow.read_layout(short)
    short.write_text("die_um 158.37 120.5\ncells many\nregisters 76\nantenna_nets 0\n")
    with pytest.raises(FlowError, match="can't be read"):
        flow.read_layout(short)


def test_figures_are_the_worst_and_the_sum(capsys):
    paths = {
        "setup": {"slow": flow.read_paths(CASES / "flow_setup.rpt", "max"),
                  "fast": [TimingPath("q16", "a", "b", 3.5), TimingPath("sclk", "c", "d", 12.0)]},
        "hold": {"slow": [TimingPath("q16", "a", "b", 0.2), TimingPath("sclk", "c", "d", 0.3)],
                 "fast": flow.read_paths(CASES / "flow_hold.rpt", "min")},
    }
    flow.report(paths, flow.read_layout(CASES / "flow_layout.txt"), flow.read_electrical(CASES / "flow_finish.rpt"),
                flow.read_drc(CASES / "flow_drc.rpt"))
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures == {"setup_slack_ns": "1.234", "hold_slack_ns": "-0.042", "violations": "5"}
    assert "fast hold, q16: -0.042 ns from request_meta$_DFF_PN0_ to request_sync$_DFF_PN0_" in lines
    assert "flow's final report: 0 slew, 2 capacitance and 1 fanout violations" in lines


def test_final_report_counts(tmp_path):
    assert flow.read_electrical(CASES / "flow_finish.rpt") == {"slew": 0, "fanout": 1, "cap": 2}
    cut = tmp_path / "6_finish.rpt"
    cut.write_text((CASES / "flow_finish.rpt").read_text().replace("max cap violation count 2", "max cap violations"))
    with pytest.raises(FlowError, match="lacks"):
        flow.read_electrical(cut)


def test_failed_step_raises(tmp_path):
    with pytest.raises(FlowError, match="exit code 1"):
        flow.run(["false"], tmp_path / "false.log")


def test_missing_rtl_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["flow", "--rtl", str(tmp_path), "--work", str(tmp_path / "work")])
    with pytest.raises(FlowError, match="sequencer.sv is missing"):
        flow.main()
