sb_comp bench: strobe period, blanking, no strobe unarmed, latency, offset, supply current, clear
* AVDD from {vdd}, DVDD from {dvdd}; EN_H, RDAC_H, DUMP_H ideal AVDD-level sources; VSET fixed 0.45 V.
* 0-1 us: unarmed combinations (EN only; EN+RDAC+DUMP; RDAC only) with D = 0.30 V < VSET.
* 1-2 us: armed by EN_H (RDAC_H high, DUMP_H low), D = VSET + 20 mV (inside the near gate): period, blanking, current.
* 2.5-10.5 us: eight arm/ramp/clear segments, D falling through VSET at 40 mV/us, the crossing
*   moved by 13 ns each time across the strobe phase: worst latency.
* 10.5-20.2 us: D ramps from VSET + 12 mV to VSET - 12 mV at 2.5 mV/us (about 0.2 mV a strobe): trip point.
* HOK: V_LO is 0.55 V until 20.25 us. hok_delay_ns is BELOW to HOK in the trip-point segment (D
* below V_LO); hok_early is HOK's peak while armed without BELOW (1-2 us, D below V_LO);
* hok_false is HOK's peak in 20.3-21.3 us, re-armed with D at 0.40 V (BELOW sets) and V_LO at
* 0.30 V, below D: HOK must stay low.
VA avdd 0 {vdd}
VDV dvdd 0 {dvdd}
VSET vset 0 0.45
VVLO vlo 0 PWL(0 0.55 20250n 0.55 20260n 0.30)
XDUT d vset vlo en rd du below hok dvdd avdd 0 sb_comp
CB below 0 20f
CH hok 0 20f
VEN en 0 PWL(
+ 0n 0 200n 0 201n {vdd} 600n {vdd} 601n 0 1000n 0
+ 1001n {vdd} 2000n {vdd} 2001n 0 2500n 0 2501n {vdd} 3300n {vdd}
+ 3301n 0 3500n 0 3501n {vdd} 4300n {vdd} 4301n 0 4500n 0
+ 4501n {vdd} 5300n {vdd} 5301n 0 5500n 0 5501n {vdd} 6300n {vdd}
+ 6301n 0 6500n 0 6501n {vdd} 7300n {vdd} 7301n 0 7500n 0
+ 7501n {vdd} 8300n {vdd} 8301n 0 8500n 0 8501n {vdd} 9300n {vdd}
+ 9301n 0 9500n 0 9501n {vdd} 10300n {vdd} 10301n 0 10500n 0
+ 10501n {vdd} 20250n {vdd} 20251n 0 20300n 0 20301n {vdd})
VRD rd 0 PWL(0n 0 400n 0 401n {vdd})
VDU du 0 PWL(0n 0 400n 0 401n {vdd} 700n {vdd} 701n 0)
VDI d 0 PWL(
+ 0n 0.3000 950n 0.3000 960n 0.4700 2400n 0.4700 2410n 0.4620 2500n 0.4620
+ 3000n 0.4420 3350n 0.4420 3370n 0.4620 3513n 0.4620 4013n 0.4420 4350n 0.4420
+ 4370n 0.4620 4526n 0.4620 5026n 0.4420 5350n 0.4420 5370n 0.4620 5539n 0.4620
+ 6039n 0.4420 6350n 0.4420 6370n 0.4620 6552n 0.4620 7052n 0.4420 7350n 0.4420
+ 7370n 0.4620 7565n 0.4620 8065n 0.4420 8350n 0.4420 8370n 0.4620 8578n 0.4620
+ 9078n 0.4420 9350n 0.4420 9370n 0.4620 9591n 0.4620 10091n 0.4420 10350n 0.4420
+ 10370n 0.4620 10600n 0.4620 20200n 0.4380 20260n 0.4380 20270n 0.4000)
.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-6
.control
set num_threads=1
save avdd dvdd en d below hok xdut.ckn i(VA)
tran 10n 21.3u
let vh = v(avdd)[0]/2
let dh = v(dvdd)[0]/2
* strobes = CKN falling through AVDD/2; count them while not armed
let b = v(xdut.ckn) lt vh
let m = length(b) - 2
let b0 = b[0,$&m]
let b1 = b[1,$&m+1]
let t1 = time[1,$&m+1]
let fe = b1*(1-b0)
let wun = (t1 lt 1000.5n) + (t1 gt 2010n)*(t1 lt 2500.5n)
let strobes_unarmed = mean(fe*wun)*length(fe)
let warm = (t1 gt 1000.5n)*(t1 lt 2000.5n)
let strobes_armed = mean(fe*warm)*length(fe)
* blanking: EN_H arms at 1000.5 ns, first strobe after it
meas tran tblank when v(xdut.ckn)=$&vh fall=1 td=1000.5n
let blank_ns = (tblank - 1000.5n)*1e9
* period and supply current over strobes 2 to 10 of the armed window
meas tran ts2 when v(xdut.ckn)=$&vh fall=2 td=1000.5n
meas tran ts10 when v(xdut.ckn)=$&vh fall=10 td=1000.5n
let strobe_ns = (ts10 - ts2)/8*1e9
meas tran iarm avg i(VA) from=$&ts2 to=$&ts10
* simulation cost: accepted time points per strobe period at this deck's tolerances
let wpts = (time gt ts2)*(time lt ts10)
let points_per_strobe = mean(wpts)*length(wpts)/8
let iavg_ua = abs(iarm)*1e6
meas tran iidle avg i(VA) from=800n to=990n
let iidle_ua = abs(iidle)*1e6
* no false BELOW while armed with D above VSET
meas tran bmax max v(below) from=1000n to=2000n
let false_below = bmax gt dh
* latency: eight crossings at ts + 300 ns + 13 ns k
let latency_ns = -1e9
let latency_min_ns = 1e9
foreach k 0 1 2 3 4 5 6 7
  let ts = 2500n + 1000n*$k
  let tc = ts + 300n + 13n*$k
  meas tran tb when v(below)=$&dh rise=1 td=$&ts
  let lat = (tb - tc)*1e9
  if lat > latency_ns
    let latency_ns = lat
  end
  if lat < latency_min_ns
    let latency_min_ns = lat
  end
