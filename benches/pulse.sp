sprig-bridge pulse bench: one cathodic-then-anodic pulse pair of the whole macro with sb_seq
* Holds the whole macro (spice/sprig_bridge.spice) with the sequencer co-simulated through d_cosim
* (benches/inc/seq_dig.inc; build it with `make cosim`), a 1 MHz clock, the electrode pads (1 pF and
* the kit's ESD diodes) on ELA and ELR, and a Randles load chosen by `load` (tests/cases/loads.spice;
* 2 = capacitive, the most capacitive). Full scale by default (code 63), TRIM 8 (the code the trim
* procedure picks at typical for the nominal circuit), pw 50, gap 10 cycles.
* The sequencer's outputs leave through the source resistance of a kit buf_1 (2.8 kohm: the
* slope of sg13g2_buf_1's typical delay table) and RST_N and START through the same, so an
* output that fights its driver shows up in the supply current. CLK is an input alone, loaded by
* the guard's one MIM (~35 fF, estimated from its size): behind 2.8 kohm its edge would lag the 2 ns ramp by RC ~0.1 ns (estimated, not simulated),
* and that tail cost ~15 of the ~83 time points of every clock cycle (doc/failures.md, F43), so
* the ramp drives CLK directly.
* Prints (magnitudes where the row is a lone max):
*   net_charge_pct   |Cdl * (V(Cdl) 0.9 us into PASSIVE's all-open cycle, before R_LO closes -
*                    V(Cdl) in IDLE before START, at 4.5 us)|, as a share of the cathodic phase
*                    charge; Cdl is load_cdl(load) of the load table. The window holds the armed
*                    cycle and every edge of the pair
*   settle_error_pct |I/I_set - 1| 1 us after CATH starts, 1 us after the anodic phase starts and
*                    1 us after the handover (three values); I_set = 100 uA * code / 63
*   power_mw         AVDD*I(AVDD) + DVDD*I(DVDD) + AVDD*IREF averaged over each phase, the larger
*   iavdd_max_ua     the AVDD current averaged over each state of the pulse (IDLE before START,
*                    the armed cycle, CATH, GAP, the anodic phase), the largest; the five parts
*                    are printed as iavdd_idle_ua ... iavdd_anodic_ua
*   overrail_v       the largest excursion of ELA, ELR or D above AVDD or below VSS (0 if none),
*                    and its six parts (above_avdd_ela_v ... below_vss_d_v; signed, for diagnosis)
*   d_min_armed_v    the lowest D from the anodic phase's start to the handover
*   below_us         from the anodic phase's start to BELOW (ELA leaves VSS for V_LO)
*   handover_us      from the anodic phase's start to the handover (A_HI rising)
*   i_cath_ua, i_anod_ua  electrode current 1 us before the end of each phase
*   no_handover      the sequencer's flag 0.5 us after BRIDGE ends (1: HANDOVER_OK never rose)
*   tran_points      accepted time points of the run
* Tolerances (stated, design review R8): method gear, reltol 1e-4, abstol 100 pA, vntol 1 uV,
* chgtol 1e-16, trtol 3, largest step 50 ns. reltol is looser than the plan's 1e-5; the convergence
* run allows it: `capacitive` at tt, nominal, this deck with only reltol changed (cells of commit
* 83d2996), left a net charge of 2.205 / 2.206 / 2.242 pC at reltol 1e-4 / 1e-5 / 1e-6 (0.037 pC
* apart at most, against 0.2 pC) in 18 402 / 32 395 / 54 353 accepted points. abstol 1e-9 stopped
* the run at power-up.
.include spice/sprig_bridge.spice
.include tests/cases/loads.spice
.include benches/inc/seq_dig.inc
.param code=63 load=2 pw=50 gap=10 trim=8
.param rdrv=2.8k
* the run ends 1 us after BRIDGE: CATH starts at 6.5 us, then pw + gap + pw cycles
.csparam t_end = {6.5u + (2*pw + gap)*1u + 1u}
.options method=gear reltol=1e-4 abstol=1e-10 vntol=1e-6 chgtol=1e-16
* supplies and reference ramp up from 0 in the first microsecond and the run starts from all nodes
* at 0 (uic): the shifters, latches and guard come up through power-up as on a die, never from a
* metastable operating point
VAVDD AVDD 0 PWL(0 0 1u {vdd})
VDVDD DVDD 0 PWL(0 0 0.2u 0 1.2u {dvdd})
IREF 0 IREF PWL(0 0 1u 10u)
* clock: rising edges at 0.5 us + n us
VCLK CLK 0 PULSE(0 {dvdd} 0.5u 2n 2n 0.498u 1u)
VRST RSTS 0 PWL(0 0 2u 0 2.002u {dvdd})
RRST RSTS RST_N {rdrv}
* start is sampled at the 5.5 us edge (reset release is synchronised): armed 5.5-6.5 us, and at pw 50,
* gap 10: CATH 6.5-56.5, GAP to 66.5, anodic phase to 116.5 us; the run ends 1 us after BRIDGE
VSTART STARTS 0 PWL(0 0 4.9u 0 4.902u {dvdd} 5.9u {dvdd} 5.902u 0)
RSTART STARTS START {rdrv}
VCDL CDLV 0 {load_cdl(load)}
VCODE CODEV 0 {code}
XSEQ CLK RST_N GUARD_N START BELOW HANDOVER_OK A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP COMP_EN
+ DAC_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BUSY ST0 ST1 ST2
+ HANDOVER NO_HANDOVER CFG_ERR DVDD sb_seq_dig code={code} trim={trim} pw={pw} gap={gap} pdis=5 sdis=5
+ rdrv={rdrv}
XDUT AVDD 0 DVDD IREF ELA ELR CLK RST_N A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP COMP_EN DAC_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BELOW HANDOVER_OK CLK_FAULT GUARD_N
+ sprig_bridge
XPADA ELA AVDD 0 sb_pad
XPADR ELR AVDD 0 sb_pad
* electrode current, positive from ELA into the load (the anodic direction)
VSENSE ELA EA 0
XLOAD EA ELR randles load={load}
.control
save v(ELA) v(ELR) v(XDUT.D) v(AVDD) v(DVDD) i(VAVDD) i(VDVDD) i(VSENSE) v(XLOAD.M) v(A_DAC) v(R_DAC)
+ v(A_HI) v(A_VL) v(NO_HANDOVER) v(CDLV) v(CODEV) v(START)
* ngspice lowers trtol from 7 to 1 once an XSPICE device (d_cosim) is in the circuit, which
* doubles the time points. 3 keeps most of the saving; at 7 the isolated p-well's diodes stopped
* 3 of 10 tt samples with "timestep too small" (doc/failures.md, F24)
set xtrtol=3
tran 2n $&t_end 0 50n uic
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
* from IDLE before START to the end of PASSIVE's all-open cycle (R_LO closes 1 us after BRIDGE ends)
let t_open = t_a1 + 0.9u
meas tran vcdl0 find vcdlt at=4.5u
meas tran vcdl1 find vcdlt at=$&t_open
let net = abs(cdl*(vcdl1 - vcdl0)/qc)*100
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
* supply current by state: IDLE before START (3-4.5 us), the armed cycle, CATH, GAP, anodic
meas tran t_arm when v(A_HI)=th rise=1
let t_arm1 = t_arm + 0.9u
meas tran ia_idle avg i(VAVDD) from=3u to=4.5u
meas tran ia_arm avg i(VAVDD) from=$&t_arm to=$&t_arm1
meas tran ia_cath avg i(VAVDD) from=$&t_c0 to=$&t_c1
meas tran ia_gap avg i(VAVDD) from=$&t_c1 to=$&t_a0
meas tran ia_anod avg i(VAVDD) from=$&t_a0 to=$&t_a1
let ia1 = abs(ia_idle)*1e6
let ia2 = abs(ia_arm)*1e6
let ia3 = abs(ia_cath)*1e6
let ia4 = abs(ia_gap)*1e6
let ia5 = abs(ia_anod)*1e6
let iamax = ia1
if ia2 > iamax
  let iamax = ia2
