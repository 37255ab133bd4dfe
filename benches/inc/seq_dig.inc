* sb_seq_dig: sb_seq (rtl/sb_seq.sv) in a transistor bench, through d_cosim (Verilator).
* Build the library first: `make cosim` (build/cosim/sb_seq_cosim.so). That rule also writes
* build/cosim/sb_seq_cosim.inc, which sets the string parameter sb_seq_cosim_so to the
* library's absolute path; it is included here relative to this file, so the same include
* serves signoff (which runs each deck in its own folder and inlines includes) and a plain
* ngspice run from any folder. Without `make cosim` the include is missing and the run stops.
*
* Pins: inputs CLK RST_N GUARD_N START BELOW HANDOVER_OK at DVDD level, read at V(DVDD)/2 (ratiometric,
* so a bench that ramps DVDD reads them as the logic would); outputs 0 / V(DVDD) with 1 ns
* edges; the commands, CODE and TRIM leave through rdrv (the logic's supply current is not
* modelled).
* Parameters: code 0..63, trim 0..15, pw 1..255 (0: cfg_err, no pulse), gap, pdis, sdis 0..255,
* all in clock cycles; they become static inputs (bit sources through adc_bridge). Values
* outside the ranges are not checked: only the low bits are used. rdrv is the output drivers'
* source resistance in ohm (0: ideal).
*
* Timing in simulation: adc_bridge 0.5 ns, d_cosim 0.5 ns, dac_bridge ramp 1 ns; every XSPICE
* delay is set here (they default to 1 ns). HANDOVER_OK -> A_HI (the asynchronous handover) is one
* d_cosim evaluation: the input event is queued, and when SPICE accepts the step d_cosim hands
* it to Verilator, calls eval() (the shim asks for a step after every input) and, if the step
* has passed the event by more than its delay, cuts the step so that the new output appears
* 0.5 ns after the event. adc_bridge sees a crossing at the next accepted time point, so a
* 1 ns input edge adds up to 0.5 ns. benches/seq.sp measures BELOW -> A_VL and
* HANDOVER_OK -> A_HI (V(DVDD)/2 to V(DVDD)/2; the figures are in its header).
*
* All outputs are 0 (every switch open) at the operating point and until the first rising CLK
* of each run; from then on they follow sb_seq (IDLE row while RST_N or GUARD_N is low). The
* d_cosim shim keeps the outputs' previous values in a static table, which survives `reset`
* and is shared by every instance that loads the library: use one instance per deck
* (rtl/sb_seq_cosim.sv explains how a new run brings the table back).
*
* Example:
*   XSEQ CLK RST_N GUARD_N START BELOW HANDOVER_OK A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP COMP_EN
*   + DAC_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BUSY ST0 ST1 ST2
*   + HANDOVER NO_HANDOVER CFG_ERR DVDD sb_seq_dig code=63 trim=8 pw=50 gap=10 pdis=5 sdis=5

.include ../../build/cosim/sb_seq_cosim.inc

* d_cosim: din_a, din_b, dout as rtl/sb_seq_cosim.sv documents (index 0 = MSB of din_a).
.model sb_seq_cosim_m d_cosim (simulation={sb_seq_cosim_so} delay=0.5n queue_size=128)
* Thresholds on the input divided by V(DVDD): 0.5 = half the logic supply.
.model sb_seq_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=0.5n fall_delay=0.5n)
* Normalised outputs (0 / 1 V), scaled by V(DVDD) below.
.model sb_seq_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1e-12
+ t_rise=1n t_fall=1n)

.subckt sb_seq_dig CLK RST_N GUARD_N START BELOW HANDOVER_OK
+ A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP COMP_EN DAC_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3
+ BUSY ST0 ST1 ST2 HANDOVER NO_HANDOVER CFG_ERR DVDD
+ code=63 trim=8 pw=50 gap=10 pdis=5 sdis=5 rdrv=0

* Dynamic inputs, divided by the logic supply (floor 0.1 V so an absent DVDD reads as 0 in).
Bi_clk  n_clk  0 V = V(CLK)     / max(V(DVDD), 0.1)
Bi_rst  n_rst  0 V = V(RST_N)   / max(V(DVDD), 0.1)
Bi_grd  n_grd  0 V = V(GUARD_N) / max(V(DVDD), 0.1)
Bi_sta  n_sta  0 V = V(START)   / max(V(DVDD), 0.1)
Bi_blw  n_blw  0 V = V(BELOW)   / max(V(DVDD), 0.1)
Bi_hok  n_hok  0 V = V(HANDOVER_OK) / max(V(DVDD), 0.1)

