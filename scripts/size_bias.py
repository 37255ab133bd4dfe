#!/usr/bin/env python3
"""Sizes of sb_bias (spice/sb_bias.spice), printed with the numbers behind them.

Reads the gm/ID tables of `make tables` through scripts/gmid.py and the trim law of
scripts/trimlaw.py. Targets (architecture, Budgets): trim of equal elements with steps <= 1.4 % and
trim INL <= 0.15 % of FS at 4 sigma; VSET above the DAC's 1 % dropout by >= 60 mV after offset and
latency; V_LO = VSET + ~100 mV and <= 0.8 V.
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
    print("PMOS     W=32u L=4u at I_sum %.2f uA: gm/ID %.1f /V, |Vgs| %.3f V (two stacked: SUM >= 1.1 V at 3.0 V)"
          % (isum * 1e6, gp, vgs_at_density(P, 4, isum / 32)))
    print("ref      6 units as a cascode diode: I_ref = I_sum = 6 Iu at mid-trim -> Iu = %.4f uA" % (isum / 6 * 1e6))
    ib = isum
    for name, volts, l in (("R_Y", 0.35, 71), ("R_S", 0.10, 20), ("R_L", 0.27, 52)):
        r = volts / ib
        print("%s      %.2f V / %.2f uA = %.1f kohm -> rppd w=0.5u l=%gu (%.0f sq x %.0f ohm = %.1f kohm)"
              % (name, volts, ib * 1e6, r / 1e3, l, l / 0.5, RSH_RPPD, l / 0.5 * RSH_RPPD / 1e3))
    print("VSET     follower W=16u L=1u at Iu: the unit cascode's density, so VSET = x + I_b*R_S")
    return 0


if __name__ == "__main__":
    sys.exit(main())
