* sprig_bridge: top of the single-channel biphasic current stimulator macro. Instances and nets only.
* The sequencer sb_seq (rtl/) sits outside and drives the DVDD-level command inputs.
* The leaf cells (sb_lshift, sb_comp, sb_guard, sb_bias, sb_dac, sb_bridge) are their own files;
* a bench includes them through signoff, or by hand for a plain ngspice run.
.subckt sprig_bridge AVDD VSS DVDD IREF ELA ELR CLK RST_N A_HI A_LO A_VL A_DAC R_HI R_LO R_DAC DUMP
+ COMP_EN DAC_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BELOW HANDOVER_OK CLK_FAULT GUARD_N
* guard: forces every shifter to its IDLE value while DVDD is absent or the clock has stopped
XGD DVDD CLK RST_N VBN FORCE FORCE_N CLK_FAULT GUARD_N AVDD VSS sb_guard
* command shifters (IN OUT OUTB FLO FHI FEN_N DVDD AVDD VSS); IDLE row: A_LO = R_LO = 1, all else 0
XLAHI A_HI ahi ahi_b FORCE VSS FORCE_N DVDD AVDD VSS sb_lshift
XLALO A_LO alo alo_b VSS FORCE FORCE_N DVDD AVDD VSS sb_lshift
XLAVL A_VL avl avl_b FORCE VSS FORCE_N DVDD AVDD VSS sb_lshift
XLADC A_DAC adac adac_b FORCE VSS FORCE_N DVDD AVDD VSS sb_lshift
XLRHI R_HI rhi rhi_b FORCE VSS FORCE_N DVDD AVDD VSS sb_lshift
XLRLO R_LO rlo rlo_b VSS FORCE FORCE_N DVDD AVDD VSS sb_lshift
XLRDC R_DAC rdac rdac_b FORCE VSS FORCE_N DVDD AVDD VSS sb_lshift
XLDMP DUMP dmp dmp_b FORCE VSS FORCE_N DVDD AVDD VSS sb_lshift
XLCEN COMP_EN cen cen_b FORCE VSS FORCE_N DVDD AVDD VSS sb_lshift
XLDEN DAC_EN den den_b FORCE VSS FORCE_N DVDD AVDD VSS sb_lshift
* CODE and TRIM are static during a pulse (registered by sb_seq on an accepted start): they drive
* the DAC's and the trim's cascode-gate selects at DVDD level (no current-path switch), no shifters
* analog core
XBI IREF VBN VCN VSET VLG TRIM0 TRIM1 TRIM2 TRIM3 DVDD AVDD VSS sb_bias
XDA D VBN VCN den den_b CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DVDD AVDD VSS Y sb_dac
* sb_dac's isolated p-well (nBuLay 33.5 x 23.1 um, on Y): Magic does not extract the kit's isolbox,
* so its junctions stand here beside the drawn block
XISO Y AVDD VSS isolbox w=33.5u l=23.1u
XBR ELA ELR D VLG VLO VBN ahi_b alo avl adac rhi_b rlo rdac dmp_b AVDD VSS sb_bridge
* handover comparator: armed from COMP_EN, R_DAC's gate and DUMP at AVDD level (design review R2);
* BELOW moves ELA to V_LO, HANDOVER_OK (D below V_LO) hands over to the bridge
XCP D VSET VLO cen rdac dmp BELOW HANDOVER_OK DVDD AVDD VSS sb_comp
* estimated wire loads of the long nets until the blocks are drawn (~0.2 fF/um of routing)
CWD    D    VSS 40f
CWVCN  VCN  VSS 40f
CWVBN  VBN  VSS 40f
CWVSET VSET VSS 20f
CWVLG  VLG  VSS 20f
CWVLO  VLO  VSS 20f
CWELA  ELA  VSS 40f
CWELR  ELR  VSS 40f
.ends sprig_bridge