* Static inputs: one 0 / 1 V source per bit, bit k of x = floor(x/2^k) - 2*floor(x/2^(k+1)).
Vc5 n_c5 0 {floor(code/32) - 2*floor(code/64)}
Vc4 n_c4 0 {floor(code/16) - 2*floor(code/32)}
Vc3 n_c3 0 {floor(code/8)  - 2*floor(code/16)}
Vc2 n_c2 0 {floor(code/4)  - 2*floor(code/8)}
Vc1 n_c1 0 {floor(code/2)  - 2*floor(code/4)}
Vc0 n_c0 0 {floor(code/1)  - 2*floor(code/2)}
Vt3 n_t3 0 {floor(trim/8)  - 2*floor(trim/16)}
Vt2 n_t2 0 {floor(trim/4)  - 2*floor(trim/8)}
Vt1 n_t1 0 {floor(trim/2)  - 2*floor(trim/4)}
Vt0 n_t0 0 {floor(trim/1)  - 2*floor(trim/2)}
Vp7 n_p7 0 {floor(pw/128) - 2*floor(pw/256)}
Vp6 n_p6 0 {floor(pw/64)  - 2*floor(pw/128)}
Vp5 n_p5 0 {floor(pw/32)  - 2*floor(pw/64)}
Vp4 n_p4 0 {floor(pw/16)  - 2*floor(pw/32)}
Vp3 n_p3 0 {floor(pw/8)   - 2*floor(pw/16)}
Vp2 n_p2 0 {floor(pw/4)   - 2*floor(pw/8)}
Vp1 n_p1 0 {floor(pw/2)   - 2*floor(pw/4)}
Vp0 n_p0 0 {floor(pw/1)   - 2*floor(pw/2)}
Vg7 n_g7 0 {floor(gap/128) - 2*floor(gap/256)}
Vg6 n_g6 0 {floor(gap/64)  - 2*floor(gap/128)}
Vg5 n_g5 0 {floor(gap/32)  - 2*floor(gap/64)}
Vg4 n_g4 0 {floor(gap/16)  - 2*floor(gap/32)}
Vg3 n_g3 0 {floor(gap/8)   - 2*floor(gap/16)}
Vg2 n_g2 0 {floor(gap/4)   - 2*floor(gap/8)}
Vg1 n_g1 0 {floor(gap/2)   - 2*floor(gap/4)}
Vg0 n_g0 0 {floor(gap/1)   - 2*floor(gap/2)}
Vd7 n_d7 0 {floor(pdis/128) - 2*floor(pdis/256)}
Vd6 n_d6 0 {floor(pdis/64)  - 2*floor(pdis/128)}
Vd5 n_d5 0 {floor(pdis/32)  - 2*floor(pdis/64)}
Vd4 n_d4 0 {floor(pdis/16)  - 2*floor(pdis/32)}
Vd3 n_d3 0 {floor(pdis/8)   - 2*floor(pdis/16)}
Vd2 n_d2 0 {floor(pdis/4)   - 2*floor(pdis/8)}
Vd1 n_d1 0 {floor(pdis/2)   - 2*floor(pdis/4)}
Vd0 n_d0 0 {floor(pdis/1)   - 2*floor(pdis/2)}
Vs7 n_s7 0 {floor(sdis/128) - 2*floor(sdis/256)}
Vs6 n_s6 0 {floor(sdis/64)  - 2*floor(sdis/128)}
Vs5 n_s5 0 {floor(sdis/32)  - 2*floor(sdis/64)}
Vs4 n_s4 0 {floor(sdis/16)  - 2*floor(sdis/32)}
Vs3 n_s3 0 {floor(sdis/8)   - 2*floor(sdis/16)}
Vs2 n_s2 0 {floor(sdis/4)   - 2*floor(sdis/8)}
Vs1 n_s1 0 {floor(sdis/2)   - 2*floor(sdis/4)}
Vs0 n_s0 0 {floor(sdis/1)   - 2*floor(sdis/2)}

* The 48 inputs in d_cosim order.
Ain [n_clk n_rst n_grd n_sta n_blw n_hok n_c5 n_c4 n_c3 n_c2 n_c1 n_c0 n_t3 n_t2 n_t1 n_t0
+    n_p7 n_p6 n_p5 n_p4 n_p3 n_p2 n_p1 n_p0 n_g7 n_g6 n_g5 n_g4 n_g3 n_g2 n_g1 n_g0
+    n_d7 n_d6 n_d5 n_d4 n_d3 n_d2 n_d1 n_d0 n_s7 n_s6 n_s5 n_s4 n_s3 n_s2 n_s1 n_s0]
+   [d_clk d_rst d_grd d_sta d_blw d_hok d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_t3 d_t2 d_t1 d_t0
+    d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+    d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] sb_seq_adc

Aseq [d_clk d_rst d_grd d_sta d_blw d_hok d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_t3 d_t2 d_t1 d_t0
+     d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+     d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0]
+    [q_ahi q_alo q_avl q_adac q_rhi q_rlo q_rdac q_dump q_cen q_daen
+     q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_t3 q_t2 q_t1 q_t0
+     q_busy q_s2 q_s1 q_s0 q_ho q_nho q_cfg] sb_seq_cosim_m

