sb_comp unarmed bench: no strobe while any arming input is missing
* The circuit and the electrode source are those of the comparator bench (benches/comp.sp), and so
* is its first microsecond: EN_H alone (0.2-0.6 us), EN_H with R_DAC's gate high and DUMP's gate
* still high (0.4-0.6 us), then R_DAC's gate alone (0.7-1.0 us), with D 40 mV below VSET, where an
* armed comparator would fire at once. Strobes = CKN falling through AVDD/2, counted over the run.
* Row comp_unarmed_tt reads this deck, so that the planted fault of design review R2 reruns one
* microsecond, not the whole comparator bench (doc/failures.md, F41); row comp_unarmed reads the
* same count from the comparator bench at every corner.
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
BCDL ecdl 0 V = v(vref) - 0.04 + v(drop)

BVLO vlo 0 V = v(vref) + 0.1
XDUT d vset vlo en rd du below hok dvdd avddc 0 sb_comp
CB below 0 20f
CH hok 0 20f
VEN en 0 PWL(0n 0 200n 0 201n {vdd} 600n {vdd} 601n 0)
VRD rd 0 PWL(0n 0 400n 0 401n {vdd})
VDU du 0 PWL(0n 0 400n 0 401n {vdd} 700n {vdd} 701n 0)
* rshunt as in the comparator bench (the operating point at ss_cold)
.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-6 rshunt=1e12
.control
set num_threads=1
save avddc xdut.ckn
tran 10n 1u
let vh = v(avddc)[0]/2
let b = v(xdut.ckn) lt vh
let m = length(b) - 2
let b0 = b[0,$&m]
let b1 = b[1,$&m+1]
let fe = b1*(1-b0)
let strobes_unarmed = mean(fe)*length(fe)
echo "strobes_unarmed = $&strobes_unarmed"
.endc
.end
