import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import trimlib  # noqa: E402


def test_polarity():
    # cathodic current reads positive through VSENSE, anodic negative
    assert trimlib.phase_current("cath", 99e-6) == pytest.approx(99e-6)
    assert trimlib.phase_current("anod", -99e-6) == pytest.approx(99e-6)
    # a bridge driving the wrong way reads negative and fails any row near 0 %
    assert trimlib.phase_current("anod", 99e-6) < 0
    assert trimlib.error_pct(trimlib.phase_current("anod", 99e-6), 100e-6) == pytest.approx(-199.0)


def test_unknown_phase():
    with pytest.raises(ValueError):
        trimlib.phase_current("gap", 1e-6)


def test_error_pct_known():
    assert trimlib.error_pct(98e-6, 100e-6) == pytest.approx(-2.0)
    assert trimlib.error_pct(50e-6, 100e-6) == pytest.approx(-50.0)
    assert trimlib.error_pct(200e-6, 100e-6) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        trimlib.error_pct(1e-6, 0)


def ideal_law(step=1e-6, bow=0.0):
    return [90e-6 + step * k + bow * k * (15 - k) for k in range(16)]


def test_linearity_of_a_straight_law():
    inl, step = trimlib.trim_linearity(ideal_law())
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert step == pytest.approx(1e-6 / 97.5e-6 * 100)


def test_linearity_of_a_bowed_law():
    # bow of 0.01 uA * k (15 - k): largest at k = 7, 8 (0.56 uA)
    inl, _ = trimlib.trim_linearity(ideal_law(bow=0.01e-6))
    mid = (ideal_law(bow=0.01e-6)[7] + ideal_law(bow=0.01e-6)[8]) / 2
    assert inl == pytest.approx(0.56e-6 / mid * 100)


def test_largest_step_in_either_order():
    fs = ideal_law()
    fs_a = fs[:3] + [fs[3] + 0.5e-6] + fs[4:]       # a large step up into code 3
    fs_b = fs[:12] + [fs[12] - 0.5e-6] + fs[13:]    # a large step up out of code 12
    _, step_a = trimlib.trim_linearity(fs_a)
    _, step_b = trimlib.trim_linearity(fs_b)
    assert step_a == pytest.approx(step_b, rel=1e-3)
    assert step_a > 1.4


def test_linearity_bad_input():
    with pytest.raises(ValueError):
        trimlib.trim_linearity(ideal_law()[:15])
    with pytest.raises(ValueError):
        trimlib.trim_linearity([0.0] + ideal_law()[1:])


def test_spread():
    assert trimlib.spread_pct([99e-6, 100e-6, 101e-6]) == pytest.approx(2.0)
    assert trimlib.spread_pct([101e-6, 99e-6, 100e-6]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        trimlib.spread_pct([])


def test_span_of_a_straight_law():
    # 90 + k uA: mid-range 97.5 uA, TRIM 0 and 15 at -7.5 and +7.5 uA
    below, above = trimlib.trim_span(ideal_law())
    assert below == pytest.approx(7.5 / 97.5 * 100)
    assert above == pytest.approx(7.5 / 97.5 * 100)


def test_span_of_a_reversed_trim_is_negative():
    below, above = trimlib.trim_span(ideal_law()[::-1])
    assert below < 0 and above < 0


def test_span_follows_each_end():
    # a short code 0 widens only the low side, a short code 15 narrows only the high side
    fs = ideal_law()
    below, above = trimlib.trim_span([fs[0] - 1e-6] + fs[1:])
    assert below == pytest.approx(8.5 / 97.5 * 100) and above == pytest.approx(7.5 / 97.5 * 100)
    below, above = trimlib.trim_span(fs[:15] + [fs[15] - 1e-6])
    assert below == pytest.approx(7.5 / 97.5 * 100) and above == pytest.approx(6.5 / 97.5 * 100)


def test_span_against_the_mean_of_codes_7_and_8():
    # a bump at code 8 alone moves the mid-range by half of it
    fs = ideal_law()
    bumped = fs[:8] + [fs[8] + 2e-6] + fs[9:]
    below, _ = trimlib.trim_span(bumped)
    assert below == pytest.approx((1 - 90 / 98.5) * 100)


def test_span_bad_input():
    with pytest.raises(ValueError):
        trimlib.trim_span(ideal_law()[1:])
    with pytest.raises(ValueError):
        trimlib.trim_span(ideal_law()[:15] + [-1e-6])


HEADER = "* tt\n.temp 27\n.param vdd=3.3\n.param dvdd=1.2\n"


def test_reference_scale_from_the_header():
    assert trimlib.reference_scale(HEADER) == 1.0
    assert trimlib.reference_scale(HEADER + ".param iref_scale=1.08\n") == pytest.approx(1.08)
    assert trimlib.reference_scale(HEADER + ".param iref_scale=0.92\n") == pytest.approx(0.92)


def test_reference_scale_reaches_the_deck():
    for scale, source in ((1.0, "IREF 0 IREF 1e-05"), (1.08, "IREF 0 IREF 1.08e-05"),
                          (0.92, "IREF 0 IREF 9.2e-06")):
        text = HEADER + (f".param iref_scale={scale}\n" if scale != 1.0 else "")
        assert source in trimlib.deck(text, "cells.spice", [("cath", 8, 63)], "r10k").splitlines()


def test_reference_scale_refuses_a_garbled_value():
    with pytest.raises(SystemExit):
        trimlib.reference_scale(HEADER + ".param iref_scale=abc\n")
    with pytest.raises(SystemExit):
        trimlib.reference_scale(HEADER + ".param iref_scale=10\n")
