import json
from pathlib import Path

import pytest

from volpin.digital import (ReportError, count_drc_violations, read_antenna_nets, read_endpoint_slacks,
                            read_equiv_status, read_failures, read_metric, worst_slack)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# TESTBENCH

def test_failure_count_is_read():
    text = "FAIL vector 3: en=00010\nfailures = 3\ntb.sv:65: $finish called at 670000 (1ps)\n"
    assert read_failures(text) == 3


def test_failure_count_must_be_one_and_reach_the_end():
    with pytest.raises(ReportError):
        read_failures("failures = 0\nfailures = 2\n$finish called\n")
    with pytest.raises(ReportError):
        read_failures("failures = 0\n")
    with pytest.raises(ReportError):
        read_failures("$finish called\n")
    with pytest.raises(ReportError):
        read_failures("failures = x\n$finish called\n")


# EQUIVALENCE

def test_proof_counts_unproven_bits():
    assert read_equiv_status(case("equiv_proven.log"), 7) == 0
    assert read_equiv_status(case("equiv_unproven.log"), 7) == 2


def test_unmatched_port_fails_every_bit():
    assert read_equiv_status("ERROR: Can't match gate port `on_n_gate' to a gold port.", 7) == 7


def test_proof_must_cover_every_output_and_be_there():
    with pytest.raises(ReportError):
        read_equiv_status(case("equiv_proven.log"), 8)
    with pytest.raises(ReportError):
        read_equiv_status("ERROR: syntax error\n", 7)
    with pytest.raises(ReportError):
        read_equiv_status(case("equiv_proven.log").replace("  Equivalence successfully proven!\n", ""), 7)


# ROUTING

def test_drc_report_counts_each_violation():
    assert count_drc_violations(case("route_drc.rpt")) == 3
    assert count_drc_violations("") == 0


def test_metric_is_read_and_checked():
    metrics = json.dumps({"detailedroute__route__drc_errors": 4, "flag": True, "name": "x", "low": -1})
    assert read_metric(metrics, "detailedroute__route__drc_errors") == 4
    for key in ("missing", "flag", "name", "low"):
        with pytest.raises(ReportError):
            read_metric(metrics, key)
    with pytest.raises(ReportError):
        read_metric("{not json", "detailedroute__route__drc_errors")


def test_antenna_count_is_the_last_check_in_either_order():
    first = "[INFO ANT-0002] Found 2 net violations.\n"
    last = "[INFO ANT-0002] Found 0 net violations.\n"
    assert read_antenna_nets(first + last) == 0
    assert read_antenna_nets(last + first) == 2
    with pytest.raises(ReportError):
        read_antenna_nets("[INFO GRT-0012] Found 0 antenna violations.\n")


# TIMING

def test_endpoint_slacks_of_each_table():
    text = case("sta_hold_worst.log")
    assert read_endpoint_slacks(text, "max") == {"on": 3.0, "en[0]": 2.5}
    assert read_endpoint_slacks(text, "min") == {"en[0]": 1.25, "on": 4.0}


def test_worst_slack_takes_setup_or_hold_whichever_is_lower():
    assert worst_slack(case("sta_hold_worst.log")) == pytest.approx(1.25)
    assert worst_slack(case("sta_setup_violated.log")) == pytest.approx(-0.3)


def test_worst_slack_needs_every_output_timed_and_annotated():
    text = case("sta_hold_worst.log")
    with pytest.raises(ReportError):
        worst_slack(text.replace("output on\n", "output on\noutput on_n\n"))
    with pytest.raises(ReportError):
        worst_slack(text.split("min_delay/hold")[0])
    with pytest.raises(ReportError):
        worst_slack(text.replace("Found 0 unannotated", "Found 3 unannotated"))
    with pytest.raises(ReportError):
        worst_slack(text.replace("output en[0]\noutput on\n", ""))
    with pytest.raises(ReportError):
        worst_slack(text.replace("1.2500 (MET)", "nan (MET)"))
