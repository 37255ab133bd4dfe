* sb_guard: FORCE_IDLE while DVDD is absent or low, or while no CLK edge came for 2-4 us;
* the clock fault is latched until RST_N goes low. All devices sg13_hv; MIM capacitors.
*
* Pins: DVDD, CLK, RST_N (DVDD level in); VBN (unit gate from sb_bias: a W=4/L=4 hv NMOS
* carries ~1.59 uA); FORCE, FORCE_N (AVDD level out, FORCE high = every shifter to IDLE);
* CLK_FAULT (DVDD level, high = watchdog fired, held until RST_N low); GUARD_N (DVDD level,
* low while forcing); AVDD, VSS.
*
* 1. DVDD detector (AVDD domain). Node X is a current comparator: the pull-up is I_FIX, a PMOS
*    mirror (1.45:1) of a VBN-referenced 118 nA; the pull-down is a stack of six W=0.6/L=4 NMOS
*    with their gates on DVDD, in series with MNV (gate VBN). X low = DVDD present.
*    The stack runs at ~7 uA per square when it carries I_FIX, near its zero-temperature-
*    coefficient point: a fixed current there gives the smallest spread of the DVDD at which it
*    sinks I_FIX over tt, ss_cold, ss_hot, ff_hot (~0.11 V; no MOS-only circuit removes the common
*    threshold shift of the slow and fast corners). Required: FORCE for DVDD < 0.9 V, release for
*    DVDD >= 1.08 V; simulated at 5 mV/us 0.93-1.02 V falling, 0.96-1.05 V rising, sigma ~4 mV.
*    No VBN (IREF absent): I_FIX is gone, but so is the pull-down (MNV off), and a weak,
*    always-on pull-up (a diode stack of one PMOS and three NMOS, mirrored 1:4 down) holds X
*    high: FORCE stays high until VBN is there, whatever DVDD does. The watchdog, which needs
*    VBN, could not see a stopped clock without it, so forcing then is the safe state.
*    A MIM from X to AVDD lifts X with AVDD during the power-up ramp, before either pull-up runs.
* 2. Clock watchdog: CLK reaches the block through one MIM only. Node COPY is a level copy of CLK
*    (~0.4 V swing, its low level clamped from DVDD); a PMOS pair compares it with REF and steers
*    a VBN-mirrored 30 nA into one of two NMOS mirrors, which empty RAMPHIGH while CLK is high and
*    RAMPLOW while it is low. A clock stopped at either level lets one ramp cross its inverter's
*    threshold ~2.6-3.3 us after the last edge: TO high. Both ramps stay empty while SB is high.
* 3. Fault latch Q (set dominant): set by S = SB or TO (SB = X buffered: DVDD low or no VBN),
*    reset by RST_N low (through a DVDD-level inverter) only while S is low. S is high at the
*    operating point and through power-up, so the latch starts set: the power-up state is FORCE
*    high and CLK_FAULT high until RST_N goes low with DVDD and CLK present.
* 4. FORCE = S or Q (AVDD level), FORCE_N its complement; GUARD_N = not FORCE and
*    CLK_FAULT = Q, each by an hv inverter powered from DVDD (AVDD-level gate, DVDD output).
* Static current: bias 118 nA + I_FIX 171 nA + watchdog ~77 nA (pair 30, two ramps 18 each,
* sink bias 12) + weak stack (~15 nA at tt) = ~0.38 uA from AVDD, ~1.3 uW at 3.3 V; no logic
* gate rests between its rails.

.subckt sb_guard DVDD CLK RST_N VBN FORCE FORCE_N CLK_FAULT GUARD_N AVDD VSS

