import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import dac  # noqa: E402


def approx(expected, **tolerance):
    """pytest.approx with no absolute floor: charges and currents here are far below 1e-12."""
    tolerance.setdefault("rel", 1e-6)
    tolerance.setdefault("abs", 0)
    return pytest.approx(expected, **tolerance)

UNIT = 1.6e-6


def ideal_groups():
    return UNIT * 2.0 ** np.arange(dac.BITS)


def test_an_ideal_dac_has_no_dnl():
    dnl, inl = dac.linearity(dac.codes_from_groups(ideal_groups(), leak=3e-9))
    assert dnl == approx(0, abs=1e-9)
    assert inl == approx(0, abs=1e-9)


def test_a_short_msb_against_a_hand_computation():
    # MSB 0.3 unit short: LSB = 62.7/63 unit, step 31 -> 32 = 0.7 unit -> 0.7 * 63 / 62.7 - 1
    groups = ideal_groups()
    groups[5] -= 0.3 * UNIT
    dnl, _ = dac.linearity(dac.codes_from_groups(groups))
    assert dnl == approx(1 - 0.7 * 63 / 62.7, rel=1e-9)


def test_codes_add_their_groups():
    groups = np.array([1.0, 2.1, 3.9, 8.2, 15.8, 32.3])
    codes = dac.codes_from_groups(groups, leak=0.5)
    assert codes[5] == approx(0.5 + 1.0 + 3.9)
    assert codes[63] == approx(0.5 + groups.sum())
    assert codes[0] == approx(0.5)


def test_worst_step_in_either_order():
    # a step 0.2 LSB high early and one 0.35 LSB low late, then the same swapped
    steps = np.ones(63)
    steps[3], steps[50] = 1.2, 0.65
    swapped = np.ones(63)
    swapped[3], swapped[50] = 0.65, 1.2
    for s in (steps, swapped):
        currents = np.concatenate([[0], np.cumsum(s)])
        lsb = currents[-1] / 63
        dnl, _ = dac.linearity(currents)
        assert dnl == approx(1 - 0.65 / lsb, rel=1e-9)
    dnl_many, _ = dac.linearity(np.stack([np.concatenate([[0], np.cumsum(s)]) for s in (steps, swapped)]))
    assert dnl_many[0] == approx(dnl_many[1])


def test_linearity_rejects_bad_input():
    with pytest.raises(ValueError):
        dac.linearity(np.arange(63.0))
    with pytest.raises(ValueError):
        dac.linearity(np.zeros(64))
    with pytest.raises(ValueError):
        dac.codes_from_groups(np.ones(5))


def test_drawn_groups_spread_as_their_units():
    rng = np.random.default_rng(3)
    nominal, _ = dac.draw_groups(rng, 10, 0.0, np.zeros(6), UNIT)
    assert np.allclose(nominal, ideal_groups())
    groups, mean = dac.draw_groups(rng, 20000, 0.02, np.zeros(6), UNIT)
    # a group of 32 units spreads by sqrt(32) units of 2 %
    assert np.std(groups[:, 5]) == approx(0.02 * np.sqrt(32) * UNIT, rel=0.03)
    assert np.std(groups[:, 0]) == approx(0.02 * UNIT, rel=0.03)
    assert np.std(mean) == approx(0.02 / np.sqrt(63), rel=0.03)


def table(r_out=2e9, full=100e-6):
    vd = np.round(np.concatenate([np.arange(0, 0.6, 0.01), np.arange(0.6, 3.31, 0.05)]), 4)
    knee = 1 - np.exp(-vd / 0.02)
    fs = full * knee * (1 + (vd - 1.0) / (r_out * full))
    return dac.Dac(vd=vd, fs=fs, iref_read=full / 10.5, groups=ideal_groups(), leak=0.0, cap=1e-13)


def test_output_resistance_and_dropout_of_a_known_table():
    d = table()
    assert d.r_out == approx(2e9, rel=1e-3)
    # 1 % below the value at 1.0 V: exp(-vd / 0.02) = 0.01 -> vd = 0.02 ln 100
    assert d.d_min == approx(0.02 * np.log(100), abs=0.002)
    assert d.gain(1.0) == approx(10.5)


NETLIST = """* test
.subckt sb_dac D VBN VCN EN ENB C0 C1 C2 C3 C4 C5 DVDD AVDD VSS Y
{units}
{cascodes}
X900 VSS VSS VSS VSS sg13_hv_nmos w=4u l=4u
C1 x5 VSS 1f
.ends
"""


def netlist(groups=(1, 2, 4, 8, 16, 32), swap=True):
    units, cascodes, n = [], [], 0
    for g, count in enumerate(groups):
        for k in range(count):
            ends = ("VSS", f"x{g}") if swap and k % 2 else (f"x{g}", "VSS")
            units.append(f"X{n} {ends[0]} VBN {ends[1]} VSS sg13_hv_nmos w=4u l=4u")
            n += 1
        cascodes.append(f"X{n} Y g{g} x{g} VSS sg13_hv_nmos w=16u l=1u")
        n += 1
    return NETLIST.format(units="\n".join(units), cascodes="\n".join(cascodes))


def test_units_and_cascodes_found_either_way_round():
    units = dac.units(netlist())
    assert len(units) == 63
    assert sorted(g for _, g in units).count(5) == 32
    assert sorted(g for _, g in dac.cascodes(netlist())) == list(range(6))


def test_a_missing_unit_fails():
    with pytest.raises(Exception):
        dac.units(netlist(groups=(1, 2, 4, 8, 16, 31)))
