sprig-bridge dnl bench: bias and DAC, D held at 1.0 V, all 64 codes (untrimmed: TRIM = 8)
* Holds sb_bias and sb_dac; CODE and TRIM bits are ideal DVDD-level sources. Prints dnl_lsb and inl_lsb (magnitudes, endpoint line), fs_ua.
* Tolerances: DC operating points, reltol 1e-6 and abstol 1e-13 (an LSB is 1.587 uA; 1e-4 LSB resolution).
.options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15
.include spice/sb_bias.spice
.include spice/sb_dac.spice
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
IREF 0 IREF 10u
VD D 0 1.0
* TRIM = 8: T3 high
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 {dvdd}
VEN EN 0 {vdd}
VENB ENB 0 0
* CODE bits from one swept source: bit k of the integer VCODE, at DVDD level
VCODE CODE 0 0
BC0 C0 0 V = v(DVDD)*(floor(v(CODE)/1+0.001) - 2*floor(v(CODE)/2+0.001))
BC1 C1 0 V = v(DVDD)*(floor(v(CODE)/2+0.001) - 2*floor(v(CODE)/4+0.001))
BC2 C2 0 V = v(DVDD)*(floor(v(CODE)/4+0.001) - 2*floor(v(CODE)/8+0.001))
BC3 C3 0 V = v(DVDD)*(floor(v(CODE)/8+0.001) - 2*floor(v(CODE)/16+0.001))
BC4 C4 0 V = v(DVDD)*(floor(v(CODE)/16+0.001) - 2*floor(v(CODE)/32+0.001))
BC5 C5 0 V = v(DVDD)*(floor(v(CODE)/32+0.001) - 2*floor(v(CODE)/64+0.001))
XB IREF VBN VCN VSET VLG T0 T1 T2 T3 DVDD AVDD 0 sb_bias
XD D VBN VCN EN ENB C0 C1 C2 C3 C4 C5 DVDD AVDD 0 Y sb_dac
XISO Y AVDD 0 isolbox w=33.5u l=23.1u
.control
dc VCODE 0 63 1
let cur = -i(VD)
let lsb = (cur[63]-cur[0])/63
let step = (cur[1,63] - cur[0,62])/lsb - 1
let dnl = vecmax(abs(step))
let idx = vector(64)
let err = (cur - cur[0])/lsb - idx
let inl = vecmax(abs(err))
let fs = cur[63]*1e6
let vs = v(VSET)
let vset = vs[63]
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
echo "fs_ua = $&fs"
echo "vset_v = $&vset"
* DATASHEET PLOT DATA
set wr_vecnames
wrdata dnl_codes.txt cur
.endc
.end
