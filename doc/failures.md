# Design failures met on the way

Each entry: what failed, the run that showed it, its cause, and the fix.

## F1. VSET margin collapsed at ff_hot with a high-resistance poly string
- Seen: `signoff sim … vset --corner ff_hot` (first cut of sb_bias with rhigh resistors): VSET
  0.292 V, D_min 0.243 V, vset_margin_mv 31.7 (row: at least 60); the units' drain voltage x swung
  from 0.25 V (ff_hot) to 0.50 V (ss_cold).
- Cause: x = I_b * R_Y is set by the resistor string, and rhigh's corner and temperature spread
  moved it by a factor of two; at ff_hot the units sat at the edge of saturation, so the DAC's
  dropout rose to meet VSET.
- Fix: the string is rppd (smaller spread), and R_S doubled to 10.4 kohm (VSET about 100 mV above
  x). Same bench afterwards: x 0.31-0.38 V, vset_margin_mv 122-184 at the four corners (nominal).

## F2. A mid-trim reference chain with a loop that could sit at zero
- Seen: while writing sb_bias (no simulation needed): the trim elements' cascode gates were first
  taken from VCN, which comes from the resistor string, which is fed by the PMOS mirror of the
  trim elements' own current: with VCN at 0 every current is 0, a second stable state.
- Cause: a bias loop with no start-up path.
- Fix: the trim mirror is a plain cascode mirror of IREF (its cascode gates sit on the IREF pin),
  so the chain IREF -> trim -> PMOS mirror -> string -> VCN has no loop.

## F3. Level shifter with OUT taken from the far side
- Seen: benches/lshift.sp at tt with OUT = inv(QB): rise 1.0 ns, fall 3.3 ns.
- Cause: the DVDD inverter's delay and the weak cross-coupled PMOS pull-up fell on the same edge.
- Fix: OUT = buf(Q), OUTB = buf(QB), which puts them on opposite edges: 1.96 / 1.89 ns at tt,
  2.54 / 3.06 ns at ss_cold (DVDD 1.08 V), budget 20 ns.

## F4. Comparator strobe oscillators that drew current or stopped
- Seen: benches/comp.sp. A Schmitt relaxation oscillator drew 20-35 uA of crowbar while its ramp sat
  between the thresholds; a precharged detector with a NAND settled into a DC point (CKN ~1.16 V)
  and stopped, having no hysteresis.
- Fix: a single NMOS reads the ramp and overturns a weak latch that drives CKN; a NAND with a slow
  pull-down re-arms it.

## F5. Comparator offset from an unequal output load and a starved input pair
- Seen: benches/comp.sp, offset_mv +1.8 mV systematic with a gate-only dummy on OV; sigma 3.9 mV
  (10 samples) with a 200 uA tail.
- Cause: the SETN inverter on OD adds Miller capacitance that a gate-only dummy does not; the big
  tail put the input pair at gm/ID ~2, so the latch's offset was barely divided.
- Fix: a full dummy inverter on OV (0.06 mV systematic); a ~30 uA tail, a 16 x 1 um pair and
  2 um2 latch devices: sigma 2.13 mV over 10 samples at tt (budget 3 mV; 10 samples leave the margin thin).

## F6. A StrongARM strobed through the whole discharge phase costs more time points than R8 allows
- Seen: benches/comp.sp prints points_per_strobe: 124 at reltol 1e-4, 275 at 1e-5, 720 at 1e-5 with
  chgtol 1e-16; ~40 us of strobing at ~58 ns is ~690 strobes, so 86 k to 500 k points for the
  comparator alone. A first pulse run at tt with a 2 ns largest step had not finished after 30 min.
  At reltol 1e-4 a decided StrongARM can also flip within one long step (a false BELOW at ss_cold,
  offsets scattered from +1 to +12 mV in the comparator bench).
- Cause: each decision and reset is a regenerative event the integrator must resolve in picoseconds,
  and the strobe ran for the whole discharge although D is far above VSET for most of it.
- Fix: a near gate in sb_comp (a 1.4 uA PMOS pair with a 3:1 width ratio) lets the strobe run only
  while D is within ~60 mV of VSET; the pulse deck's largest step is 50 ns. The StrongARM still makes
  every decision, and a numerically false decision can then only come within ~60 mV of VSET, where
  an early handover still lands ELR under AVDD (V_LO - VSET is ~130-160 mV).

## F7. Trim selects leaked the reference current away with DVDD
- Seen: `signoff sim … trim --corner tt`: fs_dvdd_pct 0.20 % once the TRIM selects took DVDD-level
  gates (minimum-length PMOS passes).
- Cause: an off pass sits at |Vgs| = V(IREF) - DVDD ~0.5 V; its subthreshold leakage comes out of the
  IREF node and moves with DVDD.
- Fix: L = 4 um passes: fs_dvdd_pct 0.0066 % (same run).

## F8. Sequencer: stale synchroniser, the co-simulation shim's memory and a wide input vector
- Seen: benches/seq.sp (co-simulation smoke deck).
- Stale synchroniser: the DISCH-1 BELOW stayed in the two flops for two more edges and set off the
  registered handover right after the re-arm. Fix: the synchroniser is cleared on DISCH entry and in
  the COMP_EN-low cycle.
- The d_cosim shim keeps its last outputs in a static table, so a second run in one ngspice session
  lost outputs that were already 1. Fix: the wrapper holds its outputs at 0 until the first rising
  clock; it is built with `--x-initial 0` (`--x-initial-edge` fired every trigger at the first eval).
- A single 47-bit input vector crashed ngspice: the shim shifts a 32-bit int. Fix: two input vectors
  (15 and 32 bits), whose order `make cosim` checks.

## F9. Guard: narrow bias device, bias mismatch and a lagging DVDD detector
- Seen: benches/guard.sp.
- A 0.3 um-wide hv NMOS at VBN carried 170 nA, not the 120 nA its W/L predicts (narrow-width
  effect): bias 40 % high, DVDD trip at 1.085 V. Fix: the bias is sized from simulation (two series
  W=1.5/L=10 devices).
- A 0.3 x 5 um bias device gave ~8 % current mismatch, a trip sigma of 17 mV. Fix: 30 um2 of bias
  gate and a six-device 0.6/4 sense stack: sigma ~4 mV (16 samples of an own deck, not through signoff).
- The detector lagged a 20 mV/us DVDD ramp by 45-60 mV, so it released at 1.096 V at ss_hot. Fix:
  more current, a small hysteresis, re-centring; the bench ramps DVDD at 5 mV/us.
- Lowering the first inverter's threshold left FORCE stuck high at ss_hot (below X's low level
  near the trip). Reverted.

## F10. HI switch turn-off lifted the electrodes above AVDD
- Seen: `signoff sim build/dev/pulse4.toml pulse --corner tt` (a development configuration with the
  cells of this repository): overrail_v 0.061 V (row: at most 0.05 V), ELA 61 mV and ELR 42 mV above
  AVDD, while net charge was 0.0046 % and the handover came 46.2 us into the anodic phase.
- Cause: A_HI turns off at the end of the armed cycle with ELA at AVDD (R_HI at the end of CATH with
  ELR near AVDD); its gate swings 3.3 V and its overlap capacitance (~25 fF for 36 um) kicks the
  ~1.2 pF electrode node up by ~70 mV before anything else holds it.
- Fix: HI switches 20 um wide (440 ohm at ss_hot, inside the 1 kohm budget; R_DAC + R_VL - R_HI
  falls to ~0, which only helps the V_LO margin).

## F11. The near gate's floating node drew 28 uA while the comparator was not armed
- Seen: `signoff sim signoff/sprig_bridge.toml comp --corner tt`: iidle 27.8 uA (0.013 uA before the
  near gate), iavg 36 uA while armed.
- Cause: with the tail off, the pair's output node NO floated to a half level and the inverter after
  it conducted from rail to rail.
- Fix: NO is held low while the comparator is not armed (one NMOS on ARMN).

## F12. The clock watchdog sets the pulse bench's cost
- Seen: time points of `signoff sim … pulse --corner tt` (46 k in all) counted per microsecond:
  ~315 per us throughout. A first fix, one ramp emptied by an RC edge detector on rising CLK edges
  (a 106 fF MIM onto a 1 Mohm rhigh return, commit 2e1b274), brought a pulse run to 33 k points
  (~8 CPU-minutes), still above R8's budget.
- Measured on a 20 us cut of the tt pulse deck (the deck and cells that signoff writes, `tran 2n
  20u 0 50n uic`), counting accepted points over 6.5-20 us. The edge detector gives 3295. A
  stand-in with FORCE held low and no watchdog gives 1209 (~90 per us). With FORCE high the macro
  idles and gives 614, so a figure near 45 points per us taken that way is not the macro's own.
- Cause: at the deck's tolerances (gear, reltol 1e-4, abstol 1e-10) points are spent wherever a
  charge moves at CLK's edge rate. Per clock period, in a guard-only deck with the same options: a
  W=0.3/L=0.5 hv NMOS gate on CLK ~21 points, any MIM on CLK ~11 (the same from 2 to 20 fF), a
  2 um rhigh on CLK ~9 and a 1000 um one ~43, an RC of 100 kohm and 80 fF ~35. Slow events away
  from the edges cost little: a ramp emptied at 10-30 nA that lands at VSS costs nothing
  measurable, at 100 nA ~2. The edge detector pays for XMRA's ~10 uA reset, for the rhigh and
  for Z driven to -1 V.
