* sprig-bridge bench loads: the four Randles electrode loads of the plan and the electrode pad.
* Randles: Rs in series with Cdl || Rct. Chosen by the bench parameter `load`:
*   0 deep       1 kohm, 1 uF,   1 Mohm   large contact: BELOW at once
*   1 cortical  12 kohm, 5 nF,  10 Mohm   reaches compliance
*   2 capacitive 2 kohm, 2.7 nF, 1 Gohm   the most capacitive (90 % of the end voltage on Cdl)
*   3 resistive 20 kohm, 220 nF, 50 kohm  mostly ohmic
*   4 overdriven 2 kohm, 1 nF,   1 Gohm   driven past compliance at code 16, pw 200 (a review case)
*   5 open       1 ohm,  1 pF,   1 Gohm   a broken electrode wire: its stray capacitance and leakage
*   6 shorted   10 ohm,  1 pF,   1 ohm    the two electrode wires touching
* Node M is the Cdl node on the A side. The values are functions of the load number, so a bench
* reads Cdl from the same table as the load (net charge = load_cdl(load) * the change of V(Cdl)).
.func load_rs(k) {k==0 ? 1k : k==1 ? 12k : k==2 ? 2k : k==3 ? 20k : k==4 ? 2k : k==5 ? 1 : 10}
.func load_cdl(k) {k==0 ? 1u : k==1 ? 5n : k==2 ? 2.7n : k==3 ? 220n : k==4 ? 1n : 1p}
.func load_rct(k) {k==0 ? 1meg : k==1 ? 10meg : k==2 ? 1g : k==3 ? 50k : k==4 ? 1g : k==5 ? 1g : 1}
.subckt randles A B load=2
RS A M {load_rs(load)}
CDL M B {load_cdl(load)}
RCT M B {load_rct(load)}
.ends randles

* Electrode pad: 1 pF and the kit's 2 kV ESD diodes to AVDD and VSS (sg13g2_esd.lib).
.subckt sb_pad PAD AVDD VSS
CPAD PAD VSS 1p
XDH AVDD PAD VSS diodevdd_2kv
XDL AVDD PAD VSS diodevss_2kv
.ends sb_pad
