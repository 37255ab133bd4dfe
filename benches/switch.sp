sb_bridge bench: on-resistance of the DAC, HI and VL switches at full scale
* Each switch carries 100 uA in the direction it does in a pulse, the other switches of its copy off.
*   r_dac_ohm: A_DAC (X1) and R_DAC (X2), electrode held at 0.8 V, 100 uA drawn from D.
*   r_hi_ohm: A_HI and R_HI (X3), 100 uA drawn from each electrode.
*   r_vl_ohm: A_VL (X4), V_LO held at 0.6 V with the follower off, 100 uA drawn from ELA.
* An electrode at 0.8 V puts D near 0.78 V, the source voltage of a DAC switch at full compliance
* with a 3.0 V supply. Gates sit at AVDD level, as the shifters drive them.
VA avdd 0 {vdd}
VLO vlo 0 0.6
VOFF off 0 0

* A_DAC
VE1 ela1 0 0.8
VR1 elr1 0 0.8
I1 d1 0 100u
X1 ela1 elr1 d1 off vlo off avdd off off avdd avdd off off avdd avdd 0 sb_bridge

* R_DAC
VE2 ela2 0 0.8
VR2 elr2 0 0.8
I2 d2 0 100u
X2 ela2 elr2 d2 off vlo off avdd off off off avdd off avdd avdd avdd 0 sb_bridge

* A_HI and R_HI
VD3 d3 0 0.8
I3A ela3 0 100u
I3R elr3 0 100u
X3 ela3 elr3 d3 off vlo off off off off off off off off avdd avdd 0 sb_bridge

* A_VL
VD4 d4 0 0.8
VR4 elr4 0 0.8
I4 ela4 0 100u
X4 ela4 elr4 d4 off vlo off avdd off avdd off avdd off off avdd avdd 0 sb_bridge

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
op
let r_adac = (v(ela1) - v(d1))/100u
let r_rdac = (v(elr2) - v(d2))/100u
let r_ahi = (v(avdd) - v(ela3))/100u
let r_rhi = (v(avdd) - v(elr3))/100u
let r_avl = (v(vlo) - v(ela4))/100u
echo "supply = $&v(avdd)"
echo "r_dac_ohm = $&r_adac"
echo "r_dac_ohm = $&r_rdac"
echo "r_hi_ohm = $&r_ahi"
echo "r_hi_ohm = $&r_rhi"
echo "r_vl_ohm = $&r_avl"
.endc
.end
