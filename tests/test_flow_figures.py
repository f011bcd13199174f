import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

from figures import ReportError, main, route_violations, worst_slack  # noqa: E402

ANNOTATION = """\
Found 2 unannotated drivers.
 _98_/SUM
 clkload0/X
Found 0 partially unannotated drivers.
"""

SETUP = """\
check setup
corner slow
""" + ANNOTATION + """\
Startpoint: range_request (input port clocked by clk)
Endpoint: ready (output port clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000 v input external delay
   0.0264    0.0264 v range_request (in)
   0.3929    0.4192 v input3/X (sky130_fd_sc_hd__clkdlybuf4s15_1)
   0.2319    0.6511 v _55_/Y (sky130_fd_sc_hd__xnor2_1)
   0.3411    0.9922 v _56_/X (sky130_fd_sc_hd__and2_1)
   0.5474    1.5396 v output8/X (sky130_fd_sc_hd__clkdlybuf4s15_1)
   0.0007    1.5403 v ready (out)
             1.5403   data arrival time

   5.0000    5.0000   max_delay
  -0.2500    4.7500   clock uncertainty
   0.0000    4.7500   clock reconvergence pessimism
   0.0000    4.7500   output external delay
             4.7500   data required time
-------------------------------------------------------------
             4.7500   data required time
            -1.5403   data arrival time
-------------------------------------------------------------
             3.2097   slack (MET)


Startpoint: count[0]$_DFFE_PN0P_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: lpf_rst$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.5624    0.5624   clock network delay (propagated)
   0.8664    1.4287 v count[0]$_DFFE_PN0P_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.2850    4.4599 ^ _68_/Y (sky130_fd_sc_hd__a31oi_1)
             4.4600   data arrival time

5000.0000 5000.0000   clock clk (rise edge)
  -0.1489 5000.1421   library setup time
          5000.1421   data required time
-------------------------------------------------------------
          5000.1421   data required time
            -4.4600   data arrival time
-------------------------------------------------------------
          4995.6816   slack (MET)


range_request to ready
Startpoint: range_request (input port clocked by clk)
Endpoint: ready (output port clocked by clk)
Path Group: clk
Path Type: max

   5.0000    5.0000   max_delay
             4.7500   data required time
            -1.5403   data arrival time
-------------------------------------------------------------
             3.2097   slack (MET)


worst slack max 3.2097
"""

RISE_TO_FALL_SETUP = """\
rising to falling edge
Startpoint: step[0]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: trim_b[4]$_DFFE_NN0P_
          (falling edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.6845    0.6845   clock network delay (propagated)
   0.9155    1.6000 ^ step[0]$_DFFE_PN0P_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.0001    5.0220 v trim_b[4]$_DFFE_NN0P_/D (sky130_fd_sc_hd__dfrtn_1)
             5.0220   data arrival time

2500.0000 2500.0000   clock clk (fall edge)
   0.6078 2500.6077   clock network delay (propagated)
  -0.3739 2500.0193   library setup time
          2500.0193   data required time
-------------------------------------------------------------
          2500.0193   data required time
            -5.0220   data arrival time
-------------------------------------------------------------
          2494.9973   slack (MET)


"""

FALL_TO_RISE_SETUP = """\
falling to rising edge
Startpoint: armed$_DFFE_NN0P_ (falling edge-triggered flip-flop clocked by clk)
Endpoint: count[5]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
2500.0000 2500.0000   clock clk (fall edge)
   0.6578 2500.6577   clock network delay (propagated)
   0.0000 2502.8904 v count[5]$_DFFE_PN0P_/D (sky130_fd_sc_hd__dfrtp_1)
          2502.8904   data arrival time

5000.0000 5000.0000   clock clk (rise edge)
   0.6110 5000.6113   clock network delay (propagated)
  -0.2702 5000.1265   library setup time
          5000.1265   data required time
-------------------------------------------------------------
          5000.1265   data required time
          -2502.8904   data arrival time
-------------------------------------------------------------
          2497.2361   slack (MET)


"""

