#!/usr/bin/env python3
"""Sizes of sb_guard (spice/sb_guard.spice) with their reasons, from the gm/ID tables.

Run `make tables` first. The numbers here are hand estimates from tt, 27 C tables; the corner
figures come from benches/guard.sp (signoff sim build/dev/gd.toml guard --corner X).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

N, P = "sg13_hv_nmos", "sg13_hv_pmos"

# what the block must do
I_UNIT = 1.587e-6          # a W=4/L=4 hv NMOS at VBN carries this (sb_bias's unit)
T_TIMEOUT = 3.0e-6         # centre of the 2-4 us window
DVDD_WINDOW = (0.90, 1.08)  # FORCE below, release above
P_MAX_UW = 5.0
AVDD = 3.3
CMIM_F_PER_UM2 = 1.5e-15   # kit cap_cmim, typical
I_REF_SIM = 118e-9         # the bias branch, simulated


def line(name, value, why):
    print("  %-34s %-26s %s" % (name, value, why))


def main():
    print("sb_guard sizes (tt, 27 C tables in build/tables/)")

    # ---- bias: VBN -> I_REF
    w_r, l_r = 1.5, 20.0   # two series W=1.5/L=10
    i_ref_wl = I_UNIT * (w_r / l_r) / (4.0 / 4.0)
    i_ref = 118e-9         # simulated
    s_i = gmid.sigma_vt_mv(N, w_r, 10) / math.sqrt(2) * 1e-3 * 15
    print("\nbias")
    line("XMR1-2 hv_nmos W/L", "2 x %.1f/10 um" % w_r,
         "VBN-gated; by W/L %.0f nA, %.0f nA simulated; sigma(I)/I ~%.1f %% (gm/ID ~15 at VBN)" % (
             i_ref_wl * 1e9, i_ref * 1e9, s_i * 100))
    line("XMPD hv_pmos W/L (diode)", "1/8 um",
         "L=8 for mirror matching; %.0f nA in moderate inversion, sigma VT %.1f mV" % (
             i_ref * 1e9, gmid.sigma_vt_mv(P, 1, 8)))

    # ---- detector: sense stack at the zero-TC density
    print("\nDVDD detector")
    i_fix = 1.45 * i_ref
    line("XMPF hv_pmos (I_FIX)", "1.45/8 um", "1.45:1 mirror: I_FIX = %.0f nA (centres the trip)" % (i_fix * 1e9))
    # the DVDD that makes a stack of n W=0.6/L=4 carry I_FIX at tt: from the table (Vds 1.0 V),
    # a stack of n as one device of n*L (the 8 um table, W scaled)
    for n in (2, 4, 6, 8):
        L = 4.0 * n
        idw = i_fix / (0.6 * 8 / L)
        t = gmid.load(N, 8)
        vg = float(gmid.np.interp(math.log(idw), gmid.np.log(t["id_per_w"]), t["vgs"]))
        line("  stack of %d x 0.6/4 (as 0.6/%g)" % (n, L), "DVDD trip ~%.3f V" % vg,
             "table estimate, %.2g A/um at L=8" % idw)
    line("XMS1-6 hv_nmos", "6 x 0.6/4 um",
         "I_FIX at ~7 uA/sq, near the zero-TC point: smallest spread over corners "
         "(static ~0.94-1.04 V simulated, window %.2f-%.2f V)" % DVDD_WINDOW)
    sig = gmid.sigma_vt_mv(N, 0.6, 4.0) / math.sqrt(6)
    line("  mismatch of the stack", "sigma ~%.1f mV" % sig,
         "A_VT %.1f mV*um on 0.6x4 um, six in series average" % gmid.avt_mv_um(N))
    line("  trip sigma, all mismatch", "~4 mV simulated", "16 mismatch samples at ff_hot and ss_hot")
    line("XMNV hv_nmos", "2/1 um", "gate VBN: no VBN, no pull-down; W/L 2 -> 3.2 uA capability, "
         "drops mV at I_FIX")
    line("hysteresis + ramp lag", "~30 mV at 5 mV/us", "trip (falling) to release (rising), simulated")
    line("XMH1-4 + XMH5", "4 x 0.3/10, 0.3/0.5 um", "hysteresis: ~3 % of I_FIX added while forcing")
    line("XMW1-4, XMWO1-4", "0.3/10 um each", "VBN-free weak pull-up: P + 3N diode stack, 1:4 copy; "
         "0.2-16 nA over corners, > 500x the off pull-down's leakage")
    line("XCX cap_cmim", "2 x 2 um (6 fF)", "lifts X with AVDD during power-up")

    # ---- watchdog
    print("\nclock watchdog (a level copy of CLK, a PMOS pair, two ramps)")
    c_c, c_p = 5.5 ** 2 * CMIM_F_PER_UM2, 7.7 ** 2 * CMIM_F_PER_UM2
    k = c_c / (c_c + c_p)
    line("XCC, XCP cap_cmim", "5.5 x 5.5, 7.7 x 7.7 um",
         "%.0f over %.0f fF: COPY swings %.2f DVDD, %.2f-%.2f V; CLK's only load" % (
             c_c * 1e15, (c_c + c_p) * 1e15, k, k * 1.08, k * 1.32))
    i_sink_bias = I_REF_SIM * 0.3 / 3           # three series 0.3/8 against the 1/8 diode
    i_sink = i_sink_bias * (0.3 / 2) / (4 / 1)  # 0.3/2 against the 4/1 diode
    line("XMB1-3, XMBD", "3 x 0.3/8, 4/1 um", "sink bias %.0f nA into a wide diode" % (i_sink_bias * 1e9))
    line("XMK hv_nmos (clamp), XMKS", "0.6/1, 0.3/2 um",
         "COPY's low level DVDD - Vgs at %.1f nA; droop %.0f mV/us with the clock stopped high" % (
             i_sink * 1e9, i_sink / (c_c + c_p) * 1e-6 * 1e3))
    for name, temp in (("ss_cold", 0), ("tt", 27), ("hot", 85)):
        vt = 8.617e-5 * (temp + 273.15)
        line("  REF offset at %s" % name, "%.3f V" % (vt * math.log(400)),
             "Vt*ln(400): XMKR 100x wider, XMKRS 1/4 of XMKS")
    line("XMKR, XMKRS", "60/1, 0.3/8 um", "REF, the pair's reference; the kick clears it by 0.19-0.27 V "
         "(simulated)")
    s_pair = math.hypot(gmid.sigma_vt_mv(P, 0.6, 1) * math.sqrt(2), gmid.sigma_vt_mv(N, 0.6, 1))
    line("XMPL, XMPH hv_pmos (pair)", "0.6/1 um", "offset sigma of pair and clamp %.1f mV "
         "(A_VT %.1f, %.1f mV*um)" % (s_pair, gmid.avt_mv_um(P), gmid.avt_mv_um(N)))
    i_tail = I_REF_SIM * 0.5 / 2
    line("XMT1-2 hv_pmos", "2 x 0.5/8 um", "tail %.0f nA" % (i_tail * 1e9))
    line("XMDL, XMDH / XMOL, XMOH", "0.3/10 um, m=3 out", "%.0f nA into a ramp; strong inversion, "
         "so the diode nodes settle over ~0.1 us" % (3 * i_tail * 1e9))
    i_ramp = I_REF_SIM * 0.3 / 2
    c_ramp = 4.1 ** 2 * CMIM_F_PER_UM2 + 8e-15   # ~8 fF of devices
    v_th = 1.45
    line("XMCH1-2, XMCL1-2 hv_pmos", "2 x 0.3/8 um", "ramp current %.1f nA" % (i_ramp * 1e9))
    line("XCH, XCL cap_cmim", "4.1 x 4.1 um",
         "T = C * V_th / I = %.0f fF * %.2f V / %.1f nA = %.1f us; the bench gives 2.6-3.3 us" % (
             c_ramp * 1e15, v_th, i_ramp * 1e9, c_ramp * v_th / i_ramp * 1e6))
    line("  reset margin", "%.1f" % (3 * i_tail * 0.35e-6 / (i_ramp * 1e-6)),
         "charge removed in ~0.35 us of each half period over the charge of one period")
    line("XHH, XHL hv_nmos", "0.3/0.5 um", "ramps held empty while SB is high (power-up)")

    # ---- latch and outputs
    print("\nlatch and outputs")
    ip = gmid.id_per_w_at_vgs(P, 8, 3.0) * 0.3
    ir = gmid.id_per_w_at_vgs(N, 0.5, 1.0) * 2
    line("XQP, XQBP hv_pmos", "0.3/8 um", "weak: %.1f uA at Vsg 3.0 V" % (ip * 1e6))
    line("XQR1 (gate RST) hv_nmos", "2/0.5 um", "%.0f uA at 1.0 V (tt), against the latch PMOS above; reset verified at ss_cold by the bench" % (ir * 1e6))
    tp = gmid.inverter_delay(2, 100e-15)
    line("XFON/XFOP (FORCE)", "2/0.5, 5/0.5 um", "tpHL/tpLH %.2f/%.2f ns into 100 fF (table)" % (tp[0] * 1e9, tp[1] * 1e9))
    line("XGN/XGP, XCFN/XCFP (on DVDD)", "0.5/0.5, 1.5/0.5 um", "AVDD-level gate turns the DVDD PMOS fully off")

    # ---- power
    i_static = i_ref + i_fix + I_REF_SIM * (0.5 / 2 + 2 * 0.3 / 2 + 0.3 / 3) + 15e-9
    print("\nstatic current ~%.0f nA -> %.2f uW at %.1f V (limit %.0f uW); measured by the guard bench"
          % (i_static * 1e9, i_static * AVDD * 1e6, AVDD, P_MAX_UW))
    return 0


if __name__ == "__main__":
    sys.exit(main())
