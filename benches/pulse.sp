sprig-bridge pulse bench: one cathodic-then-anodic pulse pair of the whole macro with sb_seq
* Holds the whole macro (spice/sprig_bridge.spice) with the sequencer co-simulated through d_cosim
* (benches/inc/seq_dig.inc; build it with `make cosim`), a 1 MHz clock, the electrode pads (1 pF and
* the kit's ESD diodes) on ELA and ELR, and a Randles load chosen by `load` (tests/cases/loads.spice;
* 2 = capacitive, the most capacitive). Full scale by default (code 63), TRIM 8 (the code the trim
* procedure picks at typical for the nominal circuit), pw 50, gap 10 cycles.
* Prints (magnitudes where the row is a lone max):
*   net_charge_pct   |Cdl * V(Cdl)| at the end of BRIDGE, as a share of the cathodic phase charge
*   settle_error_pct |I/I_set - 1| 1 us after CATH starts, 1 us after the anodic phase starts and
*                    1 us after the handover (three values); I_set = 100 uA * code / 63
*   power_mw         AVDD*I(AVDD) + DVDD*I(DVDD) + AVDD*IREF averaged over each phase, the larger
*   overrail_v       the largest excursion of ELA, ELR or D above AVDD or below VSS (0 if none),
*                    and its six parts (above_avdd_ela_v ... below_vss_d_v; signed, for diagnosis)
*   d_min_armed_v    the lowest D from the anodic phase's start to the handover
*   handover_us      from the anodic phase's start to the handover (A_HI rising)
*   i_cath_ua, i_anod_ua  electrode current 1 us before the end of each phase
*   no_handover      the sequencer's flag at the end of BRIDGE (1: BELOW never rose)
*   tran_points      accepted time points of the run
* Tolerances (stated, design review R8): method gear, reltol 1e-4, abstol 100 pA, vntol 1 uV,
* chgtol 1e-16, largest step 50 ns. reltol is looser than the plan's 1e-5 and the convergence run
* (1e-4, 1e-5, 1e-6 on one sample, <= 0.2 pC apart) that would allow it has not been run: it stands
* on the open list (signoff/pending, `convergence`). abstol 1e-9 stopped the run at power-up.
.include spice/sprig_bridge.spice
.include tests/cases/loads.spice
.include benches/inc/seq_dig.inc
.param code=63 load=2 pw=50 gap=10 trim=8
.param cdl_of_load = {load==0 ? 1u : load==1 ? 5n : load==2 ? 2.7n : load==3 ? 220n : 1n}
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-6 chgtol=1e-16
* supplies and reference ramp up from 0 in the first microsecond and the run starts from all nodes
* at 0 (uic): the shifters, latches and guard come up through power-up as on a die, never from a
* metastable operating point
VAVDD AVDD 0 PWL(0 0 1u {vdd})
VDVDD DVDD 0 PWL(0 0 0.2u 0 1.2u {dvdd})
IREF 0 IREF PWL(0 0 1u 10u)
* clock: rising edges at 0.5 us + n us
VCLK CLK 0 PULSE(0 {dvdd} 0.5u 2n 2n 0.498u 1u)
VRST RST_N 0 PWL(0 0 2u 0 2.002u {dvdd})
* start is sampled at the 5.5 us edge (reset release is synchronised): armed 5.5-6.5 us, CATH 6.5-56.5,
* GAP to 66.5, anodic phase to 116.5 us; the run ends 1 us after BRIDGE
VSTART START 0 PWL(0 0 4.9u 0 4.902u {dvdd} 5.9u {dvdd} 5.902u 0)
VCDL CDLV 0 {cdl_of_load}
VCODE CODEV 0 {code}
XSEQ CLK RST_N GUARD_N START BELOW A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP COMP_EN
+ DAC_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BUSY ST0 ST1 ST2
+ HANDOVER NO_HANDOVER CFG_ERR DVDD sb_seq_dig code={code} trim={trim} pw={pw} gap={gap} pdis=5 sdis=5
XDUT AVDD 0 DVDD IREF ELA ELR CLK RST_N A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP COMP_EN DAC_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BELOW CLK_FAULT GUARD_N sprig_bridge
XPADA ELA AVDD 0 sb_pad
XPADR ELR AVDD 0 sb_pad
* electrode current, positive from ELA into the load (the anodic direction)
VSENSE ELA EA 0
XLOAD EA ELR randles load={load}
.control
save v(ELA) v(ELR) v(XDUT.D) v(AVDD) v(DVDD) i(VAVDD) i(VDVDD) i(VSENSE) v(XLOAD.M) v(A_DAC) v(R_DAC)
+ v(A_HI) v(NO_HANDOVER) v(CDLV) v(CODEV)
tran 2n 117.5u 0 50n uic
let npts = length(time)
meas tran dvm avg v(DVDD) from=1.5u to=2u
meas tran cdl find v(CDLV) at=1u
let th = dvm/2
meas tran t_c0 when v(A_DAC)=th rise=1
meas tran t_c1 when v(A_DAC)=th fall=1
meas tran t_a0 when v(R_DAC)=th rise=1
meas tran t_a1 when v(R_DAC)=th fall=1
meas tran t_h when v(A_HI)=th rise=2
meas tran qc integ i(VSENSE) from=$&t_c0 to=$&t_c1
let vcdlt = v(XLOAD.M) - v(ELR)
meas tran vcdl find vcdlt at=$&t_a1
let net = abs(cdl*vcdl/qc)*100
meas tran codev find v(CODEV) at=1u
let iset = 100e-6*codev/63
let ts1 = t_c0 + 1u
let ts2 = t_a0 + 1u
let ts3 = t_h + 1u
meas tran i_s1 find i(VSENSE) at=$&ts1
meas tran i_s2 find i(VSENSE) at=$&ts2
meas tran i_s3 find i(VSENSE) at=$&ts3
let e1 = abs(abs(i_s1)/iset - 1)*100
let e2 = abs(abs(i_s2)/iset - 1)*100
let e3 = abs(abs(i_s3)/iset - 1)*100
let tc9 = t_c1 - 1u
let ta9 = t_a1 - 1u
meas tran i_c find i(VSENSE) at=$&tc9
meas tran i_a find i(VSENSE) at=$&ta9
let icu = abs(i_c)*1e6
let iau = abs(i_a)*1e6
let ptot = -v(AVDD)*i(VAVDD) - v(DVDD)*i(VDVDD) + v(AVDD)*10e-6
meas tran p_c avg ptot from=$&t_c0 to=$&t_c1
meas tran p_a avg ptot from=$&t_a0 to=$&t_a1
let pmw = p_c*1e3
if p_a > p_c
  let pmw = p_a*1e3
