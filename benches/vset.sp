sprig-bridge vset bench: VSET against the DAC's dropout at full scale (TRIM = 8)
* Holds sb_bias and sb_dac at CODE 63. D_min is the D at which the full-scale current has fallen
* 1 % below its value at D = 1.0 V (DC sweep of D, 1 mV steps). VSET is sb_bias's output.
* vset_margin_mv = VSET - D_min - 4 sigma of the comparator offset (its 3 mV budget: 12 mV)
*                  - slew x latency (37 mV/us on `capacitive` at full scale x the 150 ns budget: 5.6 mV).
* Design review R3 wants this at least 60 mV at every corner and sample.
* Also holds sb_bridge with A_VL closed and a full-scale sink on ELA: vlo_v is V_LO at full scale
* (at most 0.8 V: a load charged to 2.2 V must not lift ELR past AVDD) and vlo_vset_mv is V_LO - VSET.
* Trim mirror headroom (design review R17): base_cascode_vds_v is SUM - XB across the base cascode
* XBC, pmos_vds_v the |Vds| of the PMOS mirror's XPA under its cascode.
.options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15
.include spice/sb_bias.spice
.include spice/sb_dac.spice
.include spice/sb_bridge.spice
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
VCODE CODE 0 63
BC0 C0 0 V = v(DVDD)*(floor(v(CODE)/1+0.001) - 2*floor(v(CODE)/2+0.001))
BC1 C1 0 V = v(DVDD)*(floor(v(CODE)/2+0.001) - 2*floor(v(CODE)/4+0.001))
BC2 C2 0 V = v(DVDD)*(floor(v(CODE)/4+0.001) - 2*floor(v(CODE)/8+0.001))
BC3 C3 0 V = v(DVDD)*(floor(v(CODE)/8+0.001) - 2*floor(v(CODE)/16+0.001))
BC4 C4 0 V = v(DVDD)*(floor(v(CODE)/16+0.001) - 2*floor(v(CODE)/32+0.001))
BC5 C5 0 V = v(DVDD)*(floor(v(CODE)/32+0.001) - 2*floor(v(CODE)/64+0.001))
XB IREF VBN VCN VSET VLG T0 T1 T2 T3 DVDD AVDD 0 sb_bias
XBR ELA ELR DX VLG VLO VBN AVDD 0 AVDD 0 AVDD 0 0 AVDD AVDD 0 sb_bridge
IFS ELA 0 100u
RDX DX 0 1meg
XD D VBN VCN EN ENB C0 C1 C2 C3 C4 C5 DVDD AVDD 0 Y sb_dac
XISO Y AVDD 0 isolbox w=33.5u l=23.1u
.control
dc VD 1.0 0 -0.001
let vs = v(VSET)
let vset = vs[0]
let xs = v(XD.X5)
let x5 = xs[0]
let vl = v(VLO)
let vlo = vl[0]
let vlvs = (vlo - vset)*1000
let sums = v(XB.SUM)
let xbs = v(XB.XB)
let pas = v(XB.PA)
let avs = v(AVDD)
let base_cascode_vds_v = sums[0] - xbs[0]
let pmos_vds_v = avs[0] - pas[0]
let cur = -i(VD)
let iref = cur[0]
meas dc dmin when cur = iref*0.99 fall=1
let dmin_v = dmin
let margin = (vset - dmin_v)*1000 - 12 - 5.6
echo "d_min_v = $&dmin_v"
echo "vset_v = $&vset"
echo "vset_margin_mv = $&margin"
echo "x_unit_v = $&x5"
echo "vlo_v = $&vlo"
echo "vlo_vset_mv = $&vlvs"
echo "base_cascode_vds_v = $&base_cascode_vds_v"
echo "pmos_vds_v = $&pmos_vds_v"
.endc
.end
