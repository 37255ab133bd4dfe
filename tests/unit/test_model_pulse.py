import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import bridge, comparator, dac, electrode, pulse, sequencer  # noqa: E402


def approx(expected, **tolerance):
    """pytest.approx with no absolute floor: charges and currents here are far below 1e-12."""
    tolerance.setdefault("rel", 1e-6)
    tolerance.setdefault("abs", 0)
    return pytest.approx(expected, **tolerance)

FULL = 100e-6


def macro(pad_cap=0.0, d_cap=0.0, code=63):
    vd = np.round(np.concatenate([np.arange(0, 0.6, 0.01), np.arange(0.6, 3.31, 0.05)]), 4)
    the_dac = dac.Dac(vd=vd, fs=FULL * (1 - np.exp(-vd / 0.01)), iref_read=FULL / 10,
                      groups=FULL / 63 * 2.0 ** np.arange(6), leak=0.0, cap=d_cap)
    the_bridge = bridge.Bridge(r_ahi=300.0, r_rhi=300.0, r_avl=150.0, r_alo=100.0, r_rlo=25.0,
                               vlo_fs=0.6, vlo_idle=0.7, d_dump=2.5, v_axis=np.array([0.2, 3.1]),
                               r_adac=np.array([200.0, 200.0]), r_rdac=np.array([200.0, 200.0]))
    the_comparator = comparator.Comparator(vset=0.4, offset=0.0, period=60e-9, blank=180e-9,
                                           decide=6e-9, handover=120e-9)
    pad = electrode.Pad(volts=np.array([0.0, 3.3]), cap=np.array([pad_cap, pad_cap]), leak=np.zeros(2))
    return pulse.Macro(avdd=3.3, iref=FULL / 10, dac=the_dac, bridge=the_bridge,
                       comparator=the_comparator, pad=pad, code=code)


CAPACITOR = electrode.Randles("capacitor", rs=1e3, cdl=10e-9, rct=1e15)
TIMING = sequencer.Timing()


def test_equal_charges_in_and_out_leave_a_capacitor_at_zero():
    p = pulse.pair(macro(), CAPACITOR, TIMING, 0.0)
    assert p.charge_cath == approx(FULL * 50e-6, rel=1e-6)
    assert p.charge_anod == approx(FULL * 50e-6, rel=1e-6)
    assert abs(p.net_charge) < 1e-6 * p.charge_cath
    assert not p.forced


def test_a_residual_is_carried_through_the_pair():
    # the armed cycle's HI switches short the electrode for a cycle: Rs + 600 ohm
    p = pulse.pair(macro(), CAPACITOR, TIMING, 0.01)
    kept = 0.01 * math.exp(-1e-6 / (CAPACITOR.cdl * (CAPACITOR.rs + 600.0)))
    assert p.v_end == approx(kept, rel=1e-6)
    assert p.net_charge == approx(CAPACITOR.cdl * (kept - 0.01), rel=1e-4)


def test_a_load_that_cannot_carry_the_current_hands_over_at_the_first_strobe():
    # 5 nC on 1 uF is 5 mV, far below I * Rs: BELOW at the first strobe, then HANDOVER_OK
    deep = electrode.Randles("deep", rs=1e3, cdl=1e-6, rct=1e15)
    p = pulse.pair(macro(), deep, TIMING, 0.0)
    assert p.below == approx(186e-9, rel=1e-6)
    assert p.handover == approx(306e-9, rel=1e-3)
    # the DAC starves until BELOW: about that long at full scale is missing from the anodic phase
    assert p.net_charge == approx(FULL * 186e-9, rel=0.05)


