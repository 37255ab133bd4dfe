sb_comp offset bench: D ramped through VSET at 10 mV/us while armed, the trip against VSET
* The circuit and the electrode source are those of the comparator bench (benches/comp.sp): VSET
* from sb_bias, D from sb_dac at CODE 63, TRIM 8, through sb_bridge's R_DAC switch, the ELR pad and
* the 2 kohm Rs of `capacitive`, whose far end ECDL sits at VREF + DSET + DROP. This deck keeps only
* the offset segment, so that the mismatch samples of row comp_offset cost the arming and the ramp
* alone (doc/failures.md, F41); the comparator bench still prints its own offset at each corner.
* 0-0.3 us: unarmed (R_DAC's gate high from 0.1 us, DUMP's low). EN_H arms at 0.3 us, D at
*   VSET + 14 mV strobes from the end of the blanking (~0.5 us).
* 0.6-3.4 us: D falls from VSET + 14 mV to VSET - 14 mV at 10 mV/us (0.6-0.9 mV a strobe), 4.8 sigma
*   of the budget's 3 mV either side. The run stops at BELOW. A trip outside the ramp fails the run:
*   BELOW already high when the ramp starts leaves no rise after 0.6 us, and no BELOW by 3.4 us
*   leaves none at all, and either way the measurement of the trip fails.
* Tolerances: as the comparator bench (method gear, reltol 1e-5, abstol 1 pA, vntol 1 uV).
.include tests/cases/loads.spice
VA avdd 0 {vdd}
VAC avddc 0 {vdd}
VDV dvdd 0 {dvdd}
IREF 0 iref 10u

* BIAS, DAC AT CODE 63, R_DAC CLOSED
XBI iref vbn vcn vset vlg 0 0 0 dvdd dvdd avdd 0 sb_bias
XDA d vbn vcn avdd 0 dvdd dvdd dvdd dvdd dvdd dvdd dvdd avdd 0 y sb_dac
XISO y avdd 0 isolbox w=33.5u l=23.1u
XBR ela elr d vlg vlob vbn avdd avdd 0 0 avdd 0 avdd avdd avdd 0 sb_bridge
XPA ela avdd 0 sb_pad
XPR elr avdd 0 sb_pad
RS elr ecdl 2k

* ELECTRODE SOURCE (as in the comparator bench)
EREF vref0 0 vset 0 1
RREF vref0 vref 1g
CREF vref 0 1n
EDROP drop0 0 ecdl d 1
RDROP drop0 drop 1meg
CDROP drop 0 1p
BCDL ecdl 0 V = v(vref) + v(dset) + v(drop)

* V_LO 100 mV above VREF, as in the macro while D is above it
BVLO vlo 0 V = v(vref) + 0.1
XDUT d vset vlo en rd du below hok dvdd avddc 0 sb_comp
CB below 0 20f
CH hok 0 20f
VEN en 0 PWL(0n 0 300n 0 301n {vdd})
VRD rd 0 PWL(0n 0 100n 0 101n {vdd})
VDU du 0 0
VDS dset 0 PWL(0n 0.0140 600n 0.0140 3400n -0.0140)
* rshunt as in the comparator bench (the operating point at ss_cold)
.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-6 rshunt=1e12
.control
set num_threads=1
save avddc dvdd d vset vref dset below
stop when v(below) > 1.0
tran 10n 3.45u
let dh = v(dvdd)[0]/2
* the trip: BELOW's first rise after the ramp starts, D's set point there against VREF
meas tran ttrip when v(below)=$&dh rise=1 td=600n
meas tran dtrip find v(dset) at=$&ttrip
let offset_mv = dtrip*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
