import os

import pytest

from flow import report

HERE = os.path.dirname(__file__)


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


STA_LOG = case("flow_ss_n40C_1v40.log")
DRC_REPORT = case("flow_drc.rpt")


def slacks(**changes):
    figures = {
        "ss_n40C_1v40": (3.0, 3.0),
        "ss_100C_1v40": (3.0, 3.0),
        "ff_n40C_1v95": (4.0, 4.0),
        "ff_100C_1v95": (4.0, 4.0),
    }
    figures.update(changes)
    return figures


# Captured report
def test_captured_slack():
    setup, hold = report.parse_slack(STA_LOG)
    assert setup == pytest.approx(1.8794, abs=1e-6)
    assert hold == pytest.approx(1.2980, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    text = STA_LOG.replace("worst slack min 1.2980", "worst slack min -0.0421")
    assert report.parse_slack(text) == pytest.approx((1.8794, -0.0421))


def test_captured_drc():
    assert report.parse_drc(DRC_REPORT, "drc markers 8\n") == 8


def test_clean_drc():
    assert report.parse_drc("", "[INFO DRT-0157] Number of guides: 224\ndrc markers 0\n") == 0


# Worst figures
@pytest.mark.parametrize("pair", [(0.3, 0.9), (0.9, 0.3)])
def test_worst_of_setup_and_hold(pair):
    figures = report.worst_by_corner(slacks(ss_n40C_1v40=pair, ff_100C_1v95=pair[::-1]))
    assert figures == {"slow": 0.3, "fast": 0.3}


@pytest.mark.parametrize("cold, hot", [((0.5, 0.6), (0.2, 0.7)), ((0.2, 0.7), (0.5, 0.6))])
def test_worst_of_two_liberty_files(cold, hot):
    figures = report.worst_by_corner(slacks(ss_n40C_1v40=cold, ss_100C_1v40=hot, ff_n40C_1v95=hot, ff_100C_1v95=cold))
    assert figures == {"slow": 0.2, "fast": 0.2}


def test_slow_and_fast_apart():
    figures = report.worst_by_corner(slacks(ss_100C_1v40=(1.25, 2.0), ff_n40C_1v95=(3.0, 0.125)))
    assert figures == {"slow": 1.25, "fast": 0.125}


def test_missing_liberty_file():
    figures = slacks()
    del figures["ff_100C_1v95"]
    with pytest.raises(report.ReportError):
        report.worst_by_corner(figures)


# Missing or garbled reports
@pytest.mark.parametrize(
    "text",
    [
        "",
        STA_LOG.replace("worst slack min 1.2980\n", ""),
        STA_LOG.replace("worst slack max 1.8794\n", ""),
        STA_LOG.replace("worst slack max 1.8794", "worst slack max 1.87.94"),
        STA_LOG.replace("worst slack max 1.8794", "worst slack max INF"),
        STA_LOG.replace("worst slack max 1.8794", "worst slack max 1e+30"),
        STA_LOG.replace("worst slack max 1.8794", "worst slack max  1.8794"),
        STA_LOG.replace("worst slack min 1.2980", "worst slack min 1.2980\nworst slack min 0.9"),
        STA_LOG.replace(" time 1ns", " time 1ps"),
        STA_LOG.replace(" time 1ns\n", ""),
        STA_LOG.replace("check_setup end\n", ""),
        STA_LOG.replace("check_setup end", "Warning: There is 1 unconstrained endpoint.\ncheck_setup end"),
        STA_LOG + "[ERROR STA-0340] cannot open 'flow/constraint.sdc'.\n",
        STA_LOG + "Error: corner.tcl, 5 STA-0340\n",
        STA_LOG + "[WARNING STA-0337] port 'hi' not found.\n",
    ],
)
def test_bad_sta_log(text):
    with pytest.raises(report.ReportError):
        report.parse_slack(text)


@pytest.mark.parametrize(
    "text, log",
    [
        (DRC_REPORT, "drc markers 7\n"),
        (DRC_REPORT, ""),
        ("", "check_drc gave up\n"),
        (DRC_REPORT.replace("violation type: Short", "violation: Short", 1), "drc markers 8\n"),
        (DRC_REPORT + "Total violations 8\n", "drc markers 8\n"),
    ],
)
def test_bad_drc_report(text, log):
    with pytest.raises(report.ReportError):
        report.parse_drc(text, log)


def test_missing_run_prints_no_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["report.py", str(tmp_path / "absent")])
    assert report.main() == 1
    assert " = " not in capsys.readouterr().out


# Supply power estimate
POWER_LOG = case("flow_power.log")


def test_captured_power():
    assert report.parse_power(POWER_LOG) == pytest.approx(3.3332e-08, rel=1e-6)


def test_power_total_must_be_its_parts():
    text = POWER_LOG.replace("Total                2.5535e-08", "Total                5.1070e-08")
    with pytest.raises(report.ReportError):
        report.parse_power(text)


@pytest.mark.parametrize("old, new", [
    ("Power (Watts)", "Power (mW)"),
    ("Total                2.5535e-08", "Total                2.5535e-08x"),
    ("3.3332e-08 100.0%", "3.3332e-08"),
    ("Total ", "Sum "),
    ("[INFO ORD-0030]", "[ERROR ORD-0030]"),
])
def test_garbled_power_fails(old, new):
    assert old in POWER_LOG
    with pytest.raises(report.ReportError):
        report.parse_power(POWER_LOG.replace(old, new))


def test_empty_power_log_fails():
    with pytest.raises(report.ReportError):
        report.parse_power("")
