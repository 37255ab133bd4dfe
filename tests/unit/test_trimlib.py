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


HEADER = ".param vdd=3.3\n.param dvdd=1.2\n"


def pwl_levels(text, name):
    """The values of source B<name> at the sweep's integer points, from the deck's text."""
    import re
    m = re.search(rf"^B{name} \S+ \S+ V = pwl\(v\(SIDX\), (.*)\)$", text, flags=re.M)
    assert m, f"no pwl source B{name}"
    nums = [float(x) for x in m.group(1).split(",")]
    return dict(zip([int(x) for x in nums[0::2]], nums[1::2]))


def test_deck_sets_each_setting_at_its_own_point():
    settings = [("anod", 8, 63), ("cath", 5, 1), ("cath", 10, 62, 3.0, 1.08)]
    text = trimlib.deck(HEADER, "cells.spice", settings, "r10k")
    assert "dc VIDX 0 2 1" in text
    # point 0: anodic commands high, cathodic ones low, TRIM 8 = bit 3 alone
    assert pwl_levels(text, "A_HI")[0] == 1.2 and pwl_levels(text, "R_HI")[0] == 0
    assert [pwl_levels(text, f"TRIM{k}")[0] for k in range(4)] == [0, 0, 0, 1.2]
    # point 1: the cathodic phase, TRIM 5 = bits 0 and 2, CODE 1 = bit 0 alone
    assert pwl_levels(text, "R_HI")[1] == 1.2 and pwl_levels(text, "A_DAC")[1] == 1.2
    assert pwl_levels(text, "A_HI")[1] == 0 and pwl_levels(text, "R_DAC")[1] == 0
    assert [pwl_levels(text, f"TRIM{k}")[1] for k in range(4)] == [1.2, 0, 1.2, 0]
    assert [pwl_levels(text, f"CODE{k}")[1] for k in range(6)] == [1.2, 0, 0, 0, 0, 0]
    # point 2: its own supplies, and the logic levels follow DVDD
    assert pwl_levels(text, "AVDD")[2] == 3.0 and pwl_levels(text, "DVDD")[2] == 1.08
    assert [pwl_levels(text, f"CODE{k}")[2] for k in range(6)] == [0, 1.08, 1.08, 1.08, 1.08, 1.08]
    # each reading is echoed under its own phase and index
    assert 'echo "RESULT anod 0 $&r0"' in text and 'echo "RESULT cath 2 $&r2"' in text


def test_deck_opposing_source_follows_the_phase():
    text = trimlib.deck(HEADER, "cells.spice", [("cath", 8, 63), ("anod", 8, 63)], "v2p2")
    assert pwl_levels(text, "E") == {0: 2.2, 1: -2.2}


def test_deck_lone_setting_is_a_vector():
    text = trimlib.deck(HEADER, "cells.spice", [("cath", 8, 63)], "r10k")
    assert "dc VIDX 0 1 1" in text
    assert pwl_levels(text, "TRIM3") == {0: 1.2, 1: 1.2}


def test_deck_bad_input():
    with pytest.raises(ValueError):
        trimlib.deck(HEADER, "cells.spice", [], "r10k")
    with pytest.raises(ValueError):
        trimlib.deck(HEADER, "cells.spice", [("gap", 8, 63)], "r10k")
