sprig-bridge clockloss bench: the clock stops in the cathodic phase or in the discharge
* The whole macro (spice/sprig_bridge.spice) with sb_seq co-simulated through d_cosim (build it with
* `make cosim`), the electrode pads on ELA and ELR and the `capacitive` load, full scale, TRIM 8,
* pw 14, gap 1 cycles. Start is sampled at the 5.5 us edge: armed 5.5-6.5 us, CATH 6.5-20.5 us,
* GAP to 21.5 us, then the anodic phase (the discharge lasts ~8 us on this load).
* `stop` picks the case: the clock stops after its rising edge 2 us into CATH (0, 1) or 1 us into
* the discharge (2, 3), and is held high (0, 2) or, after the falling edge that follows, held low
* (1, 3). The run ends 7 us after the last edge.
* CLK, RST_N and START come from drivers on DVDD through 2.8 kohm (a kit buf_1's source resistance).
* Prints (magnitudes where the row is a lone max):
*   overrail_v       the largest excursion of ELA, ELR or D above AVDD or below VSS (0 if none),
*                    and its six parts, signed
*   forced_us        from the last clock edge to the bridge's IDLE row (A_LO and R_LO gates both
*                    above 0.9 AVDD)
*   final_idle       1 if at the end the bridge is in the IDLE row (open switches' gate drive
*                    below 0.4 V, A_LO and R_LO gates above 0.9 AVDD), CLK_FAULT is high and the
*                    sequencer is in IDLE with busy low; else 0
*   vcdl_stop_mv     |V(Cdl)| at the last clock edge, mV
*   max_vcdl_mv      the largest |V(Cdl)| over the run, mV
*   added_pc         Cdl * (the largest |V(Cdl)| after the last edge - |V(Cdl)| at it), pC, 0 if
*                    none: the charge the electrode took after the clock stopped
*   charge_pc        |Cdl * (V(Cdl) at the end of the run - V(Cdl) in IDLE before START, at
*                    4.5 us)|, pC
*   tran_points      accepted time points of the run
* Tolerances as benches/pulse.sp: method gear, reltol 1e-4, abstol 100 pA, vntol 1 uV, chgtol 1e-16,
* largest step 50 ns.
.include spice/sprig_bridge.spice
.include tests/cases/loads.spice
.include benches/inc/seq_dig.inc
.param load=2 pw=14 gap=1 stop=0
.param rdrv=2.8k
.param level = {stop == 0 || stop == 2 ? 1 : 0}
.param t_rise = {stop < 2 ? 8.5u : 6.5u + (pw + gap + 1)*1u}
.param t_last = {level == 1 ? t_rise : t_rise + 0.5u}
.param t_end = {t_last + 7u}
.csparam t_last = {t_last}
.csparam t_end = {t_end}
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-6 chgtol=1e-16
VAVDD AVDD 0 PWL(0 0 1u {vdd})
VDVDD DVDD 0 PWL(0 0 0.2u 0 1.2u {dvdd})
IREF 0 IREF PWL(0 0 1u 10u)
* clock: rising edges at 0.5 us + n us until t_last, then held at `level`, a quarter period after
* the last edge so that the held value joins the waveform without a step
VCK CKS 0 PULSE(0 1 0.5u 2n 2n 0.498u 1u)
BCLK CLKS 0 V = {dvdd} * (time < {t_last + 0.25u} ? V(CKS) : {level})
RCLK CLKS CLK {rdrv}
VRST RSTS 0 PWL(0 0 2u 0 2.002u {dvdd})
RRST RSTS RST_N {rdrv}
VSTART STARTS 0 PWL(0 0 4.9u 0 4.902u {dvdd} 5.9u {dvdd} 5.902u 0)
RSTART STARTS START {rdrv}
VCDL CDLV 0 {load_cdl(load)}
XSEQ CLK RST_N GUARD_N START BELOW HANDOVER_OK A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP COMP_EN
+ DAC_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BUSY ST0 ST1 ST2
+ HANDOVER NO_HANDOVER CFG_ERR DVDD sb_seq_dig code=63 trim=8 pw={pw} gap={gap} pdis=2 sdis=2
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
save v(ELA) v(ELR) v(XDUT.D) v(AVDD) v(DVDD) v(XLOAD.M) v(CDLV) v(CLK_FAULT) v(BUSY) v(ST0) v(ST1)
+ v(ST2) v(XDUT.XBR.AHG) v(XDUT.XBR.RHG) v(XDUT.DMP_B) v(XDUT.AVL) v(XDUT.ADAC) v(XDUT.RDAC)
+ v(XDUT.ALO) v(XDUT.RLO)
* ngspice lowers trtol from 7 to 1 once an XSPICE device (d_cosim) is in the circuit, which
* doubles the time points. 3 keeps most of the saving; at 7 the isolated p-well's diodes stopped
* 3 of 10 tt samples with "timestep too small" (doc/failures.md, F24)
set xtrtol=3
tran 2n $&t_end 0 50n uic
let npts = length(time)
meas tran cdl find v(CDLV) at=1u
let t_fin = t_end - 10n
meas tran vdd_end find v(AVDD) at=$&t_fin
meas tran dvdd_end find v(DVDD) at=$&t_fin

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

