sb_lshift bench: delay, static current, forced state with DVDD absent
* X1: IN toggled at DVDD level (0.5 ns edges), 200 fF on OUT and OUTB, FEN_N high, forces low.
*   delay_rise_ns / delay_fall_ns: IN at DVDD/2 to OUT at AVDD/2.
*   static_ua: AVDD + DVDD current in the quiet end of both states (150-210 ns, 350-410 ns) and the
*   AVDD current of X2 in both forced states; the largest, as a magnitude.
* X2: DVDD = 0 V, IN = 0, FEN_N = 0 (FORCE_N): FLO high (0-0.2 us, a known start), FHI high
*   (0.2-1.2 us), FLO high again (1.2-2.2 us). forced_ok = 1 if OUT > 0.9 AVDD at 1.2 us and
*   OUT < 0.1 AVDD at 2.2 us, 1 us after each force began.
* main shifter: IN toggled, 200 fF on OUT and OUTB, own supplies for current
VA avdd 0 {vdd}
VD dvdd 0 {dvdd}
VIN in 0 PULSE(0 {dvdd} 20n 0.5n 0.5n 200n 400n)
X1 in out outb 0 0 fen dvdd avdd 0 sb_lshift
VFEN fen 0 {vdd}
CL1 out 0 200f
CL2 outb 0 200f
* forced shifter: DVDD absent (0 V), FORCE_N low, FLO then FHI then FLO
VAF avddf 0 {vdd}
VDZ dz 0 0
X2 0 outf outbf flo fhi 0 dz avddf 0 sb_lshift
VFLO flo 0 PWL(0 {vdd} 200n {vdd} 201n 0 1200n 0 1201n {vdd})
VFHI fhi 0 PWL(0 0 201n 0 202n {vdd} 1199n {vdd} 1200n 0)
CL3 outf 0 200f
CL4 outbf 0 200f
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-6 chgtol=1e-16
.control
set num_threads=1
save in out outb outf i(VA) i(VD) i(VAF) avdd dvdd avddf
tran 0.05n 2.2u
let vh = v(avdd)[0]/2
let dh = v(dvdd)[0]/2
meas tran tr trig v(in) val=$&dh rise=1 targ v(out) val=$&vh rise=1
meas tran tf trig v(in) val=$&dh fall=1 targ v(out) val=$&vh fall=1
let delay_rise_ns = tr*1e9
let delay_fall_ns = tf*1e9
* static current: both states of X1, both forced states of X2 (quiet windows)
meas tran ia1 avg i(VA) from=150n to=210n
meas tran id1 avg i(VD) from=150n to=210n
meas tran ia0 avg i(VA) from=350n to=410n
meas tran id0 avg i(VD) from=350n to=410n
meas tran iaf1 avg i(VAF) from=1100n to=1190n
meas tran iaf0 avg i(VAF) from=2100n to=2190n
let s1 = abs(ia1) + abs(id1)
let s0 = abs(ia0) + abs(id0)
let static_ua = 1e6*max(max(s1, s0), max(abs(iaf1), abs(iaf0)))
meas tran vhi find v(outf) at=1200n
meas tran vlo find v(outf) at=2200n
let forced_ok = 0
if (vhi > 0.9*v(avddf)[0]) & (vlo < 0.1*v(avddf)[0])
  let forced_ok = 1
end
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "static_ua = $&static_ua"
echo "forced_ok = $&forced_ok"
.endc
.end