* ---- bias: VBN -> 118 nA -> PMOS rail VBP
* two series W=1.5/L=10 (W/L 1.5/20) against the unit 4/4 at VBN: 1.59 uA x 0.075 = 119 nA,
* 118 nA simulated. 30 um2 of gate: sigma(I)/I ~1.7 % at gm/ID ~15 (a 0.3/5 device gave 8 %
* and a 17 mV sigma on the DVDD trip)
XMR1  vbp  VBN  mr   VSS  sg13_hv_nmos w=1.5u l=10u ng=1
XMR2  mr   VBN  VSS  VSS  sg13_hv_nmos w=1.5u l=10u ng=1
* PMOS diode, long for mirror matching (moderate inversion at 118 nA)
XMPD  vbp  vbp  AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1

* ---- DVDD detector
* I_FIX = 1.45:1 mirror of the bias (~171 nA): sets the trip (centred between ff_hot and
* ss_hot); at a DVDD ramp of 5 mV/us the node lags ~10 mV, at 20 mV/us ~20 mV
XMPF  x    vbp  AVDD AVDD sg13_hv_pmos w=1.45u l=8u ng=1
* sense stack: 6 x W=0.6/L=4 (W/L 1/40): 171 nA at ~7 uA/sq, near zero-TC (L=4 per device
* gave the smallest corner spread); separate devices so their mismatch averages (sigma VT
* 3.9 mV each, ~1.6 mV on the stack)
XMS1  x    DVDD s1   VSS  sg13_hv_nmos w=0.6u l=4u ng=1
XMS2  s1   DVDD s2   VSS  sg13_hv_nmos w=0.6u l=4u ng=1
XMS3  s2   DVDD s3   VSS  sg13_hv_nmos w=0.6u l=4u ng=1
XMS4  s3   DVDD s4   VSS  sg13_hv_nmos w=0.6u l=4u ng=1
XMS5  s4   DVDD s5   VSS  sg13_hv_nmos w=0.6u l=4u ng=1
XMS6  s5   DVDD sv   VSS  sg13_hv_nmos w=0.6u l=4u ng=1
* MNV: the pull-down needs VBN; W/L 2 = 3.2 uA capability at VBN, so it drops only mV at 171 nA
XMNV  sv   VBN  VSS  VSS  sg13_hv_nmos w=2u l=1u ng=1
* hysteresis: while X is high (forcing) a further ~3 % of I_FIX (four series W=0.3/L=10 on VBP)
* is switched onto X (xb low), so X snaps once it starts to move; ~10 mV of DVDD
XMH1  h1   vbp  AVDD AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XMH2  h2   vbp  h1   AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XMH3  h3   vbp  h2   AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XMH4  h4   vbp  h3   AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XMH5  x    xb   h4   AVDD sg13_hv_pmos w=0.3u l=0.5u ng=1
* weak always-on pull-up (VBN-free): diode stack P + 3N, 0.9 nA (ss_cold, 3.0 V) .. 64 nA
* (ff_hot, 3.6 V); its 1:4 copy (four series W=0.3/L=10) beats the off pull-down's leakage
* (< 0.3 pA) by > 500x and adds at most ~16 nA (9 %) to I_FIX, in the direction that helps ff_hot
XMW1  gw   gw   AVDD AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XMW2  gw   gw   w1   VSS  sg13_hv_nmos w=0.3u l=10u ng=1
XMW3  w1   w1   w2   VSS  sg13_hv_nmos w=0.3u l=10u ng=1
XMW4  w2   w2   VSS  VSS  sg13_hv_nmos w=0.3u l=10u ng=1
XMWO1 o1   gw   AVDD AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XMWO2 o2   gw   o1   AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XMWO3 o3   gw   o2   AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XMWO4 x    gw   o3   AVDD sg13_hv_pmos w=0.3u l=10u ng=1
* power-up lift: 6 fF MIM from X to AVDD, about the node's other capacitance: X follows half the
* AVDD ramp, above the low threshold of the first inverter, before either pull-up runs
XCX   AVDD x    cap_cmim w=2u l=2u
* X -> SB (buffered); first inverter with a low threshold (~0.9 V at 3.3 V: strong NMOS, weak
* PMOS) so X needs to rise little before the hysteresis takes over
XI1N  xb   x    VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1
XI1P  xb   x    AVDD AVDD sg13_hv_pmos w=0.3u l=1u ng=1
XI2N  sb   xb   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XI2P  sb   xb   AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1

