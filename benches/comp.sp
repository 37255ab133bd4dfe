sb_comp bench: strobe period, blanking, no strobe unarmed, latency, offset, supply current, clear
* The comparator sees VSET from sb_bias (its only load in the macro) and D from sb_dac at CODE 63,
* TRIM 8, through sb_bridge's R_DAC switch, the ELR pad and the 2 kohm Rs of `capacitive`. The far
* end of Rs is the bench source ECDL (the double layer): its value is VREF + DSET + DROP, where VREF
* is VSET as the operating point found it (not strobing), DSET the set point below, and DROP the
* DAC current times Rs and the switch, followed below ~160 kHz. So D sits at VREF + DSET at low
* frequency and sees the electrode's impedance at the strobe's. EN_H, RDAC_H, DUMP_H are ideal
* AVDD-level sources; the comparator has its own AVDD source for its current.
* 0-1 us: unarmed combinations (EN only; EN+RDAC+DUMP; RDAC only) with D 40 mV below VSET.
* 1-3.7 us: armed (RDAC_H high, DUMP_H low). D = VSET + 12 mV (inside the near gate's ~20 mV) to
*   1.95 us: period, blanking, current,
*   VSET's excursion while strobing, no false BELOW. Then D ramps from VSET + 8 mV to VSET - 8 mV at
*   10 mV/us (0.6-0.9 mV a strobe): trip point against VREF. EN_H falls at 3.7 us: clear.
* 3.7-4 us: unarmed again. 4-7.6 us: six arm/ramp/clear segments, D falling through VSET at 40 mV/us,
*   the crossing 250 ns after arming (after the ~190 ns blanking) and moved by 15 ns each time
*   across the strobe phase: worst latency.
* HANDOVER_OK: the comparator's V_LO input is VREF + 100 mV (as in the macro) until 7.6 us.
*   hok_delay_ns is BELOW to HOK in the trip-point segment (D below V_LO); hok_early is HOK's peak
*   while armed before BELOW (1-1.95 us); hok_false is HOK's peak in 7.6-8.4 us, armed with D 10 mV
*   below VSET (BELOW sets, below_last_ns after arming) and V_LO 100 mV below VREF, under D.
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

* ELECTRODE SOURCE
EREF vref0 0 vset 0 1
RREF vref0 vref 1g
CREF vref 0 1n
EDROP drop0 0 ecdl d 1
RDROP drop0 drop 1meg
CDROP drop 0 1p
BCDL ecdl 0 V = v(vref) + v(dset) + v(drop)

BVLO vlo 0 V = v(vref) + v(vloset)
VLOS vloset 0 PWL(0 0.1 7590n 0.1 7600n -0.1)
XDUT d vset vlo en rd du below hok dvdd avddc 0 sb_comp
CB below 0 20f
CH hok 0 20f
VEN en 0 PWL(
+ 0n 0 200n 0 201n {vdd} 600n {vdd} 601n 0 1000n 0 1001n {vdd} 3700n {vdd} 3701n 0 4000n 0
+ 4001n {vdd} 4520n {vdd} 4521n 0 4600n 0 4601n {vdd} 5120n {vdd} 5121n 0 5200n 0 5201n {vdd}
+ 5720n {vdd} 5721n 0 5800n 0 5801n {vdd} 6320n {vdd} 6321n 0 6400n 0 6401n {vdd} 6920n {vdd}
+ 6921n 0 7000n 0 7001n {vdd} 7520n {vdd} 7521n 0 7600n 0 7601n {vdd} 8400n {vdd} 8401n 0)
VRD rd 0 PWL(0n 0 400n 0 401n {vdd})
VDU du 0 PWL(0n 0 400n 0 401n {vdd} 700n {vdd} 701n 0)
VDS dset 0 PWL(
+ 0n -0.0400 950n -0.0400 960n 0.0120 1950n 0.0120 1960n 0.0080 2000n 0.0080 3600n -0.0080
+ 3780n -0.0080 3800n 0.0050 4125n 0.0050 4375n -0.0050 4560n -0.0050 4580n 0.0050 4740n 0.0050
+ 4990n -0.0050 5160n -0.0050 5180n 0.0050 5355n 0.0050 5605n -0.0050 5760n -0.0050 5780n 0.0050
+ 5970n 0.0050 6220n -0.0050 6360n -0.0050 6380n 0.0050 6585n 0.0050 6835n -0.0050 6960n -0.0050
+ 6980n 0.0050 7200n 0.0050 7450n -0.0050 7550n -0.0050 7600n -0.0100)
* rshunt 1 Tohm from every node to ground: without it the operating point at ss_cold found no
* solution (gmin and source stepping failed); 3 pA a node at most, the size of the default gmin
.options method=gear reltol=1e-5 abstol=1e-12 vntol=1e-6 rshunt=1e12
.control
set num_threads=1
save avddc dvdd en d vset vref dset below hok xdut.ckn i(VAC)
tran 10n 8.45u
let vh = v(avddc)[0]/2
let dh = v(dvdd)[0]/2
let vset_v = v(vref)[0]
* strobes = CKN falling through AVDD/2; count them while not armed
let b = v(xdut.ckn) lt vh
let m = length(b) - 2
let b0 = b[0,$&m]
let b1 = b[1,$&m+1]
let t1 = time[1,$&m+1]
let fe = b1*(1-b0)
let wun = (t1 lt 1000.5n) + (t1 gt 3710n)*(t1 lt 4000.5n)
let strobes_unarmed = mean(fe*wun)*length(fe)
let warm = (t1 gt 1000.5n)*(t1 lt 1950n)
let strobes_armed = mean(fe*warm)*length(fe)
* blanking: EN_H arms at 1000.5 ns, first strobe after it
meas tran tblank when v(xdut.ckn)=$&vh fall=1 td=1000.5n
let blank_ns = (tblank - 1000.5n)*1e9
* period, supply current and VSET over strobes 2 to 10 of the armed window
meas tran ts2 when v(xdut.ckn)=$&vh fall=2 td=1000.5n
meas tran ts10 when v(xdut.ckn)=$&vh fall=10 td=1000.5n
let strobe_ns = (ts10 - ts2)/8*1e9
meas tran iarm avg i(VAC) from=$&ts2 to=$&ts10
meas tran vsavg avg v(vset) from=$&ts2 to=$&ts10
meas tran vsmax max v(vset) from=$&ts2 to=$&ts10
meas tran vsmin min v(vset) from=$&ts2 to=$&ts10
meas tran dmax max v(d) from=$&ts2 to=$&ts10
meas tran dmin min v(d) from=$&ts2 to=$&ts10
let vset_shift_mv = (vsavg - vset_v)*1e3
let vset_swing_mv = (vsmax - vsmin)*1e3
let d_swing_mv = (dmax - dmin)*1e3
* simulation cost: accepted time points per strobe period at this deck's tolerances
let wpts = (time gt ts2)*(time lt ts10)
let points_per_strobe = mean(wpts)*length(wpts)/8
let iavg_ua = abs(iarm)*1e6
meas tran iidle avg i(VAC) from=800n to=990n
let iidle_ua = abs(iidle)*1e6
* no false BELOW while armed with D above VSET
meas tran bmax max v(below) from=1000n to=1950n
let false_below = bmax gt dh
* latency: six crossings at ts + 250 ns + 15 ns k
let latency_ns = -1e9
let latency_min_ns = 1e9
foreach k 0 1 2 3 4 5
  let ts = 4000n + 600n*$k
  let tc = ts + 250n + 15n*$k
  meas tran tb when v(below)=$&dh rise=1 td=$&ts
  let lat = (tb - tc)*1e9
  if lat > latency_ns
    let latency_ns = lat
  end
  if lat < latency_min_ns
    let latency_min_ns = lat
  end
end
* clear: EN_H falls at 3700.5 ns
meas tran tclr when v(below)=$&dh fall=1 td=3700.5n
let clear_ns = (tclr - 3700.5n)*1e9
* offset: D's set point at the BELOW rise of the slow ramp, against VREF
meas tran ttrip when v(below)=$&dh rise=1 td=1950n
meas tran dtrip find v(dset) at=$&ttrip
let offset_mv = dtrip*1e3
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
echo "vset_v = $&vset_v"
echo "vset_shift_mv = $&vset_shift_mv"
echo "vset_swing_mv = $&vset_swing_mv"
echo "d_swing_mv = $&d_swing_mv"
echo "iavg_ua = $&iavg_ua"
echo "points_per_strobe = $&points_per_strobe"
echo "iidle_ua = $&iidle_ua"
echo "clear_ns = $&clear_ns"
meas tran thok when v(hok)=$&dh rise=1 td=1950n
let hok_delay_ns = (thok - ttrip)*1e9
meas tran hmax1 max v(hok) from=1000n to=1950n
let hok_early = hmax1 gt dh
meas tran hmax2 max v(hok) from=7600n to=8400n
let hok_false = hmax2 gt dh
meas tran tb3 when v(below)=$&dh rise=1 td=7600n
let below_last_ns = (tb3 - 7600.5n)*1e9
echo "hok_delay_ns = $&hok_delay_ns"
echo "hok_early = $&hok_early"
echo "hok_false = $&hok_false"
echo "below_last_ns = $&below_last_ns"
.endc
.end
