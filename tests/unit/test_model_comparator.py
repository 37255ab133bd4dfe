import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import comparator  # noqa: E402


def approx(expected, **tolerance):
    """pytest.approx with no absolute floor: charges and currents here are far below 1e-12."""
    tolerance.setdefault("rel", 1e-6)
    tolerance.setdefault("abs", 0)
    return pytest.approx(expected, **tolerance)


def test_crossings_of_a_ramp_each_way():
    t = np.linspace(0, 1, 11)
    up = comparator.crossings(t, t, 0.35, rising=True)
    assert up == approx([0.35])
    assert len(comparator.crossings(t, t, 0.35, rising=False)) == 0
    down = comparator.crossings(t, 1 - t, 0.35, rising=False)
    assert down == approx([0.65])
    with pytest.raises(ValueError):
        comparator.crossings([0.0], [1.0], 0.5, rising=True)


def waveforms(first=200e-9, period=60e-9, decide=7e-9, below_after=4, hok=120e-9):
    """Strobes (CKN low 5 ns) from `first`, BELOW `decide` after the strobe `below_after`, D a
    ramp from VSET + 3 mV at 20 mV/us from 0."""
    t = np.arange(0, 900e-9, 0.1e-9)
    strobes = first + period * np.arange(10)
    ckn = np.full_like(t, 3.3)
    for s in strobes[:below_after + 1]:
        ckn[(t >= s) & (t < s + 5e-9)] = 0.0
    t_below = strobes[below_after] + decide
    below = np.where(t >= t_below, 1.2, 0.0)
    hoks = np.where(t >= t_below + hok, 1.2, 0.0)
    d = 0.4 + 3e-3 - 20e3 * t
    return t, d, below, hoks, ckn, strobes, t_below


def test_measure_known_waveforms():
    t, d, below, hok, ckn, strobes, t_below = waveforms()
    c = comparator.measure(t, d, below, hok, ckn, vset=0.4, vdd=3.3, dvdd=1.2)
    assert c.period == approx(60e-9, rel=1e-3)
    assert c.blank == approx(200e-9 - comparator.ARM - 0.5e-9, abs=0.2e-9)
    assert c.decide == approx(7e-9, abs=0.2e-9)
    assert c.handover == approx(120e-9, abs=0.2e-9)
    # the trip lies between D at the deciding strobe and the one before
    trip = (d[np.searchsorted(t, strobes[4])] + d[np.searchsorted(t, strobes[3])]) / 2
    assert c.offset == approx(trip - 0.4, abs=2e-5)
    assert c.latency == approx(67e-9, abs=0.3e-9)


def test_measure_fails_without_below_or_with_too_few_strobes():
    t, d, below, hok, ckn, *_ = waveforms()
    with pytest.raises(ValueError):
        comparator.measure(t, d, np.zeros_like(t), hok, ckn, 0.4, 3.3, 1.2)
    t, d, below, hok, ckn, *_ = waveforms(below_after=1)
    with pytest.raises(ValueError):
        comparator.measure(t, d, below, hok, ckn, 0.4, 3.3, 1.2)


def test_below_follows_the_strobe_grid():
    c = comparator.Comparator(vset=0.4, offset=0.0, period=60e-9, blank=180e-9, decide=6e-9, handover=120e-9)
    # crossing before the blanking ends: the first strobe decides
    assert c.below_after(50e-9) == approx(186e-9)
    # 2.5 periods after the first strobe: the third after it
    assert c.below_after(180e-9 + 150e-9) == approx(180e-9 + 180e-9 + 6e-9)
    # exactly on a strobe: that strobe
    assert c.below_after(240e-9) == approx(246e-9)