* ---- clock watchdog: a level copy of CLK steers one current into two ramps
* At the macro's tolerances a device whose gate or source CLK drives, or a resistor on CLK, costs
* a transient about twice the accepted points per edge that a MIM does. So CLK reaches the
* watchdog through XCC alone, and every node behind it moves by tenths of a volt with tens of nA
* (doc/failures.md, F12).

* COPY: CLK divided by XCC over XCP, clamped at its low level by a diode from DVDD.
* 45 fF over 135 fF: a kick of 0.34 DVDD, 0.37-0.45 V over the corners. CLK is on the bottom
* plate, so the plate's substrate capacitance loads CLK and not COPY
XCC   copy CLK  cap_cmim w=5.5u l=5.5u
XCP   copy VSS  cap_cmim w=7.7u l=7.7u
* clamp and its sink (~0.4 nA): COPY sits at DVDD - Vgs(XMK) while CLK is low, and droops only
* ~3 mV/us while CLK is stopped high
XMK   DVDD DVDD copy VSS  sg13_hv_nmos w=0.6u l=1u ng=1
XMKS  copy vsink VSS VSS  sg13_hv_nmos w=0.3u l=2u ng=1
* REF: the same clamp at 1/400 of the current density (100x wider, 1/4 of the sink). Its source
* follows the gate with Vt per e-fold, so REF sits Vt*ln(400) above COPY's low level: 0.14 V at
* ss_cold to 0.18 V at ss_hot. The kick clears it by 0.19-0.27 V
XMKR  DVDD DVDD ref  VSS  sg13_hv_nmos w=60u l=1u ng=1
XMKRS ref  vsink VSS VSS  sg13_hv_nmos w=0.3u l=8u ng=1
XCR   ref  VSS  cap_cmim w=5u l=5u
* sink bias: three series copies of the bias PMOS (12 nA) into a wide diode
XMB1  vs1  vbp  AVDD AVDD sg13_hv_pmos w=0.3u l=8u ng=1
XMB2  vs2  vbp  vs1  AVDD sg13_hv_pmos w=0.3u l=8u ng=1
XMB3  vsink vbp vs2  AVDD sg13_hv_pmos w=0.3u l=8u ng=1
XMBD  vsink vsink VSS VSS sg13_hv_nmos w=4u l=1u ng=1

* PMOS pair: the lower of COPY and REF takes the tail (2 x 0.5/8 = 30 nA). Pair and clamp
* together have an offset sigma near 12 mV, against margins of 0.14 V and more
XMT1  ts1  vbp  AVDD AVDD sg13_hv_pmos w=0.5u l=8u ng=1
XMT2  tail vbp  ts1  AVDD sg13_hv_pmos w=0.5u l=8u ng=1
XMPL  dlow  copy tail AVDD sg13_hv_pmos w=0.6u l=1u ng=1
XMPH  dhigh ref  tail AVDD sg13_hv_pmos w=0.6u l=1u ng=1
* mirrors 1:3 into the ramps. L=10 puts the diodes in strong inversion, so their nodes and the
* ramps settle over ~0.1 us instead of ns after each edge
XMDL  dlow  dlow  VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMOL  ramplow dlow VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=3
XMDH  dhigh dhigh VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMOH  ramphigh dhigh VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=3