- Tried (20 us cut unless marked):
  - two ramps reset by the CLK level through W=0.3/L=16 switches and a weak DVDD inverter: 4249.
    The long switches' gate charge kicks the ramps below VSS;
  - current sinks switched by a minimum NMOS gated by CLK (guard-only deck: ~55 points a period);
  - a MIM-coupled node with subthreshold restorers pumping one ramp: cheap, but a packet that
    empties the ramp needs uA peaks within half a period;
  - a level copy of CLK with an NMOS pair steering straight into the ramps: when a ramp is empty
    the tail collapses and the other side turns on, so a stopped clock still resets both ramps.
- Fix: CLK reaches the watchdog through one MIM. Its far plate (COPY) is a level copy of CLK with
  a ~0.4 V swing, clamped from DVDD at its low level. A PMOS pair compares COPY with a replica
  level (REF) and steers 30 nA into one of two long-L NMOS mirrors, which empty RAMPHIGH while CLK
  is high and RAMPLOW while it is low. The ramps are held empty while SB is high, because at
  power-up their sources start before the mirrors. The 20 us cut gives 1835: the guard now costs
  ~46 points a period over the stand-in, against ~155 before. The MIM itself accounts for ~21
  of them (a MIM on CLK into an ideal node gives 1492 in the same cut). The whole
  `signoff sim signoff/sprig_bridge.toml pulse --corner tt` gives tran_points = 21 136 (from
  33 124) with every row met; its three runs took 18 CPU-minutes in all on a shared machine.
- Smaller devices on COPY (pair and clamp at W=0.3) and a 0.12 V REF offset cost ~11 points a
  period less in the 20 us cut, but the ramps' reset margin fell to ~1.2, and with one of two mismatch seeds at tt
  a ramp took over 6 us to come down after a 10 us stop (guard-only deck). The present sizes give
  2.6-3.2 us over five mismatch seeds at tt in that deck.
- Guard bench, `signoff sim signoff/sprig_bridge.toml guard --corner X --samples 0`:

  | corner | timeout, stopped high / low | DVDD trip / release | power |
  |---|---|---|---|
  | tt | 2.79 / 2.97 us | 0.974 / 1.007 V | 1.32 uW |
  | ss_cold | 2.65 / 2.82 us | 1.023 / 1.057 V | 1.14 uW |
  | ss_hot | 3.23 / 3.19 us | 1.019 / 1.055 V | 1.17 uW |
  | ff_hot | 3.06 / 3.23 us | 0.932 / 0.965 V | 1.69 uW |

- Not met: a pulse run stays above 3 CPU-minutes. The macro alone, FORCE held low, is ~90 points
  per us, so no watchdog brings a 117 us run much below ~11 k points at these tolerances.

## F13. A mostly resistive load starves the discharge path for ~4 us
- Seen: `make typ` (cells of commit 066e653): `resistive` (20 kohm + 220 nF || 50 kohm) ends with
  5.0 % net charge; the other loads 0.005-0.11 %.
- Cause: 100 uA through Rs = 20 kohm needs 2 V, which the discharge path (ELA on VSS, then on V_LO,
  with D under it) cannot give: D is driven to the rail and the DAC is starved. BELOW fires at once,
  but the two synchronised discharge steps (second review, case 2) take ~4 clock cycles before the
  bridge takes over, and that time's charge is lost.
- Fixed by the handover of F16: `resistive` 0.35 % (same bench).

## F14. DAC output resistance a third of its budget (design review R16)
- Seen: `signoff sim signoff/sprig_bridge.toml rout --corner X --samples 0` on the first-cut sb_dac
  (commit 326eeb4): r_out_mohm 17.2 / 19.0 / 21.5 / 14.6 at tt / ss_cold / ss_hot / ff_hot over
  D = 0.8-2.5 V (row: at least 50), and a smallest local value of 4.9-7.0 Mohm near 2.5 V.
- Cause: below D = 1.5 V the group cascodes over the units give ~22 Mohm. Above 2 V the cascodes'
  impact-ionisation current to the substrate takes over: with the bulk on VSS it is part of I(D).
  A development deck with the cascodes' bulk on its own 0 V source read 28 nA of it at D = 2.5 V
  and 250 nA at 3.0 V (tt). It grows steeply with Vds and hardly with L: cascodes of 2, 3 and 4 um
  still gave 6.9-7.9 Mohm locally at 2.5 V in the same deck. A second cascode with its body on VSS
  left a window of only ~100 mV for its source voltage over the four corners.
- Fix: one output cascode XK over all groups, in an isolated p-well with its body on its source Y,
  so its substrate current returns through Y into the units. Its gate bias holds Y at ~1.7 x with
  a replica unit and an rppd resistor, so Y tracks the units' drain voltage over the corners.
  Same bench afterwards: r_out_mohm 2049 / 2237 / 2283 / 1466, smallest local value 466-904 Mohm.
  D_min rose by 4-6 mV to at most 0.289 V (ss_hot, 10 samples of `signoff sim
  signoff/sprig_bridge.toml vset --corner X --samples 10`, vset_margin_mv 113-185).

## F15. The DUMP shifter drove the sequencer's DUMP output (design review R20)
- Seen: the second review's run of the macro: AVDD drew ~842 uA through the armed cycle and GAP
  against 133 uA in CATH. The pulse bench's power figure averaged over the two phases only, and the
  sequencer's outputs were ideal sources, so neither showed it.
- Cause: `XLDMP DUMP dump dump_b` in the top: SPICE folds case, so the shifter's AVDD-level output
  and its own DVDD-level input were one net.