end
* clear: EN_H falls at 3300.5 ns
meas tran tclr when v(below)=$&dh fall=1 td=3300.5n
let clear_ns = (tclr - 3300.5n)*1e9
* offset: D at the BELOW rise of the slow ramp, against VSET
meas tran ttrip when v(below)=$&dh rise=1 td=10500n
meas tran dtrip find v(d) at=$&ttrip
let offset_mv = (dtrip - 0.45)*1e3
* the same latency counted from D crossing the trip point (VSET + offset) instead of VSET:
* a trip offset of x mV moves the VSET-referred figure by 25 ns per mV at 40 mV/us
let latency_trip_ns = latency_ns + 25*offset_mv
echo "strobe_ns = $&strobe_ns"
echo "blank_ns = $&blank_ns"
echo "strobes_unarmed = $&strobes_unarmed"
echo "strobes_armed = $&strobes_armed"
echo "false_below = $&false_below"
echo "latency_ns = $&latency_ns"
echo "latency_min_ns = $&latency_min_ns"
echo "latency_trip_ns = $&latency_trip_ns"
echo "offset_mv = $&offset_mv"
echo "iavg_ua = $&iavg_ua"
echo "points_per_strobe = $&points_per_strobe"
echo "iidle_ua = $&iidle_ua"
echo "clear_ns = $&clear_ns"
meas tran thok when v(hok)=$&dh rise=1 td=10500n
let hok_delay_ns = (thok - ttrip)*1e9
meas tran hmax1 max v(hok) from=1000n to=2000n
let hok_early = hmax1 gt dh
meas tran hmax2 max v(hok) from=20300n to=21300n
let hok_false = hmax2 gt dh
meas tran tb3 when v(below)=$&dh rise=1 td=20300n
let below_last_ns = (tb3 - 20300n)*1e9
echo "hok_delay_ns = $&hok_delay_ns"
echo "hok_early = $&hok_early"
echo "hok_false = $&hok_false"
echo "below_last_ns = $&below_last_ns"
.endc
.end
