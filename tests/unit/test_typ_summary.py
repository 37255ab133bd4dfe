import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import typ_summary  # noqa: E402

GOOD = """pulse tt: a=1, b=2
net_charge_pct = 0.0123
settle_error_pct = 0.6
settle_error_pct = 7.5
settle_error_pct = 0.7
overrail_v = 0.046
no_handover = 0
iavdd_max_ua = 141.2
handover_us = 43.1
tran_points = 12000
"""


def verdicts(text):
    return {name: (worst, verdict) for name, worst, _, verdict in typ_summary.judge(typ_summary.figures(text))}


def test_known_answer():
    v = verdicts(GOOD)
    assert v["net_charge_pct"] == (0.0123, "PASS")
    assert v["iavdd_max_ua"] == (141.2, "PASS")
    assert v["no_handover"] == (0.0, "PASS")


def test_worst_of_repeated_values_in_either_order():
    assert verdicts(GOOD)["settle_error_pct"] == (7.5, "FAIL")
    reordered = GOOD.replace("settle_error_pct = 7.5\n", "").replace(
        "settle_error_pct = 0.7\n", "settle_error_pct = 0.7\nsettle_error_pct = 7.5\n")
    assert verdicts(reordered)["settle_error_pct"] == (7.5, "FAIL")


def test_limit_is_a_maximum():
    assert verdicts(GOOD.replace("overrail_v = 0.046", "overrail_v = 0.092"))["overrail_v"][1] == "FAIL"
    assert verdicts(GOOD.replace("no_handover = 0", "no_handover = 1"))["no_handover"][1] == "FAIL"


def test_missing_and_garbled_fail():
    assert verdicts(GOOD.replace("net_charge_pct = 0.0123\n", ""))["net_charge_pct"] == (None, "FAIL")
    assert verdicts(GOOD.replace("0.0123", "abc"))["net_charge_pct"] == (None, "FAIL")
    assert all(v == (None, "FAIL") for v in verdicts("").values())


def test_summary_of_an_empty_folder_fails(tmp_path):
    assert typ_summary.summary(str(tmp_path)) == 1