* forced IDLE row: both LO gates up after the last edge
let lo_th = 0.9*vdd_end
meas tran t_alo when v(XDUT.ALO)=$&lo_th rise=1 from=$&t_last
meas tran t_rlo when v(XDUT.RLO)=$&lo_th rise=1 from=$&t_last
let t_idle = t_alo
if t_rlo > t_idle
  let t_idle = t_rlo
end
let fus = (t_idle - t_last)*1e6

* final state
meas tran d1 find v(XDUT.XBR.AHG) at=$&t_fin
meas tran d2 find v(XDUT.XBR.RHG) at=$&t_fin
meas tran d3 find v(XDUT.DMP_B) at=$&t_fin
meas tran d4 find v(XDUT.AVL) at=$&t_fin
meas tran d5 find v(XDUT.ADAC) at=$&t_fin
meas tran d6 find v(XDUT.RDAC) at=$&t_fin
meas tran l1 find v(XDUT.ALO) at=$&t_fin
meas tran l2 find v(XDUT.RLO) at=$&t_fin
meas tran cf find v(CLK_FAULT) at=$&t_fin
meas tran bz find v(BUSY) at=$&t_fin
meas tran s0 find v(ST0) at=$&t_fin
meas tran s1 find v(ST1) at=$&t_fin
meas tran s2 find v(ST2) at=$&t_fin
let offs = ((vdd_end - d1) lt 0.4) and ((vdd_end - d2) lt 0.4) and ((vdd_end - d3) lt 0.4) and (d4 lt 0.4) and (d5 lt 0.4) and (d6 lt 0.4)
let lons = (l1 gt 0.9*vdd_end) and (l2 gt 0.9*vdd_end)
let seqi = (bz lt 0.5*dvdd_end) and (s0 lt 0.5*dvdd_end) and (s1 lt 0.5*dvdd_end) and (s2 lt 0.5*dvdd_end)
let fin = offs and lons and (cf gt 0.9*dvdd_end) and seqi

* electrode
let vcdlt = v(XLOAD.M) - v(ELR)
let vcm = vecmax(abs(vcdlt))*1e3
meas tran vcdl_stop find vcdlt at=$&t_last
let avcdl = abs(vcdlt)
meas tran vcdl_after max avcdl from=$&t_last to=$&t_end
meas tran vcdl_idle find vcdlt at=4.5u
meas tran vcdl_end find vcdlt at=$&t_fin
let vsm = abs(vcdl_stop)*1e3
let apc = cdl*(vcdl_after - abs(vcdl_stop))*1e12
if apc < 0
  let apc = 0
end
let qpc = abs(cdl*(vcdl_end - vcdl_idle))*1e12

echo "overrail_v = $&orv"
echo "above_avdd_ela_v = $&o1"
echo "above_avdd_elr_v = $&o2"
echo "above_avdd_d_v = $&o3"
echo "below_vss_ela_v = $&o4"
echo "below_vss_elr_v = $&o5"
echo "below_vss_d_v = $&o6"
echo "forced_us = $&fus"
echo "final_idle = $&fin"
echo "vcdl_stop_mv = $&vsm"
echo "max_vcdl_mv = $&vcm"
echo "added_pc = $&apc"
echo "charge_pc = $&qpc"
echo "tran_points = $&npts"
.endc
.end
