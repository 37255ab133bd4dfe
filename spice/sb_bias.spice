* sb_bias: bias generator of sprig-bridge.
* IREF (10 uA into the pin) -> cascoded NMOS mirror with a 4-bit gain trim of 15 equal elements
* (design review R9) -> low-voltage cascode PMOS mirror (R17) -> the DAC's reference diode (VBN) and
* a resistor string that sets VCN (wide-swing cascode gate), VSG (gate of the VSET follower) and VLG
* (gate of the V_LO follower in sb_bridge).
*
* Trim: I_sum = IREF * (67.5 + k) / 78.75, k = trim elements on (0..15); FS = 100 uA * (0.9 + k/75).
* The elements are equal (one separate instance each): bit0 -> 1 element, bit1 -> 2 elements,
* bits 3:2 -> three segments of 4 elements (t1 = b2|b3, t2 = b3, t3 = b2&b3, pass-transistor decode
* on the cascode gates). A trim group is switched by its cascode gate (to the IREF pin's voltage or
* to VSS), so no switch is in the current path (R10). The selects are PMOS passes (well on the IREF
* node, gate at 0 V: on; gate at DVDD: off, |Vgs| < 0.65 V) and NMOS pull-downs, driven from TRIM at
* DVDD level through one DVDD inverter a bit: the static TRIM bits need no level shifters.
* VCN = Vgs(cascode replica at the DAC cascodes' density) + I_b*R_Y: the units' drain voltage x is
* I_b*R_Y = 0.35 V, independent of the MOS corner. VSET is a cascode-replica follower from
* VSG = VCN + I_b*R_S, so VSET = x + I_b*R_S sits R_S's drop above the units' drain voltage, which
* is above the DAC's 1 % dropout point (R3). VLG = VSG + I_b*R_L sets V_LO in sb_bridge.
* VSET carries a 2 pF MIM to VSS, which takes what is left of the comparator's kickback behind its
* preamp (R13).
* Sizes and their numbers: scripts/size_bias.py prints them.
*
* Pins: IREF, VBN (unit gate), VCN (cascode gate), VSET (comparator reference), VLG (V_LO follower
*       gate), T0..T3 (TRIM at DVDD level), DVDD, AVDD, VSS (the DAC's source star).
.subckt sb_bias IREF VBN VCN VSET VLG T0 T1 T2 T3 DVDD AVDD VSS
*--- input: IREF into a cascoded diode pair. Element density 1.587 uA per square (the DAC unit's),
*    so XIN sits at the units' gate voltage; cascodes at 0.127 uA per 1u/2u (weak inversion).
XINC IREF IREF XIN VSS sg13_hv_nmos w=78.75u l=2u ; input cascode diode: 78.75 x the element cascode, IREF pin = XIN + Vgs ~1.4 V
XIN  XIN XIN VSS VSS sg13_hv_nmos w=157.5u l=25u  ; input diode: 78.75 elements of 2u/25u (10 uA at 1.587 uA/sq)
*--- base: 67.5 elements, always on
XBC  SUM IREF XB VSS sg13_hv_nmos w=67.5u l=2u     ; base cascode, same density as XINC
XB   XB XIN VSS VSS sg13_hv_nmos w=135u l=25u      ; base: 67.5 elements; its error is a gain error, trimmed out
*--- TRIM complements on DVDD
XI0P T0B T0 DVDD DVDD sg13_hv_pmos w=1u l=0.5u
XI0N T0B T0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XI1P T1B T1 DVDD DVDD sg13_hv_pmos w=1u l=0.5u
XI1N T1B T1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XI2P T2B T2 DVDD DVDD sg13_hv_pmos w=1u l=0.5u
XI2N T2B T2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XI3P T3B T3 DVDD DVDD sg13_hv_pmos w=1u l=0.5u
XI3N T3B T3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
*--- trim cascode-gate decode, pass-transistor logic (gate charge only). The PMOS passes are long
*    (L=4u): an off pass sits at |Vgs| = V(IREF) - DVDD ~0.5 V, and its leakage is taken from IREF.
XG0P G0 T0B IREF IREF sg13_hv_pmos w=0.5u l=4u
XG0N G0 T0B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG1P G1 T1B IREF IREF sg13_hv_pmos w=0.5u l=4u
XG1N G1 T1B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* segment 1 on for b2|b3: two parallel passes, two series pull-downs
XGAP GA T2B IREF IREF sg13_hv_pmos w=0.5u l=4u
XGAQ GA T3B IREF IREF sg13_hv_pmos w=0.5u l=4u
XGAN GA T2B GAM VSS sg13_hv_nmos w=0.5u l=0.5u
XGAM GAM T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* segment 2 on for b3
XGBP GB T3B IREF IREF sg13_hv_pmos w=0.5u l=4u
XGBN GB T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* segment 3 on for b2&b3: two series passes, two parallel pull-downs
XGCP GCM T2B IREF IREF sg13_hv_pmos w=0.5u l=4u
XGCQ GC T3B GCM IREF sg13_hv_pmos w=0.5u l=4u
XGCN GC T2B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XGCO GC T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
*--- 15 trim elements, each 2u/25u (sigma(I)/I ~1.0 % in the model bench's mismatch decks at tt), each with a 1u/2u cascode
XE0C SUM G0 E0 VSS sg13_hv_nmos w=1u l=2u
XE0  E0 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE1C SUM G1 E1 VSS sg13_hv_nmos w=1u l=2u
XE1  E1 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE2C SUM G1 E2 VSS sg13_hv_nmos w=1u l=2u
XE2  E2 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE3C SUM GA E3 VSS sg13_hv_nmos w=1u l=2u
XE3  E3 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE4C SUM GA E4 VSS sg13_hv_nmos w=1u l=2u
XE4  E4 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE5C SUM GA E5 VSS sg13_hv_nmos w=1u l=2u
XE5  E5 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE6C SUM GA E6 VSS sg13_hv_nmos w=1u l=2u
XE6  E6 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE7C SUM GB E7 VSS sg13_hv_nmos w=1u l=2u
XE7  E7 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE8C SUM GB E8 VSS sg13_hv_nmos w=1u l=2u
XE8  E8 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE9C SUM GB E9 VSS sg13_hv_nmos w=1u l=2u
XE9  E9 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE10C SUM GB E10 VSS sg13_hv_nmos w=1u l=2u
XE10 E10 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE11C SUM GC E11 VSS sg13_hv_nmos w=1u l=2u
XE11 E11 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE12C SUM GC E12 VSS sg13_hv_nmos w=1u l=2u
XE12 E12 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE13C SUM GC E13 VSS sg13_hv_nmos w=1u l=2u
XE13 E13 XIN VSS VSS sg13_hv_nmos w=2u l=25u
XE14C SUM GC E14 VSS sg13_hv_nmos w=1u l=2u
XE14 E14 XIN VSS VSS sg13_hv_nmos w=2u l=25u
*--- PMOS mirror: low-voltage cascode. XPA's gate sits on SUM, so SUM is one |Vgs| under AVDD
*    (~2.0 V at 3.0 V, ss_cold) and the trim cascodes stay saturated; VCP holds XPA at |Vds| ~0.45 V.
XPA  PA SUM AVDD AVDD sg13_hv_pmos w=32u l=4u    ; |Vgs| ~0.95 V at 9.5 uA
XPB  SUM VCP PA AVDD sg13_hv_pmos w=32u l=1u     ; cascode: outputs see the same Vds as XPA
XPO1 PO1 SUM AVDD AVDD sg13_hv_pmos w=32u l=4u   ; output 1 -> DAC reference diode
XPC1 VBN VCP PO1 AVDD sg13_hv_pmos w=32u l=1u
XPO2 PO2 SUM AVDD AVDD sg13_hv_pmos w=32u l=4u   ; output 2 -> resistor string (I_b)
XPC2 VLG VCP PO2 AVDD sg13_hv_pmos w=32u l=1u
XQ   VCP VCP AVDD AVDD sg13_hv_pmos w=1u l=7u    ; cascode bias diode, ~30x XPB's density: VCP = AVDD - |Vgs(XPB)| - ~0.45 V
XQS  VCP XIN VSS VSS sg13_hv_nmos w=4u l=5u      ; ~1.3 uA from the input diode, outside the mirror: no second stable state
*--- DAC reference: 6 units as a cascode diode (the cascode's drain drives the unit gates), so the
*    reference units see the DAC units' own drain voltage x
XRC0 VBN VCN XR VSS sg13_hv_nmos w=96u l=1u ng=6 ; 6 unit cascodes (16u/1u each)
XR0 XR VBN VSS VSS sg13_hv_nmos w=4u l=4u
XR1 XR VBN VSS VSS sg13_hv_nmos w=4u l=4u
XR2 XR VBN VSS VSS sg13_hv_nmos w=4u l=4u
XR3 XR VBN VSS VSS sg13_hv_nmos w=4u l=4u
XR4 XR VBN VSS VSS sg13_hv_nmos w=4u l=4u
XR5 XR VBN VSS VSS sg13_hv_nmos w=4u l=4u
*--- resistor string (I_b = I_sum ~9.5 uA): VLG -R_L- VSG -R_S- VCN = diode XT (6 unit cascodes' density) -R_Y- VSS
XRL VLG VSG VSS rppd w=0.5u l=52u   ; R_L ~27 kohm: V_LO - VSET ~ 0.1 V after the follower's Vgs difference
XRS VSG VCN VSS rppd w=0.5u l=20u   ; R_S ~10.5 kohm: VSET sits ~100 mV above the units' drain voltage
XT  VCN VCN XTY VSS sg13_hv_nmos w=96u l=1u ng=6 ; cascode replica diode at the cascodes' density
XRY XTY VSS VSS rppd w=0.5u l=71u   ; R_Y ~37 kohm: x = I_b*R_Y ~0.35 V
*--- VSET follower: cascode replica at the unit cascodes' density, sunk by two units
XF  AVDD VSG VSET VSS sg13_hv_nmos w=32u l=1u    ; 2 x the unit cascode at 2 Iu: same Vgs
XFS0 VSET VBN VSS VSS sg13_hv_nmos w=4u l=4u     ; two units: 3.2 uA, VSET slews down at 1.6 V/us on its decoupling
XFS1 VSET VBN VSS VSS sg13_hv_nmos w=4u l=4u
XCV VSET VSS cap_cmim w=36.5u l=36.5u            ; 2 pF: the comparator's residual kickback moves VSET by ~1.5 mV
.ends sb_bias