SETUP = SETUP.replace("worst slack max", RISE_TO_FALL_SETUP + FALL_TO_RISE_SETUP + "worst slack max")

HOLD = """\
check hold
corner fast
""" + ANNOTATION + """\
Startpoint: request_meta$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: request_sync$_DFF_PN0_
          (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.1932    0.1932   clock network delay (propagated)
   0.1885    0.3816 ^ request_meta$_DFF_PN0_/Q (sky130_fd_sc_hd__dfrtp_1)
             0.3817   data arrival time

   0.0000    0.0000   clock clk (rise edge)
   0.2157    0.2157   clock network delay (propagated)
   0.1000    0.3157   clock uncertainty
  -0.0194    0.2851   library hold time
             0.2851   data required time
-------------------------------------------------------------
             0.2851   data required time
            -0.3817   data arrival time
-------------------------------------------------------------
             0.0966   slack (MET)


range_request to ready
No paths found.
rising to falling edge
Startpoint: enable_meta$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: armed$_DFFE_NN0P_ (falling edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
5000.0000 5000.0000   clock clk (rise edge)
   0.2337 5000.2339   clock network delay (propagated)
   0.0000 5000.5859 ^ armed$_DFFE_NN0P_/D (sky130_fd_sc_hd__dfrtn_1)
          5000.5859   data arrival time

2500.0000 2500.0000   clock clk (fall edge)
   0.0561 2500.3821   library hold time
          2500.3821   data required time
-------------------------------------------------------------
          2500.3821   data required time
          -5000.5859   data arrival time
-------------------------------------------------------------
          2500.2036   slack (MET)


falling to rising edge
Startpoint: armed$_DFFE_NN0P_ (falling edge-triggered flip-flop clocked by clk)
Endpoint: lpf_rst$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
2500.0000 2500.0000   clock clk (fall edge)
   0.2500 2500.2500   clock network delay (propagated)
   0.0000 2500.6000 ^ lpf_rst$_DFFE_PN1P_/D (sky130_fd_sc_hd__dfrtp_1)
          2500.6000   data arrival time

   0.0000    0.0000   clock clk (rise edge)
   0.2500    0.2500   clock network delay (propagated)
   0.0000    0.2514   library hold time
          0.2514   data required time
-------------------------------------------------------------
          0.2514   data required time
          -2500.6000   data arrival time
-------------------------------------------------------------
          2500.3486   slack (MET)


worst slack min 0.0966
"""


# SLACK

def test_setup_is_worst_path_including_range_request_to_ready():
    assert worst_slack(SETUP, "setup") == pytest.approx(3.2097)


def test_hold_is_worst_min_path():
    assert worst_slack(HOLD, "hold") == pytest.approx(0.0966)


def test_violation_stays_negative():
    text = HOLD.replace("0.0966   slack (MET)", "-0.0234   slack (VIOLATED)")
    text = text.replace("worst slack min 0.0966", "worst slack min -0.0234")
    assert worst_slack(text, "hold") == pytest.approx(-0.0234)


@pytest.mark.parametrize("text, check", [(HOLD, "setup"), (SETUP, "hold")])
def test_swapped_report_fails(text, check):
    with pytest.raises(ReportError):
        worst_slack(text, check)


def test_hold_paths_in_setup_report_fail():
    text = HOLD.replace("check hold", "check setup").replace("worst slack min", "worst slack max")
    with pytest.raises(ReportError, match="paths of type"):
        worst_slack(text, "setup")


def test_sign_against_verdict_fails():
    text = HOLD.replace("0.0966   slack (MET)", "-0.0966   slack (MET)")
    with pytest.raises(ReportError):
        worst_slack(text, "hold")


