"""Tests of the flow bench's readers (bench/flow.py) on reports with known answers."""

import pytest

from bench import flow

SLOW = "corner slow sg13g2_stdcell_slow_1p08V_125C.lib\nsetup_slack_ns 0.1234\nhold_slack_ns -0.0250\n"
DERATE = (
    "set_timing_derate -early 0.9500\n"
    "set_timing_derate -late 1.0500\n"
)
ROUTE_LOG = (
    "[INFO DRT-0199]   Number of violations = 3.\n"
    "[INFO DRT-0199]   Number of violations = 2.\n"
)
DRC = (
    "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    "violation type: Metal Spacing\n\tsrcs: net3\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal3\n"
)
ANTENNA = "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
CELLS = "cells 6723\ncell_area_um2 111513.0\ndie_um 503.81 480.00\nantenna_nets 0\n"


# SLACK
def test_slacks_keep_value_and_sign():
    assert flow.read_slacks(SLOW) == {"setup": 0.1234, "hold": -0.025}


def test_slacks_swapped_lines_stay_with_their_names():
    text = "hold_slack_ns 0.5\nsetup_slack_ns -1.0\n"
    assert flow.read_slacks(text) == {"setup": -1.0, "hold": 0.5}


@pytest.mark.parametrize("text", [
    "setup_slack_ns 0.1\n",                          # hold missing
    "setup_slack_ns 0.1\nhold_slack_ns x\n",         # garbled number
    "setup_slack_ns 0.1\nhold_slack_ns 0.1\nworst 3\n",  # unknown line
    "setup_slack_ns 1e30\nhold_slack_ns 0.1\n",      # nothing constrained
    "setup_slack_ns 0.1\nsetup_slack_ns 0.2\nhold_slack_ns 0.1\n",
    "",
])
def test_slacks_refuse_a_bad_report(text):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text)


# DERATE
def test_derate_of_five_per_cent():
    assert flow.read_derate(DERATE) == pytest.approx(5.0)


def test_derate_takes_the_smaller_in_both_orders():
    early_small = "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"
    late_small = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0250\n"
    assert flow.read_derate(early_small) == pytest.approx(3.0)
    assert flow.read_derate(late_small) == pytest.approx(2.5)


def test_derate_of_ten_per_cent_is_not_read_as_five():
    text = "set_timing_derate -early 0.90\nset_timing_derate -late 1.10\n"
    assert flow.read_derate(text) == pytest.approx(10.0)


def test_derate_on_cells_only_leaves_nets_at_zero():
    text = ("set_timing_derate -early -cell_delay 0.95\n"
            "set_timing_derate -late -cell_delay 1.05\n")
    assert flow.read_derate(text) == pytest.approx(0.0)


def test_derate_with_early_and_late_swapped_is_negative():
    text = "set_timing_derate -early 1.05\nset_timing_derate -late 0.95\n"
    assert flow.read_derate(text) == pytest.approx(-5.0)


def test_derate_missing_is_zero():
    assert flow.read_derate("create_clock -name ck4 -period 4 [get_ports ck4]\n") == 0.0


def test_derate_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.read_derate("set_timing_derate -early -rise 0.95\n")
    with pytest.raises(flow.FlowError):
        flow.read_derate("set_timing_derate -early abc\n")


# ROUTE
def test_route_violations_add_the_last_drc_count_and_antenna_pins():
    assert flow.read_route_violations(ROUTE_LOG, DRC, ANTENNA) == 2 + 4


def test_route_violations_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    antenna = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert flow.read_route_violations(log, "", antenna) == 0


@pytest.mark.parametrize("log, drc, antenna", [
    ("", "", ANTENNA),                                                  # no count in the log
    ("[INFO DRT-0199]   Number of violations = 0.\n", DRC, ANTENNA),    # log and report disagree
    (ROUTE_LOG, DRC, ""),                                               # no antenna check
    (ROUTE_LOG, DRC, ANTENNA + ANTENNA),                                # two antenna checks
])
def test_route_violations_refuse_a_bad_report(log, drc, antenna):
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(log, drc, antenna)


# CELLS
def test_cells():
    cells = flow.read_cells(CELLS)
    assert cells == {"cells": 6723, "cell_area_um2": 111513.0, "die_side_um": 503.81, "antenna_nets": 0}


@pytest.mark.parametrize("text", ["cells 10\n", CELLS + "rows 3\n", CELLS.replace("6723", "many")])
def test_cells_refuse_a_bad_report(text):
    with pytest.raises((flow.FlowError, ValueError)):
        flow.read_cells(text)


# A WHOLE FOLDER
def _folder(tmp_path):
    work = tmp_path / "work"
    (work / "timing").mkdir(parents=True)
    (work / flow.LOGS).mkdir(parents=True)
    (work / flow.REPORTS).mkdir(parents=True)
    (work / "timing" / "slow.txt").write_text(SLOW)
    (work / "timing" / "fast.txt").write_text("setup_slack_ns 0.9\nhold_slack_ns 0.05\n")
    (work / "timing" / "slow.sdc").write_text(DERATE)
    (work / "timing" / "fast.sdc").write_text(DERATE)
    (work / "timing" / "slow.log").write_text(ANTENNA)
    (work / "timing" / "cells.txt").write_text(CELLS)
    (work / flow.LOGS / "5_2_route.log").write_text(ROUTE_LOG)
    (work / flow.REPORTS / "5_route_drc.rpt").write_text(DRC)
    return work


def test_read_run_names_each_corner(tmp_path):
    figures = flow.read_run(_folder(tmp_path))
    assert figures["setup_slack_slow_ns"] == 0.1234
    assert figures["hold_slack_slow_ns"] == -0.025
    assert figures["setup_slack_fast_ns"] == 0.9
    assert figures["hold_slack_fast_ns"] == 0.05
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["route_violations"] == 6
    assert figures["cells"] == 6723


def test_read_run_takes_the_smaller_derate_of_the_two_corners(tmp_path):
    work = _folder(tmp_path)
    (work / "timing" / "fast.sdc").write_text("set_timing_derate -early 0.98\nset_timing_derate -late 1.05\n")
    assert flow.read_run(work)["derate_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("missing", ["timing/fast.txt", "timing/slow.sdc", "timing/cells.txt",
                                     "timing/slow.log", "route_log", "drc"])
def test_read_run_fails_on_a_missing_report(tmp_path, missing):
    work = _folder(tmp_path)
    path = {"route_log": work / flow.LOGS / "5_2_route.log",
            "drc": work / flow.REPORTS / "5_route_drc.rpt"}.get(missing, work / missing)
    path.unlink()
    with pytest.raises(flow.FlowError):
        flow.read_run(work)


def test_main_fails_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main(["--read", str(_folder(tmp_path))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_slow_ns = 0.1234" in out
    assert "route_violations = 6" in out