end
let orv = 0
let o1 = vecmax(v(ELA)-v(AVDD))
let o2 = vecmax(v(ELR)-v(AVDD))
let o3 = vecmax(v(XDUT.D)-v(AVDD))
let o4 = vecmax(-v(ELA))
let o5 = vecmax(-v(ELR))
let o6 = vecmax(-v(XDUT.D))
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
meas tran dmina min v(XDUT.D) from=$&t_a0 to=$&t_h
let hus = (t_h - t_a0)*1e6
let tnh = t_a1 - 0.5u
meas tran nhv find v(NO_HANDOVER) at=$&tnh
let nh = floor(nhv/dvm + 0.5)
echo "net_charge_pct = $&net"
echo "settle_error_pct = $&e1"
echo "settle_error_pct = $&e2"
echo "settle_error_pct = $&e3"
echo "power_mw = $&pmw"
echo "overrail_v = $&orv"
echo "above_avdd_ela_v = $&o1"
echo "above_avdd_elr_v = $&o2"
echo "above_avdd_d_v = $&o3"
echo "below_vss_ela_v = $&o4"
echo "below_vss_elr_v = $&o5"
echo "below_vss_d_v = $&o6"
echo "d_min_armed_v = $&dmina"
echo "handover_us = $&hus"
echo "i_cath_ua = $&icu"
echo "i_anod_ua = $&iau"
echo "no_handover = $&nh"
echo "tran_points = $&npts"
.endc
.end