end
if ia3 > iamax
  let iamax = ia3
end
if ia4 > iamax
  let iamax = ia4
end
if ia5 > iamax
  let iamax = ia5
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
meas tran t_vl when v(A_VL)=th rise=1
let bus = (t_vl - t_a0)*1e6
let tnh = t_a1 + 0.5u
meas tran nhv find v(NO_HANDOVER) at=$&tnh
let nh = floor(nhv/dvm + 0.5)
echo "net_charge_pct = $&net"
echo "settle_error_pct = $&e1"
echo "settle_error_pct = $&e2"
echo "settle_error_pct = $&e3"
echo "power_mw = $&pmw"
echo "iavdd_max_ua = $&iamax"
echo "iavdd_idle_ua = $&ia1"
echo "iavdd_armed_ua = $&ia2"
echo "iavdd_cath_ua = $&ia3"
echo "iavdd_gap_ua = $&ia4"
echo "iavdd_anodic_ua = $&ia5"
echo "overrail_v = $&orv"
echo "above_avdd_ela_v = $&o1"
echo "above_avdd_elr_v = $&o2"
echo "above_avdd_d_v = $&o3"
echo "below_vss_ela_v = $&o4"
echo "below_vss_elr_v = $&o5"
echo "below_vss_d_v = $&o6"
echo "d_min_armed_v = $&dmina"
echo "below_us = $&bus"
echo "handover_us = $&hus"
echo "i_cath_ua = $&icu"
echo "i_anod_ua = $&iau"
echo "no_handover = $&nh"
echo "tran_points = $&npts"
* DATASHEET PLOT DATA
* after every figure is printed; five digits keep the waveform file near 1 MB
echo "t_arm t_c0 t_c1 t_a0 t_below t_handover t_a1" > pulse_phases.txt
echo "$&t_arm $&t_c0 $&t_c1 $&t_a0 $&t_vl $&t_h $&t_a1" >> pulse_phases.txt
set numdgt=5
set wr_singlescale
set wr_vecnames
wrdata pulse_wave.txt v(ELA) v(ELR) v(XDUT.D) i(VSENSE)
.endc
.end
