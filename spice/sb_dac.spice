* sb_dac: 6-bit binary-weighted cascoded NMOS current DAC of sprig-bridge (100 uA full scale).
* 63 equal unit sinks, one separate instance each so that every unit takes its own mismatch draw,
* grouped 1, 2, 4, 8, 16, 32. Each group has one cascode sized in proportion (same current density
* as a unit cascode), and all groups share one output cascode XK from their common drain Y to D.
* A group is switched at its cascode gate, which a PMOS pass takes to VCNE (on)
* or an NMOS takes to VSS (off). Those two carry gate charge only: no switch sits in the current
* path, so their DVDD-level gates cannot move the current (design review R10; the trim bench
* prints fs_dvdd_pct). The select gates come from CODE at DVDD level through a DVDD inverter each,
* so the static CODE bits need no level shifters. The PMOS pass has its well on VCNE: with its gate
* at 0 V it passes VCN (~1.1 V) fully; with its gate at DVDD (>= 1.08 V) it is off (|Vgs| < 0.3 V).
* VCNE is VCN while EN (DAC_EN at AVDD level) is high, else VSS: the DAC then draws only the
* 2 x 1.6 uA of XK's gate bias. A selected group's PMOS pass stops conducting once its cascode gate
* is within a threshold of VCNE, so an NMOS on ENB takes each cascode gate to VSS when disabled;
* without it the units went on sinking from D for ~20 ns (doc/failures.md, F31).
* Sizes and their numbers: scripts/size_dac.py prints them; the unit lines are one instance each on purpose.
*
* Pins: D (DAC output, to the bridge's DAC switches), VBN (unit gate), VCN (cascode gate),
*       EN/ENB (DAC_EN, AVDD level, true and complement), C0..C5 (CODE bits at DVDD level), DVDD,
*       AVDD, VSS (the DAC's source star; sb_bias references the same net), Y (the group
*       cascodes' common drain and XK's isolated p-well, for the well's isolbox at the level above,
*       because Magic does not extract it)
.subckt sb_dac D VBN VCN EN ENB C0 C1 C2 C3 C4 C5 DVDD AVDD VSS Y
* enable: VCNE follows VCN only while EN is high
XEP VCN EN VCNE VSS sg13_hv_nmos w=1u l=0.5u   ; pass: carries only gate charge, minimum practical size
XEN VCNE ENB VSS VSS sg13_hv_nmos w=1u l=0.5u  ; pull-down: holds the cascode gates off when disabled
* group 0: 1 unit(s)
XI0P C0B C0 DVDD DVDD sg13_hv_pmos w=1u l=0.5u ; DVDD inverter: the select's complement
XI0N C0B C0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XS0P G0 C0B VCNE VCNE sg13_hv_pmos w=1u l=0.5u ; cascode-gate select (on for CODE bit 1), gate charge only
XS0N G0 C0B VSS VSS sg13_hv_nmos w=1u l=0.5u ; cascode-gate off (CODE bit 0)
XS0D G0 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; disabled: cascode gate to VSS; minimum size held D above VSS in F31's run
XC0 Y G0 X0 VSS sg13_hv_nmos w=16u l=1u ng=1 ; group cascode, 16u/1u per unit: weak inversion at Iu, Vdsat ~0.1 V; it sees only Y - x
XU0_0 X0 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
* group 1: 2 unit(s)
XI1P C1B C1 DVDD DVDD sg13_hv_pmos w=1u l=0.5u ; DVDD inverter: the select's complement
XI1N C1B C1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XS1P G1 C1B VCNE VCNE sg13_hv_pmos w=1u l=0.5u ; cascode-gate select (on for CODE bit 1), gate charge only
XS1N G1 C1B VSS VSS sg13_hv_nmos w=1u l=0.5u ; cascode-gate off (CODE bit 0)
XS1D G1 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; disabled: cascode gate to VSS; minimum size held D above VSS in F31's run
XC1 Y G1 X1 VSS sg13_hv_nmos w=32u l=1u ng=2 ; group cascode, 16u/1u per unit: weak inversion at Iu, Vdsat ~0.1 V; it sees only Y - x
XU1_0 X1 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU1_1 X1 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
* group 2: 4 unit(s)
XI2P C2B C2 DVDD DVDD sg13_hv_pmos w=1u l=0.5u ; DVDD inverter: the select's complement
XI2N C2B C2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XS2P G2 C2B VCNE VCNE sg13_hv_pmos w=1u l=0.5u ; cascode-gate select (on for CODE bit 1), gate charge only
XS2N G2 C2B VSS VSS sg13_hv_nmos w=1u l=0.5u ; cascode-gate off (CODE bit 0)
XS2D G2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; disabled: cascode gate to VSS; minimum size held D above VSS in F31's run
XC2 Y G2 X2 VSS sg13_hv_nmos w=64u l=1u ng=4 ; group cascode, 16u/1u per unit: weak inversion at Iu, Vdsat ~0.1 V; it sees only Y - x
XU2_0 X2 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU2_1 X2 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU2_2 X2 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU2_3 X2 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
* group 3: 8 unit(s)
XI3P C3B C3 DVDD DVDD sg13_hv_pmos w=1u l=0.5u ; DVDD inverter: the select's complement
XI3N C3B C3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XS3P G3 C3B VCNE VCNE sg13_hv_pmos w=1u l=0.5u ; cascode-gate select (on for CODE bit 1), gate charge only
XS3N G3 C3B VSS VSS sg13_hv_nmos w=1u l=0.5u ; cascode-gate off (CODE bit 0)
XS3D G3 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; disabled: cascode gate to VSS; minimum size held D above VSS in F31's run
XC3 Y G3 X3 VSS sg13_hv_nmos w=128u l=1u ng=8 ; group cascode, 16u/1u per unit: weak inversion at Iu, Vdsat ~0.1 V; it sees only Y - x
XU3_0 X3 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU3_1 X3 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU3_2 X3 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU3_3 X3 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU3_4 X3 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU3_5 X3 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU3_6 X3 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU3_7 X3 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
* group 4: 16 unit(s)
XI4P C4B C4 DVDD DVDD sg13_hv_pmos w=1u l=0.5u ; DVDD inverter: the select's complement
XI4N C4B C4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XS4P G4 C4B VCNE VCNE sg13_hv_pmos w=1u l=0.5u ; cascode-gate select (on for CODE bit 1), gate charge only
XS4N G4 C4B VSS VSS sg13_hv_nmos w=1u l=0.5u ; cascode-gate off (CODE bit 0)
XS4D G4 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; disabled: cascode gate to VSS; minimum size held D above VSS in F31's run
XC4 Y G4 X4 VSS sg13_hv_nmos w=256u l=1u ng=16 ; group cascode, 16u/1u per unit: weak inversion at Iu, Vdsat ~0.1 V; it sees only Y - x
XU4_0 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_1 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_2 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_3 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_4 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_5 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_6 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_7 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_8 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_9 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_10 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_11 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_12 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_13 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_14 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU4_15 X4 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
* group 5: 32 unit(s)
XI5P C5B C5 DVDD DVDD sg13_hv_pmos w=1u l=0.5u ; DVDD inverter: the select's complement
XI5N C5B C5 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XS5P G5 C5B VCNE VCNE sg13_hv_pmos w=1u l=0.5u ; cascode-gate select (on for CODE bit 1), gate charge only
XS5N G5 C5B VSS VSS sg13_hv_nmos w=1u l=0.5u ; cascode-gate off (CODE bit 0)
XS5D G5 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; disabled: cascode gate to VSS; minimum size held D above VSS in F31's run
XC5 Y G5 X5 VSS sg13_hv_nmos w=512u l=1u ng=32 ; group cascode, 16u/1u per unit: weak inversion at Iu, Vdsat ~0.1 V; it sees only Y - x
XU5_0 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_1 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_2 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_3 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_4 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_5 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_6 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_7 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_8 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_9 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_10 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_11 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_12 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_13 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_14 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_15 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_16 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_17 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_18 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_19 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_20 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_21 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_22 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_23 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_24 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_25 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_26 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_27 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_28 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_29 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_30 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
XU5_31 X5 VBN VSS VSS sg13_hv_nmos w=4u l=4u ; unit 4u/4u: moderate inversion at 1.587 uA, 16 um2, sigma(I)/I 1.6-1.7 % (the model bench's mismatch decks at tt)
* OUTPUT CASCODE
* XK takes D's swing, so the group cascodes see only Y - x (~0.25 V). Its body is its source Y, in
* an isolated p-well: the impact-ionisation current of a device with 2-3 V across it then flows back
* into Y and through the units instead of adding to I(D). With the body on VSS that current was most
* of the output conductance above D = 2 V.
XK D VG2 Y Y sg13_hv_nmos w=256u l=1u ng=16 ; 0.39 uA/um at full scale: gm/ID 16, saturated from D - Y ~0.15 V
* The p-well of XK and XKR is drawn isolated (nBuLay under an NWell ring on AVDD). Magic extracts
* the well as net Y but not the kit's isolbox element, so the well's junctions to AVDD (~0.5 pF,
* reverse biased) and AVDD's to the substrate are placed on pin Y at the level above.
* VG2 BIAS
* Y = Iu * R_D tracks x = I_b * R_Y in sb_bias (same rppd, Iu = I_b / 6), so Y ~1.7 x: enough
* above x for the group cascodes, and low enough that XK stays saturated down to D = 0.8 V.
* The branch is biased from VCN, not VCNE, so VG2 is ready before DAC_EN rises.
XGU XG VBN VSS VSS sg13_hv_nmos w=4u l=4u       ; replica unit: Iu
XGC PG VCN XG VSS sg13_hv_nmos w=16u l=1u       ; replica unit cascode
XGP PG PG AVDD AVDD sg13_hv_pmos w=4u l=8u      ; long PMOS mirror: |Vds| 1.1 V in, ~2 V out
XGM VG2 PG AVDD AVDD sg13_hv_pmos w=4u l=8u
XKR VG2 VG2 YR Y sg13_hv_nmos w=4u l=1u         ; XK / 64 at Iu: same density, so Y = YR at full scale
XRD YR VSS VSS rppd w=0.5u l=724u               ; R_D ~0.38 Mohm = 10.2 R_Y
.ends sb_dac
