import textwrap

import pytest

from flow import seq_flow
from flow.seq_flow import FlowError

TIMING = """
    Warning: There is 1 input port missing set_input_delay.
    worst slack max 1.5484
    worst slack min 0.3344
    """

POWER = """
    ==========================================================================
    finish report_power
    --------------------------------------------------------------------------
    Corner: slow
    Group                  Internal  Switching    Leakage      Total
                              Power      Power      Power      Power (Watts)
    ----------------------------------------------------------------
    Sequential             5.13e-05   5.00e-06   1.40e-07   5.64e-05  44.2%
    ----------------------------------------------------------------
    Total                  8.68e-05   4.05e-05   3.88e-07   1.28e-04 100.0%
                              68.0%      31.7%       0.3%
    Corner: fast
    Group                  Internal  Switching    Leakage      Total
    ----------------------------------------------------------------
    Total                  1.35e-04   6.08e-05   2.31e-07   1.96e-04 100.0%
    """

ROUTE_METRICS = """
    {
        "detailedroute__route__drc_errors__iter:0": 163,
        "detailedroute__route__drc_errors": 2,
        "detailedroute__antenna__violating__nets": 1,
        "detailedroute__antenna__violating__nets": 1
    }
    """

ROUTE_REPORT = """
    violation type: Short
        srcs: net12 net40
        bbox = ( 41.1, 60.2 ) - ( 41.3, 60.4) on Layer Metal2
    violation type: Metal2.MinStep
        srcs: net7
        bbox = ( 12.0, 8.8 ) - ( 12.2, 9.0) on Layer Metal2
    """

LYRDB = """
    <?xml version="1.0" encoding="utf-8"?>
    <report-database>
     <categories><category><name>M1.b</name></category></categories>
     <items>
      <item><category>'M1.b'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>
      <item><category>'M1.b'</category><values><value>edge-pair: (5,0;6,0)/(5,1;6,1)</value></values></item>
     </items>
    </report-database>
    """


def text(block):
    return textwrap.dedent(block).lstrip()


def test_reads_setup_and_hold_slack():
    assert seq_flow.worst_slack(text(TIMING), "max") == pytest.approx(1.5484)
    assert seq_flow.worst_slack(text(TIMING), "min") == pytest.approx(0.3344)


def test_negative_slack_stays_negative():
    assert seq_flow.worst_slack("worst slack max -0.2170\n", "max") == pytest.approx(-0.217)


@pytest.mark.parametrize("slow, fast", [(-0.4, 0.2), (0.2, -0.4)])
def test_worse_corner_wins_in_either_order(slow, fast):
    assert seq_flow.worst_of({"slow": slow, "fast": fast}) == pytest.approx(-0.4)
    assert seq_flow.worst_of({"fast": fast, "slow": slow}) == pytest.approx(-0.4)


@pytest.mark.parametrize("report", [
    "",
    "worst slack max\n",
    "worst slack max 1.0.2\n",
    "worst slack max 1e+30\n",
    "worst slack max 1.0\nworst slack max 2.0\n",
])
def test_missing_or_garbled_slack_fails(report):
    with pytest.raises(FlowError):
        seq_flow.worst_slack(report, "max")


def test_no_corner_fails():
    with pytest.raises(FlowError):
        seq_flow.worst_of({})


def test_power_at_each_corner():
    power = seq_flow.power_by_corner(text(POWER))
    assert power == pytest.approx({"slow": 1.28e-4, "fast": 1.96e-4})


@pytest.mark.parametrize("report", [
    "",
    text(POWER).replace("Corner: fast", "Corner: typ"),
    text(POWER).replace("1.96e-04", "n/a"),
    text(POWER).split("Corner: fast")[0],
])
def test_missing_or_garbled_power_fails(report):
    with pytest.raises(FlowError):
        seq_flow.power_by_corner(report)


def test_route_violations_add_antennas():
    metrics = seq_flow.flow_metrics(text(ROUTE_METRICS))
    assert seq_flow.route_violations(metrics, text(ROUTE_REPORT)) == 3


def test_clean_route_reads_zero():
    metrics = seq_flow.flow_metrics(
        '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}')
    assert seq_flow.route_violations(metrics, "") == 0


@pytest.mark.parametrize("metrics, report", [
    ('{"detailedroute__route__drc_errors": 0}', ""),
    ('{"detailedroute__route__drc_errors": 1, "detailedroute__antenna__violating__nets": 0}', ""),
    ('{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}', ""),
])
def test_route_report_disagreeing_or_incomplete_fails(metrics, report):
    with pytest.raises(FlowError):
        seq_flow.route_violations(seq_flow.flow_metrics(metrics), report)


@pytest.mark.parametrize("metrics", [
    '{"detailedroute__route__drc_errors": 0',
    '{"detailedroute__route__drc_errors": 0, "detailedroute__route__drc_errors": 4}',
])
def test_garbled_metrics_fail(metrics):
    with pytest.raises(FlowError):
        seq_flow.flow_metrics(metrics)


def test_drc_markers_counted():
    assert seq_flow.drc_items(text(LYRDB)) == 2
    assert seq_flow.drc_items('<report-database><items>\n</items></report-database>') == 0


@pytest.mark.parametrize("lyrdb", ["", text(LYRDB)[:200], "<report-database></report-database>"])
def test_missing_or_garbled_drc_report_fails(lyrdb):
    with pytest.raises(FlowError):
        seq_flow.drc_items(lyrdb)


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(FlowError):
        seq_flow.read(tmp_path / "6_finish.rpt")
