#!/usr/bin/env python3
"""Sizes of sb_bridge (spice/sb_bridge.spice), printed with the numbers behind them.

Switch on-resistance per um from the tables of `make tables` at ss_hot (the weakest switches),
through scripts/gmid.py. Targets (architecture, Budgets): HI, DAC, VL <= 1 kohm at ss_hot, and
R_DAC + R_VL - R_HI small (it sets how far V_LO must sit above VSET).
"""
import sys

import gmid

N, P = "sg13_hv_nmos", "sg13_hv_pmos"
SW = [  # name, device, width um, Vgs, source level (V from VSS)
    ("A_HI / R_HI", P, 20, 3.0, 3.0),
    ("A_DAC / R_DAC", N, 12, 3.0 - 0.5, 0.5),
    ("A_VL", N, 12, 3.0 - 0.5, 0.5),
    ("A_LO", N, 16, 3.0, 0.0),
    ("R_LO", N, 64, 3.0, 0.0),
]


def main():
    print("sb_bridge switch sizes (ss_hot tables, gates at 3.0 V)")
    r = {}
    for name, dev, w, vgs, vs in SW:
        ron = gmid.ron_per_um(dev, vgs, vs, corner="ss_hot") / w
        r[name] = ron
        print("%-14s W=%gu L=0.5u: %.0f ohm (%.0f ohm*um), %.1f mV at 100 uA"
              % (name, w, ron, ron * w, ron * 100e-3))
    d = r["A_DAC / R_DAC"] + r["A_VL"] - r["A_HI / R_HI"]
    print("R_DAC + R_VL - R_HI = %.0f ohm -> %.0f mV of the V_LO - VSET budget at full scale" % (d, d * 100e-3))
    print("R_LO: a load left charged past compliance (2 kohm, 2.0 V as SHORT starts) returns %.2f mA"
          " through it, so ELR sits %.0f mV below VSS" % (0.9, 0.9 * r["R_LO"]))
    print("V_LO follower W=100u L=0.5u: ~1 uA/um at full scale; standby sink 2 units (3.2 uA)")
    print("DUMP PMOS W=2u L=1u: weak on purpose (~10 kohm), holds D about 1 V under AVDD at full scale")
    return 0


if __name__ == "__main__":
    sys.exit(main())
