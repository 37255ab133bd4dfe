import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import mismatch, procedure, sequencer, spice  # noqa: E402


def approx(expected, **tolerance):
    """pytest.approx with no absolute floor: charges and currents here are far below 1e-12."""
    tolerance.setdefault("rel", 1e-6)
    tolerance.setdefault("abs", 0)
    return pytest.approx(expected, **tolerance)

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.option seed=1
.temp 27
.param vdd=3.3
.param dvdd=1.2
"""


def test_values_and_one():
    log = "Doing analysis\nr_ahi = 2.9962392119e+02\nvlo_fs = 5.88e-01\nx = 1\nx = 2\nnote: y = z\n"
    found = spice.values(log)
    assert spice.one(found, "r_ahi") == approx(299.62392119)
    assert spice.one(found, "VLO_FS") == approx(0.588)
    with pytest.raises(spice.SimulationError):
        spice.one(found, "x")
    with pytest.raises(spice.SimulationError):
        spice.one(found, "missing")


def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" v-sweep  i(VD)  v(d) \n 0.0 -1e-6 0.5\n 0.5 -2e-6 0.7\n")
    data = spice.table(path, ["v-sweep", "i(VD)"])
    assert list(data["i(VD)"]) == [-1e-6, -2e-6]
    with pytest.raises(spice.SimulationError):
        spice.table(path, ["v(x)"])
    path.write_text(" v-sweep  i(VD)\n 0.0 nan? \n")
    with pytest.raises(spice.SimulationError):
        spice.table(path, ["i(VD)"])
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "none.dat", ["i(VD)"])


def test_header_param_and_mismatch_header():
    assert spice.header_param(HEADER, "dvdd") == approx(1.2)
    with pytest.raises(spice.SimulationError):
        spice.header_param(HEADER, "vddio")
    drawn = spice.mismatch_header(HEADER)
    assert drawn.count("mos_tt_mismatch") == 2 and "res_typ_mismatch" in drawn
    assert spice.mismatch_header(drawn) == drawn
    with pytest.raises(spice.SimulationError):
        spice.mismatch_header(HEADER.replace("mos_tt", "nokit"))


def test_errors_void_a_run(tmp_path):
    log = "Circuit: x\nError: unknown subckt: xdut\n"
    assert spice.ERROR.search(log)
    assert not spice.ERROR.search("Warning: singular matrix:  check node xb.vsg\nNote: Starting dynamic gmin stepping\n")


def test_bench_resistor_from_the_procedure():
    netlist = "/nowhere/cells.spice"
    assert procedure.bench_resistor(HEADER, netlist) == approx(10e3)


def test_pooled_sigma_ignores_a_group_shift():
    rng = np.random.default_rng(5)
    groups = [1 + 0.02 * rng.standard_normal(400) for _ in range(3)]
    shifted = [groups[0], groups[1] * 1.5, groups[2] * 0.7]
    assert mismatch.relative_sigma(groups) == approx(0.02, rel=0.05)
    assert mismatch.relative_sigma(shifted) == approx(mismatch.relative_sigma(groups), rel=1e-9)
    # known: +-1 % about the mean in each of two groups: sqrt(4 * 1e-4 / (4 - 2))
    assert mismatch.relative_sigma([[0.99, 1.01], [1.98, 2.02]]) == approx(np.sqrt(2e-4))
    with pytest.raises(ValueError):
        mismatch.relative_sigma([[1.0]])


def test_timing():
    t = sequencer.Timing()
    assert t.busy == approx((1 + 50 + 10 + 50 + 6 + 5) * 1e-6)
    assert t.idle(1000) == approx(1e-3 - 122e-6)
    with pytest.raises(ValueError):
        sequencer.Timing(pw=0)
    with pytest.raises(ValueError):
        sequencer.Timing(gap=256)
    with pytest.raises(ValueError):
        t.idle(10e3)
