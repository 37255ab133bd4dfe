sprig-bridge rout bench: output resistance of the DAC at full scale (TRIM = 8)
* Holds sb_bias and sb_dac at CODE 63 with a DC sweep of D from 0.8 to 3.0 V in 10 mV steps.
* r_out_mohm is the secant over D = 0.8-2.5 V, the range D sees through most of a phase:
* 0.8 V is the lowest D with 2.2 V across the electrode at 3.0 V (0.73 V, rounded up).
* r_out_min_mohm is the smallest local dV/dI over 20 mV steps in the same range, and
* r_out_3v_mohm the secant from 0.8 to 3.0 V, which a discharged electrode at a phase start can
* reach at 3.3 V and above (both reported).
* Tolerances: DC operating points, reltol 1e-6 and abstol 1e-13 (0.1 pA against a 34 nA change at 50 Mohm).
.options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15
.include spice/sb_bias.spice
.include spice/sb_dac.spice
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
IREF 0 IREF 10u
VD D 0 1.0

* TRIM = 8, CODE = 63
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 {dvdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VC0 C0 0 {dvdd}
VC1 C1 0 {dvdd}
VC2 C2 0 {dvdd}
VC3 C3 0 {dvdd}
VC4 C4 0 {dvdd}
VC5 C5 0 {dvdd}

XB IREF VBN VCN VSET VLG T0 T1 T2 T3 DVDD AVDD 0 sb_bias
XD D VBN VCN EN ENB C0 C1 C2 C3 C4 C5 DVDD AVDD 0 Y sb_dac
XISO Y AVDD 0 isolbox w=33.5u l=23.1u
.control
dc VD 0.8 3.0 0.01
let cur = -i(VD)
let dv = 2.5 - 0.8
let lo = cur[0]
let hi = cur[170]
let rout = dv/(hi - lo)/1e6
let slope = (cur[2,170] - cur[0,168])/0.02
let rmin = 1/vecmax(slope)/1e6
let top = cur[220]
let rout3 = 2.2/(top - lo)/1e6
let fs = cur[0]*1e6
let fs_hi = hi*1e6
echo "r_out_mohm = $&rout"
echo "r_out_min_mohm = $&rmin"
echo "r_out_3v_mohm = $&rout3"
echo "fs_ua = $&fs"
echo "fs_hi_ua = $&fs_hi"
.endc
.end
