import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import seq_flow_report as report  # noqa: E402

SESSION = """[INFO RCX-0443] 714 nets finished
antenna nets 0
placement passed
slack max data hs2$_DFF_PN0_/D 999.1
slack min data hs2$_DFF_PN0_/D 0.0575
slack max reset rs1$_DFF_PN0_/RESET_B 9.7
slack min reset rs1$_DFF_PN0_/RESET_B INF
slack max output a_hi 8.44
slack min output a_hi 0.31
worst max all 8.4368
worst min all 0.0575
electrical max_slew 0
electrical max_capacitance 0
electrical max_fanout 1
"""

DRC = """violation type: Short
\tsrcs: net:net72 net:net193
\tbbox = (42.6200, 24.6800) - (42.8200, 24.8800) on Layer Metal3
violation type: Min Area
\tsrcs: net:net206
\tbbox = (23.8950, 25.4750) - (24.1050, 25.7650) on Layer Metal2
"""


def test_known_answer():
    assert report.worst_slacks(SESSION) == {"setup": 8.4368, "hold": 0.0575}
    assert report.electrical_violations(SESSION) == 1
    assert report.drc_violations(DRC) == 2
    assert report.layout_violations(SESSION, DRC) == 2
    assert report.layout_violations(SESSION, "") == 0


def endpoints(first, second):
    return (f"slack max output a_lo {first}\nslack min output a_lo 1.0\n"
            f"slack max output a_hi {second}\nslack min output a_hi 2.0\n"
            "worst max all 5.0\nworst min all 1.5\n")


@pytest.mark.parametrize("first, second", [(-0.25, 3.0), (3.0, -0.25)])
def test_worst_of_unequal_endpoints_in_either_order(first, second):
    got = report.worst_slacks(endpoints(first, second))
    assert got == {"setup": -0.25, "hold": 1.0}


def test_timer_worst_below_every_endpoint():
    text = endpoints(3.0, 4.0).replace("worst min all 1.5", "worst min all -0.5")
    assert report.worst_slacks(text)["hold"] == -0.5


def test_negative_slack_keeps_its_sign():
    text = SESSION.replace("slack min data hs2$_DFF_PN0_/D 0.0575", "slack min data hs2$_DFF_PN0_/D -0.0575")
    assert report.worst_slacks(text)["hold"] == -0.0575


@pytest.mark.parametrize("text", [
    "",
    SESSION.replace("worst max all 8.4368\n", ""),
    SESSION.replace("worst min all 0.0575", "worst min all INF"),
    SESSION + "worst min all 0.0575\n",
    SESSION.replace("slack min output a_hi 0.31", "slack min output a_hi fast"),
    "worst max all 1\nworst min all 1\nslack max output a 1\nslack min output a INF\n",
])
def test_slack_garbled_or_missing(text):
    with pytest.raises(report.ReportError):
        report.worst_slacks(text)


@pytest.mark.parametrize("text", [
    SESSION.replace("electrical max_fanout 1\n", ""),
    SESSION + "electrical max_slew 0\n",
    SESSION.replace("electrical max_slew 0", "electrical max_slew none"),
])
def test_electrical_garbled_or_missing(text):
    with pytest.raises(report.ReportError):
        report.electrical_violations(text)


@pytest.mark.parametrize("text, drc", [
    (SESSION.replace("antenna nets 0\n", ""), DRC),
    (SESSION.replace("placement passed\n", ""), DRC),
    (SESSION.replace("antenna nets 0", "antenna nets some"), DRC),
    (SESSION, "garbage that is no report\n"),
])
def test_layout_garbled_or_missing(text, drc):
    with pytest.raises(report.ReportError):
        report.layout_violations(text, drc)


def test_failed_placement_counts():
    text = SESSION.replace("placement passed", "placement failed: DPL-0033 detailed placement checks failed.")
    assert report.layout_violations(text, "") == 1
    text = SESSION.replace("antenna nets 0", "antenna nets 3")
    assert report.layout_violations(text, DRC) == 5
