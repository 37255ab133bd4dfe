#!/usr/bin/env python3
"""Sizes of sb_dac (spice/sb_dac.spice), printed with the numbers behind them.

Reads the gm/ID tables of `make tables` (tt, 27 C) through scripts/gmid.py.
Targets (architecture, Budgets): unit sigma(I)/I <= 1.5 %; D_min <= 350 mV at ss_hot; R_out at FS
>= 50 Mohm over D 0.8-2.5 V; DNL <= 0.5 LSB on mismatch samples (4 sigma of the mid-code step).
"""
import math
import sys

import numpy as np

import gmid

N = "sg13_hv_nmos"
IU = 100e-6 / 63          # unit current
UNIT_W, UNIT_L = 4.0, 4.0  # unit sink
CAS_W, CAS_L = 16.0, 1.0   # cascode per unit
OUT_W, OUT_L, OUT_NG = 256.0, 1.0, 16  # shared output cascode XK
REP_W = 4.0                # XKR, the replica of XK at Iu
MIR_W, MIR_L = 4.0, 8.0    # PMOS mirror of XK's gate bias
RSH_RPPD = 260.0           # ohm/sq, typical
R_Y_SQ = 71 / 0.5          # sb_bias's R_Y
R_D_SQ = 724 / 0.5         # XRD
I_B = 6 * IU               # sb_bias's string current: the six reference units' current


def gm_id_at_density(dev, L, ipw, vds=None):
    t = gmid.load(dev, L, vds)
    return float(np.interp(math.log(ipw), np.log(t["id_per_w"]), t["gm_id"]))


def vgs_at_density(dev, L, ipw, vds=None):
    t = gmid.load(dev, L, vds)
    return float(np.interp(math.log(ipw), np.log(t["id_per_w"]), t["vgs"]))


def main():
    print("sb_dac sizes (tt tables; Iu = %.4f uA)" % (IU * 1e6))
    g = gm_id_at_density(N, UNIT_L, IU / UNIT_W, vds=0.3)
    svt = gmid.sigma_vt_mv(N, UNIT_W, UNIT_L)
    su = g * svt / 1e3 * 100
    print("unit     W=%gu L=%gu: gm/ID %.1f /V at Vds 0.3 V, Vgs %.3f V, sigma(VT) %.2f mV -> sigma(I)/I %.2f %% (budget 1.5 %%)"
          % (UNIT_W, UNIT_L, g, vgs_at_density(N, UNIT_L, IU / UNIT_W, vds=0.3), svt, su))
    print("         mid-code DNL sigma = sigma_u * sqrt(63) = %.3f LSB; 4 sigma %.2f LSB (row 0.5)"
          % (su / 100 * math.sqrt(63), 4 * su / 100 * math.sqrt(63)))
    gc = gm_id_at_density(N, CAS_L, IU / CAS_W)
    print("cascode  W=%gu L=%gu per unit: gm/ID %.1f /V (weak inversion, Vdsat ~ %.0f mV), Vgs %.3f V"
          % (CAS_W, CAS_L, gc, 2 / gc * 1e3, vgs_at_density(N, CAS_L, IU / CAS_W)))
    g = gm_id_at_density(N, OUT_L, 63 * IU / OUT_W)
    print("output   XK W=%gu L=%gu ng=%d at full scale: %.3f uA/um, gm/ID %.1f /V, Vgs %.3f V (body on its source)"
          % (OUT_W, OUT_L, OUT_NG, 63 * IU / OUT_W * 1e6, g, vgs_at_density(N, OUT_L, 63 * IU / OUT_W)))
    print("         XKR W=%gu at Iu: %.3f uA/um (XK's density within %.1f %%)"
          % (REP_W, IU / REP_W * 1e6, 100 * abs(IU / REP_W / (63 * IU / OUT_W) - 1)))
    x = I_B * R_Y_SQ * RSH_RPPD
    y = IU * R_D_SQ * RSH_RPPD
    print("bias     R_D = %.0f sq = %.0f kohm: Y = Iu R_D = %.3f V against x = I_b R_Y = %.3f V (ratio %.2f, both rppd)"
          % (R_D_SQ, R_D_SQ * RSH_RPPD / 1e3, y, x, y / x))
    print("         group cascodes see Y - x = %.2f V; XK sees D - Y = %.2f..%.2f V over D 0.8..2.5 V"
          % (y - x, 0.8 - y, 2.5 - y))
    vsg = gmid.load("sg13_hv_pmos", MIR_L)
    print("mirror   PMOS W=%gu L=%gu at Iu: Vsg %.3f V (%.3f uA/um)"
          % (MIR_W, MIR_L, float(np.interp(math.log(IU / MIR_W), np.log(vsg["id_per_w"]), vsg["vgs"])),
             IU / MIR_W * 1e6))
    for k in range(6):
        print("group %d: %2d separate unit instances, one cascode W=%gu ng=%d" % (k, 2 ** k, CAS_W * 2 ** k, 2 ** k))
    print("select   PMOS pass W=1u L=0.5u (well on VCNE) and NMOS pull-down W=1u L=0.5u on each cascode gate,")
    print("         driven from CODE at DVDD level through a DVDD inverter: gate charge only, no DC current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
