* sb_bias: bias generator of sprig-bridge.
* IREF (10 uA into the pin) -> cascoded NMOS mirror with a 4-bit gain trim of 15 equal elements
* (design review R9, R27, R34) -> low-voltage cascode PMOS mirror (R17) -> the DAC's reference diode
* (VBN) and a resistor string that sets VCN (wide-swing cascode gate), VSG (gate of the VSET
* follower) and VLG (gate of the V_LO follower in sb_bridge).
*
* Trim: I_sum = IREF * (66 + k) / 77 as drawn, k = trim elements on (0..15). The steps are 1/73.5 =
* 1.361 % of the mid code, so TRIM 0 and 15 lie 10.2 % below and above it: the margin over the
* specification's 10 % holds the span, and 1.361 % the 1.4 % step row, at 4 sigma of a 2u/50u
* element (sigma(I)/I ~0.5 %). Input, base and elements are 2u wide and under one 1u/2u cascode
* finger, so that no width effect stands between them (doc/failures.md, F45); input and base are
* half as long, which keeps the gate area on XIN, and the bias's start-up, near the first cut's.
* The law's constants are fitted to the simulated table (scripts/trimlaw.py).
* Thermometer decode: code k turns on G0..G(k-1), so each code adds one element and none turns an
* element off (R34). An element's cascode gate at DVDD turns it on, at VSS off, so no switch is in
* the current path (R10). Its drain then sits ~0.4 V below the base's; the element loses < 0.3 %
* of its current at ss_cold and DVDD 1.08 V, full scale ~0.03 %.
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
*--- input: IREF into a cascoded diode of 77 elements' worth, 0.13 uA an element
XINC IREF IREF XIN VSS sg13_hv_nmos w=1u l=2u m=77  ; 77 element cascodes: IREF pin = XIN + Vgs ~1.7 V
XIN  XIN XIN VSS VSS sg13_hv_nmos w=2u l=25u m=38   ; 76 elements at twice an element's W/L
XINH XIN XIN VSS VSS sg13_hv_nmos w=2u l=50u        ; and one element: FS at the mid code ~100 uA
*--- base: 66 elements' worth, always on
XBC  SUM IREF XB VSS sg13_hv_nmos w=1u l=2u m=66    ; 66 element cascodes
XB   XB XIN VSS VSS sg13_hv_nmos w=2u l=25u m=33    ; 2u/25u carries 2.00 elements to 0.3 % at every corner; its error is gain, trimmed out
*--- TRIM complements on DVDD
XI0P T0B T0 DVDD DVDD sg13_hv_pmos w=1u l=0.5u
XI0N T0B T0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XI1P T1B T1 DVDD DVDD sg13_hv_pmos w=1u l=0.5u
XI1N T1B T1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XI2P T2B T2 DVDD DVDD sg13_hv_pmos w=1u l=0.5u
XI2N T2B T2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XI3P T3B T3 DVDD DVDD sg13_hv_pmos w=1u l=0.5u
XI3N T3B T3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
*--- thermometer decode: Gi = (code > i), one static DVDD gate each on the TRIM complements (a
*    pull-up PMOS conducts for a 1, a pull-down NMOS for a 0); s = the low three bits' own
*    thermometer. Minimum devices: they drive only the cascode gates.
* lower half, G0..G6 = b3 | s: b3's pull-up beside each s pull-up, one b3 pull-down shared (LD)
XLD LD T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* G0 = b3 | b0|b1|b2  (code > 0)
XG0H G0 T3B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG0Pa G0 T0B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG0Pb G0 T1B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG0Pc G0 T2B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG0Na G0 T0B G0NM VSS sg13_hv_nmos w=0.5u l=0.5u
XG0Nb G0NM T1B G0NK VSS sg13_hv_nmos w=0.5u l=0.5u
XG0Nc G0NK T2B LD VSS sg13_hv_nmos w=0.5u l=0.5u
* G1 = b3 | b1|b2  (code > 1)
XG1H G1 T3B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG1Pa G1 T1B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG1Pb G1 T2B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG1Na G1 T1B G1NM VSS sg13_hv_nmos w=0.5u l=0.5u
XG1Nb G1NM T2B LD VSS sg13_hv_nmos w=0.5u l=0.5u
* G2 = b3 | b2|b1&b0  (code > 2)
XG2H G2 T3B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG2Pa G2 T2B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG2Pb G2PM T1B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG2Pc G2 T0B G2PM DVDD sg13_hv_pmos w=0.5u l=0.5u
XG2Na G2 T1B G2NM VSS sg13_hv_nmos w=0.5u l=0.5u
XG2Nb G2 T0B G2NM VSS sg13_hv_nmos w=0.5u l=0.5u
XG2Nc G2NM T2B LD VSS sg13_hv_nmos w=0.5u l=0.5u
* G3 = b3 | b2  (code > 3)
XG3H G3 T3B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG3Pa G3 T2B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG3Na G3 T2B LD VSS sg13_hv_nmos w=0.5u l=0.5u
* G4 = b3 | b2&(b1|b0)  (code > 4)
XG4H G4 T3B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG4Pa G4PM T2B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG4Pb G4 T1B G4PM DVDD sg13_hv_pmos w=0.5u l=0.5u
XG4Pc G4 T0B G4PM DVDD sg13_hv_pmos w=0.5u l=0.5u
XG4Na G4 T2B LD VSS sg13_hv_nmos w=0.5u l=0.5u
XG4Nb G4 T1B G4NM VSS sg13_hv_nmos w=0.5u l=0.5u
XG4Nc G4NM T0B LD VSS sg13_hv_nmos w=0.5u l=0.5u
* G5 = b3 | b2&b1  (code > 5)
XG5H G5 T3B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG5Pa G5PM T2B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG5Pb G5 T1B G5PM DVDD sg13_hv_pmos w=0.5u l=0.5u
XG5Na G5 T2B LD VSS sg13_hv_nmos w=0.5u l=0.5u
XG5Nb G5 T1B LD VSS sg13_hv_nmos w=0.5u l=0.5u
* G6 = b3 | b2&b1&b0  (code > 6)
XG6H G6 T3B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG6Pa G6PM T2B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG6Pb G6PK T1B G6PM DVDD sg13_hv_pmos w=0.5u l=0.5u
XG6Pc G6 T0B G6PK DVDD sg13_hv_pmos w=0.5u l=0.5u
XG6Na G6 T2B LD VSS sg13_hv_nmos w=0.5u l=0.5u
XG6Nb G6 T1B LD VSS sg13_hv_nmos w=0.5u l=0.5u
XG6Nc G6 T0B LD VSS sg13_hv_nmos w=0.5u l=0.5u
* G7 = b3  (code > 7)
XG7P G7 T3B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
XG7N G7 T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* upper half, G8..G14 = b3 & s: one b3 pull-up shared (UP), b3's pull-down beside each s pull-down
XUP UP T3B DVDD DVDD sg13_hv_pmos w=0.5u l=0.5u
* G8 = b3 & (b0|b1|b2)  (code > 8)
XG8Pa G8 T0B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG8Pb G8 T1B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG8Pc G8 T2B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG8L G8 T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG8Na G8 T0B G8NM VSS sg13_hv_nmos w=0.5u l=0.5u
XG8Nb G8NM T1B G8NK VSS sg13_hv_nmos w=0.5u l=0.5u
XG8Nc G8NK T2B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* G9 = b3 & (b1|b2)  (code > 9)
XG9Pa G9 T1B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG9Pb G9 T2B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG9L G9 T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG9Na G9 T1B G9NM VSS sg13_hv_nmos w=0.5u l=0.5u
XG9Nb G9NM T2B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* G10 = b3 & (b2|b1&b0)  (code > 10)
XG10Pa G10 T2B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG10Pb G10PM T1B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG10Pc G10 T0B G10PM DVDD sg13_hv_pmos w=0.5u l=0.5u
XG10L G10 T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG10Na G10 T1B G10NM VSS sg13_hv_nmos w=0.5u l=0.5u
XG10Nb G10 T0B G10NM VSS sg13_hv_nmos w=0.5u l=0.5u
XG10Nc G10NM T2B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* G11 = b3 & (b2)  (code > 11)
XG11Pa G11 T2B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG11L G11 T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG11Na G11 T2B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* G12 = b3 & (b2&(b1|b0))  (code > 12)
XG12Pa G12PM T2B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG12Pb G12 T1B G12PM DVDD sg13_hv_pmos w=0.5u l=0.5u
XG12Pc G12 T0B G12PM DVDD sg13_hv_pmos w=0.5u l=0.5u
XG12L G12 T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG12Na G12 T2B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG12Nb G12 T1B G12NM VSS sg13_hv_nmos w=0.5u l=0.5u
XG12Nc G12NM T0B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* G13 = b3 & (b2&b1)  (code > 13)
XG13Pa G13PM T2B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG13Pb G13 T1B G13PM DVDD sg13_hv_pmos w=0.5u l=0.5u
XG13L G13 T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG13Na G13 T2B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG13Nb G13 T1B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* G14 = b3 & (b2&b1&b0)  (code > 14)
XG14Pa G14PM T2B UP DVDD sg13_hv_pmos w=0.5u l=0.5u
XG14Pb G14PK T1B G14PM DVDD sg13_hv_pmos w=0.5u l=0.5u
XG14Pc G14 T0B G14PK DVDD sg13_hv_pmos w=0.5u l=0.5u
XG14L G14 T3B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG14Na G14 T2B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG14Nb G14 T1B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XG14Nc G14 T0B VSS VSS sg13_hv_nmos w=0.5u l=0.5u
*--- 15 trim elements, each the 2u/50u finger with its 1u/2u cascode; Ei is on for code > i
XE0C SUM G0 E0 VSS sg13_hv_nmos w=1u l=2u
XE0  E0 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE1C SUM G1 E1 VSS sg13_hv_nmos w=1u l=2u
XE1  E1 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE2C SUM G2 E2 VSS sg13_hv_nmos w=1u l=2u
XE2  E2 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE3C SUM G3 E3 VSS sg13_hv_nmos w=1u l=2u
XE3  E3 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE4C SUM G4 E4 VSS sg13_hv_nmos w=1u l=2u
XE4  E4 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE5C SUM G5 E5 VSS sg13_hv_nmos w=1u l=2u
XE5  E5 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE6C SUM G6 E6 VSS sg13_hv_nmos w=1u l=2u
XE6  E6 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE7C SUM G7 E7 VSS sg13_hv_nmos w=1u l=2u
XE7  E7 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE8C SUM G8 E8 VSS sg13_hv_nmos w=1u l=2u
XE8  E8 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE9C SUM G9 E9 VSS sg13_hv_nmos w=1u l=2u
XE9  E9 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE10C SUM G10 E10 VSS sg13_hv_nmos w=1u l=2u
XE10  E10 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE11C SUM G11 E11 VSS sg13_hv_nmos w=1u l=2u
XE11  E11 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE12C SUM G12 E12 VSS sg13_hv_nmos w=1u l=2u
XE12  E12 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE13C SUM G13 E13 VSS sg13_hv_nmos w=1u l=2u
XE13  E13 XIN VSS VSS sg13_hv_nmos w=2u l=50u
XE14C SUM G14 E14 VSS sg13_hv_nmos w=1u l=2u
XE14  E14 XIN VSS VSS sg13_hv_nmos w=2u l=50u
*--- PMOS mirror: low-voltage cascode. XPA's gate sits on SUM, so SUM is one |Vgs| under AVDD
*    (~2.0 V at 3.0 V, ss_cold) and the trim cascodes stay saturated; VCP holds XPA at |Vds| ~0.45 V.
XPA  PA SUM AVDD AVDD sg13_hv_pmos w=32u l=4u    ; |Vgs| ~0.95 V at 9.5 uA
XPB  SUM VCP PA AVDD sg13_hv_pmos w=32u l=1u     ; cascode: outputs see the same Vds as XPA
XPO1 PO1 SUM AVDD AVDD sg13_hv_pmos w=32u l=4u   ; output 1 -> DAC reference diode
XPC1 VBN VCP PO1 AVDD sg13_hv_pmos w=32u l=1u
XPO2 PO2 SUM AVDD AVDD sg13_hv_pmos w=32u l=4u   ; output 2 -> resistor string (I_b)
XPC2 VLG VCP PO2 AVDD sg13_hv_pmos w=32u l=1u
XQ   VCP VCP AVDD AVDD sg13_hv_pmos w=1u l=7u    ; cascode bias diode, ~30x XPB's density: VCP = AVDD - |Vgs(XPB)| - ~0.45 V
XQS  VCP XIN VSS VSS sg13_hv_nmos w=4u l=12u     ; ~1.1 uA from the input diode, outside the mirror: no second stable state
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