def test_the_capacitive_handover_waits_for_the_stored_voltage():
    # 5 nC leaves 2.0 V on 2.5 nF, falling at I / Cdl in the anodic phase. BELOW once
    # V(Cdl) - I (Rs + R_LO + R_DAC) reaches VSET, on the strobe grid; the handover once
    # V(Cdl) - I (Rs + R_VL + R_DAC) + V_LO reaches V_LO
    load = electrode.Randles("capacitive", rs=1e3, cdl=2.5e-9, rct=1e15)
    m = macro()
    p = pulse.pair(m, load, TIMING, 0.0)
    slope = FULL / load.cdl
    assert p.below == approx(m.comparator.below_after((2.0 - 0.4 - FULL * 1300) / slope), rel=1e-5)
    assert p.handover == approx((2.0 - FULL * 1350) / slope, rel=1e-5)
    assert abs(p.net_charge) < 1e-6 * p.charge_cath


def test_gap_redistribution_against_a_hand_computation():
    m = macro(pad_cap=1e-12)
    moved = pulse.redistribute(m, CAPACITOR, FULL, 1.0, 3.0)
    series = 0.5e-12
    assert moved == approx(FULL * 1e3 * series / (1 + series / 10e-9))


def test_the_discharge_after_the_pair():
    m = macro()
    v = pulse.discharge(m, CAPACITOR, TIMING, 0.02, FULL, 500e-6)
    tau = CAPACITOR.cdl * (CAPACITOR.rs + 100.0 + 25.0)
    assert v == approx(0.02 * math.exp(-(5e-6 + 500e-6) / tau), rel=1e-6)


def test_an_exponential_step_against_the_exact_rc():
    m = macro()
    load = electrode.Randles("rc", rs=1e3, cdl=1e-9, rct=20e3)
    path = pulse.Path(m, "cath", 3.3, 300.0, load.rs)
    h, tau = 5e-6, load.rct * load.cdl
    v, area = pulse.step(0.0, h, path, load, load.cdl)
    assert v == approx(FULL * load.rct * (1 - math.exp(-h / tau)), rel=1e-9)
    assert area == approx(FULL * load.rct * (h - tau * (1 - math.exp(-h / tau))), rel=1e-9)


def test_run_stops_where_the_ramp_crosses():
    m = macro()
    path = pulse.Path(m, "cath", 3.3, 300.0, CAPACITOR.rs)
    trace = pulse.Trace()
    v, spent, hit = pulse.run(0.0, 50e-6, path, CAPACITOR, CAPACITOR.cdl, trace, until=lambda x: x > 0.2)
    assert hit
    assert spent == approx(0.2 * CAPACITOR.cdl / FULL, rel=1e-6)
    assert trace.charge == approx(0.2 * CAPACITOR.cdl, rel=1e-6)


def test_the_electrode_charge_counts_what_rct_passes():
    # a leaky double layer: the electrode carries the whole DAC current, part of it through Rct
    m = macro()
    load = electrode.Randles("leaky", rs=1e3, cdl=10e-9, rct=2e3)
    path = pulse.Path(m, "cath", 3.3, 300.0, load.rs)
    trace = pulse.Trace()
    v, spent, _ = pulse.run(0.0, 50e-6, path, load, load.cdl, trace)
    assert trace.charge == approx(FULL * 50e-6, rel=1e-4)
    assert load.cdl * v < 0.5 * trace.charge


def test_solve_and_bad_codes():
    assert pulse.solve(lambda x: x ** 3 + x - 2, 10.0) == approx(1.0)
    for code in (0, 64):
        with pytest.raises(ValueError):
            macro(code=code)


def test_the_pads_and_d_give_their_charge_to_the_dac_in_cath():
    # the DAC draws I T in CATH; ELA's pad (from AVDD) and D (from DUMP's 2.5 V) fall and give it
    # part of that, so the electrode carries less
    m = macro(pad_cap=2e-12, d_cap=0.5e-12)
    p = pulse.pair(m, CAPACITOR, TIMING, 0.0)
    v = p.charge_cath / CAPACITOR.cdl
    ela = 3.3 - FULL * (300.0 + CAPACITOR.rs) - v
    d = ela - FULL * 200.0
    expected = FULL * 50e-6 + 2e-12 * (ela - 3.3) + 0.5e-12 * (d - 2.5)
    assert p.charge_cath == approx(expected, rel=1e-5)
    assert p.charge_cath < FULL * 50e-6 - 1e-12
