#!/usr/bin/env python3
"""Sizes of sb_comp (spice/sb_comp.spice), printed with the numbers behind them.

Reads the tt, 27 C tables of `make tables` through scripts/gmid.py (currents per um, gm/ID,
the fitted Pelgrom A_VT). Long devices (L > 8 um) are scaled from the L = 8 um table as 1/L, a
long-channel figure; capacitances use COX_EFF, Cgg per area of a 4 x 4 um hv device in inversion
from an ngspice .op (70 fF). These are estimates: benches/comp.sp measures the period, blanking,
latency, current and offset (the offset with --samples).
Targets (architecture, Budgets; R2 and R13 of the design review): offset sigma <= 3 mV with D and
VSET behind their real impedances (the StrongARM's kickback kept off both); strobe period
<= 100 ns (aim 60-80 ns) while armed, none otherwise; blanking >= 20 ns at ff_hot; latency
D -> BELOW <= ~100 ns; comparator power <= 0.1 mW at 3.3 V.
"""
import math
import sys

import numpy as np

import gmid

N, P = "sg13_hv_nmos", "sg13_hv_pmos"
COX_EFF = 4.4e-15     # F/um2
AVDD = 3.3
FACTUO_MM = 0.004     # kit mismatch of the hv PMOS mobility factor, per sqrt(um2)

IN_W, IN_L = 4.0, 1.0        # XM1, XM2
PRE_W, PRE_L = 16.0, 2.0     # XP1, XP2, preamp pair
PT_W, PT_L = 0.5, 8.0        # XPT, preamp tail
PL_W, PL_L = 4.0, 8.0        # XPL1, XPL2, preamp diode loads
TAIL_W, TAIL_L = 1.0, 2.0    # XMT
LP_W, LP_L = 2.0, 1.0        # XM3, XM4 (latch PMOS)
LN_W, LN_L = 2.0, 1.0        # XM5, XM6 (latch NMOS)
RL_W, RL_L = 0.5, 30.0       # XRL, evaluate ramp limiter
RC_W, RC_L = 5.0, 4.0        # XRC, ramp capacitor
KP_W, KP_L = 0.5, 4.0        # XPP, holds P high while evaluating
DET_W, DET_L = 1.0, 0.5      # XDN, ramp detector
BP_W, BP_L = 0.5, 10.0       # XBP, blanking current
BC_W, BC_L = 4.0, 4.0        # XBC, blanking capacitor
X_SWING = 1.5                # V, X nodes rise ~1.5 V before the latch takes over (bench waveforms)


def ipw(dev, L, vgs):
    if L > 8:
        return gmid.id_per_w_at_vgs(dev, 8, vgs) * 8.0 / L
    return gmid.id_per_w_at_vgs(dev, L, vgs)


def vgs_at(dev, L, ipw_target):
    t = gmid.load(dev, L)
    return float(np.interp(math.log(ipw_target), np.log(t["id_per_w"]), t["vgs"]))


def gm_id_at(dev, L, ipw_target):
    t = gmid.load(dev, L)
    return float(np.interp(math.log(ipw_target), np.log(t["id_per_w"]), t["gm_id"]))


