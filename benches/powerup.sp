sprig-bridge powerup bench: AVDD ramps up with DVDD absent, DVDD comes up later, then RST_N
* The whole macro (spice/sprig_bridge.spice) with sb_seq co-simulated through d_cosim (build it with
* `make cosim`), the electrode pads on ELA and ELR and the `capacitive` load (Rct 1 Gohm keeps any
* charge that reaches the double layer). No start is given.
* AVDD and IREF ramp from 0 over 0-10 us with DVDD at 0 V; DVDD ramps up over 10.5-16.5 us; RST_N
* is held low until 17.2 us; the run ends at 17.8 us. CLK, RST_N and START come from drivers on DVDD
* (2.8 kohm, the source resistance of a kit buf_1), so all three are 0 V while DVDD is absent.
* DVDD ramps at 0.2 V/us, so the guard's DVDD detector (which lags a fast ramp) releases while
* DVDD still rises; with DVDD at its final value in 1 us it let go only after DVDD had stopped.
* Prints (magnitudes where the row is a lone max):
*   overrail_v        the largest excursion of ELA, ELR or D above AVDD or below VSS (0 if none),
*                     and its six parts, signed
*   off_drive_v       the largest gate drive of a bridge switch that is open in the IDLE row, from
*                     AVDD = 1.0 V to the end (A_HI, R_HI, DUMP: AVDD - gate; A_VL, A_DAC, R_DAC:
*                     gate - VSS); below 1.0 V of AVDD no hv device of the bridge conducts
*   lo_gate_min_v     the lowest gate of A_LO and R_LO, less AVDD, once AVDD is above 2.5 V
*   idle_row          1 if off_drive_v < 0.4 V and lo_gate_min_v > -0.3 V, else 0
*   forced_dvdd_absent 1 if FORCE stayed above 0.9 AVDD from AVDD = 2.5 V until DVDD reached 0.5 V
*   released          1 if at the end FORCE is low, GUARD_N high and CLK_FAULT low (the macro can
*                     run once RST_N has cleared the power-up fault)
*   max_vcdl_mv       the largest |V(Cdl)| over the run, mV
*   charge_pc         |Cdl * V(Cdl)| at the end of the run, pC
*   i_el_max_ua       the largest |electrode current| after AVDD reached 2.5 V, uA
*   tran_points       accepted time points of the run
* Tolerances as benches/pulse.sp: method gear, reltol 1e-4, abstol 100 pA, vntol 1 uV, chgtol 1e-16,
* largest step 50 ns; the KLU solver.
.include spice/sprig_bridge.spice
.include tests/cases/loads.spice
.include benches/inc/seq_dig.inc
.param load=2 rdrv=2.8k
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-6 chgtol=1e-16
* KLU in place of ngspice's default sparse solver: with the default, 8 of 60 mismatch samples stopped
* with "timestep too small" as the guard's DVDD detector let go; with KLU all 60 finish, at ~10 %
* more time points and ~2.3 times the CPU time (79 s against 35 s for one sample alone;
* doc/failures.md, F27). The pulse bench keeps the default: a pulse run at ff_hot took ~50 % more
* points with KLU
.options klu
VAVDD AVDD 0 PWL(0 0 10u {vdd})
VDVDD DVDD 0 PWL(0 0 10.5u 0 16.5u {dvdd})
IREF 0 IREF PWL(0 0 10u 10u)
* drivers on DVDD: clock rising at 0.5 us + n us, RST_N released at 17.2 us, START low
VCK CKS 0 PULSE(0 1 0.5u 2n 2n 0.498u 1u)
BCLK CLKS 0 V = V(DVDD) * V(CKS)
RCLK CLKS CLK {rdrv}
VRS RSS 0 PWL(0 0 17.2u 0 17.202u 1)
BRST RSTS 0 V = V(DVDD) * V(RSS)
RRST RSTS RST_N {rdrv}
RSTART 0 START {rdrv}
VCDL CDLV 0 {load_cdl(load)}
XSEQ CLK RST_N GUARD_N START BELOW HANDOVER_OK A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP COMP_EN
+ DAC_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BUSY ST0 ST1 ST2
+ HANDOVER NO_HANDOVER CFG_ERR DVDD sb_seq_dig code=63 trim=8 pw=10 gap=2 pdis=2 sdis=2
+ rdrv={rdrv}
XDUT AVDD 0 DVDD IREF ELA ELR CLK RST_N A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP COMP_EN DAC_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BELOW HANDOVER_OK CLK_FAULT GUARD_N
+ sprig_bridge
* the sequencer's inputs: a standard-cell input and its wire each
CBELOW BELOW 0 5f
CHOK HANDOVER_OK 0 5f
CGDN GUARD_N 0 5f
CFLT CLK_FAULT 0 5f
XPADA ELA AVDD 0 sb_pad
XPADR ELR AVDD 0 sb_pad
VSENSE ELA EA 0
XLOAD EA ELR randles load={load}
.control
save v(ELA) v(ELR) v(XDUT.D) v(AVDD) v(DVDD) i(VSENSE) v(XLOAD.M) v(CDLV) v(GUARD_N) v(CLK_FAULT)
+ v(XDUT.FORCE) v(XDUT.XBR.AHG) v(XDUT.XBR.RHG) v(XDUT.DMP_B) v(XDUT.AVL) v(XDUT.ADAC) v(XDUT.RDAC)
+ v(XDUT.ALO) v(XDUT.RLO)
* trtol stays at 1, where ngspice puts it for the XSPICE devices: with 7, 11 of 20 samples stopped
* with "timestep too small" in the pad's ESD diode as the guard let go (doc/failures.md, F27)
tran 2n 17.8u 0 50n uic
let npts = length(time)
meas tran cdl find v(CDLV) at=1u
meas tran vdd_end find v(AVDD) at=17.7u
meas tran dvdd_end find v(DVDD) at=17.7u
meas tran t_a10 when v(AVDD)=1.0 rise=1
meas tran t_a25 when v(AVDD)=2.5 rise=1
meas tran t_d05 when v(DVDD)=0.5 rise=1

