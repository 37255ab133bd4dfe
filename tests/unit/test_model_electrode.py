import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import electrode  # noqa: E402


def approx(expected, **tolerance):
    """pytest.approx with no absolute floor: charges and currents here are far below 1e-12."""
    tolerance.setdefault("rel", 1e-6)
    tolerance.setdefault("abs", 0)
    return pytest.approx(expected, **tolerance)


def test_spice_numbers():
    assert electrode.spice_number("2.7n") == approx(2.7e-9)
    assert electrode.spice_number("1meg") == approx(1e6)
    assert electrode.spice_number("1MEG") == approx(1e6)
    assert electrode.spice_number("1m") == approx(1e-3)
    assert electrode.spice_number("10k") == approx(1e4)
    assert electrode.spice_number("1e-6") == approx(1e-6)
    assert electrode.spice_number("10") == approx(10)
    assert electrode.spice_number("5uF") == approx(5e-6)
    for bad in ("", "k10", "1x", "ten"):
        with pytest.raises(ValueError):
            electrode.spice_number(bad)


TABLE = """* loads
*   0 first      1 kohm
*   1 second    12 kohm
.func load_rs(k) {k==0 ? 1k : 12k}
.func load_cdl(k) {k==0 ? 1u : k==1 ? 5n : 1p}
.func load_rct(k) {k==1 ? 10meg : 1g}
"""


def test_loads_are_read_from_the_table(tmp_path):
    path = tmp_path / "loads.spice"
    path.write_text(TABLE)
    loads = electrode.loads(path)
    assert list(loads) == ["first", "second"]
    assert loads["first"] == electrode.Randles("first", 1e3, 1e-6, 1e9)
    assert loads["second"] == electrode.Randles("second", 12e3, 5e-9, 10e6)


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "loads.spice"
    path.write_text(TABLE.replace(".func load_cdl", ".func load_cap"))
    with pytest.raises(ValueError):
        electrode.loads(path)
    path.write_text(TABLE.replace("*   1 second", "*   2 second"))
    with pytest.raises(ValueError):
        electrode.loads(path)


def test_the_project_table_and_an_unknown_load():
    loads = electrode.loads()
    assert "capacitive" in loads and "deep" in loads
    assert all(l.rs > 0 and l.cdl > 0 and l.rct > 0 for l in loads.values())
    with pytest.raises(ValueError, match="names"):
        electrode.load("nowhere")


def test_relaxation_against_a_hand_computation():
    load = electrode.Randles("x", rs=1e3, cdl=1e-6, rct=1e6)
    # Rct alone: tau = 1 s
    assert load.relax(0.1, 0.5) == approx(0.1 * math.exp(-0.5))
    # shorted through 200 ohm more: conductance 1e-6 + 1 / 1200
    assert load.relax(0.1, 1e-3, 200) == approx(0.1 * math.exp(-1e-3 * (1e-6 + 1 / 1200) / 1e-6))
    with pytest.raises(ValueError):
        load.relax(0.1, -1e-6)


def test_pad_charge():
    pad = electrode.Pad(volts=np.array([0.0, 1.0, 2.0]), cap=np.array([1e-12, 1e-12, 3e-12]),
                        leak=np.zeros(3))
    assert pad.charge(1.0) == approx(1e-12)
    assert pad.charge(2.0) == approx(1e-12 + 2e-12)
    assert pad.charge(-0.5) == approx(-0.5e-12)
    assert pad.charge(3.0) == approx(3e-12 + 3e-12)
    with pytest.raises(ValueError):
        electrode.read_pad({"pad_cap": [1e-12] * 3, "pad_leak": [0.0] * 3}, 3.3)