def test_worst_slack_must_match_worst_path():
    with pytest.raises(ReportError):
        worst_slack(SETUP.replace("worst slack max 3.2097", "worst slack max 4995.6816"), "setup")


@pytest.mark.parametrize("report, check", [(SETUP, "setup"), (HOLD, "hold")])
@pytest.mark.parametrize("title", ["rising to falling edge", "falling to rising edge"])
def test_lost_half_period_path_fails(report, check, title):
    head, _, tail = report.partition(title + "\n")
    rest = tail[tail.index("\n\n\n") + 3:]
    with pytest.raises(ReportError, match=title):
        worst_slack(head + title + "\nNo paths found.\n" + rest, check)


def test_missing_half_period_listing_fails():
    text = SETUP.replace(FALL_TO_RISE_SETUP, "")
    with pytest.raises(ReportError, match="falling to rising edge"):
        worst_slack(text, "setup")


def test_half_period_path_on_one_edge_fails():
    text = SETUP.replace("2500.0000 2500.0000   clock clk (fall edge)\n   0.6078",
                         "5000.0000 5000.0000   clock clk (rise edge)\n   0.6078")
    with pytest.raises(ReportError, match="rise to rise"):
        worst_slack(text, "setup")


def test_lost_range_request_path_fails():
    text = SETUP.split("range_request to ready\n")[0] + "range_request to ready\nNo paths found.\n" \
        "worst slack max 3.2097\n"
    with pytest.raises(ReportError):
        worst_slack(text, "setup")


def test_unannotated_load_fails():
    text = SETUP.replace("Found 0 partially", "unannotated load on _93_/COUT\nFound 0 partially")
    with pytest.raises(ReportError):
        worst_slack(text, "setup")


def test_unconstrained_endpoints_fail():
    text = SETUP.replace("Startpoint: range_request", "Warning: There are 2 unconstrained endpoints.\n"
                         "Startpoint: range_request", 1)
    with pytest.raises(ReportError):
        worst_slack(text, "setup")


@pytest.mark.parametrize("text", [
    "",
    SETUP.replace("3.2097   slack (MET)", "nan   slack (MET)", 1),
    SETUP.replace("worst slack max 3.2097\n", ""),
    SETUP[: len(SETUP) // 2],
])
def test_garbled_setup_report_fails(text):
    with pytest.raises(ReportError):
        worst_slack(text, "setup")


# ROUTING

VIOLATION = """\
violation type: Short
\tsrcs: net12 net30
\tbbox = ( 21.5, 30.2 ) - ( 21.8, 30.5 ) on Layer met1
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 21,
                       "detailedroute__route__drc_errors": count})


def test_clean_route_is_zero():
    assert route_violations(metrics(0), "") == 0


def test_violations_are_counted():
    assert route_violations(metrics(2), VIOLATION * 2) == 2


@pytest.mark.parametrize("text, report", [
    (metrics(0), VIOLATION),
    (metrics(1), ""),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 21}), ""),
    (metrics("0"), ""),
    (metrics(None), ""),
    ("{\"detailedroute__route__drc_errors\": ", ""),
    ("", ""),
])
def test_missing_or_garbled_route_count_fails(text, report):
    with pytest.raises(ReportError):
        route_violations(text, report)


# WHOLE RUN

def test_missing_reports_fail(tmp_path, capsys):
    assert main(["figures.py", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_full_run_prints_three_figures(tmp_path, capsys):
    (tmp_path / "sta").mkdir()
    (tmp_path / "sta/setup.rpt").write_text(SETUP)
    (tmp_path / "sta/hold.rpt").write_text(HOLD)
    logs = tmp_path / "logs/sky130hd/sequencer/base"
    reports = tmp_path / "reports/sky130hd/sequencer/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(metrics(0))
    (reports / "5_route_drc.rpt").write_text("")
    assert main(["figures.py", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 3.2097", "hold_slack_ns = 0.0966", "route_violations = 0"]
