sb_dac bench: full-scale current and output resistance from ideal bias at the nominal unit current
* VBN comes from a reference unit under its own cascode, whose drain drives the unit gates as in
* sb_bias, fed Iu = 100 uA / 63. VCN comes from a cascode replica diode at Iu standing on 0.35 V,
* the units' drain voltage x that sb_bias sets, so the reference unit sees the DAC units' own x.
* CODE 63 with DAC_EN high, and D at 1.0 V and 3.0 V.
*   fs_ua: the current into D at 1.0 V, which must be 63 Iu (100 uA) within half a unit.
*   r_out_mohm: the secant from D = 1.0 V to 3.0 V (reported).
.options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VD D 0 1.0
VEN EN 0 {vdd}
VENB ENB 0 0
VC0 C0 0 {dvdd}
VC1 C1 0 {dvdd}
VC2 C2 0 {dvdd}
VC3 C3 0 {dvdd}
VC4 C4 0 {dvdd}
VC5 C5 0 {dvdd}

* ideal bias at Iu
IU 0 VBN 1.5873u
XRC VBN VCN XR 0 sg13_hv_nmos w=16u l=1u
XRU XR VBN 0 0 sg13_hv_nmos w=4u l=4u
IC 0 VCN 1.5873u
XTC VCN VCN XT 0 sg13_hv_nmos w=16u l=1u
VX XT 0 0.35

XD D VBN VCN EN ENB C0 C1 C2 C3 C4 C5 DVDD AVDD 0 Y sb_dac
XISO Y AVDD 0 isolbox w=33.5u l=23.1u
.control
dc VD 1.0 3.0 2.0
let cur = -i(VD)
let fs = cur[0] * 1e6
let rout = 2.0 / (cur[1] - cur[0]) / 1e6
echo "fs_ua = $&fs"
echo "r_out_mohm = $&rout"
.endc
.end
