import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import bias  # noqa: E402


def approx(expected, **tolerance):
    """pytest.approx with no absolute floor: charges and currents here are far below 1e-12."""
    tolerance.setdefault("rel", 1e-6)
    tolerance.setdefault("abs", 0)
    return pytest.approx(expected, **tolerance)


def law_table(base=67.5, step=0.125e-6, bow=0.0):
    k = np.arange(16)
    return step * (base + k) + bow * k * (15 - k)


def test_a_straight_law_is_fitted_exactly():
    law = bias.TrimLaw.fit(law_table())
    assert law.base == approx(67.5)
    assert law.step == approx(0.125e-6)
    assert law.inl_pct == approx(0, abs=1e-9)
    # the specification's span: 67.5 / 75 and 82.5 / 75 of mid-range
    assert law.span_low_pct == approx(-10.0)
    assert law.span_high_pct == approx(10.0)
    assert law.step_pct == approx(100 / 75)
    assert law.ratio(9, 8) == approx(76.5 / 75.5)


def test_a_bowed_law_shows_its_inl():
    # bow of 1 nA * k (15 - k): 56 nA at k = 7 and 8, against a mid-range 9.375 uA + 56 nA
    table = law_table(bow=1e-9)
    law = bias.TrimLaw.fit(table)
    assert law.inl_pct == approx(56e-9 / ((table[7] + table[8]) / 2) * 100)


def test_the_law_picks_the_nearest_code():
    law = bias.TrimLaw.fit(law_table())
    # reading 99.2 uA at code 8: k = 75.5 * 100 / 99.2 - 67.5 = 8.61 -> 9
    assert law.code_for(99.2e-6, 8, 100e-6) == 9
    assert law.code_for(100e-6, 8, 100e-6) == 8
    # a high reading lowers the code, a low one raises it
    assert law.code_for(104e-6, 8, 100e-6) < 8 < law.code_for(96e-6, 8, 100e-6)
    assert law.code_for(50e-6, 8, 100e-6) == 15
    with pytest.raises(ValueError):
        law.code_for(0.0, 8, 100e-6)


def test_the_fit_rejects_bad_tables():
    with pytest.raises(ValueError):
        bias.TrimLaw.fit(law_table()[:15])
    with pytest.raises(ValueError):
        bias.TrimLaw.fit(law_table()[::-1])
    table = law_table()
    table[4] = np.nan
    with pytest.raises(ValueError):
        bias.TrimLaw.fit(table)


def test_trim_elements_from_their_currents():
    # devices: base (always on), two elements switched by bit 0 and bit 1, a sink (always on)
    k = np.arange(16)
    currents = np.stack([np.full(16, 8e-6), 1e-7 * (k & 1), 1e-7 * (k >> 1 & 1) + 1e-15,
                         np.full(16, 1.3e-6)], axis=1)
    pattern, switched = bias.trim_elements(currents)
    assert list(switched) == [False, True, True, False]
    assert pattern.shape == (16, 2)
    assert list(pattern[5]) == [1, 0]
    assert list(pattern[6]) == [0, 1]


def test_trim_elements_reject_a_dead_device_and_no_switching():
    currents = np.full((16, 3), 1e-6)
    with pytest.raises(ValueError):
        bias.trim_elements(currents)
    currents[:, 1] = 0.0
    with pytest.raises(ValueError):
        bias.trim_elements(currents)
