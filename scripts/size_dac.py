#!/usr/bin/env python3
"""Sizes of sb_dac (spice/sb_dac.spice), printed with the numbers behind them.

Reads the gm/ID tables of `make tables` (tt, 27 C) through scripts/gmid.py.
Targets (architecture, Budgets): unit sigma(I)/I <= 1.5 %; D_min <= 350 mV at ss_hot; R_out at FS
high; DNL <= 0.5 LSB on mismatch samples (4 sigma of the mid-code step).
"""
import math
import sys

import numpy as np

import gmid

N = "sg13_hv_nmos"
IU = 100e-6 / 63          # unit current
UNIT_W, UNIT_L = 4.0, 4.0  # unit sink
CAS_W, CAS_L = 16.0, 1.0   # cascode per unit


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
    for k in range(6):
        print("group %d: %2d separate unit instances, one cascode W=%gu ng=%d" % (k, 2 ** k, CAS_W * 2 ** k, 2 ** k))
    print("select   PMOS pass W=1u L=0.5u (well on VCNE) and NMOS pull-down W=1u L=0.5u on each cascode gate,")
    print("         driven from CODE at DVDD level through a DVDD inverter: gate charge only, no DC current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
