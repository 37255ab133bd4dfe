sb_guard bench: clock timeout, fault latch, DVDD trip, power-up, power
* Five copies of sb_guard, each with its own supplies, in one 80 us transient:
*  1 (main)   AVDD up in 10 us, DVDD up at 12-15 us, RST_N low until 20 us, 1 MHz clock; clock
*             stopped high at 40.75 us (last edge: rising, 40.5 us), resumed at 50.75 us; RST_N
*             low 58-60 us; clock stopped low at 65.25 us (last edge: falling, 65.0 us).
*  2f, 2r (trip) AVDD = vdd, RST_N low throughout, clock running at DVDD amplitude; DVDD falls
*             (2f) or rises (2r) through 1.12-0.85 V at 5 mV/us. The detector lags a ramp: the
*             printed levels sit ~10 mV outside the static ones (20 mV at 20 mV/us), pessimistic
*             both ways.
*  3 (pu)     AVDD 0 -> 3.6 V in 10 us, DVDD = CLK = RST_N = 0, VBN present; then DVDD 0 -> 0.88 V
*             over 30-50 us, and up to 1.32 V over 52-60 us.
*  4 (pu, no VBN) as 3 with no current into the VBN diode (IREF absent): FORCE must stay high
*             throughout, DVDD at 1.32 V included.
* VBN of each: an ideal 1.587 uA (from its own bench supply, not AVDD) into a diode-connected
* sg13_hv_nmos W=4u L=4u.
* Figures: timeout_us (printed twice: clock stopped high, clock stopped low; each level of CLK
* empties its own ramp, so both are timed from the last edge),
* fault_latched (1/0), dvdd_trip_v (falling DVDD: FORCE rises), dvdd_release_v (rising DVDD:
* FORCE falls), force_at_powerup (1/0, printed for copies 3 and 4), force_low_dvdd (1/0, copies
* 3 and 4: FORCE > 0.9 AVDD while DVDD <= 0.88 V), force_released (1/0: FORCE low, GUARD_N high,
* CLK_FAULT low in normal running), power_uw (AVDD*I(AVDD) + DVDD*I(DVDD), 1 MHz clock, 25-40 us).

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-16

* ---------------------------------------------------------------- copy 1: main
Vav1  avdd1 0 pwl(0 0 10u {vdd})
Vdv1  dvdd1 0 pwl(0 0 12u 0 15u {dvdd})
Vvb1  vb1 0 5
Ib1   vb1 vbn1 1.587u
XMB1  vbn1 vbn1 0 0 sg13_hv_nmos w=4u l=4u ng=1
* clock: ck (0/1, 1 MHz, rising at 0.5 us + k us) gated by en, held by ho; CLK = DVDD * (...)
Vck1  ck1 0 pulse(0 1 0.5u 5n 5n 495n 1u)
Ven1  en1 0 pwl(0 1 40.75u 1 40.751u 0 50.75u 0 50.751u 1 65.25u 1 65.251u 0)
Vho1  ho1 0 pwl(0 0 40.75u 0 40.751u 1 50.75u 1 50.751u 0)
Bck1  clk1 0 v = v(dvdd1) * (v(en1) * v(ck1) + v(ho1))
Vrs1  rs1 0 pwl(0 0 20u 0 20.01u 1 58u 1 58.01u 0 60u 0 60.01u 1)
Brs1  rstn1 0 v = v(dvdd1) * v(rs1)
Xg1   dvdd1 clk1 rstn1 vbn1 force1 forcen1 fault1 guardn1 avdd1 0 sb_guard
Cl1a  force1 0 20f
Cl1b  forcen1 0 20f
Cl1c  fault1 0 5f
Cl1d  guardn1 0 5f

* ---------------------------------------------------------------- copies 2f, 2r: DVDD trip
* 2f falls from dvdd to 1.12 V (8-10 us), then at 5 mV/us to 0.85 V (64 us), then to 0.75 V;
* 2r rises from 0.75 V to 0.85 V (8-10 us), then at 5 mV/us to 1.12 V (64 us), then to 1.32 V.
Vav2  avdd2 0 {vdd}
Vdf   dvddf 0 pwl(0 {dvdd} 8u {dvdd} 10u 1.12 64u 0.85 66u 0.75)
Vdr   dvddr 0 pwl(0 0.75 8u 0.75 10u 0.85 64u 1.12 66u 1.32)
Vvb2  vb2 0 5
Ib2f  vb2 vbnf 1.587u
XMBf  vbnf vbnf 0 0 sg13_hv_nmos w=4u l=4u ng=1
Ib2r  vb2 vbnr 1.587u
XMBr  vbnr vbnr 0 0 sg13_hv_nmos w=4u l=4u ng=1
Bckf  clkf 0 v = v(dvddf) * v(ck1)
Bckr  clkr 0 v = v(dvddr) * v(ck1)
Xgf   dvddf clkf 0 vbnf forcef forcenf faultf guardnf avdd2 0 sb_guard
Xgr   dvddr clkr 0 vbnr forcer forcenr faultr guardnr avdd2 0 sb_guard
Clfa  forcef 0 20f
Clra  forcer 0 20f