* ramps: two series copies of the bias PMOS (18 nA each) into 25 fF plus ~8 fF of devices;
* emptied at up to 90 nA for half of each period
XMCH1 hc1  vbp  AVDD AVDD sg13_hv_pmos w=0.3u l=8u ng=1
XMCH2 ramphigh vbp hc1 AVDD sg13_hv_pmos w=0.3u l=8u ng=1
XMCL1 lc1  vbp  AVDD AVDD sg13_hv_pmos w=0.3u l=8u ng=1
XMCL2 ramplow vbp lc1 AVDD sg13_hv_pmos w=0.3u l=8u ng=1
XCH   ramphigh VSS cap_cmim w=4.1u l=4.1u
XCL   ramplow  VSS cap_cmim w=4.1u l=4.1u
* ramps held empty while SB is high. At power-up the ramp sources run as soon as VBP does, before
* the pair's mirrors, and a ramp that crossed its threshold then would latch a fault that an early
* RST_N pulse does not clear
XHH   ramphigh sb VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
XHL   ramplow  sb VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
* threshold inverters (~1.45 V at 3.3 V); inputs stay under 0.15 V while the clock runs
XTHN  thigh ramphigh VSS  VSS  sg13_hv_nmos w=0.3u l=1u ng=1
XTHP  thigh ramphigh AVDD AVDD sg13_hv_pmos w=0.6u l=1u ng=1
XTLN  tlow  ramplow  VSS  VSS  sg13_hv_nmos w=0.3u l=1u ng=1
XTLP  tlow  ramplow  AVDD AVDD sg13_hv_pmos w=0.6u l=1u ng=1
* TO = nand(thigh, tlow): high once either ramp crossed
XTO1  to   thigh tstack VSS sg13_hv_nmos w=1u l=0.5u ng=1
XTO2  tstack tlow VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1
XTO3  to   thigh AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
XTO4  to   tlow  AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1

* ---- S = SB or TO; SN = nor(SB, TO)
XSN1  sn   sb   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XSN2  sn   to   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XSN3  sp   sb   AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1
XSN4  sn   to   sp   AVDD sg13_hv_pmos w=2u l=0.5u ng=1
XSI1  s    sn   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XSI2  s    sn   AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1

* ---- RST = not RST_N, hv inverter on DVDD
XRTN  rst  RST_N VSS VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XRTP  rst  RST_N DVDD DVDD sg13_hv_pmos w=1.5u l=0.5u ng=1

* ---- fault latch: cross-coupled, weak PMOS (W=0.3/L=8, ~2 uA) so that the reset, gated at
* DVDD level (RST ~1.0 V at release on a rising DVDD, ss_cold), still overpowers it
XQN   q    qb   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XQP   q    qb   AVDD AVDD sg13_hv_pmos w=0.3u l=8u ng=1
XQBN  qb   q    VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XQBP  qb   q    AVDD AVDD sg13_hv_pmos w=0.3u l=8u ng=1
* set (AVDD-level gate S)
XQS   qb   s    VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1
* reset: RST and SN in series (set dominant): W=2/L=0.5 sinks ~10 uA at 1.0 V, ss_cold
XQR1  q    rst  qr   VSS  sg13_hv_nmos w=2u l=0.5u ng=1
XQR2  qr   sn   VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1

* ---- FORCE = S or Q; F0 = nor(S, Q)
XF1   f0   s    VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XF2   f0   q    VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XF3   fp   s    AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1
XF4   f0   q    fp   AVDD sg13_hv_pmos w=2u l=0.5u ng=1
* output drivers: each shifter's FORCE gate is ~2 fF; 2/5 um drives 100 fF in ~0.2 ns
XFON  FORCE   f0    VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1
XFOP  FORCE   f0    AVDD AVDD sg13_hv_pmos w=5u l=0.5u ng=1
XFNN  FORCE_N FORCE VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1
XFNP  FORCE_N FORCE AVDD AVDD sg13_hv_pmos w=5u l=0.5u ng=1

* ---- DVDD-level outputs: hv inverters on DVDD with AVDD-level gates (PMOS off at gate AVDD)
XGN   GUARD_N   FORCE VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XGP   GUARD_N   FORCE DVDD DVDD sg13_hv_pmos w=1.5u l=0.5u ng=1
XCFN  CLK_FAULT qb    VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u ng=1
XCFP  CLK_FAULT qb    DVDD DVDD sg13_hv_pmos w=1.5u l=0.5u ng=1
.ends sb_guard
