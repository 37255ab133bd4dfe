sb_seq smoke: the sequencer through d_cosim, an ideal comparator, two runs
* Needs `make cosim`. Run: signoff sim CONFIG seq --corner tt (signoff supplies .param dvdd).
* Stimulus: 1 MHz clock (rising edges at whole microseconds), RST_N released at 2.2 us
* (synchronised: START counts from the edge at 5 us), START 4.6-5.4 us, code=63 trim=8 pw=50
* gap=10 pdis=5 sdis=5. Expected: armed 5-6 us, CATH 6-56, GAP 56-66, DISCH from 66,
* BRIDGE to 116, PASSIVE 116-122, SHORT 122-127, IDLE.
* Comparator: two ideal set-only latches, BELOW and HANDOVER_OK, each set by its trigger edge
* while COMP_EN is high and cleared while COMP_EN is low (as sb_comp's latches are). Run 1: BELOW
* at 70.3 us moves ELA from VSS to V_LO, HANDOVER_OK at 90.3 us hands over. Run 2: no trigger:
* the phase ends on the forced last-cycle handover.
* Figures and what they should be (tolerances):
*   cath_us, nh_cath_us      50 +- 0.01       gap_us                     10 +- 0.01
*   disch1_to_vl_ns          <= 5 (one d_cosim evaluation: bridges 0.5 ns, d_cosim 0.5 ns, ramp;
*                            adc_bridge sees a crossing at the next accepted time point)
*   handover_ns              <= 5 (HANDOVER_OK -> A_HI)
*   bridge_end_us            116 +- 0.01 (absolute)   anodic_us (once per run)  50 +- 0.01
*   a_hi_min_v, a_vl_min_v   = dvdd (no glitch while held through the hand-offs)
*   overlap_count (once per run)   0 (accepted time points at which A_HI+A_LO, R_HI+R_LO,
*                            A_HI+A_VL or A_LO+A_VL are both above V(DVDD)/2)
*   no_handover 0 (run 1), nh_no_handover 1 (run 2), nh_forced_us 49 +- 0.01 (A_HI from DISCH start)
*   comp_en_min_v = dvdd (COMP_EN stays high from DISCH's start to the handover)
*   nh_a_lo_idle_v (A_LO in reset), nh_code5_v (CODE5 in CATH) = dvdd: run 2's outputs are
*                            right although the shim's static output table still holds run 1's
*                            last values (the library is not unloaded by reset)
*   nh_below_v 0             tran_points: accepted time points of run 1
* Simulator: gear, reltol 1e-4, vntol 1 uV, abstol 1 pA, steps at most 10 ns; source corners
* and XSPICE events are break points; an adc_bridge sees a crossing at the next accepted time
* point, which puts up to 0.5 ns on a 1 ns edge.

.options method=gear reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-16
.include inc/seq_dig.inc

VDVDD dvdd 0 {dvdd}
VCLK clk 0 PULSE(0 {dvdd} 1u 1n 1n 499n 1u)
VRST rst_n 0 PWL(0 0 2.2u 0 2.201u {dvdd})
VGRD guard_n 0 {dvdd}
VSTA start 0 PWL(0 0 4.6u 0 4.601u {dvdd} 5.4u {dvdd} 5.401u 0)

* Ideal comparator. below_on = 0 removes both trigger edges (run 2).
.param below_on=1 tb1=70.3u tb2=90.3u
VTRG trig 0 PWL(0 0 {tb1} 0 {tb1+1n} {below_on} {tb1+0.2u} {below_on} {tb1+0.201u} 0)
VTRH trih 0 PWL(0 0 {tb2} 0 {tb2+1n} {below_on})
.model cmp_trg adc_bridge (in_low=0.5 in_high=0.5 rise_delay=0.1n fall_delay=0.1n)
.model cmp_cen adc_bridge (in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n)
.model cmp_inv d_inverter (rise_delay=0.1n fall_delay=0.1n input_load=1e-12)
.model cmp_one d_pullup (load=1e-12)
.model cmp_ff d_dff (clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n
+ fall_delay=0.1n)
.model cmp_out dac_bridge (out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n)
Atrg [trig trih] [trig_d trih_d] cmp_trg
Acen [comp_en] [cen_d] cmp_cen
Ainv cen_d cenb_d cmp_inv
Aone one_d cmp_one
Aff one_d trig_d NULL cenb_d below_d NULL cmp_ff
Afh one_d trih_d NULL cenb_d hok_d NULL cmp_ff
Abl [below_d hok_d] [below handover_ok] cmp_out

XSEQ clk rst_n guard_n start below handover_ok a_hi a_lo a_vl a_dac r_hi r_lo r_dac dump comp_en
+ dac_en code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 busy st0 st1 st2
+ handover no_handover cfg_err dvdd
+ sb_seq_dig code=63 trim=8 pw=50 gap=10 pdis=5 sdis=5

.control
set num_threads=1
save clk below handover_ok a_hi a_lo a_vl a_dac r_hi r_lo r_dac comp_en no_handover code5 dvdd
tran 10n 130u
meas tran vd find v(dvdd) at=1u
let h = vd/2
* CATH and GAP
meas tran t_cath_r when v(a_dac)=h rise=1
meas tran t_cath_f when v(a_dac)=h fall=1
meas tran t_dis when v(r_dac)=h rise=1
meas tran t_ano_end when v(r_dac)=h fall=1
let cath_us = (t_cath_f - t_cath_r)*1e6
let gap_us = (t_dis - t_cath_f)*1e6
let anodic_us = (t_ano_end - t_dis)*1e6
let bridge_end_us = t_ano_end*1e6
* BELOW -> A_VL and HANDOVER_OK -> A_HI (asynchronous); A_HI and A_VL held without glitch
meas tran t_b1 when v(below)=h rise=1
meas tran t_vl when v(a_vl)=h rise=1
let disch1_to_vl_ns = (t_vl - t_b1)*1e9
meas tran t_b2 when v(handover_ok)=h rise=1
meas tran t_hi when v(a_hi)=h rise=2
let handover_ns = (t_hi - t_b2)*1e9
meas tran m_a_hi_min min v(a_hi) from=t_hi+2n to=t_ano_end-2n
let a_hi_min_v = m_a_hi_min
meas tran m_a_vl_min min v(a_vl) from=t_vl+2n to=t_b2
let a_vl_min_v = m_a_vl_min
meas tran m_cen_min min v(comp_en) from=t_dis+2n to=t_hi
let comp_en_min_v = m_cen_min
meas tran nho_v find v(no_handover) at=116.5u
let no_handover = nho_v gt h
* Forbidden pairs, on every accepted time point
let ov = ((v(a_hi) gt h) and (v(a_lo) gt h)) or ((v(r_hi) gt h) and (v(r_lo) gt h))
let ov = ov or ((v(a_hi) gt h) and (v(a_vl) gt h)) or ((v(a_lo) gt h) and (v(a_vl) gt h))
let overlap_count = mean(ov)*length(ov)
let tran_points = length(time)
echo "cath_us = $&cath_us"
echo "gap_us = $&gap_us"
echo "disch1_to_vl_ns = $&disch1_to_vl_ns"
echo "comp_en_min_v = $&comp_en_min_v"
echo "handover_ns = $&handover_ns"
echo "a_hi_min_v = $&a_hi_min_v"
echo "a_vl_min_v = $&a_vl_min_v"
echo "bridge_end_us = $&bridge_end_us"
echo "anodic_us = $&anodic_us"
echo "no_handover = $&no_handover"
echo "overlap_count = $&overlap_count"
echo "tran_points = $&tran_points"

* Run 2: BELOW never rises. reset rebuilds the circuit and a new Verilator model.
alterparam below_on=0
reset
tran 10n 130u
meas tran vd2 find v(dvdd) at=1u
let h2 = vd2/2
meas tran n_cath_r when v(a_dac)=h2 rise=1
meas tran n_cath_f when v(a_dac)=h2 fall=1
meas tran n_dis when v(r_dac)=h2 rise=1
meas tran n_ano_end when v(r_dac)=h2 fall=1
meas tran n_hi when v(a_hi)=h2 rise=2
meas tran n_below_max max v(below) from=0 to=130u
meas tran n_nho_v find v(no_handover) at=116.5u
meas tran n_alo_idle find v(a_lo) at=3u
meas tran n_code5 find v(code5) at=10u
let nh_cath_us = (n_cath_f - n_cath_r)*1e6
let nh_a_lo_idle_v = n_alo_idle
let nh_code5_v = n_code5
let nh_anodic_us = (n_ano_end - n_dis)*1e6
let nh_forced_us = (n_hi - n_dis)*1e6
let nh_no_handover = n_nho_v gt h2
let nh_below_v = n_below_max
let ov2 = ((v(a_hi) gt h2) and (v(a_lo) gt h2)) or ((v(r_hi) gt h2) and (v(r_lo) gt h2))
let ov2 = ov2 or ((v(a_hi) gt h2) and (v(a_vl) gt h2)) or ((v(a_lo) gt h2) and (v(a_vl) gt h2))
let overlap_count2 = mean(ov2)*length(ov2)
echo "nh_a_lo_idle_v = $&nh_a_lo_idle_v"
echo "nh_code5_v = $&nh_code5_v"
echo "nh_cath_us = $&nh_cath_us"
echo "nh_below_v = $&nh_below_v"
echo "nh_forced_us = $&nh_forced_us"
echo "anodic_us = $&nh_anodic_us"
echo "nh_no_handover = $&nh_no_handover"
echo "overlap_count = $&overlap_count2"
.endc
.end