* ---------------------------------------------------------------- copies 3, 4: power-up
Vav3  avdd3 0 pwl(0 0 10u 3.6)
Vdv3  dvdd3 0 pwl(0 0 30u 0 50u 0.88 52u 0.88 60u 1.32)
Vvb3  vb3 0 5
Ib3   vb3 vbn3 1.587u
XMB3  vbn3 vbn3 0 0 sg13_hv_nmos w=4u l=4u ng=1
Xg3   dvdd3 0 0 vbn3 force3 forcen3 fault3 guardn3 avdd3 0 sb_guard
Cl3a  force3 0 20f
XMB4  vbn4 vbn4 0 0 sg13_hv_nmos w=4u l=4u ng=1
Xg4   dvdd3 0 0 vbn4 force4 forcen4 fault4 guardn4 avdd3 0 sb_guard
Cl4a  force4 0 20f

.control
set num_threads=1
save v(avdd1) v(dvdd1) v(force1) v(fault1) v(guardn1) i(vav1) i(vdv1)
+ v(avdd2) v(dvddf) v(dvddr) v(forcef) v(forcer) v(avdd3) v(force3) v(force4) v(forcen3) v(forcen4)
tran 20n 80u
let va = v(avdd2)
let vh = va[0] / 2
let vdd1 = va[0]
let vdl = v(dvdd1)
let dv1 = vdl[length(vdl) - 1]
* -- timeout, clock stopped high (last edge 40.5 us) and low (last edge 65.0 us)
meas tran tfh when v(force1) = $&vh rise = 1 from = 40.5u to = 50.7u
meas tran tfl when v(force1) = $&vh rise = 1 from = 65.0u to = 80u
let to_hi = (tfh - 40.5e-6) * 1e6
let to_lo = (tfl - 65.0e-6) * 1e6
echo "timeout_us = $&to_hi"
echo "timeout_us = $&to_lo"
* -- normal running 20-40 us: FORCE low, GUARD_N high, CLK_FAULT low; power over 25-40 us
meas tran fmax max v(force1) from = 20.5u to = 40u
meas tran gmin min v(guardn1) from = 20.5u to = 40u
meas tran cmax max v(fault1) from = 20.5u to = 40u
let rel = (fmax lt 0.1 * vdd1) and (gmin gt 0.9 * dv1) and (cmax lt 0.1 * dv1)
echo "force_released = $&rel"
let pw = -(v(avdd1) * i(vav1) + v(dvdd1) * i(vdv1))
meas tran pavg avg pw from = 25u to = 40u
let puw = pavg * 1e6
echo "power_uw = $&puw"
* -- fault latched: after the clock resumed (50.75 us), before RST_N (58 us); cleared after it
meas tran f1 min v(force1) from = 51.5u to = 58u
meas tran c1 min v(fault1) from = 51.5u to = 58u
meas tran g1 max v(guardn1) from = 51.5u to = 58u
meas tran f2 max v(force1) from = 61u to = 65u
meas tran c2 max v(fault1) from = 61u to = 65u
let lat = (f1 gt 0.9 * vdd1) and (c1 gt 0.9 * dv1) and (g1 lt 0.1 * dv1) and (f2 lt 0.1 * vdd1) and (c2 lt 0.1 * dv1)
echo "fault_latched = $&lat"
* -- DVDD trip (falling) and release (rising)
meas tran ttr when v(forcef) = $&vh rise = 1 from = 8u
meas tran vtr find v(dvddf) at = ttr
meas tran trl when v(forcer) = $&vh fall = 1 from = 8u
meas tran vrl find v(dvddr) at = trl
echo "dvdd_trip_v = $&vtr"
echo "dvdd_release_v = $&vrl"
* -- power-up with DVDD = 0 (copy 3 with VBN, copy 4 without), from AVDD > 1.5 V to 30 us
meas tran t15 when v(avdd3) = 1.5 rise = 1
* margin: FORCE above 0.9 AVDD and FORCE_N below 0.1 AVDD
let a3 = v(force3) - 0.9 * v(avdd3)
let b3 = 0.1 * v(avdd3) - v(forcen3)
let a4 = v(force4) - 0.9 * v(avdd3)
let b4 = 0.1 * v(avdd3) - v(forcen4)
let m3 = (a3 + b3 - abs(a3 - b3)) / 2
let m4 = (a4 + b4 - abs(a4 - b4)) / 2
meas tran m3min min m3 from = t15 to = 30u
meas tran m4min min m4 from = t15 to = 30u
let pu3 = m3min gt 0
let pu4 = m4min gt 0
echo "force_at_powerup = $&pu3"
echo "force_at_powerup = $&pu4"
echo "powerup_margin_v = $&m3min"
echo "powerup_novbn_margin_v = $&m4min"
* -- then DVDD 0 -> 0.88 V at AVDD = 3.6 V: FORCE must stay above 0.9 AVDD
meas tran l3 min v(force3) from = 30u to = 50u
meas tran l4 min v(force4) from = 30u to = 50u
let fl3 = l3 gt 0.9 * 3.6
let fl4 = l4 gt 0.9 * 3.6
echo "force_low_dvdd = $&fl3"
echo "force_low_dvdd = $&fl4"
* -- no VBN, DVDD at 1.32 V (62-80 us): FORCE stays high
meas tran l5 min v(force4) from = 62u to = 80u
let fnv = l5 gt 0.9 * 3.6
echo "force_no_vbn = $&fnv"
.endc
.end
