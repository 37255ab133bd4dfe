#!/usr/bin/env python3
"""Sizes of sb_bias (spice/sb_bias.spice), printed with the numbers behind them.

Reads the gm/ID tables of `make tables` through scripts/gmid.py and the trim law of
scripts/trimlaw.py. Targets (architecture, Budgets): trim of equal elements with steps <= 1.4 % and
trim INL <= 0.15 % of FS at 4 sigma; the trim cascodes saturated at 3.0 V (low-voltage cascode
mirror); VSET above the DAC's 1 % dropout by >= 60 mV after offset and latency, and stiff against
the comparator's kickback; V_LO = VSET + ~100 mV and <= 0.8 V.
"""
import math
import sys

import gmid
import trimlaw
from size_dac import gm_id_at_density, vgs_at_density, IU

N, P = "sg13_hv_nmos", "sg13_hv_pmos"
IREF = 10e-6
EL_W, EL_L = 2.0, 25.0            # one trim element
RSH_RPPD = 260.0                  # rppd sheet resistance, ohm/sq (kit documentation, nominal)
CMIM_F = 1.5e-15                  # cmim capacitance per um2 (kit documentation, nominal)
Q_W, Q_L = 1.0, 7.0               # XQ, cascode bias diode
QS_W, QS_L = 4.0, 5.0             # XQS, its sink on the input diode's gate
CV_SIDE = 36.5                    # XCV, VSET decoupling


def main():
    i_el = IREF / trimlaw.N_IN
    print("sb_bias sizes (tt tables)")
    print("trim law: I_sum = IREF*(%.1f + k)/%.2f; step at mid = 1/(%.1f+7.5) = %.3f %% of FS (budget 1.4 %%)"
          % (trimlaw.N_BASE, trimlaw.N_IN, trimlaw.N_BASE, 100 / (trimlaw.N_BASE + 7.5)))
    dens = i_el / EL_W * EL_L      # A per square
    print("element  W=%gu L=%gu at %.4f uA: %.3f uA/sq (the DAC unit's is %.3f uA/sq, so XIN ~ VBN)"
          % (EL_W, EL_L, i_el * 1e6, dens * 1e6, IU * 1e6))
    g = gm_id_at_density(N, 8, i_el / EL_W * EL_L / 8, vds=1.0)  # nearest tabled L (8 um), same density
    svt = gmid.sigma_vt_mv(N, EL_W, EL_L)
    se = g * svt / 1e3
    print("         gm/ID ~%.1f /V (L=8 table at equal density), sigma(VT) %.2f mV -> sigma(I)/I %.2f %%"
          % (g, svt, se * 100))
    inl = 4 * math.sqrt(8) * se / (trimlaw.N_BASE + 7.5) * 100
    print("         trim INL at 4 sigma ~ 4*sqrt(8)*sigma_e/75 = %.3f %% of FS (budget 0.15 %%)" % inl)
    print("input    W=%.2fu L=%gu (%.2f elements' worth), base W=%.1fu (67.5 elements): gain only, trimmed"
          % (EL_W * trimlaw.N_IN, EL_L, trimlaw.N_IN, EL_W * trimlaw.N_BASE))
    isum = IREF * (trimlaw.N_BASE + 7.5) / trimlaw.N_IN
    gp = gm_id_at_density(P, 4, isum / 32)
    vgs_a = vgs_at_density(P, 4, isum / 32)
    vgs_b = vgs_at_density(P, 1, isum / 32)
    print("PMOS     W=32u L=4u at I_sum %.2f uA: gm/ID %.1f /V, |Vgs| %.3f V: SUM = AVDD - |Vgs| = %.2f V at 3.0 V"
          % (isum * 1e6, gp, vgs_a, 3.0 - vgs_a))
    iq = IREF / (EL_W * trimlaw.N_IN / EL_L) * QS_W / QS_L
    vgs_q = vgs_at_density(P, 8, iq / Q_W * Q_L / 8)
    print("cascode  W=32u L=1u: |Vgs| %.3f V at I_sum (tt, no body effect); bias diode XQ W=%gu L=%gu at %.2f uA"
          % (vgs_b, Q_W, Q_L, iq * 1e6))
    print("         (XQS W=%gu L=%gu on the input diode's gate): |Vgs| ~%.2f V (L=8 table at equal density),"
          % (QS_W, QS_L, vgs_q))
    print("         so XPA's |Vds| ~ %.2f V before XPB's body effect; `signoff sim ... vset` prints pmos_vds_v"
          % (vgs_q - vgs_b))
    print("         0.43-0.51 V and base_cascode_vds_v 1.17-2.10 V over the four corners")
    print("ref      6 units as a cascode diode: I_ref = I_sum = 6 Iu at mid-trim -> Iu = %.4f uA" % (isum / 6 * 1e6))
    ib = isum
    for name, volts, l in (("R_Y", 0.35, 71), ("R_S", 0.10, 20), ("R_L", 0.27, 52)):
        r = volts / ib
        print("%s      %.2f V / %.2f uA = %.1f kohm -> rppd w=0.5u l=%gu (%.0f sq x %.0f ohm = %.1f kohm)"
              % (name, volts, ib * 1e6, r / 1e3, l, l / 0.5, RSH_RPPD, l / 0.5 * RSH_RPPD / 1e3))
    print("VSET     follower W=32u L=1u at 2 Iu (two unit sinks): the unit cascode's density, so VSET = x + I_b*R_S")
    print("         decoupling cap_cmim %.1f x %.1f um = %.1f pF at %.1f fF/um2; sink slew %.1f V/us"
          % (CV_SIDE, CV_SIDE, CV_SIDE ** 2 * CMIM_F * 1e12, CMIM_F * 1e15, 2 * IU / (CV_SIDE ** 2 * CMIM_F) * 1e-6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
