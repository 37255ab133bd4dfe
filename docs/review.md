# Review table

The project's answer to each finding of the design review of the architecture (R1-R12) and to the
cases of the second review (issue 4). Status words: **covered** (a bench, row or planted fault of
this repository shows it), **partly** (what is shown and what is not), **not yet** (the issue that
will cover it). Figures name the run that made them; see the README's table.

| # | finding | what covers it | status |
|---|---|---|---|
| R1 | over-rail at the handover with ELA on VSS | sb_bridge's V_LO follower and VL switch; pulse prints `overrail_v`; project row `pulse_overrail_tt` (max 0.05 V); planted fault `tests/faults/r1_ela_disch_on_vss.patch` must fail it | covered at typical; other corners not yet (issue: corners and mismatch) |
| R2 | premature handover at DISCH entry | sb_comp arms from R_DAC's gate high and DUMP low at AVDD level, then blanks >= 20 ns; pulse prints `d_min_armed_v`, `handover_us`; planted fault `tests/faults/r2_comp_armed_from_comp_en.patch` (armed from COMP_EN alone, R_DAC's shifter slowed ~25 ns) aimed at `pulse_overrail_overdriven` | partly: the planted fault is **not caught** (the 44-70 ns blanking, near gate included, outlasts the 25 ns slowdown; on the open list); the gap = 0 run and the ss_cold run are not yet |
| R3 | VSET overlaps the DAC's dropout | VSET from a cascode-replica follower at the DAC units' drain voltage plus R_S's drop (sb_bias); bench `vset` prints `d_min_v`, `vset_v`, `vset_margin_mv`; project row `vset_margin` (min 60 mV, 4 corners x 10 samples). The margin takes the comparator's offset from its 3 mV budget (4 sigma), not from the comparator's own samples | partly: the comparator's measured offset is not yet in this bench |
| R4 | power-up with DVDD absent | sb_guard forces every shifter to the IDLE row and holds sb_seq in reset (GUARD_N); the pulse bench powers up from 0 V through the guard | not yet: bench `powerup` (20 samples, `max_vcdl_mv`, `charge_pc`) comes with the error cases (issue: corners and mismatch) |
| R5 | low-code net charge from the pads | armed IDLE cycle in sb_seq; forced handover in the anodic phase's last cycle when BELOW never rose (issue 4, case 1); project row `pulse_net_charge_code1` (code 1, typical) | partly: codes 8 and 63 at ff_hot not yet |
| R6 | CODE and timing bypass the sequencer | sb_seq registers code, trim and the four counts on an accepted start, ignores changes while busy and flags `cfg_err` | not yet: the RTL bench that randomises them while busy (issue 3) |
| R7 | a stopped clock holds a phase | sb_guard's watchdog (rising clock edges through an RC edge detector, 2.45-3.00 us over corners) forces IDLE and latches CLK_FAULT until RST_N | not yet: bench `clockloss` (issue: corners and mismatch) |
| R8 | no simulation budget | pulse ends 1 us after BRIDGE, prints `tran_points`; strobe period <= 100 ns, and the strobe runs only within ~60 mV of VSET (near gate); the deck states reltol 1e-4 | partly: the convergence run over reltol is not run (on the open list); `tran_points` at ss_hot and ff_hot come with the corner runs |
| R9 | binary trim carry error | 15 equal trim elements (bit 0: 1, bit 1: 2, bits 3:2 three segments of 4); trim bench prints `trim_inl_pct`, `trim_step_max_pct`; project rows `trim_inl` (0.15 %), `trim_step` (1.4 %) | covered (20 samples, every corner) |
| R10 | DVDD-gated CODE switches move full scale | DAC groups and trim elements are switched at their cascode gates by AVDD-level shifters: no switch in the current path; trim bench prints `fs_dvdd_pct`; project row `fs_dvdd` (0.5 %) | covered at typical |
| R11 | no budget for the model row | the model takes the trim procedure's code (scripts/trimlaw.py holds the law for both) | not yet: the model (issue 3) |
| R12 | shared VSS under the DAC | the netlist has one VSS; the DAC's source star is a layout rule | not yet: the 5 ohm planted pulse run comes with the layout |

## Second review (issue 4; its cases are written up in doc/design_review.rst)

| case | what was done | status |
|---|---|---|
| 1. low-code net charge from the return pad | sb_seq forces the handover for the anodic phase's last cycle when BELOW has not risen, so ELR recharges through the electrode; project row `pulse_net_charge_code1` measures net charge at code 1 | fixed; the row's figure is in the README |
| 2. DISCH from V_LO lifts ELR past AVDD on a load driven past compliance | DISCH starts with ELA on VSS (DISCH-1); the first BELOW moves ELA to V_LO and re-arms the comparator (DISCH-2); the second BELOW hands over. Load 4 of tests/cases/loads.spice (2 kohm + 1 nF, driven past compliance at full scale) and project row `pulse_overrail_overdriven` | fixed |
| 3. signed error figures pass one-sided limits | net_charge_pct, settle_error_pct and compliance's current_error_pct are printed as magnitudes; trimmed_error_pct stays signed (its row has both bounds) | fixed |