- Fix: distinct names (dmp, dmp_b); `scripts/netcase.py` (run by `make check`) fails on two names
  equal but for case in any netlist of the project; the pulse bench drives the macro through a
  buffer's source resistance and prints the AVDD current of each state. `signoff sim
  signoff/sprig_bridge.toml pulse --corner tt --samples 0 --at load=0,1,2,3` afterwards: IDLE
  30.4 uA, armed cycle 140.7 uA, CATH 132.9 uA, GAP 133.2 uA.

## F16. The clocked second decision starved low-impedance loads (design review R14, R21)
- Seen: F13, and a microelectrode between `capacitive` and `resistive` that lost 1.16 % at tt and
  was 14.5 % low 1 us into the anodic phase; cuff-like loads never handed over (no_handover = 1)
  because D settled just above the comparator's near window once ELA was on V_LO.
- Cause: after the first BELOW had moved ELA to V_LO, the handover waited for the two-flop
  synchroniser, one cycle of COMP_EN low and a second StrongARM decision against VSET, 100 mV below
  V_LO.
- Fix: sb_comp's second output HANDOVER_OK. Once BELOW is set and ~120 ns have passed, a
  continuous-time pair compares D with V_LO + ~15 mV; below it, the electrode holds no more than
  I*(Rs + R_HI) + 15 mV, so A_HI cannot lift ELR more than ~20 mV past AVDD, and sb_seq hands over
  at once. The clocked re-arm is gone, and so is the second strobe burst. Same bench: handover
  after 0.17-0.19 us on `deep`, `cortical` and `resistive` (net charge 0.071 / 0.144 / 0.349 %),
  43-44 us on `capacitive` (0.014 %), no_handover 0 on all four at full scale;
  `signoff sim signoff/sprig_bridge.toml comp --corner tt --samples 0`: hok_delay_ns 120.5.

## F17. A_HI's turn-off kicked ELA 46-50 mV above AVDD (design review R15)
- Seen: `signoff sim signoff/sprig_bridge.toml pulse --corner tt --samples 0 --at load=0,1,2,3`
  (cells with HANDOVER_OK): ELA 0.046 V above AVDD on `capacitive`, 0.050 V on `resistive`, at the
  end of the armed cycle (row: 0.05 V); ff_hot printed 0.054 V on earlier cells.
- Cause: A_HI opens with ELA at AVDD; its gate swings 3.3 V in ~1 ns and its overlap couples ~50 fC
  into the ~1 pF electrode node before Rs can return it.
- First try: 300 kohm of rhigh in series with each HI gate. ELA's kick fell to 9 mV, but the slow
  turn-on let the LO switches' fast turn-off leave the electrodes floating while the HI gates fell:
  ELA 37 mV and ELR 29 mV below VSS (same bench, loads 2 and 3).
- Fix: an NMOS with its gate at AVDD beside each resistor: turn-on and the first part of turn-off
  stay fast, and only the last ~0.7 V, where the switch is off, goes through the resistor. Same
  bench: ELA 19 mV (`capacitive`) and 21 mV (`resistive`) above AVDD, 16 and 7 mV below VSS.

## F18. Comparator kickback moved VSET and D (design review R13)
- Seen: benches/comp.sp reworked so that VSET comes from sb_bias and D from sb_dac through R_DAC,
  the ELR pad and 2 kohm, run on the previous sb_bias and sb_comp (the deck cut at 2.2 us, tt):
  VSET 0.44 V at DC, 0.97 V on average while strobing (0.001-1.33 V), a false BELOW with D 20 mV
  above VSET, and D itself swinging 0.38-0.47 V.
- Cause: each reset pulls the 16 um2 input pair's channels down by ~100 fC. VSET had one 1.6 uA sink
  and no capacitance, so the follower cut off and VSET was pumped up. D (~1.3 pF behind 2.2 kohm)
  dipped 60 mV and took ~3 ns to recover against a 1.5 ns reset. With VSET replaced by an ideal copy
  of its DC value, the second strobe still decided BELOW with D 12 mV above VSET, so a stiffer VSET
  alone could not meet the offset.
- Fix: a preamp in sb_comp (a 16/2 PMOS pair with diode loads, ~4 uA while armed) in front of a
  StrongARM whose pair shrank to 4/1, and in sb_bias a 2 pF MIM on VSET with two unit sinks. The
  new bench, nominal, gives VSET 1.0 / 0.6 mV above its DC value while strobing and 6.0 / 4.4 mV peak
  to peak, D 1.8 / 1.4 mV peak to peak, offset -0.76 / -0.98 mV and latency 78 / 97 ns at tt / ss_hot
  (`signoff sim signoff/sprig_bridge.toml comp --corner tt --samples 0`, and `--corner ss_hot`).
  Offset sigma over 10 samples at tt is 1.56 mV (-1.86 to +3.13 mV, `--samples 10`).
- Early trips, seen later: in the same 10 samples, the three with offsets of +1.0 to +3.1 mV fired
  75-150 ns before D crossed VSET in every latency segment (latency_ns -74 to -75), with D 3-6 mV
  above VSET, right after arming.
- Their cause: the preamp's tail turns on at arming and its outputs rise from 0 V (150 fF each after
  F21, ~2 uA a side), so they need ~150 ns. A strobe before then decides on their unequal slew, not
  on D. Sample 2 of the comparator bench with a 20 mV near window (tt) showed it: PD 5 mV above PV
  40 ns after arming (the sign of D below VSET, though D was 12 mV above), the first strobe 78 ns
  after arming, and BELOW.
- Their fix: the blanking lasts ~190 ns instead of ~29 ns (0.5/30 PMOS into a 150 fF MIM). The same
  bench then ran 14-15 strobes in every sample with D 12 mV above VSET and no false BELOW, and the
  latency counted from each sample's trip point was 20-78 ns (`signoff sim signoff/sprig_bridge.toml
  comp --corner tt`, 10 samples, commit e2a40e9).

## F19. Trim mirror cascodes in triode at 3.0 V (design review R17)
- Seen: an operating point of the vset bench's circuit (bias and DAC, D held at 1.0 V) at ss_cold:
  at 3.0 V SUM 0.731 V and XB 0.715 V, 16 mV across the base cascode; full scale 99.272 uA at 3.6 V,
  99.215 uA at 3.0 V (0.057 %), 99.076 uA at 2.8 V. Through the trim bench's 10 kohm load
  `signoff sim signoff/sprig_bridge.toml trim --corner ss_cold --samples 0` printed fs_avdd_pct
  0.081 (this figure also holds the DAC's output resistance).
- Cause: the PMOS mirror was two stacked diodes, so SUM sat two |Vgs| (~2.27 V at ss_cold, with the
  cascode's body effect) below AVDD.
- Fix: a low-voltage cascode mirror. XPA's gate is on SUM and the cascodes take VCP from a long PMOS
  diode fed by ~1.3 uA off the input diode (outside the mirror, so no second stable state). SUM is
  now ~2.0 V at 3.0 V. The same bench prints fs_avdd_pct 0.027 at ss_cold (untrimmed error -0.698 %
  against -0.757 % before) and 0.026-0.055 at the other corners, where the DAC's output resistance
  dominates (`signoff sim … trim --corner X --samples 0`). `signoff sim … vset` prints
  base_cascode_vds_v 1.17-2.10 V and pmos_vds_v 0.43-0.51 V over the four corners, and the
  operating point above gives 0.003 % from 3.6 to 3.0 V.

## F20. The comparator bench's operating point failed at ss_cold
- Seen: `signoff sim -j 3 signoff/sprig_bridge.toml comp --corner ss_cold,ss_hot,ff_hot --samples 0`
  after the comparator's preamp, the new sb_bias and the DAC's output cascode met in one netlist:
  "Transient op failed, timestep too small" at ss_cold only; gmin and source stepping failed, and
  every node came back as nan. tt, ss_hot and ff_hot converged.
- Cause: not isolated. Removing HANDOVER_OK's devices or the bench's V_LO source did not help;
  `gmin=1e-15` and tighter tolerances did not either.
- Fix: `rshunt=1e12` in the bench's options (1 Tohm from every node to ground, ~3 pA a node, the
  size of the default gmin). The same command then ran at the three corners with every comparator
  row met (latency 62-99 ns, BELOW to HANDOVER_OK 109-191 ns).

## F21. The preamp made each strobe ~9x dearer to simulate
- Seen: a profile of `capacitive` at tt (the pulse deck of commit 0c66c9e with the strobe nodes
  written out): 40 800 accepted points, 20 700 of them in the 31 strobes before BELOW, ~670 a
  strobe; before the preamp the same burst cost ~75 a strobe (F6). Runs that hand over at once
  take ~22 100 points.
- Cause: the StrongARM's resets now pull on the preamp's diode-loaded outputs (~4 uA), whose slow
  recovery the integrator follows in small steps.
- Fix, in part: 150 fF MIMs on the preamp's outputs (the StrongARM's tail edge had swung them
  0.14-1.0 V each strobe; D now moves 0.26 mV peak to peak instead of 1.8, `signoff sim
  signoff/sprig_bridge.toml comp --corner tt --samples 0`, offset -0.15 mV, latency 76 ns) and a
  near window of ~38 mV instead of ~60 (a 2:1 pair). A 22 mV window (1.5:1) was tried first: with
  the bench arming at VSET + 8 mV the first strobe after arming fired BELOW (false_below 1), and the
  window left no room for the near gate's 4 sigma offset, so it was not kept. `capacitive` now takes
  33 800 points (`signoff sim … pulse --corner tt --samples 0 --at load=2`, commit 9556816).
- Second fix: once the blanking covered the preamp's start (F18), the window could close to ~20 mV
  (a 23:16 pair of 2 um long devices, 16 um2 mirror loads: the near gate's own offset ~1 mV). The
  strobes before BELOW on `capacitive` fell from 31 to ~10 and the run from 40 800 to 26 400 points
  (`signoff sim signoff/sprig_bridge.toml pulse --corner tt --samples 0`, commit e2a40e9). A strobe
  still costs the macro ~630 points against ~270 in the comparator bench (F24).

## F22. Over-rail at ff_hot after the handover and at the discharge's start
- Seen: `signoff sim signoff/sprig_bridge.toml pulse --corner X --samples 0 --at load=2,4` (commit
  0c66c9e): ELR 0.061 V above AVDD after the handover on `capacitive` at ff_hot (0.045 at tt, 0.031
  at ss_cold, 0.041 at ss_hot) and ELA 0.054 V below VSS at the start of the discharge at ff_hot, on
  `capacitive` and on the load past compliance (row: 0.05 V).
- ELA's dip, cause: it comes at BELOW, not at the discharge's start. A_LO's gate fell in ~150 ps and
  kicked ELA down through the gate overlap before A_VL closed: ELA -43 mV on `cortical` at ff_hot
  (the pulse deck cut to pw 20, gap 2, waveforms written out).
- ELA's dip, fix: A_LO's gate through ~50 kohm of rhigh, so it moves over ~2 ns. ELA below VSS is now
  0.014 V on `capacitive` and 0.022 V on the load past compliance at ff_hot (was 0.054 on both;
  `signoff sim signoff/sprig_bridge.toml pulse --corner ff_hot --samples 0 --at load=2,4`).
- ELR's overshoot, cause: at the handover A_HI lifts ELA by ~3 V in a few ns and D follows. D's step
  reaches the DAC's shared cascode node Y through XK (its drain junction to the isolated p-well, which
  is Y, and its gate overlap): on the load past compliance at ff_hot Y rose from 0.48 to 1.79 V and
  took ~100 ns to come back, and while it fell the units drew their current from Y's capacitance
  instead of from D. The electrode current dipped for those ~100 ns, and the dip times Rs lifted ELR
  to 3.650 V (AVDD 3.6 V). HANDOVER_OK's margin adds to it directly.
- ELR, attempts: (1) A_HI's slow turn-off (F17) removed its kick at the armed cycle's end only.
  (2) HI and R_DAC gates through 300 kohm on both edges, so ELA rises over ~20 ns: ELR 0.121 V above
  AVDD at ff_hot, worse, because A_VL opened before A_HI closed and ELA fell while it floated;
  reverted. (3) HANDOVER_OK's margin from ~15 to ~5 mV (a 1.1:1 pair of 2 um long devices, 16 um2
  mirror loads, sigma ~1 mV).
- Result after (3) and A_LO's fix: 0.032 V at tt and 0.048 V at ff_hot on `capacitive`, 0.019 V
  and 0.033 V past compliance (`signoff sim signoff/sprig_bridge.toml pulse --corner X --samples 0
  --at load=2,4`, commit a3592a7), so the rows are met with little margin at ff_hot. ELR still
  lands above AVDD after every handover on `capacitive`. The next lever is Y itself (a clamp that
  holds Y near its regulated level, or less of D's step reaching it).

## F23. The comparator's offset spread grew past 3 mV after the preamp's capacitors
- Seen: the clean-clone `.ci/run` of commit 9556816: comp_offset sigma 3.18 mV over 10 samples at
  tt (row: 3 mV), against 1.56 mV before the 150 fF on the preamp's outputs and the 38 mV near
  window (F18, F21).
- Cause: not split by a run yet; the capacitors slow the preamp's outputs (~15 ns), so a decision
  may see an output that has not settled, and the narrower window starts the strobes later.
- Fix: the longer blanking of F18 (the early trips were most of the spread). Sigma 2.32 mV over 10
  samples at tt, offsets -3.58 to +3.38 mV (`signoff sim signoff/sprig_bridge.toml comp --corner tt`,
  commit e2a40e9).

## F24. Any event-driven instance doubles the analog time points
- Seen: profiles of the pulse deck cut at 30 us (tt): 115 accepted points per microsecond while the
  clock runs, 44 with sb_guard replaced by ideal sources, 64 with the sequencer replaced by ideal
  sources. In a deck of sb_guard and sb_bias alone, 2 413 points over 30 us became 4 429 when one
  idle digital instance (a d_pulldown, no events at all) was added; the comparator bench's strobes
  went from 1 485 to 2 773 points the same way. With maxord=1 the guard deck took 7 697, so the
  integration order is cut back more often when such instances exist.
- Cause: ngspice lowers the truncation-error tolerance trtol from its default 7 to 1 as soon as
  the circuit holds one XSPICE instance, and says so in every log ("Reducing trtol to 1 for xspice
  'A' devices"). The time step is then held about seven times tighter on every node, and the order
  is cut back more often. The control variable xtrtol sets the value kept instead.
- Tried before the cause was found and not kept (deck of sb_guard, sb_bias and one idle digital
  instance, 30 us): CLK into gate-driven switches that empty the ramps (9 533 points), shorter
  mirrors (5 072), a 30x stronger COPY sink (4 590), no COPY sink (4 384), a smaller kick (4 491);
  4 429 as drawn.
- Fix: `set xtrtol=3` before the transient in the pulse, clock-loss and electrode benches.
  At 7, `capacitive` at tt went from 26 388 to 14 145 accepted points and 53 280 Newton iterations
  (89 881 before), with the net charge 2.080 pC against 2.089 pC and the over-rail 0.0323 V against
  0.0321 V (profiled run of commit cebc607's deck, `rusage all`). With sb_dac extracted and its
  isolated p-well's isolbox in place, three of ten tt samples of the sign-off then stopped with
  "timestep too small" in the isolbox's diodes (at 1.8 us and near 98 us). At 3, samples 1 and 7
  ran through (14 878 and 17 545 points) and sample 5 passed the place where it had stopped (run
  to 5 us only); all 49 pulse runs of the next clean-clone CI (commit b6dd61c) finished. The convergence run was repeated at 3 and stands in
  the pulse deck. The power-up bench keeps trtol at 1 (F27).

## F25. rhigh drawn with the PCell's bends failed LVS or simulated 6 % low
- Seen: `signoff extract signoff/sb_bridge.toml sb_bridge` on the first drawing of sb_bridge, with
  XRAH and XRRH as one rhigh PCell of 12 stripes (b = 11, 9 um each): L = 120.98 um in the layout
  against 110 um. At 8 um stripes LVS matched (108.98 um), but the model's own length for the same
  drawing is 103.4 um: 335 kohm against the schematic's 357 kohm at tt, 6 % low.
- Cause: the comparison counts each bend as 2 w + ps of length (1.18 um), the model as
  2 weff / kappa + ps (0.68 um). With eleven bends the two differ by 5.5 um, more than LVS's 1 %.
- Fix: each resistor is eight straight PCell segments of 13.75 um in series, joined on Metal1. LVS
  merges them to 110 um exactly; the extra contact heads add 2.2 kohm (0.6 %) in simulation.

## F26. An electrode that still holds charge when SHORT starts pulls ELR below VSS
- Seen: `signoff sim signoff/sprig_bridge.toml electrode --corner tt --samples 0 --at load=5,6`
  (commit e2a40e9's cells). On the open electrode (1 pF of wire capacitance across the pins, 1 Gohm),
  ELR dips 0.569 V below VSS 5 ns after SHORT starts (17.505 us), against 0.05 V; the
  shorted electrode stays within 0.010 V. The same bench with the load past compliance (code 16,
  pw 200, 3.0 V, `make errors`) gives ELR 0.180 V below VSS, also as SHORT starts (409.507 us),
  and 1.07 V still on its double layer at the end. With commit a4d1d19's cells and trtol 7 the
  open electrode gives 0.311 V (17.507 us) and the load past compliance 0.179 V (409.514 us).
- Cause, open electrode: BRIDGE charges the open electrode's 1 pF to AVDD (ELA at AVDD, ELR at D near VSS), and
  PASSIVE, with R_LO alone, leaves ELA floating there. SHORT then closed A_LO through XRAL in
  ~2 ns, ELA fell at up to ~3 V/ns, and the wire capacitance drove that edge's current (~1.4 mA)
  through R_LO (8 um, ~200 ohm), so ELR went below VSS until the pad's ESD diode took over.
- Cause, load past compliance: 2.04 V is left on the double layer as SHORT starts. It drives
  0.94 mA through Rs (2 kohm) and both LO switches, and the current returns from VSS through
  R_LO, so ELR sits I x R_LO below VSS for as long as the load discharges, in SHORT and in IDLE.
  No gate timing helps here; only R_LO's resistance does.
- Fix, in sb_bridge only: R_LO from 8 to 64 um (25 ohm at tt, 33 ohm at ss_hot, 3.0 V), which
  adds ~33 fF to ELR. A_LO's gate now depends on how long R_LO has been closed. While R_LO is
  open (DISCH, the armed edge) and for ~60 ns after it closes, the gate moves in ~2 ns through a
  transmission gate and XRAL, because A_LO must hold ELA as R_DAC's step arrives, its turn-off at
  BELOW must stay as F22 left it, and a forced IDLE closes A_LO and R_LO together. Once R_LO has
  been closed longer (PASSIVE before SHORT) the transmission gate is off and the gate rises
  through 300 kohm of rhigh (XRAS) over ~50 ns, so ELA falls in ~6 ns. The transmission gate's
  control RLON is R_LO's complement, which rises in ~1 ns and falls through 300 kohm into ~220 fF
  of gate. The sequencer is unchanged. The layout draws the seven new devices and passes DRC and
  LVS (23 devices, 4479 um2, was 16 and 2790 um2).
- First cut, dropped: the transmission gate driven straight from R_LO's complement. When the guard
  forced IDLE in the discharge (`clockloss`, stop 3, with trtol left at 1 so that the run could
  finish) R_LO closed ELR in ~1 ns while A_LO took ~10 ns, and ELA fell 0.063 V below VSS; the
  delayed complement gave 0.032 V in the same run. The inverter's PMOS is 4 um so that RLON still
  rises in ~1 ns at the armed edge: with 1 um, A_LO let go later there and the open electrode's
  ELR rose 0.222 V above AVDD.
- Result (same commands, tt unless named, the fix on commit a4d1d19's cells):

| case | before | after |
|---|---|---|
| load past compliance: ELR below VSS, at SHORT's start | 0.179 V | 0.024 V |
| load past compliance: charge left at the end / final_idle | 1069 pC / 1 | 1016 pC / 1 |
| load past compliance at ss_hot: ELR below VSS / charge left / final_idle | not run | 0.030 V / 1035 pC / 1 |
| open electrode: ELR below VSS at SHORT's start (the deck with its waveforms written) | 0.311 V | 0.014 V |
| shorted electrode: overrail_v / current error / final_idle | 0.0121 V / 0.66 % / 1 | 0.0120 V / 0.66 % / 1 |
| `pulse --at load=2`, tt: overrail_v / handover | 0.0323 V / 0 | 0.0323 V / 0 |
| `pulse --at load=2`, tt: net charge, full scale / code 1 | 0.0419 / 0.0860 % | 0.0416 / 0.0862 % |
| `pulse --at load=2`, ff_hot: overrail_v / ELA below VSS / net charge, full scale / code 1 | 0.0489 / 0.0140 V / 0.0293 / 0.0449 % | 0.0488 / 0.0131 V / 0.0302 / 0.0211 % |
| `clockloss --at stop=0,3`, tt: overrail_v / forced_us / final_idle | both runs stop with "timestep too small" (11.22 and 25.88 us) | 0.019 / 0.031 V, 2.75 / 2.94 us, 1 / 1 |
| `clockloss --at stop=1,2`, tt: overrail_v / forced_us / final_idle | stop 1 stops with "timestep too small" (11.93 us); stop 2 not run | 0.019 / 0.034 V, 2.97 / 2.76 us, 1 / 1 |

- Still open on the open electrode, so its row still misses: ELR 0.191 V above AVDD as the armed cycle
  starts (5.508 us, 0.202 V before the fix), and D 0.054 V below VSS in CATH (design review R22).
  The first is A_LO's turn-off through XRAL, which its own gate charge slows to ~3 ns while A_HI
  already lifts ELA: ELA rises late, after R_HI has put ELR at AVDD, and the open electrode's 1 pF carries
  ELR past AVDD. Holding A_LO's gate low whenever A_HI is commanded would remove it, but was not
  tried here.
- Not covered: a residual of the other polarity (ELA below ELR), which no bench load produces.
  PASSIVE with R_LO alone lets ELA float below VSS then, and in SHORT A_LO (16 um, ~100 ohm) would
  set the dip.
- The clockloss runs at trtol 7 are fragile where the guard's watchdog fires: with commit a4d1d19's
  cells both stop there, and one intermediate version of this fix let the set-only latch behind
  HANDOVER_OK flip within a single 16 ns step, so A_HI closed 15 ns before the forced IDLE and ELR
  went 0.130 V above AVDD (the same deck at trtol 1 shows no such handover).
- The shorted electrode's run stopped at 1.773 us with "timestep too small" in sb_dac's isolation
  well when R_LO was 48 or 56 um, while the guard's DVDD detector snaps (F27); at 64 um it runs.

## F27. Power-up samples stop where the guard's DVDD detector snaps
- Seen: `signoff sim signoff/sprig_bridge.toml powerup --corner tt --samples 20` with DVDD rising
  to 1.2 V in 1 us: 3 of 20 samples stopped with "timestep too small" at 12.96-12.97 us, each
  naming a different device (the DAC's isolation well, a pad's ESD diode, RST_N). gmin 10 pS
  moved the failure to three other samples. With DVDD ramped at 0.2 V/us, sample 12 still stops,
  at 15.95 us with DVDD at 1.09 V.
- Cause, in part: in every stopped run the detector's node X is falling through the first
  inverter's threshold, where the hysteresis (XMH5) closes a positive feedback loop on a node that
  moves with tens of nA; the solver does not get through that snap in some samples. The nominal
  run spends ~550 time points there. Whether the snap has a fold without a capacitance behind it
  has not been checked.
- Numerical attempts on the cells of commit b0c0ac2 (sb_dac extracted, `signoff sim
  signoff/sprig_bridge.toml powerup --corner tt --samples 20`): as the deck stands (gear, trtol 1),
  2 of 20 samples stop (1 and 12); trtol 7, 11 of 20; rshunt 1 Tohm on every node, 6 of 20; method
  trap, 6 of 20. Each stop falls where X crosses the first inverter's threshold (X 1.10 V, xb 0.10
  V, DVDD 1.09 V in sample 1), with the step cut from 44 ns to 1e-19 s and never a single point
  accepted, so the solver finds no solution next to the last accepted one at any step. The next
  lever is the circuit: the snap sets sb, FORCE, GUARD_N and the ten shifters' release within one
  step, and the sequencer's input bridge sees GUARD_N at that instant.
- Sample 10 of `signoff sim signoff/sprig_bridge.toml powerup --corner tt` with F44's bridge, rerun
  alone: the last accepted point has X at 1.17 V and xb at 0.07 V (DVDD 1.086 V), before anything
  downstream of xb moves, and every step from there fails. With `--seed 2` and `--seed 3` seven more
  samples stopped: 8 of 60. Each of these eight, rerun alone with one change: without the
  hysteresis device XMH5, all finish; without the pads' ESD diodes and the isolbox, two still stop;
  with the sequencer's GUARD_N input tied high, one still stops; with 5 fF on xb, one; with 20 fF
  on xb, none (and 120 of 120 samples over the default draw and seeds 1 to 5); with the KLU solver
  in place of the default sparse one, none.
- Attempt 4, not kept: the 20 fF MIM on xb. A clean-clone CI of the tree with it met every powerup
  row, but three of the twelve pulse runs at ff_hot (nominal, samples 2 and 3) then stopped with
  "timestep too small" at 99.2-99.4 us, while the comparator's near detector's output NO rose toward
  its inverter's threshold with NEAR still low (the nominal run, rerun alone): the fragility of F35,
  moved by a change to a node that does not move in those runs. The nominal run, rerun alone with
  KLU, finished (net charge 0.0439 %, over-rail 0.032 V) but took 26 181 time points
  against 17 176 and 17 879 for samples 4 and 1, which finished with the default solver.
- Fix: the power-up bench uses the KLU solver (`.options klu`); the circuit is unchanged. With the
  default draw and seeds 2 and 3, `signoff sim signoff/sprig_bridge.toml powerup --corner tt`
  finished 60 of 60 samples, every powerup row met, at 2 757-2 937 time points a sample against
  2 497-2 652 for the 52 that finished with the default solver, and ~2.3 times the CPU time (seed 2's
  sample 1 alone: 79 s against 35 s; the 20 runs of the power-up bench took 30.0 minutes in the
  clean-clone CI of commit 06c1d16, 13.3 in that of commit f3c0745). Why the default solver finds no
  solution there was not found, so this mends the bench's solving, not a cause in the circuit. The
  pulse, clock-loss and electrode benches keep the default solver for their cost, and the pulse
  bench with it the fragility of F35. The DVDD ramp of 0.2 V/us stays in the bench, so the detector
  lets go while DVDD still rises as it would on a supply of that kind.
- With every sample finished, the row powerup_vcdl read max_vcdl_mv (~0.01 mV) as a figure that
  lacks its prefix; the power-up bench lists it in as_printed, as it is printed in mV.

## F28. sb_dac's first layout: vias of one net overlapping in part
- Seen: `signoff run signoff/sb_dac.toml`, first run: 22 DRC errors V2.a (Via2 width) where two
  risers of one net landed 0.05-0.06 um apart on one track.
- Cause: the router kept risers of different nets apart on Metal2 but let risers of one net land
  anywhere, and two part-overlapping Via2 squares merge into a shape that is not 0.19 um square.
- Fix: a riser's Via1 and Via2 must either coincide with a via already placed or keep 0.45 um from
  it (layout/core.py). The same run is clean since; sb_bridge's layout did not change.

## F29. sb_dac's schematic held elements that no layout can match
- Seen: the same run. LVS stopped on the estimated wire loads (CWG0-CWG5, CWY): ideal elements
  can't be drawn. Extraction stopped on XISO: Magic has no isolbox device.
- Fix: both are gone from `spice/sb_dac.spice`. The isolated p-well is drawn (nBuLay under an NWell
  ring on AVDD) and Magic extracts it as net Y, the body of XK and XKR. The extracted wiring
  replaces the estimates: 52-129 fF on G0-G5 and 149 fF on Y, against 5-40 fF estimated.
- The well's junctions then went unsimulated, and ELR's overshoot after the handover on
  `capacitive` at tt fell from 0.032 to 0.003 V, so they matter. sb_dac now brings Y out as a pin,
  and the top and every bench that holds sb_dac place the kit's isolbox (33.5 x 23.1 um, the drawn
  nBuLay) on it: 0.021 V (`signoff sim signoff/sprig_bridge.toml pulse --corner tt --samples 0
  --at load=2`, commit b0c0ac2's cells).

## F30. Two trim readings found no operating point
- Seen: the clean-clone CI of commit b6dd61c. Four trim readings ended with "DC solution
  failed": ss_cold sample 2 (TRIM 1) and ss_hot sample 12 (TRIM 11) in the corner sweep, and
  the reading at AVDD 3.6 V of tt sample 15 and ss_cold sample 18. Those samples gave no or only
  some trim figures, and the rows fs_trimmed, trim_inl, trim_step and fs_dvdd lacked values.
- Cause: every reading's direct Newton solve fails (829 iterations in all for one reading at tt,
  100 of them the failed direct solve; still failing with 400 allowed), and dynamic gmin stepping
  then starts from where those iterations left the nodes. From there, at these two settings, gmin
  stepping and source stepping both failed. The reading alone with gmin stepping from the start
  (option noopiter) converged.
- Fix: the trim and compliance decks set noopiter. `signoff sim signoff/sprig_bridge.toml trim`
  at every corner and sample (commit da28539) then gave every figure in all 81 runs, 75
  CPU-minutes six at once against ~2 CPU-minutes a run before. The figures of the samples checked
  against the CI (ss_cold sample 1) are unchanged to the last printed digit, and compliance at
  ss_cold stays 0.431 %. Which node stalls the direct solve is not
  known yet.

## F31. D below VSS when the guard forces IDLE in the discharge
- Seen: the clean-clone CI of commit b6dd61c, clockloss at tt with the clock stopped high in the
  discharge (stop=3): D 0.055 V below VSS as the guard forces the IDLE row, against 0.05 V. It was
  0.034 V with sb_dac as a schematic at trtol 7, and 0.019 V with the clock stopped in CATH.
- Cause: the forced IDLE opens R_DAC and DUMP and takes DAC_EN low in the same nanosecond. VCNE
  then falls in ~2 ns, but a selected group's cascode gate follows it only through its PMOS pass,
  which stops conducting once the gate is within a threshold of VCNE: the 32-unit group's gate hung
  near 0.9 V and took ~30 ns to decay. The units went on sinking from D and Y with nothing left to
  supply them, so D fell from 0.71 V to 0, and the cascode gates' last fall coupled D and Y another
  0.05 V below VSS (the same run with D, Y, VCNE and the cascode gates written out).
- Fix: an NMOS on ENB (0.5u/0.5u) takes each group's cascode gate to VSS while the DAC is disabled.
  sb_dac redrawn (108 devices, 22 175 um2, was 102 and 21 092), SIGNOFF PASS. `signoff sim
  signoff/sprig_bridge.toml clockloss --corner tt --samples 0 --at stop=0,1,2,3`: D no longer goes
  below VSS in any case; over-rail 0.019 / 0.019 / 0.034 / 0.031 V (ELA below VSS at the forced
  IDLE), forced_us 2.75 / 2.97 / 2.76 / 2.94, final_idle 1 in all four.

## F32. The comparator's offset spread sits at its budget
- Seen: the same CI, comp at tt over 10 samples: sigma 3.24 mV against 3 mV, with sample 9 at
  -6.47 mV. It was 2.32 mV (commit e2a40e9) while the comparator bench held sb_dac as a schematic.
- Cause: sampling, not the DAC. `signoff sim signoff/sprig_bridge.toml comp --corner tt --samples
  30` (commit 008c3ea) gives a sigma of 2.91 mV over 30 samples (mean -0.13 mV), 3.24 mV over
  samples 1-10, 3.21 over 11-20 and 2.12 over 21-30, with samples 9, 16 and 20 at -6.47, -6.38 and
  -5.00 mV. The comparator's spread sits at its 3 mV budget, and ten samples land on either side.
- Also seen there: in samples 9 and 16 latency_ns reads 3.5 us. The latency segments take D only
  to 5 mV below VSET, so a comparator whose offset is beyond -5 mV never trips in them, and the
  figure is then the time to a later segment's trip. Row comp_latency is judged on the nominal
  runs only.
- Where the spread comes from: the preamp alone (its tail, pair and diode loads as in sb_comp, D
  swept across VSET at DC over 40 seeds) has an input-referred sigma of 2.02 mV with 2u/4u loads,
  1.92 mV with the pair doubled in W and L, 1.36 mV with the loads doubled, 1.03 mV with both. The
  loads carry most of it. The rest of the comparator's ~2.9 mV (~2.1 mV, if the parts are
  independent) comes after the preamp.
- Attempt 1, kept: diode loads 4u/8u (same W/L, so the same gain and output level, four times the
  area). `signoff sim signoff/sprig_bridge.toml comp --corner tt --samples 10` then gave 2.92 mV and
  `--samples 20 --seed 2` 2.05 mV: 2.34 mV over the 30 samples, against 2.91 mV over 30 before. A sample
  of one design is not the same draw as the same sample of the other (sample 2 moved from +0.42 to
  +5.27 mV), so the two are compared as populations.

## F33. Each trim reading spent ~700 Newton iterations in gmin stepping
- Seen: a trim run (tt, nominal) took 65 CPU-seconds alone for its 26 readings in six ngspice runs,
  each reading ~2.7 s and ~700 iterations of dynamic gmin stepping (F30), ~1.3 s of each run
  spent reading the netlist.
- Cause, where the direct solve fails: with every node voltage of the solution given as a nodeset,
  the direct solve converged in 12 iterations; with the level shifters' or sb_bias's internal nodes
  left out of that nodeset it fell back to gmin stepping (641 iterations). Those nodes (the shifters'
  latches, the trim decode's stacked passes GAM and GCM, the off trim elements) are held by
  leakage alone at the start, so Newton's first steps leave them far off. A DC sweep from one
  reading to the next (trim bits ramped in steps of 0.1) still fell back to gmin stepping at 10 of
  19 steps, so a nodeset or a sweep does not remove the stepping.
- Fix: gmin divided by 3 a step instead of 10 (option gminfactor=3): 8 182 iterations for the
  corner run's 20 readings against 14 848, 24 against 38 s; 2, 3 and 5 gave 8 239, 8 182 and
  9 716. The readings of one corner, the two AVDD and three DVDD variants included, now share one
  ngspice run (alter of the supplies), and the cathodic readings at TRIM 8 and at the chosen code
  are taken from the sweep of the 16 codes instead of being repeated. A tt run now takes 31
  CPU-seconds alone; `signoff sim signoff/sprig_bridge.toml trim --corner tt,ss_cold,ss_hot,ff_hot -j 8`
  took 51.7 CPU-minutes for its 84 runs, eight at once (was 75 for 81 six at once), and printed
  the same figures to the last digit in all 80 runs that the clean-clone CI of commit 8861e07 made.
  Compliance at ss_cold stays 0.431 %.

## F34. Where a pulse run's time points go
- Seen: `capacitive` at tt, nominal (the deck that `signoff sim signoff/sprig_bridge.toml pulse
  --corner tt --samples 0` wrote at commit d24ad5e, run alone with `rusage all` and the time vector
  written): 18 517 accepted and 4 428 rejected time points, 66 340 Newton iterations, 252 s, of
  which 205 s loading the devices (~3.1 ms an iteration for ~675 MOS instances), 26 s factoring and
  9 s solving.
- Where: every clock cycle costs ~83 points while nothing else moves (~9 700 of the run): ~26 at
  the rising edge and ~28 at the falling edge within 5 ns (the 2 ns ramp's two breakpoints, after
  each of which the step restarts near 5 ps), and ~18 at the 50 ns largest step. The comparator's
  eight strobes before BELOW cost ~440 points each (~3 500; steps of 14 ps median through the
  StrongARM's regeneration and reset). Power-up, the armed cycle, the phase edges and the handover
  take most of the rest.
- Tried, none kept: (1) itl4 30 instead of 10: the same points to the last one, so the rejections
  are truncation-error ones, not failed Newton solves. (2) The clock as a smooth logistic edge of
  the same 2 ns with no breakpoints (a B source): 20 212 points and 7 134 rejections, more. (3) The
  KLU solver: 18 545 points, 75 059 iterations, 242 s (factoring 20 s instead of 26), about the
  same. The stated tolerances (chgtol 1e-16 above all, which sets the step in the strobes and at
  the clock edges) were not touched.
- Not fixed: a pulse run costs ~4.2 CPU-minutes alone on this machine and more when eight run at
  once; row pulse_cost stays on the open list. The levers left are in the circuit: fewer strobes
  (a narrower near gate, which moves the comparator's latency and offset rows) and fewer
  breakpoints at the clock's edges.

## F35. Two pulse samples stop in the isolbox's diodes
- Seen: the clean-clone CI of commit 30c8fc5 (F31's and F32's cells). `capacitive` at tt, samples
  2 and 6, stopped with "timestep too small" in the diodes of the isolbox on sb_dac's Y, at 98.43
  and 98.31 us, while the comparator strobes. All 49 pulse runs of the CI of commit b6dd61c had
  finished; the draws of every sample moved with the two circuit changes.
- Cause, in part: the same fragility as F24's at trtol 7. Both samples run through alone with
  trtol 2 (net charge 0.0448 / 0.0446 %) and 4 (0.0445 / 0.0440 %), so the stop depends on where
  trtol 3 happens to place the steps near the well's junctions, not on the circuit's behaviour.
- Not fixed: choosing a trtol that suits this set of draws would only move the stop to other
  samples. Row net_charge stands on the open list for the two samples; the isolbox placed on Y at
  the top level (sb_dac_isolbox, a tool item) is where a lasting fix must start.
- Since F43 (CLK without the driver's resistance, the same draws) both samples finish, and so did
  all 40 net_charge samples of the clean-clone CI of commit 35ada11 (stopped on purpose once they
  had: tt 0.0438-0.0455 %, samples 2 and 6 0.0445 %; ss_cold 0.0433-0.0465; ss_hot 0.0458-0.0478;
  ff_hot 0.0334-0.0390). The steps moved, not the fragility: the row left the open list because
  nothing fails under it, and a stop may come back with any change that moves the steps near the
  well's junctions.
- It came back twice: a 20 fF MIM on the guard's xb, a node that does not move in a pulse run,
  stopped three of the twelve runs at ff_hot in a clean-clone CI (F27, attempt 4), and sb_bridge's
  extracted layout in place of its schematic stopped ff_hot sample 6 (`signoff sim
  signoff/sprig_bridge.toml pulse --corner ff_hot`). The first of them, the nominal run rerun alone,
  stops where the comparator's near detector's output NO rises toward its inverter's threshold; with
  the KLU solver it ran through at ~50 % more time points (F27).
- A third form, with F45's sb_bias and the pulse bench still at TRIM 8: ff_hot sample 10 did not
  stop, but one accepted step of 3.1 ns (99.3194 to 99.3225 us) took BELOW and HANDOVER_OK high
  together, although HANDOVER_OK is armed only ~120 ns after BELOW. The sequencer handed over with
  ELA still on VSS and 0.41 V stored, and ELR went 0.422 V above AVDD (`signoff sim
  signoff/sprig_bridge.toml pulse --corner ff_hot`). The same run on the KLU solver, alone, gave
  BELOW at 33.32 us, the handover at 43.88 us and 0.032 V over the rail (26 701 time points against
  12 794), as the other samples do: the sparse solver's step, not the circuit. At TRIM 7, the
  trim procedure's code at typical for that circuit, the sample ran through with the default
  solver (BELOW 33.31 us, 0.033 V).
- With F45's sb_bias at TRIM 7, the clean-clone CI of commit cc0eefb stopped three of the 40
  net_charge runs: ff_hot samples 6 and 8 at 99.20 and 110.24 us (the isolbox's p-well diode on Y,
  near BELOW and at the handover) and ss_cold sample 1 at 97.32 us (the comparator's node runn).
  Rerun alone with `.options rshunt=1e12` (1 Tohm from every node to ground), all three ran through
  (net charge 0.0373 / 0.0427 / 0.0544 %, over-rail 0.031 / 0.037 / 0.019 V, handover at
  43.7-43.8 us), and six runs that had finished moved by at most 0.0010 % in net charge and 0.0013
  V over the rail (tt, ss_cold, ss_hot, ff_hot, tt code 1, tt sample 1). BELOW itself moved by up
  to 0.47 us between the two (ff_hot nominal 32.86 against 33.33 us, 13 259 against 17 556 points):
  which strobe first reads D below VSET depends on the steps, in either solver setting, and the
  V_LO stage after BELOW keeps the rows alike. In the clean-clone CI of commit 2b8fc51 (the pulse
  bench with rshunt) tt sample 2 then stopped at 98.69 us in the same isolbox diode, before that
  CI was stopped with 33 of its 52 pulse runs done: rshunt moved the stops too. It was taken out
  again with F45's sb_bias, and the cause of the stops is still not found.

## F36. no_handover set although HANDOVER_OK came in time
- Seen: the sequencer's testbench (`signoff sim signoff/sprig_bridge.toml seq_rtl --corner tt`,
  its first run) failed 160 of 3 193 624 checks, every one on `no_handover`: an anodic phase whose
  HANDOVER_OK came one or two cycles before its last cycle, and every anodic phase of pw 2 or 3,
  raised the flag although A_HI had closed at once through the asynchronous term.
- Cause: the state follows HANDOVER_OK through two flops, and the last anodic cycle is forced to
  the bridge before the second flop can take over, so the forced branch set the flag on its own.
  The flag is meant for a phase whose HANDOVER_OK never came (design review R21: a flag that
  reports a fault that is not there).
- Fix: the forced branch only notes that it forced the cycle. The flag is decided as BRIDGE ends,
  from every HANDOVER_OK sample up to the forced edge (a sticky copy of the first synchroniser
  stage), so it rises one cycle later than before and the pulse, electrode and seq benches read it
  0.5 us after BRIDGE. The synchroniser also takes HANDOVER_OK with BELOW, as the asynchronous
  term does, so a HANDOVER_OK without BELOW can never hand over from ELA on VSS. The testbench's
  model states the same rule; its run then gave 0 failures in 3 345 867 checks.

## F37. Icarus cannot read the sequencer's struct patterns
- Seen: Icarus Verilog 13 stops on `rtl/sb_seq.sv` at the packed-struct assignment pattern of the
  IDLE row.
- Fix: the testbench and the reset test simulate Yosys's `read_slang` elaboration of the RTL,
  written out as plain Verilog after `proc` (the front end that the flow synthesises from), still
  in Icarus with its four-state values, so an unknown output after reset shows as X.

## F38. Settings that the sequencer's flow needed
- A 140 um die was 100.9 % full and global placement stopped (GPL-0301): sb_seq maps to 536 cells
  and 8750 um2. The die is 190 um with a 150 um core.
- Detailed routing took 226 CPU-seconds at a placement density of 0.60. A site of padding and a
  density of 0.35 spread the cells and halve it (~105 CPU-seconds); two sites gained nothing.
- At a clock buffer distance of 100 um the root buffer drove 16 leaves, over Liberty's fanout
  limit of 8. 50 um keeps it within.
- `sta::max_fanout_violation_count` crashes openroad unless `report_check_types` has run first,
  and `drt::check_drc` run after `extract_parasitics` reported 3632 false violations (0 before),
  so benches/seq_flow_sta.tcl checks the layout before it extracts.
- `set_max_delay` to an output port subtracts the port's output delay (-980 ns of slack with the
  host's 200 ns budget). The commands, which nothing samples on an edge, have no external delay
  and a 10 ns bound from the clock instead.

## F39. The model's first block decks and integrator
- The comparator deck at ss_hot (blanking 280 ns) gave only two strobes before BELOW, and
  HANDOVER_OK came after the run's end. The ramp now starts at 350 ns and the run lasts 0.95 us.
- The mismatch deck with 16 sb_bias and the sb_dac copies in one matrix took 57 s for 99 Newton
  iterations. It is two decks now, the bias copies starting from the nominal operating point
  (.nodeset): 15 iterations.
- Sweeping CODE 0 to 63 took 14.6 s (about 5000 iterations). The group currents are read from the
  group cascodes' device currents during the D sweep instead.
- Pulse integration: on the open electrode one 0.5 us step carried V(Cdl) to 22 V, and applying the
  pads' charge steps apart from V(Cdl) sent it to -14 V; the step is now cut while V would move more
  than 20 mV, and each step is solved together with V(Cdl). On the shorted electrode the
  trapezoid rule for the charge through Rct (a 1 ps time constant) gave 38 nC a phase; the exact
  integral of the linearised step replaced it.
- The model's tests first used `pytest.approx` with its default absolute floor of 1e-12, under
  which charges and noise of 1e-13 to 1e-9 passed with a planted factor of two. They now compare
  with no absolute floor.

## F40. The datasheet table refused the comparator's offset row
- Seen: `make datasheet RUN=build/ci_a326191` on the sign-off folder of the clean-clone CI of
  commit a326191 stopped with "where 'tt, sigma of 10 samples' names no corner". A row with a
  statistic over samples (comp_offset) prints one value whose place names the corner and the
  statistic, a form that the generator had not been tried on (it was tried on `signoff sim`
  folders of single benches).
- Fix: doc/datasheet_data.py reads "CORNER, STATISTIC of N samples" for signoff's four statistics
  and refuses any other form; tests cover both.

## F41. The comparator's ten offset samples cost more than ten pulse runs
- Seen: in the clean-clone CI of commit a326191 the 14 runs of the comparator bench (four corners
  and ten mismatch samples at tt for row comp_offset) took ~151 CPU-minutes, ~10.8 a run: every
  sample ran the whole 8.45 us deck, of which ~6.6 us is armed and strobing (~270 accepted points
  a strobe at reltol 1e-5), though only the offset segment bears on the sampled row. The planted
  fault of R2 reran the same deck once more after the sign-off, ~11 minutes of wall time alone.
- Fix: two short decks with the comparator bench's circuit and electrode source, their segments
  taken from it unchanged in kind. benches/comp_offset.sp arms at 0.3 us and ramps D from VSET +
  14 mV to VSET - 14 mV at the same 10 mV/us, and stops at BELOW (ngspice's `stop when`); a trip
  outside the ramp leaves the trip's measurement empty and the run fails. Row comp_offset reads it.
  benches/comp_unarmed.sp is the bench's first microsecond (the three unarmed combinations with D
  40 mV below VSET); row comp_unarmed_tt, the one that the fault of R2 reruns, reads it, and row
  comp_unarmed still reads the whole bench at every corner. The comparator bench's own decks and
  rows are unchanged.
- Result: `signoff sim signoff/sprig_bridge.toml comp_offset --corner tt` (nominal and ten
  samples) took 30 CPU-minutes, eight at once, and gave sigma 2.917 mV, the same as the whole
  bench's 2.917 mV in that CI; each sample's trip moved by at most 0.2 mV, under one strobe's
  0.6 mV of ramp. `signoff sim ... comp_unarmed --corner tt` takes 13 CPU-seconds and gives 0
  strobes; with the fault of R2 applied to a copy it gives 1.

## F42. A trim run solves each reading from scratch; a DC sweep did not hold
- Seen: a trim run at ss_hot, nominal, took 55 CPU-seconds on this machine (`signoff sim
  signoff/sprig_bridge.toml trim --corner ss_hot --samples 0`): the typical reading, then the
  corner's 20 readings as 20 operating points, each started by dynamic gmin stepping (F30, F33).
  The 81 trim runs of the clean-clone CI of commit a326191 took ~76 CPU-minutes.
- Tried (commit 35ada11): one DC sweep over a setting index in place of the operating points, every
  command, code and supply source a piecewise-linear function of the index, constant over each
  setting, so that each point is the operating point of its setting solved from the point before.
  ngspice falls back to gmin stepping where Newton fails from there (7 of 20 points at ss_hot: the
  phase change and the trim codes where the segmented decode turns seven elements over). At ss_hot
  it gave the same readings to the six digits printed in 40 CPU-seconds, and the 81 trim runs of
  the clean-clone CI of commit f324f14 took ~46 CPU-minutes; but at tt samples 8 and 13 of that CI
  the fallback started from the previous point found no solution ("singular matrix" at a node of
  sb_dac, then gmin and source stepping failed), where an operating point from scratch finds one.
  Sweeping in quarter steps between settings, or allowing 200 iterations a point, had kept the
  same fallbacks at ss_hot.
- Not kept: benches/trimlib.py is back to one operating point from scratch for each reading.
  Running each failed reading again from scratch would keep most of the saving; not tried yet.

## F43. The clock's driver resistance cost a sixth of every idle cycle
- Seen: after F34 a pulse run still spent ~83 accepted points on each clock cycle in which nothing
  else moves (`capacitive`, tt, nominal: 835 points from 10 to 20 us, the run cut at 20 us with its
  time vector written; this and the runs below each alone or a few at once). Each of the clock's
  four breakpoints a cycle (start and end of each 2 ns ramp) restarts the step near 5 ps, where the
  kink in the waveform sets the truncation error, and doubling it back to the 50 ns largest step
  takes ~14 points; the bench's 2.8 kohm in series with CLK added an exponential tail after each
  ramp.
- Tried, in the same cut-down run: (1) CLK straight from the 2 ns ramp, no series resistance: 686
  points (-18 %). (2) With (1), 5 ns ramps: 616; 1 ns ramps: 722; 0.2 ns ramps with the resistance:
  more in the whole run (20 561 against 18 539 points). (3) The XSPICE delays (adc_bridge 5 ns
  instead of 0.5, d_cosim 5 ns, or the sequencer on a clock of its own): 822-834, no change. (4)
  A smooth periodic clock from a B source (logistic edges, 0.4 and 1 ns time constants, no
  breakpoints), with (1): 1015 and 977, more, as the logistic edge of F34.
- Kept: (1). CLK's only load in the macro is the guard's MIM (~35 fF), so behind 2.8 kohm its edge
  lagged the 2 ns ramp by ~0.1 ns (an RC estimate from the MIM's size, not simulated); no output can fight CLK, which is what the drivers' resistance
  is there to show. The whole tt run (`signoff sim signoff/sprig_bridge.toml pulse --corner tt
  --samples 0 --at load=2 --at code=63`) gave 16 891 points instead of 18 539 (-9 %) and the same
  figures: net charge 0.0437 % (0.0441), settling 0.702 / 0.716 / 0.702 %, power 0.491 mW, supply
  current 139.0 uA, over-rail 0.0210 V, handover 43.866 us (43.867). (2)'s 5 ns ramps on top gave
  16 492 points in the whole run (-2.4 % more) for a clock edge slower than the chip's: not kept.
- Where the rest goes (the same tt run): the comparator's ~9 strobes before the first BELOW take
  ~4 200 points (~470 each, within ~6 ns of each strobe's start), power-up and the armed cycle ~2 000,
  the handover and the phase ends ~1 700, and the ~117 idle cycles ~8 000 (~69 each).

## F44. The armed edge drove ~1.4 pC through the electrode, and the benches did not count it
- Seen: the pulse bench read V(Cdl) from CATH's start, after the armed cycle. Read from IDLE before
  START (4.5 us) to the end of PASSIVE's all-open cycle, `signoff sim signoff/sprig_bridge.toml
  pulse --corner tt --samples 0 --at code=1` (sb_bridge as at commit bfd7920) gave 1.85 % on
  `capacitive` at code 1 (1 % allowed), 3.20 % on `deep`, 0.39 % on `cortical`, 0.23 % on
  `resistive`, 1.32 % past compliance. A short run of the same deck (pw 3, gap 1) put the armed
  cycle alone at -1.39 pC on `capacitive` (-2.37 pC on `deep`); one phase at code 1 is 78 pC.
- Cause: at the armed edge A_HI and R_HI turn on together and R_LO opens within ~1 ns, but A_LO's
  gate falls only through the transmission gate, which conducts once RLON has risen, and XRAL's
  50 kohm. A_LO lets go ~1.5 ns after R_LO, so ELR rises first and up to ~0.9 mA crosses the
  electrode in the cathodic direction, whatever the code. The open electrode's ELR 0.19 V above
  AVDD at the armed edge (F26) had the same cause.
- Attempt 1, break-before-make in sb_bridge: LOFF = NOR(A_LO's gate, R_LO's gate) gates the HI
  switches' fast paths, and two PMOS keepers hold both HI gates at AVDD while either LO conducts,
  so both HI switches close on the same LOFF edge once both LO switches are open. The short run's
  armed cycle moved +0.03 pC (from -1.39), and ELA and ELR rose within 10 mV of each other. The full
  tt runs then showed ELR 48 mV below VSS at the armed edge (54 mV on `cortical` and `resistive`,
  over pulse_overrail's 0.05 V): ELR now floats from R_LO's turn-off until the HI switches close,
  and R_LO's turn-off kicked it down; before, R_HI had pulled ELR up at once.
- Attempt 2, kept: R_LO's gate through 10 kohm of rhigh (3 um), so it falls over ~3 ns and R_LO's
  channel returns most of its charge while it still conducts. R_LO alone on a pad and `capacitive`
  (a lone-device deck at tt): 79 mV below VSS with a 0.3 ns fall, 16 mV through 10 kohm. In the
  macro ELR now dips 19 mV at tt (21-22 mV on `cortical` and `resistive`).
- Result, `signoff sim signoff/sprig_bridge.toml pulse --corner tt --samples 0` and `--corner
  ss_cold,ss_hot,ff_hot --samples 0 --at load=2` on this change: net charge at code 1 0.067 / 0.123
  / 0.213 / 0.0075 % at tt / ss_cold / ss_hot / ff_hot; at full scale 0.045-0.058 % (counted from
  IDLE); over-rail 0.021 V at tt, 0.033 V at ff_hot; settling, supply current and handover as
  before. On the open electrode (`signoff sim signoff/sprig_bridge.toml electrode --corner tt
  --samples 0 --at load=5,6`) ELR stays 0.016 V above AVDD at the armed edge (0.189 V with the
  former bridge in the same bench). The R_LO resistor alone, without the interlock, leaves 0.53 %
  at code 1 at tt: it narrows A_LO's lag behind R_LO but does not remove it.
- Layout: the four NOR devices, two keepers and R_LO's gate resistor are drawn (30 devices and 16
  ports match, 5013 um2, was 23 and 4479 um2); DRC and LVS clean.
- The planted fault `bridge_hi_before_lo_off` takes both mends away (fast paths on AVDD, keepers
  off, R_LO's gate straight from its shifter): 2.00 % at code 1 at tt, and row
  `pulse_net_charge_code1_tt` fails with it.

## F45. The trim spans +-8.9 % with a wide base, and a segmented decode has no step margin
- Seen: the model bench's fit to sb_bias's trim table at tt gave a step of 1.186 % and a span of
  -8.90 / +8.90 % about the mid code (commit 638f0f1), against the specification's -10 / +10 %,
  while scripts/trimlaw.py assumed 1.325 % (design review R27). An operating point of sb_bias alone
  at tt showed why: a 2u/25u trim element carried 0.879 of the current that the 135u/25u base
  carried per 2u of width, at the same gate and nearly the same drain voltage. Drawn as 67.5 fingers
  of the element (m=67.5, a scratch run), the base carried 1.0001 of it: a width effect of the wide
  device, which the first cut's sizing by W/L did not see. The segmented decode (three segments of
  four elements above two binary bits) turned seven elements over at codes 3-4, 7-8 and 11-12, which
  at a 1.333 % mean step leaves 4 sigma of the largest step over the 1.4 % row (R34).
- Fix, in commit cc0eefb (not in the tree, see the last point): every device on the input diode's
  gate is 2u wide under a 1u/2u cascode finger. The 15 elements are 2u/50u (sigma(I)/I 0.54 % in the
  model bench's mismatch deck at tt, ~1 % at 2u/25u), switched by a thermometer decode of static
  DVDD gates on their cascode gates (each code adds one element). Base and input are 2u/25u fingers,
  two elements' worth each (1.000 of two elements to 0.3 % at tt, ss and ff from -40 to 125 C, a
  scratch run), 33 for the base's 66 elements and 38 plus one element for the input's 77. With 66
  against 15 the mean step is 1.361 % and TRIM 0 and 15 lie 10.2 % from the mid code, which leaves
  margin for 4 sigma on both the span and the step. The trim law's base is the straight-line fit to
  the simulated table (66.08, the model bench at tt).
- On the way: the same base and input drawn as 2u/50u fingers doubled the gate area on the input
  diode's gate (~15 800 um2). The bias then took ~5 us to settle after IREF, past the pulse bench's
  reset at 2 us, so sb_guard's latch stayed set and every ff_hot pulse run gave no pulse (`signoff
  sim signoff/sprig_bridge.toml pulse --corner ff_hot`). The 2u/25u fingers keep ~5200 um2 there
  (the first cut had ~8100), and the guard lets go at ~2 us at ff_hot.
- Result, `signoff sim signoff/sprig_bridge.toml trim --corner tt` (20 samples, the nominal run and
  IREF 8 % low and high): span 10.14-10.28 % on each side, largest step 1.365-1.385 % (mean 1.361 %,
  sigma 0.57 % of a step over the 300 steps, 1.392 % at 4 sigma), trim INL 0.008-0.027 %, trimmed
  error -0.68 to +0.63 %; codes 14 and 2 with IREF 8 % low and high, trimmed to +0.34 and +0.13 %.
  FS spread over DVDD 0.013-0.019 % (0.005 % before: the elements' drains now follow DVDD through
  their cascodes). The decode adds 72 MOS to the macro.
- With it the benches that run the whole macro (pulse, electrode, clock-loss, power-up) held TRIM 7,
  the procedure's code at typical for the nominal circuit (full scale 99.52 uA; 100.88 uA at TRIM
  8). The vset, comparator, DNL, output-resistance and noise benches stayed at TRIM 8, the reading
  code, the higher of the two currents.
- Not landed: the clean-clone CI of commit cc0eefb (this sb_bias, TRIM 7) ended SIGNOFF FAIL only
  because three of the 40 net_charge runs stopped with "timestep too small" (F35), 403 CPU-minutes
  and 58.6 minutes. Every other row was met and the five planted faults were caught: spans
  10.16-10.28 / 10.14-10.28 %, largest step 1.365-1.385 %, trim INL <= 0.027 %, trimmed error -0.80
  to +0.73 % over 20 samples at four corners, 0.134 / 0.341 % with IREF 8 % high / low, VSET margin
  153.8-160.3 mV (that CI's spec/values.csv). model_trim_inl read 0.318 % with its planted fault in
  a separate run (`signoff sim signoff/sprig_bridge.toml model --corner tt` on a patched copy). The
  DAC's mismatch draws moved with sb_bias's device count, and the stretch row dnl_stretch missed at
  0.442 LSB (4 of 20 samples over 0.25; dnl's 0.5 was met). With rshunt in the pulse bench another
  sample stopped (F35). The sb_bias of commit f27881b is back in the tree with its trim of +-8.9 %;
  commit cc0eefb holds the change, which waits for the pulse bench to run through at every sample.
  The rows trim_span_below and trim_span_above stay in the configuration and on the open list;
  fs_trimmed_iref is met with this tree's sb_bias (-1.07 / +0.96 % with IREF 8 % low / high, the
  law's assumed step against the circuit's).
