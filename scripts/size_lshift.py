#!/usr/bin/env python3
"""Sizes of sb_lshift (spice/sb_lshift.spice), printed with the numbers behind them.

Reads the tt, 27 C tables of `make tables` through scripts/gmid.py. The tables hold tt only; the
slow corner is taken as tt with the gate drive cut by DELTA_VT_SS: ngspice operating points of a
1/0.5 um hv NMOS at Vgs 1.08 V, Vds 1.5 V give 32.9 uA (tt, 27 C) and 25.8 uA (ss, 0 C), which is
tt with ~0.05 V less gate. benches/lshift.sp checks the result at ss_cold. Capacitances use
COX_EFF, the gate capacitance per area of a 4 x 4 um hv device in inversion from an ngspice .op
(Cgg = 70 fF), which is what a square-law figure needs.
Targets (architecture, Budgets): flips <= 20 ns at ss_cold with DVDD 1.08 V; no static current;
rise and fall delay within ~30 % of each other; ~200 fF on OUT and OUTB.
"""
import sys

import gmid

N, P = "sg13_hv_nmos", "sg13_hv_pmos"
COX_EFF = 4.4e-15      # F/um2, hv gate in inversion, Cgg of a 4 x 4 um device / 16 um2
DELTA_VT_SS = 0.05     # V, gate drive lost at ss_cold against tt (hv NMOS near 1.1 V)
DVDD_MIN, AVDD_MIN = 1.08, 3.0
CLOAD = 200e-15

W_IN, L_IN = 6.0, 0.5        # input pull-downs XMA, XMB
W_EN = 4.0                   # enables XMAE, XMBE (gate at AVDD)
W_X, L_X = 0.5, 1.0          # cross-coupled PMOS XP1, XP2
W_F = 1.0                    # force pull-downs XFL, XFH
W_INVP, W_INVN = 2.0, 1.0    # DVDD input inverter
W_OP, W_ON = 4.0, 2.0        # output inverters
W_SP, W_SN = 0.5, 1.0        # first buffer stage (on Q, QB)


def ipw(dev, L, vgs, vds=None):
    return gmid.id_per_w_at_vgs(dev, L, vgs, vds)


def main():
    print("sb_lshift sizes (tt tables; slow corner as tt less %.2f V of gate drive)" % DELTA_VT_SS)
    i_pd_tt = W_IN * ipw(N, L_IN, DVDD_MIN)
    i_pd_ss = W_IN * ipw(N, L_IN, DVDD_MIN - DELTA_VT_SS)
    i_x = W_X * ipw(P, L_X, AVDD_MIN)
    print("input pull-down  W=%gu L=%gu at Vgs %.2f V: %.0f uA (tt), %.0f uA (ss estimate)"
          % (W_IN, L_IN, DVDD_MIN, i_pd_tt * 1e6, i_pd_ss * 1e6))
    print("cross PMOS       W=%gu L=%gu at Vsg %.1f V: %.0f uA -> pull-down / pull-up = %.1f (ss), >= 2 wanted"
          % (W_X, L_X, AVDD_MIN, i_x * 1e6, i_pd_ss / i_x))
    r_en = gmid.ron_per_um(N, AVDD_MIN, 0.0) / W_EN
    print("enable           W=%gu, gate at AVDD: %.0f ohm -> %.0f mV in series at %.0f uA (input keeps its gate drive)"
          % (W_EN, r_en, r_en * i_pd_tt * 1e3, i_pd_tt * 1e6))
    c_q = COX_EFF * (W_SP + W_SN) * 0.5 + COX_EFF * W_X * L_X + 4e-15   # buffer gate + cross gate + drains
    t_q = c_q * AVDD_MIN / 2 / i_x
    print("Q/QB node        ~%.0f fF: the weak PMOS lifts it to AVDD/2 in %.2f ns" % (c_q * 1e15, t_q * 1e9))
    c_in = COX_EFF * W_IN * L_IN
    i_inv = W_INVP * ipw(P, 0.5, DVDD_MIN - DELTA_VT_SS)
    print("DVDD inverter    Wp=%gu: %.1f uA at Vsg %.2f V (ss estimate) into %.0f fF of pull-down gate: %.2f ns to DVDD/2"
          % (W_INVP, i_inv * 1e6, DVDD_MIN - DELTA_VT_SS, c_in * 1e15, c_in * DVDD_MIN / 2 / i_inv * 1e9))
    i_f = W_F * ipw(N, 0.5, AVDD_MIN)
    print("force pull-down  W=%gu at Vgs %.1f V: %.0f uA against %.0f uA of cross PMOS: wins with DVDD at 0 V"
          % (W_F, AVDD_MIN, i_f * 1e6, i_x * 1e6))
    tphl, tplh = gmid.inverter_delay(W_ON, CLOAD, avdd=3.3)
    print("output inverter  Wp=%gu Wn=%gu into %.0f fF: tabled hv inverter tpHL %.2f ns, tpLH %.2f ns (tt, 3.3 V)"
          % (W_OP, W_ON, CLOAD * 1e15, tphl * 1e9, tplh * 1e9))
    print("first buffer     Wp=%gu Wn=%gu: NMOS-strong (threshold below AVDD/2) catches the slow rising Q early"
          % (W_SP, W_SN))
    print("static current   none: every path has one off device in both states and when forced")
    return 0


if __name__ == "__main__":
    sys.exit(main())
