sprig-bridge noise bench: .noise estimate of the DAC's full-scale current (an estimate, not a measurement)
* ngspice has no periodic noise analysis, and a clocked circuit's devices are silent in a transient:
* this is the small-signal noise of the bias and DAC held at one operating point (.noise), CODE 63,
* TRIM 8, D held at 1.0 V. It leaves out whatever the switching adds. HN turns the current into
* D into a voltage of 1 V per A, so the output density reads in A/rtHz.
* The reference current is the bench's ideal (noiseless) 10 uA; a real reference's noise adds,
* times the mirror's gain of ~10.5.
* Prints (all .noise estimates):
*   noise_est_na          rms current noise from 1 Hz to 10 kHz. 10 kHz is the noise bandwidth
*                         1/(2 pw) of a 50 us phase, which averages the current; below 1 Hz the
*                         flicker noise is pulse-to-pulse drift over a second of stimulation, not
*                         an error within a pulse pair
*   noise_est_ppm         the same, as a share of the full-scale current, ppm
*   noise_est_1k_pa       density at 1 kHz, pA/rtHz
*   noise_est_10k_pa      density at 10 kHz, pA/rtHz (still mostly flicker: the 1/f corner is near
*                         20 kHz at tt)
* and the checks that make the estimate worth reading: each of a lone rppd, a lone rhigh and a
* fully-on hv NMOS and PMOS switch (near zero Vds), fed a test current, against 4kTR at 100 kHz
* (rppd_noise_ratio, rhigh_noise_ratio, nmos_switch_noise_ratio, pmos_switch_noise_ratio; 1 is
* thermal noise as expected, 0 a silent device, below 0 the negative thermal noise of some kits'
* switches). R is the AC transimpedance at the same frequency and T the circuit's temperature.
* The sparse solver is kept: KLU breaks .noise.
.options reltol=1e-6 abstol=1e-13 vntol=1e-7 gmin=1e-15
.include spice/sb_bias.spice
.include spice/sb_dac.spice
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
IREF 0 IREF 10u ac 1
VD D 0 1.0
HN NOUT 0 VD 1

* TRIM = 8, CODE = 63
VT0 T0 0 0
VT1 T1 0 0
VT2 T2 0 0
VT3 T3 0 {dvdd}
VEN EN 0 {vdd}
VENB ENB 0 0
XB IREF VBN VCN VSET VLG T0 T1 T2 T3 DVDD AVDD 0 sb_bias
XD D VBN VCN EN ENB DVDD DVDD DVDD DVDD DVDD DVDD DVDD AVDD 0 Y sb_dac
XISO Y AVDD 0 isolbox w=33.5u l=23.1u

* NOISE CHECKS
BTK TK 0 V = temper + 273.15
IRP 0 RP 0 ac 1
XRP RP 0 0 rppd w=0.5u l=20u
IRH 0 RH 0 ac 1
XRH RH 0 0 rhigh w=0.5u l=20u
INS 0 NS 0 ac 1
XNS NS AVDD 0 0 sg13_hv_nmos w=12u l=0.5u
IPS 0 PS 0 ac 1
XPS PS 0 AVDD AVDD sg13_hv_pmos w=20u l=0.5u

.control
op
let kt4 = 4*1.380649e-23*v(TK)
let fs = -i(VD)
set kt4 = "$&kt4"
set fs = "$&fs"
ac lin 1 100k 100k
let rp = mag(v(RP))
let rh = mag(v(RH))
let rn = mag(v(NS))
let rq = mag(v(PS))
set rp = "$&rp"
set rh = "$&rh"
set rn = "$&rn"
set rq = "$&rq"
echo "noise: every noise_est figure below is a .noise estimate (ngspice has no periodic noise analysis)"
noise v(NOUT) IREF dec 10 1 10k
setplot noise1
let noise_est_1k_pa = onoise_spectrum[30]*1e12
let noise_est_10k_pa = onoise_spectrum[40]*1e12
print noise_est_1k_pa noise_est_10k_pa
setplot noise2
let noise_est_na = onoise_total*1e9
let noise_est_ppm = onoise_total/$fs*1e6
print noise_est_na noise_est_ppm
noise v(RP) IRP lin 1 100k 100k
let rppd_noise_ratio = onoise_spectrum^2/($kt4*$rp)
print rppd_noise_ratio
noise v(RH) IRH lin 1 100k 100k
let rhigh_noise_ratio = onoise_spectrum^2/($kt4*$rh)
print rhigh_noise_ratio
noise v(NS) INS lin 1 100k 100k
let nmos_switch_noise_ratio = onoise_spectrum^2/($kt4*$rn)
print nmos_switch_noise_ratio
noise v(PS) IPS lin 1 100k 100k
let pmos_switch_noise_ratio = onoise_spectrum^2/($kt4*$rq)
print pmos_switch_noise_ratio
.endc
.end