* over-rail
let orv = 0
* each meas also logs the time of its extreme
let x1 = v(ELA) - v(AVDD)
let x2 = v(ELR) - v(AVDD)
let x3 = v(XDUT.D) - v(AVDD)
let x4 = -v(ELA)
let x5 = -v(ELR)
let x6 = -v(XDUT.D)
meas tran o1 max x1
meas tran o2 max x2
meas tran o3 max x3
meas tran o4 max x4
meas tran o5 max x5
meas tran o6 max x6
if o1 > orv
  let orv = o1
end
if o2 > orv
  let orv = o2
end
if o3 > orv
  let orv = o3
end
if o4 > orv
  let orv = o4
end
if o5 > orv
  let orv = o5
end
if o6 > orv
  let orv = o6
end

* IDLE row at the bridge
let g1 = v(AVDD) - v(XDUT.XBR.AHG)
let g2 = v(AVDD) - v(XDUT.XBR.RHG)
let g3 = v(AVDD) - v(XDUT.DMP_B)
meas tran d1 max g1 from=$&t_a10 to=17.8u
meas tran d2 max g2 from=$&t_a10 to=17.8u
meas tran d3 max g3 from=$&t_a10 to=17.8u
meas tran d4 max v(XDUT.AVL) from=$&t_a10 to=17.8u
meas tran d5 max v(XDUT.ADAC) from=$&t_a10 to=17.8u
meas tran d6 max v(XDUT.RDAC) from=$&t_a10 to=17.8u
let odr = d1
if d2 > odr
  let odr = d2
end
if d3 > odr
  let odr = d3
end
if d4 > odr
  let odr = d4
end
if d5 > odr
  let odr = d5
end
if d6 > odr
  let odr = d6
end
let alo_rel = v(XDUT.ALO) - v(AVDD)
let rlo_rel = v(XDUT.RLO) - v(AVDD)
meas tran lo1 min alo_rel from=$&t_a25 to=17.8u
meas tran lo2 min rlo_rel from=$&t_a25 to=17.8u
let lomin = lo1
if lo2 < lomin
  let lomin = lo2
end
let idle = (odr lt 0.4) and (lomin gt -0.3)

* guard
let frel = v(XDUT.FORCE) - 0.9*v(AVDD)
meas tran fmarg min frel from=$&t_a25 to=$&t_d05
let fdv = fmarg gt 0
meas tran f_end find v(XDUT.FORCE) at=17.7u
meas tran g_end find v(GUARD_N) at=17.7u
meas tran c_end find v(CLK_FAULT) at=17.7u
let rel = (f_end lt 0.1*vdd_end) and (g_end gt 0.9*dvdd_end) and (c_end lt 0.1*dvdd_end)

* electrode
let vcdlt = v(XLOAD.M) - v(ELR)
let vcm = vecmax(abs(vcdlt))*1e3
meas tran vcdl_end find vcdlt at=17.79u
let qpc = abs(cdl*vcdl_end)*1e12
let iel = abs(i(VSENSE))
meas tran iel_max max iel from=$&t_a25 to=17.8u
let ielu = iel_max*1e6

echo "overrail_v = $&orv"
echo "above_avdd_ela_v = $&o1"
echo "above_avdd_elr_v = $&o2"
echo "above_avdd_d_v = $&o3"
echo "below_vss_ela_v = $&o4"
echo "below_vss_elr_v = $&o5"
echo "below_vss_d_v = $&o6"
echo "off_drive_v = $&odr"
echo "lo_gate_min_v = $&lomin"
echo "idle_row = $&idle"
echo "forced_dvdd_absent = $&fdv"
echo "released = $&rel"
echo "max_vcdl_mv = $&vcm"
echo "charge_pc = $&qpc"
echo "i_el_max_ua = $&ielu"
echo "tran_points = $&npts"
.endc
.end
