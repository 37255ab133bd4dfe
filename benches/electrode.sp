sprig-bridge electrode bench: one whole pulse sequence into a faulty electrode, back to IDLE
* The whole macro (spice/sprig_bridge.spice) with sb_seq co-simulated through d_cosim (build it with
* `make cosim`), the electrode pads on ELA and ELR and a load chosen by `load` from
* tests/cases/loads.spice: 5 an open electrode, 6 a shorted electrode, 4 the load driven past
* compliance. TRIM 8; code, pw and gap are parameters (full scale, 4 and 1 cycles by default), pdis
* and sdis 1 cycle each. Start is sampled at the 5.5 us edge: armed 5.5-6.5 us, CATH for pw
* cycles, GAP, the anodic phase for pw cycles, PASSIVE (one open cycle, then pdis), SHORT, IDLE;
* the run ends 1 us into IDLE.
* CLK, RST_N and START come from drivers on DVDD through 2.8 kohm (a kit buf_1's source resistance).
* Prints (magnitudes where the row is a lone max):
*   overrail_v        the largest excursion of ELA, ELR or D above AVDD or below VSS (0 if none),
*                     and its six parts, signed
*   current_error_pct |I/I_set - 1| of the electrode current 1 us after CATH starts, 1 us before it
*                     ends, 1 us after the anodic phase starts and 1 us before it ends (four
*                     values); I_set = 100 uA * code / 63
*   i_cath_ua, i_anod_ua  electrode current 1 us before the end of each phase
*   final_idle        1 if, 0.5 us before the end, the sequencer is in IDLE with busy low and the
*                     bridge is in the IDLE row (open switches' gate drive below 0.4 V, A_LO and
*                     R_LO gates above 0.9 AVDD); else 0
*   max_vcdl_mv       the largest |V(Cdl)| over the run, mV
*   charge_pc         |Cdl * (V(Cdl) at the end of the run - V(Cdl) in IDLE before START, at
*                     4.5 us)|, pC
*   charge_pct        charge_pc as a share of one phase's set charge (I_set * pw cycles)
*   no_handover       the sequencer's flag at the end of the anodic phase
*   handover_us       from the anodic phase's start to the handover (A_HI rising)
*   tran_points       accepted time points of the run
* Tolerances as benches/pulse.sp: method gear, reltol 1e-4, abstol 100 pA, vntol 1 uV, chgtol 1e-16,
* largest step 50 ns.
.include spice/sprig_bridge.spice
.include tests/cases/loads.spice
.include benches/inc/seq_dig.inc
.param load=6 code=63 pw=4 gap=1 pdis=1 sdis=1 trim=8
.param rdrv=2.8k
.param t_end = {6.5u + (2*pw + gap + 2 + pdis + sdis)*1u}
.csparam t_end = {t_end}
.csparam pw = {pw}
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-6 chgtol=1e-16
VAVDD AVDD 0 PWL(0 0 1u {vdd})
VDVDD DVDD 0 PWL(0 0 0.2u 0 1.2u {dvdd})
IREF 0 IREF PWL(0 0 1u 10u)
VCLK CLKS 0 PULSE(0 {dvdd} 0.5u 2n 2n 0.498u 1u)
RCLK CLKS CLK {rdrv}
VRST RSTS 0 PWL(0 0 2u 0 2.002u {dvdd})
RRST RSTS RST_N {rdrv}
VSTART STARTS 0 PWL(0 0 4.9u 0 4.902u {dvdd} 5.9u {dvdd} 5.902u 0)
RSTART STARTS START {rdrv}
VCDL CDLV 0 {load_cdl(load)}
VCODE CODEV 0 {code}
XSEQ CLK RST_N GUARD_N START BELOW HANDOVER_OK A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP COMP_EN
+ DAC_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BUSY ST0 ST1 ST2
+ HANDOVER NO_HANDOVER CFG_ERR DVDD sb_seq_dig code={code} trim={trim} pw={pw} gap={gap}
+ pdis={pdis} sdis={sdis} rdrv={rdrv}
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
* electrode current, positive from ELA into the load (the anodic direction)
VSENSE ELA EA 0
XLOAD EA ELR randles load={load}
.control
save v(ELA) v(ELR) v(XDUT.D) v(AVDD) v(DVDD) i(VSENSE) v(XLOAD.M) v(CDLV) v(CODEV) v(A_DAC) v(R_DAC)
+ v(A_HI) v(NO_HANDOVER) v(BUSY) v(ST0) v(ST1) v(ST2) v(XDUT.XBR.AHG) v(XDUT.XBR.RHG) v(XDUT.DMP_B)
+ v(XDUT.AVL) v(XDUT.ADAC) v(XDUT.RDAC) v(XDUT.ALO) v(XDUT.RLO)
* ngspice lowers trtol from 7 to 1 once an XSPICE device (d_cosim) is in the circuit, which
* doubles the time points. 3 keeps most of the saving; at 7 the isolated p-well's diodes stopped
* 3 of 10 tt samples with "timestep too small" (doc/failures.md, F24)
set xtrtol=3
tran 2n $&t_end 0 50n uic
let npts = length(time)
meas tran dvm avg v(DVDD) from=1.5u to=2u
meas tran cdl find v(CDLV) at=1u
meas tran codev find v(CODEV) at=1u
let th = dvm/2
let t_fin = t_end - 0.5u
meas tran vdd_end find v(AVDD) at=$&t_fin
meas tran t_c0 when v(A_DAC)=th rise=1
meas tran t_c1 when v(A_DAC)=th fall=1
meas tran t_a0 when v(R_DAC)=th rise=1
meas tran t_a1 when v(R_DAC)=th fall=1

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

* regulation
let iset = 100e-6*codev/63
let ts1 = t_c0 + 1u
let ts2 = t_c1 - 1u
let ts3 = t_a0 + 1u
let ts4 = t_a1 - 1u
meas tran i_s1 find i(VSENSE) at=$&ts1
meas tran i_s2 find i(VSENSE) at=$&ts2
meas tran i_s3 find i(VSENSE) at=$&ts3
meas tran i_s4 find i(VSENSE) at=$&ts4
let e1 = abs(abs(i_s1)/iset - 1)*100
let e2 = abs(abs(i_s2)/iset - 1)*100
let e3 = abs(abs(i_s3)/iset - 1)*100
let e4 = abs(abs(i_s4)/iset - 1)*100
let icu = abs(i_s2)*1e6
let iau = abs(i_s4)*1e6

* handover
meas tran t_h when v(A_HI)=th rise=2
let hus = (t_h - t_a0)*1e6
let tnh = t_a1 + 0.5u
meas tran nhv find v(NO_HANDOVER) at=$&tnh
let nh = floor(nhv/dvm + 0.5)

* final state
meas tran d1 find v(XDUT.XBR.AHG) at=$&t_fin
meas tran d2 find v(XDUT.XBR.RHG) at=$&t_fin
meas tran d3 find v(XDUT.DMP_B) at=$&t_fin
meas tran d4 find v(XDUT.AVL) at=$&t_fin
meas tran d5 find v(XDUT.ADAC) at=$&t_fin
meas tran d6 find v(XDUT.RDAC) at=$&t_fin
meas tran l1 find v(XDUT.ALO) at=$&t_fin
meas tran l2 find v(XDUT.RLO) at=$&t_fin
meas tran bz find v(BUSY) at=$&t_fin
meas tran s0 find v(ST0) at=$&t_fin
meas tran s1 find v(ST1) at=$&t_fin
meas tran s2 find v(ST2) at=$&t_fin
let offs = ((vdd_end - d1) lt 0.4) and ((vdd_end - d2) lt 0.4) and ((vdd_end - d3) lt 0.4) and (d4 lt 0.4) and (d5 lt 0.4) and (d6 lt 0.4)
let lons = (l1 gt 0.9*vdd_end) and (l2 gt 0.9*vdd_end)
let seqi = (bz lt th) and (s0 lt th) and (s1 lt th) and (s2 lt th)
let fin = offs and lons and seqi

* electrode
let vcdlt = v(XLOAD.M) - v(ELR)
let vcm = vecmax(abs(vcdlt))*1e3
meas tran vcdl_idle find vcdlt at=4.5u
meas tran vcdl_end find vcdlt at=$&t_fin
let qpc = abs(cdl*(vcdl_end - vcdl_idle))*1e12
let qpct = qpc*1e-12/(iset*pw*1e-6)*100

echo "overrail_v = $&orv"
echo "above_avdd_ela_v = $&o1"
echo "above_avdd_elr_v = $&o2"
echo "above_avdd_d_v = $&o3"
echo "below_vss_ela_v = $&o4"
echo "below_vss_elr_v = $&o5"
echo "below_vss_d_v = $&o6"
echo "current_error_pct = $&e1"
echo "current_error_pct = $&e2"
echo "current_error_pct = $&e3"
echo "current_error_pct = $&e4"
echo "i_cath_ua = $&icu"
echo "i_anod_ua = $&iau"
echo "final_idle = $&fin"
echo "max_vcdl_mv = $&vcm"
echo "charge_pc = $&qpc"
echo "charge_pct = $&qpct"
echo "no_handover = $&nh"
echo "handover_us = $&hus"
echo "tran_points = $&npts"
.endc
.end