def main():
    print("sb_comp sizes (tt tables)")
    avt_p, avt_n = gmid.avt_mv_um(P), gmid.avt_mv_um(N)
    itail = TAIL_W * ipw(P, TAIL_L, AVDD)
    g_in = gm_id_at(P, IN_L, itail / 2 / IN_W)
    print("tail      W=%gu L=%gu at Vsg %.1f V: %.0f uA -> %.1f uA per input device" % (TAIL_W, TAIL_L, AVDD, itail * 1e6, itail / 2e-6))
    print("input     W=%gu L=%gu: gm/ID %.1f /V at %.2f uA/um (near weak inversion: gain for the latch's offset)"
          % (IN_W, IN_L, g_in, itail / 2 / IN_W * 1e6))
    # preamp
    i_pt = PT_W * ipw(P, PT_L, AVDD)
    g_pre = gm_id_at(P, PRE_L, i_pt / 2 / PRE_W)
    g_load = gm_id_at(N, PL_L, i_pt / 2 / PL_W)
    a_pre = g_pre / g_load
    v_cm = vgs_at(N, PL_L, i_pt / 2 / PL_W)
    c_out = COX_EFF * (IN_W * IN_L + PL_W * PL_L) + 10e-15
    tau = c_out / (g_load * i_pt / 2)
    print("preamp    tail W=%gu L=%gu: %.1f uA; pair W=%gu L=%gu gm/ID %.1f /V, loads W=%gu L=%gu gm/ID %.1f /V: gain %.1f"
          % (PT_W, PT_L, i_pt * 1e6, PRE_W, PRE_L, g_pre, PL_W, PL_L, g_load, a_pre))
    print("          outputs at %.2f V (the StrongARM's input level), ~%.0f fF each: pole %.1f ns"
          % (v_cm, c_out * 1e15, tau * 1e9))
    s_pre = avt_p * math.sqrt(2) / math.sqrt(PRE_W * PRE_L)
    s_load = avt_n * math.sqrt(2) / math.sqrt(PL_W * PL_L) / a_pre
    s_in = avt_p * math.sqrt(2) / math.sqrt(IN_W * IN_L)
    s_beta = FACTUO_MM * math.sqrt(2) / math.sqrt(IN_W * IN_L) / g_in * 1e3
    gain = g_in * X_SWING
    s_lp = avt_p * math.sqrt(2) / math.sqrt(LP_W * LP_L)
    s_ln = avt_n * math.sqrt(2) / math.sqrt(LN_W * LN_L)
    s_latch = math.hypot(s_lp, s_ln) / gain
    s_sa = math.sqrt(s_in ** 2 + s_beta ** 2 + s_latch ** 2)
    total = math.sqrt(s_pre ** 2 + s_load ** 2 + (s_sa / a_pre) ** 2)
    print("offset    preamp pair dVt %.2f mV, loads %.2f mV at the input; StrongARM pair dVt %.2f mV, beta %.2f mV,"
          % (s_pre, s_load, s_in, s_beta))
    print("          latch PMOS %.1f mV, NMOS %.1f mV / (gm/ID x X swing = %.1f x %.1f V = %.0f): StrongARM %.2f mV"
          % (s_lp, s_ln, g_in, X_SWING, gain, s_sa))
    print("          sigma(offset) ~ sqrt(%.2f^2 + %.2f^2 + (%.2f/%.1f)^2) = %.2f mV (budget 3 mV; benches/comp.sp --samples)"
          % (s_pre, s_load, s_sa, a_pre, total))
    print("kickback  StrongARM pair %g um2 (was 16): ~%.0f fC a reset onto the preamp outputs, equal on both;"
          % (IN_W * IN_L, COX_EFF * IN_W * IN_L * 1.5 * 1e15))
    print("          D and VSET see only the preamp pair's overlap (~%.0f fF) times the outputs' swing"
          % (0.3e-15 * PRE_W * 1e15))
    # evaluate timer
    i_rl = RL_W * ipw(P, RL_L, AVDD)
    c_dl = COX_EFF * RC_W * RC_L + COX_EFF * DET_W * DET_L + 3e-15
    i_kp = KP_W * ipw(P, KP_L, AVDD)
    v_det = vgs_at(N, DET_L, i_kp / DET_W)
    t_eval = c_dl * v_det / i_rl
    print("evaluate  limiter W=%gu L=%gu: %.2f uA (1/L from L=8u; more in the circuit at Vsd ~3 V)" % (RL_W, RL_L, i_rl * 1e6))
    print("          DL ~%.0f fF; detector W=%gu L=%gu beats XPP (%.1f uA) at DL = %.2f V -> evaluate ~%.0f ns"
          % (c_dl * 1e15, DET_W, DET_L, i_kp * 1e6, v_det, t_eval * 1e9))
    print("          reset ~1.5 ns (slow DRN pull-down, L=8u); period ~ evaluate + reset: aim 60-80 ns, <= 100 ns")
    # blanking
    i_bp = BP_W * ipw(P, BP_L, AVDD)
    c_blk = COX_EFF * BC_W * BC_L + COX_EFF * 1.0 * 1.0
    t_blk = c_blk * AVDD / 2 * 0.9 / i_bp
    i_bp_ff = i_bp * (3.6 - 0.65) ** 2 / (AVDD - 0.75) ** 2 * 0.8   # ff, 85 C: more drive, less mobility
    t_blk_ff = c_blk * 3.6 / 2 * 0.9 / i_bp_ff
    print("blanking  W=%gu L=%gu: %.1f uA into ~%.0f fF to ~0.45 AVDD: ~%.0f ns (tt), ~%.0f ns at ff_hot (>= 20 ns)"
          % (BP_W, BP_L, i_bp * 1e6, c_blk * 1e15, t_blk * 1e9, t_blk_ff * 1e9))
    # latency and power
    print("latency   <= one period (crossing just after a decision) + decision (~4 ns at 1 mV) + latch and DVDD"
          " inverter (~1 ns)")
    q_sa = (2 * 20e-15 + 15e-15 + 2 * COX_EFF * IN_W * IN_L * 0.3) * AVDD
    q_ck = 45e-15 * AVDD
    q_dl = c_dl * v_det
    per = t_eval + 1.5e-9
    print("power     per strobe ~%.2f pC (StrongARM %.2f, CKN %.2f, DL %.2f) + crowbar of the soft detector edge"
          % ((q_sa + q_ck + q_dl) * 1e12, q_sa * 1e12, q_ck * 1e12, q_dl * 1e12))
    print("          -> ~%.0f uA at a %.0f ns period, plus crowbar, plus the preamp's %.1f uA; budget 30 uA at 3.3 V"
          % ((q_sa + q_ck + q_dl) / per * 1e6, per * 1e9, i_pt * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
