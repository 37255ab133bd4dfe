import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import train  # noqa: E402

ROWS = """
[[spec]]
name = "low_only"
figure = "x.a"
min = -2.0

[[spec]]
name = "both"
figure = "x.b"
min = -1.0
max = 1.0
"""


def test_bounds_from_a_configuration(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text(ROWS)
    assert train.bounds("both", [path]) == (-1.0, 1.0)
    assert train.bounds("low_only", [path]) == (-2.0, None)
    with pytest.raises(ValueError):
        train.bounds("absent", [path])


def test_within_bounds_and_nan():
    values = np.array([-1.5, -1.0, 0.2, 1.0, 1.2, np.nan])
    assert list(train.within(values, -1.0, 1.0)) == [False, True, True, True, False, False]
    assert list(train.within(values, None, 1.0)) == [True, True, True, True, False, False]


def test_the_project_rows_are_found():
    assert train.bounds("fs_trimmed")[0] < 0 < train.bounds("fs_trimmed")[1]
    assert train.bounds("dnl")[1] > train.bounds("dnl_stretch")[1]


def test_an_unknown_load_is_rejected(capsys):
    assert train.main(["--params", "x.json", "--load", "nowhere", "--plot", "x.png"]) == 2
    assert "nowhere" in capsys.readouterr().err


sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model_pulse import CAPACITOR, TIMING, macro  # noqa: E402
from model import bias, corner, mismatch  # noqa: E402


def approx(expected, **tolerance):
    """pytest.approx with no absolute floor: charges and currents here are far below 1e-12."""
    tolerance.setdefault("rel", 1e-6)
    tolerance.setdefault("abs", 0)
    return pytest.approx(expected, **tolerance)


def test_a_noisy_train_into_a_capacitor():
    rng = np.random.default_rng(2)
    result = train.train(macro(), CAPACITOR, TIMING, 400, 1000.0, 1e-13, rng)
    # an ideal DAC: the pairs' net charge is the noise drawn, around zero
    assert np.std(result.net_charge) == approx(1e-13, rel=0.15)
    assert abs(np.mean(result.net_charge)) < 5 * 1e-13 / np.sqrt(400)
    assert result.charge_cath == approx(5e-9, rel=1e-6)


def die_corner(unit=0.0, reference=0.0, element=0.0):
    m = macro()
    k = np.arange(16)
    # a reference table that follows the designed law: base 67.5 steps, reading 99.34 uA at 8
    iref = 9.934e-6 * (67.5 + k) / 75.5
    pattern = (k[:, None] > np.arange(15)[None, :]).astype(int)
    the_bias = bias.Bias(iref=iref, vbn=np.zeros(16), vcn=np.zeros(16), vset=np.full(16, 0.4),
                         vlg=np.full(16, 1.4), elements=pattern, element_names=[f"xe{j}" for j in range(15)],
                         nodes={})
    the_dac = m.dac
    the_dac.iref_read = iref[8]
    the_dac.fs = the_dac.fs * 99.34e-6 / 100e-6
    return corner.Corner(name="tt", avdd=3.3, dvdd=1.2, trim_code=9, bench_resistor=10e3, bias=the_bias,
                         dac=the_dac, bridge=m.bridge, pad=m.pad, comparator=m.comparator,
                         spread=mismatch.Spread(unit=unit, reference=reference, element=element, draws=0))


def test_dies_without_spread_all_trim_alike():
    dies = train.draws(die_corner(), 50, np.random.default_rng(1))
    # reading 99.34 uA picks code 9 in the designed law: 99.34 * 76.5 / 75.5
    assert np.allclose(dies.trimmed_pct, (99.34 * 76.5 / 75.5 / 100 - 1) * 100, atol=1e-3)
    assert np.allclose(dies.untrimmed_pct, -0.66, atol=1e-3)
    assert np.allclose(dies.dnl, 0, atol=1e-9)
    assert dies.law_flips == 0 and dies.out_of_trim == 0


def test_dies_spread_as_drawn():
    dies = train.draws(die_corner(unit=0.015, reference=0.005), 4000, np.random.default_rng(1))
    # full scale: the reference, 63 DAC units against 6 reference units
    sigma = np.sqrt(0.005 ** 2 + 0.015 ** 2 / 63 + 0.015 ** 2 / 6) * 100
    assert np.std(dies.untrimmed_pct) == approx(sigma * 0.9934, rel=0.05)
    # the DAC's own units move full scale with them: correlation sqrt((1/63) / (1/63 + 1/6))
    dac_only = train.draws(die_corner(unit=0.015), 4000, np.random.default_rng(1))
    assert np.corrcoef(dac_only.dac_pct, dac_only.untrimmed_pct)[0, 1] == approx(
        np.sqrt((1 / 63) / (1 / 63 + 1 / 6)), abs=0.05)
    assert np.median(dies.dnl) > 0.05