Aout [q_ahi q_alo q_avl q_adac q_rhi q_rlo q_rdac q_dump q_cen q_daen
+     q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 q_t3 q_t2 q_t1 q_t0
+     q_busy q_s2 q_s1 q_s0 q_ho q_nho q_cfg]
+    [o_ahi o_alo o_avl o_adac o_rhi o_rlo o_rdac o_dump o_cen o_daen
+     o_c5 o_c4 o_c3 o_c2 o_c1 o_c0 o_t3 o_t2 o_t1 o_t0
+     o_busy o_s2 o_s1 o_s0 o_ho o_nho o_cfg] sb_seq_dac

* Outputs at the logic supply. The commands, CODE and TRIM leave through rdrv, a driver's source
* resistance (0: ideal, as a 1 mohm).
Bo_ahi A_HI_D        0 V = V(DVDD) * V(o_ahi)
Ro_a_hi A_HI_D A_HI {max(rdrv, 1m)}
Bo_alo A_LO_D        0 V = V(DVDD) * V(o_alo)
Ro_a_lo A_LO_D A_LO {max(rdrv, 1m)}
Bo_avl A_VL_D        0 V = V(DVDD) * V(o_avl)
Ro_a_vl A_VL_D A_VL {max(rdrv, 1m)}
Bo_adac A_DAC_D       0 V = V(DVDD) * V(o_adac)
Ro_a_dac A_DAC_D A_DAC {max(rdrv, 1m)}
Bo_rhi R_HI_D        0 V = V(DVDD) * V(o_rhi)
Ro_r_hi R_HI_D R_HI {max(rdrv, 1m)}
Bo_rlo R_LO_D        0 V = V(DVDD) * V(o_rlo)
Ro_r_lo R_LO_D R_LO {max(rdrv, 1m)}
Bo_rdac R_DAC_D       0 V = V(DVDD) * V(o_rdac)
Ro_r_dac R_DAC_D R_DAC {max(rdrv, 1m)}
Bo_dump DUMP_D        0 V = V(DVDD) * V(o_dump)
Ro_dump DUMP_D DUMP {max(rdrv, 1m)}
Bo_cen COMP_EN_D     0 V = V(DVDD) * V(o_cen)
Ro_comp_en COMP_EN_D COMP_EN {max(rdrv, 1m)}
Bo_daen DAC_EN_D      0 V = V(DVDD) * V(o_daen)
Ro_dac_en DAC_EN_D DAC_EN {max(rdrv, 1m)}
Bo_c5 CODE5_D       0 V = V(DVDD) * V(o_c5)
Ro_code5 CODE5_D CODE5 {max(rdrv, 1m)}
Bo_c4 CODE4_D       0 V = V(DVDD) * V(o_c4)
Ro_code4 CODE4_D CODE4 {max(rdrv, 1m)}
Bo_c3 CODE3_D       0 V = V(DVDD) * V(o_c3)
Ro_code3 CODE3_D CODE3 {max(rdrv, 1m)}
Bo_c2 CODE2_D       0 V = V(DVDD) * V(o_c2)
Ro_code2 CODE2_D CODE2 {max(rdrv, 1m)}
Bo_c1 CODE1_D       0 V = V(DVDD) * V(o_c1)
Ro_code1 CODE1_D CODE1 {max(rdrv, 1m)}
Bo_c0 CODE0_D       0 V = V(DVDD) * V(o_c0)
Ro_code0 CODE0_D CODE0 {max(rdrv, 1m)}
Bo_t3 TRIM3_D       0 V = V(DVDD) * V(o_t3)
Ro_trim3 TRIM3_D TRIM3 {max(rdrv, 1m)}
Bo_t2 TRIM2_D       0 V = V(DVDD) * V(o_t2)
Ro_trim2 TRIM2_D TRIM2 {max(rdrv, 1m)}
Bo_t1 TRIM1_D       0 V = V(DVDD) * V(o_t1)
Ro_trim1 TRIM1_D TRIM1 {max(rdrv, 1m)}
Bo_t0 TRIM0_D       0 V = V(DVDD) * V(o_t0)
Ro_trim0 TRIM0_D TRIM0 {max(rdrv, 1m)}
Bo_busy BUSY        0 V = V(DVDD) * V(o_busy)
Bo_s2   ST2         0 V = V(DVDD) * V(o_s2)
Bo_s1   ST1         0 V = V(DVDD) * V(o_s1)
Bo_s0   ST0         0 V = V(DVDD) * V(o_s0)
Bo_ho   HANDOVER    0 V = V(DVDD) * V(o_ho)
Bo_nho  NO_HANDOVER 0 V = V(DVDD) * V(o_nho)
Bo_cfg  CFG_ERR     0 V = V(DVDD) * V(o_cfg)
.ends sb_seq_dig
