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
    print("\nclock watchdog (rising CLK edges, one ramp)")
    i_w = i_ref / 2
    v_th = 1.6      # threshold of the 0.5/1 - 1/1 inverter at 3.3 V (simulated ~1.5-1.7 V)
    c = i_w * T_TIMEOUT / v_th
    side = math.sqrt(c / CMIM_F_PER_UM2)
    line("XMCA1-2 hv_pmos", "2 x 1/8 um in series", "half the bias: I_W ~%.0f nA" % (i_w * 1e9))
    line("XCA cap_cmim", "8.4 x 8.4 um (106 fF)",
         "C = I_W * T / V_th = %.0f nA * %.1f us / %.1f V = %.0f fF (%.1f um square); the bench "
         "gives 2.45-3.00 us" % (i_w * 1e9, T_TIMEOUT * 1e6, v_th, c * 1e15, side))
    ramp_peak = i_w * 1.0e-6 / c
    line("  ramp peak at 1 MHz", "%.2f V" % ramp_peak, "reset once a period: far below the inverter threshold")
    line("XCZ cap_cmim, XRZ rhigh", "8.4 x 8.4 um, 0.5 x 368 um",
         "edge detector: 106 fF onto ~1.0 Mohm (735 sq x 1.36 kohm), tau ~0.11 us; a rising edge "
         "lifts Z by ~1 V")
    idw = gmid.id_per_w_at_vgs(N, 0.5, 1.0, 1.0) * 4
    line("XMRA hv_nmos", "4/0.5 um", "gate at ~1.0 V: %.1f uA (tt); empties %.0f fF from %.2f V "
         "in %.1f ns, inside the spike" % (idw * 1e6, c * 1e15, ramp_peak, c * ramp_peak / idw * 1e9))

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
    i_static = i_ref + i_fix + 2 * i_w + 5e-9
    print("\nstatic current ~%.0f nA -> %.2f uW at %.1f V (limit %.0f uW); measured by the guard bench"
          % (i_static * 1e9, i_static * AVDD * 1e6, AVDD, P_MAX_UW))
    return 0


if __name__ == "__main__":
    sys.exit(main())
