# sprig-bridge

sprig-bridge is transistor-level IP for IHP SG13G2: a single-channel biphasic current stimulator
macro for an implantable neural-stimulation chip. A 6-bit cascoded NMOS current DAC (100 uA full
scale, 4-bit gain trim of +-10 %) drives an H-bridge with 2.2 V of electrode compliance from a
3.0-3.6 V analog supply. The anodic phase starts with a regulated discharge of the charged
electrode into ground; a comparator hands it over to the bridge once the electrode's stored voltage
is spent, so no driver node is pushed past a rail whatever the load capacitance. A seven-state
SystemVerilog sequencer, outside the macro, runs it from a 1 MHz clock at 1.08-1.32 V.

```
                        sprig_bridge (AVDD 3.0-3.6 V, DVDD 1.08-1.32 V)
            +----------------------------------------------------------------------+
 IREF 10uA -+->[sb_bias]--VBN,VCN-->[sb_dac]--D--+-->[sb_bridge]--+---------------+-- ELA
            |      |  \--VSET, VLG--+             |       ^   V_LO  \--------------+-- ELR
            |      |                +-->[sb_comp]-+-------+  (to sb_comp)          |
            |      |                     |  BELOW, HANDOVER_OK                     |
 CLK, DVDD -+->[sb_guard]--FORCE-->[sb_lshift] x10 --gates (AVDD)                  |
            +------------|----------------^--------------|-------------------------+
                 GUARD_N, CLK_FAULT    commands,      BELOW, HANDOVER_OK
                         v             CODE, TRIM        v
 CLK, RST_N, START ---> [sb_seq] (rtl/sb_seq.sv: standard cells on DVDD) <--------+
```

| block | file | what it is |
|---|---|---|
| sb_bias | spice/sb_bias.spice | IREF mirror with a 15-element equal-step gain trim and a low-voltage cascode PMOS mirror; VBN, VCN; VSET (2 pF, two unit sinks); V_LO's gate |
| sb_dac | spice/sb_dac.spice | 63 unit sinks in binary groups, each group cascoded and switched by its cascode gate, one shared output cascode in an isolated p-well; drawn, and simulated as extracted |
| sb_bridge | spice/sb_bridge.spice | HI, LO, DAC switches per electrode; V_LO follower and VL switch on ELA; DUMP; HI gates that turn off slowly over their last 0.7 V and turn on only once both LO gates are low (break-before-make); A_LO's gate through 50 kohm while R_LO is open and through 300 kohm once R_LO has been closed ~60 ns; R_LO's gate through 10 kohm |
| sb_lshift | spice/sb_lshift.spice | cross-coupled DVDD-to-AVDD shifter with force-to-IDLE inputs |
| sb_comp | spice/sb_comp.spice | preamp and StrongARM against VSET (BELOW), armed at AVDD level, blanked ~190 ns, self-timed strobe within ~20 mV of VSET only; a continuous-time pair against V_LO (HANDOVER_OK) |
| sb_guard | spice/sb_guard.spice | forces IDLE while DVDD is absent or the clock has stopped at either level for 2-4 us |
| sprig_bridge | spice/sprig_bridge.spice | the top: instances, nets, the isolbox of sb_dac's isolated p-well (which the extraction leaves out) and estimated wire loads |
| sb_seq | rtl/sb_seq.sv | the sequencer; rtl/sb_seq_cosim.sv wraps it for ngspice's d_cosim |

## Pins

| pin | direction | domain | connect to |
|---|---|---|---|
| AVDD, VSS | supply | 3.0-3.6 V, 0 V | analog supply; VSS is the DAC's source star |
| DVDD | supply | 1.08-1.32 V | the logic supply of sb_seq |
| IREF | in | ~1.4 V | 10 uA sunk into the pin from a reference |
| ELA, ELR | analog | 0 V to AVDD | active and return electrodes, through the pads |
| CLK | in | DVDD | the 1 MHz clock that also clocks sb_seq |
| RST_N | in | DVDD | the system reset; low clears a latched clock fault |
| A_HI ... DAC_EN (10 commands), CODE[5:0], TRIM[3:0] | in | DVDD | sb_seq's registered outputs |
| BELOW, HANDOVER_OK | out | DVDD | sb_seq's inputs of the same names (asynchronous) |
| GUARD_N | out | DVDD | ANDed into sb_seq's asynchronous reset: low while the macro forces IDLE |
| CLK_FAULT | out | DVDD | a stopped clock was seen; held until RST_N is low |

The sequence is the plan's: IDLE, one armed cycle that lifts both electrodes to AVDD, CATH, GAP,
then the anodic phase (DISCH and BRIDGE together), PASSIVE and SHORT. DISCH starts with ELA on VSS;
BELOW moves it to V_LO, and HANDOVER_OK (D below V_LO + ~5 mV, armed ~120 ns after BELOW) hands
over to the bridge at once. If HANDOVER_OK has not come by the anodic phase's last cycle, that cycle
is forced to the bridge and no_handover is set.

## Results

The integrator's datasheet, with the pins, the command sequence, the electrical characteristics over
the four corners, power, area, the noise estimate and the trim procedure, is `doc/datasheet.md`.

The macro's benches hold sb_dac as drawn and extracted (with the isolbox of its isolated p-well on
its Y pin, which the extraction leaves out) and the other blocks as schematics with estimated wire
loads. sb_bridge is drawn too, and its own rows are held on its extracted netlist (see Layout
below). Every row of the specification over all corners and mismatch samples is judged by `make
check`; its sign-off ended SIGNOFF PASS in the clean-clone CI of commit 06c1d16 (CI7, run below).
Since the rows on the trim's span came in (design review R27), it ends SIGNOFF OPEN (CI12): the
trim spans 8.8-9.0 % on each side of its mid code against the specification's 10 %, and both rows
stand in `signoff/pending` with the fix that waits there (doc/failures.md, F45), beside what the
rows do not cover yet. Most figures come from the
clean-clone CI of commit f3c0745 (CI3): CI7 ran the same circuit, and every row's figures other than
the power-up rows' came out as in CI3 (the datasheet's generated table). The others come from the
CIs of commits a326191 (CI) and f324f14 (CI2); each other figure names its run. Net charge is
counted from IDLE before START to the end of PASSIVE's all-open cycle, so the armed edge is in it
(F44).

| figure | value | limit | run |
|---|---|---|---|
| net charge per pulse pair, `capacitive`, full scale, tt nominal | 0.053 % | <= 1 % (stretch 0.3 %) | CI3 |
| net charge, `capacitive`, 10 samples at tt / ss_cold / ss_hot / ff_hot | 0.052-0.054 / 0.054-0.056 / 0.057-0.058 / 0.041-0.045 % | <= 1 % | CI3 |
| net charge, `deep` / `cortical` / `resistive`, full scale, tt | 0.275 / 0.072 / 0.138 % | <= 1 % (R14) | CI3 |
| net charge, `capacitive`, code 1, tt / ss_cold / ss_hot / ff_hot | 0.067 / 0.123 / 0.213 / 0.0075 % (1.85 % at tt with the bridge before F44) | <= 1 % | CI3 |
| current error 1 us after CATH start / anodic start / handover, tt | 0.70 / 0.72 / 0.70 % | <= 5 % | CI3 |
| the same, all samples at the four corners, worst | 3.51 % | <= 5 % | CI3 |
| supply power during a full-scale phase, tt | 0.491 mW | <= 1 mW | CI3 |
| AVDD current by state: IDLE / armed / CATH / GAP / anodic, tt | 35.9 / 119.6 / 138.8 / 139.0 / 82.0 uA | <= 200 uA (R20) | CI3 |
| largest excursion past a rail, `capacitive`, tt / all samples at the four corners | 0.021 V (ELR above AVDD after the handover) / 0.036 V (ff_hot) | <= 0.05 V | CI3 |
| largest excursion past a rail, `deep` / `cortical` / `resistive` / past compliance, tt | 0.019 / 0.022 / 0.022 / 0.020 V | <= 0.05 V | CI3 |
| ELR above AVDD after the handover, `deep` / `cortical` / `capacitive` / `resistive`, tt | 0.010 / 0.0004 / 0.021 / 0.0002 V | <= 0.05 V | CI3 |
| handover from the anodic phase's start, `capacitive` / the other three loads | 43.9 / 0.30 us | | CI3 |
| accepted time points of a pulse run, `capacitive` at tt / all 52 runs | 17 001 / 12 879-18 435 (18 539 at tt before F43) | <= 150 000 (R8) | CI3 |
| comparator latency, tt / ss_cold, ss_hot, ff_hot | 70.6 / 77.3-111.0 ns | <= 150 ns | CI3 |
| comparator blanking, four corners | 161-280 ns | >= 20 ns (R2) | CI3 |
| BELOW to HANDOVER_OK, four corners | 109-191 ns | 50-300 ns | CI3 |
| comparator offset, sigma over 10 samples, tt | 2.46 mV from the offset bench (2.92 mV over the ten draws before F44's seven devices moved them, F41; 2.34 mV over 30 samples; 3.24 / 2.91 mV over 10 / 30 before F32's larger preamp loads) | <= 3 mV | CI3, CI2, O |
| DAC output resistance at full scale, D 0.8-2.5 V, four corners | 1515-2287 Mohm | >= 50 Mohm (R16) | CI3 |
| untrimmed DNL, 20 samples | <= 0.211 LSB | <= 0.5 LSB (stretch 0.25) | CI3 |
| VSET above the DAC's dropout, 10 samples | 149.4-156.2 mV | >= 60 mV (R3) | CI3 |
| full-scale error after trim, 20 samples x four corners | -0.73 ... +0.59 % | +-2 % | CI3 |
| trim span below / above the mid code (TRIM 0 and 15 against the mean of 7 and 8), 20 samples, tt | 8.83-8.95 / 8.83-8.96 %: missed | >= 10 % (R27) | CI12 |
| full-scale error after trim with IREF 8 % low / high, tt | -1.07 / +0.96 % (codes 15 and 3) | +-2 % (R27) | CI12, S2 |
| current error with 2.2 V across the electrode, ss_cold | 0.43 % | <= 5 % | CI3 |
| guard clock timeout (stopped high / low), four corners | 2.65-3.23 us | 2-4 us | CI3 |
| guard DVDD trip / release, four corners | 0.932-1.023 / 0.965-1.057 V | >= 0.9 / <= 1.08 V | CI3 |
| power-up with DVDD absent, 20 samples, tt: over-rail / double layer / charge left | <= 2.1 uV / <= 0.0098 mV / <= 0.0017 pC over all 20 samples (the bench on the KLU solver; before, sample 10 stopped at the guard's release, F27) | 0.05 V / 1 mV / 1 pC (R4) | CI7 |
| clock stopped high / low in CATH, high / low in the discharge, tt: to the IDLE row | 2.75 / 2.97 / 2.76 / 2.94 us | 2-4 us (R7) | CI3 |
| the same four cases: largest excursion past a rail | 0.020 / 0.020 / 0.034 / 0.032 V (0.055 V, D below VSS, before F31's fix) | <= 0.05 V | CI3 |
| shorted electrode, current error in both phases, tt | 0.66 % | <= 5 % | E |
| open electrode, largest excursion past a rail, tt | 0.213 V (D below VSS as BRIDGE ends; ELR 0.016 V above AVDD at the armed edge, 0.189 V before F44): missed | <= 0.05 V (R22) | E |
| load past compliance, code 16, pw 200, 3.0 V, tt: over-rail / charge left | 0.024 V / 1016 pC | <= 0.05 V (C2) | S |
| net charge with 5 ohm between the DAC's star and sb_bias's ground, tt | 0.0442 % (0.0444 % without) | moves < 0.02 % (R12) | M |

Runs:
- CI: the clean-clone `.ci/run` of commit a326191 on this 8-core machine with an empty HOME
  (`make check`; figures read from its run logs and `spec/values.csv` in
  `build/signoff/sprig_bridge/`). It ended SIGNOFF OPEN (exit 0; every miss on the open list, the
  four planted faults caught) in 117.7 minutes and 849 CPU-minutes of user time (2.6 of system
  time), far over the plan's 45 minutes and 200 CPU-minutes. Earlier clean-clone runs took 33.5 to
  91.7 minutes on this machine, whose speed varies a great deal between runs: the `capacitive`
  pulse run at tt alone took 9.9 CPU-minutes right after this CI, 11.1 on the day of the next one,
  against 4.2 for the same load at commit d24ad5e (F34). Rows marked CI2 come from the later run
  below; the other rows were not compared with it.
- CI2: the clean-clone `.ci/run` of commit f324f14 (the same set-up), with the cost changes of F41
  and F43 and the DC sweep of F42. It ended SIGNOFF FAIL: the trim bench's DC sweep found no
  solution at tt samples 8 and 13, so rows fs_trimmed, trim_inl, trim_step and fs_dvdd had no value
  there; every other row was as the open list says (power-up samples 4, 10 and 13 stop), net_charge
  was met at all 40 samples, and its cost is in CI cost below. The sweep is taken back in the commit
  after it (F42), whose own clean-clone CI has not been run: the trim bench there is the one that
  every earlier CI ran. CI2 took 110.2 minutes and 760 CPU-minutes of user time (2.4 of system
  time): the sign-off's rows 95.7 minutes, the four planted faults (all caught) 13.5 minutes while
  the trim bench ran again beside them, the rest set-up and the two drawn blocks' sign-offs.
- CI3: the clean-clone `.ci/run` of commit f3c0745 (the same set-up; F44's bridge and the net
  charge counted from IDLE). It ended SIGNOFF OPEN (exit 0): spec 60 of 66, the six power-up rows
  on the open list (sample 10 stops), all 40 net_charge samples and every other row met, the five
  planted faults caught, sb_bridge and sb_dac SIGNOFF PASS. It took 46.4 minutes and 330
  CPU-minutes of user time (1.2 of system time): the sign-off's rows 41.4 minutes, the faults 4.4
  minutes. The machine ran ~2.5 times faster than for CI2: a pulse run took 4.2 minutes on average
  against 10.7. The clean-clone CIs of commits 6a25e65 and 807fe57 (documents and comments only)
  ended as CI3 did.
- CI7: the clean-clone `.ci/run` of commit 06c1d16 (the same set-up; the power-up bench on the KLU
  solver). It ended SIGNOFF PASS (exit 0): spec 66 of 66, all 20 power-up samples met, every other
  row's figures as in CI3, the five planted faults caught (222 s), sb_bridge and sb_dac SIGNOFF PASS. It
  took 46.3 minutes and 339 CPU-minutes of user time (1.1 of system time). `make datasheet
  RUN=build/ci_06c1d16` made the datasheet's table from its sign-off folder, copied there. CI6, of
  a tree with a 20 fF MIM in sb_guard in place of the solver change (not kept), met every power-up
  row but stopped three pulse runs at ff_hot (F27, F35).
- CI10: the clean-clone `.ci/run` of commit cc0eefb (the same set-up; F45's sb_bias, a trim of
  +-10.2 % on a thermometer decode, and the macro's benches at TRIM 7). It ended SIGNOFF FAIL:
  spec 68 of 69, three of the 40 net_charge runs stopped with "timestep too small" (F35); every
  other row was met, the trim rows included, and the five planted faults were caught. It took
  58.6 minutes and 403 CPU-minutes of user time, with other simulations beside it. CI11, of commit
  2b8fc51 (the pulse bench with rshunt), was stopped after 33 of its 52 pulse runs, one of which
  had stopped (F35). Neither change is in the tree (doc/failures.md, F45).
- CI12: the clean-clone `.ci/run` of commit e871ae8 (the same set-up; CI9's circuit and benches,
  and the trim bench's span figures and IREF offsets). It ended SIGNOFF OPEN (exit 0): spec 67 of
  69, the two span rows missed and on the open list, every other row's figures as in CI7 (the
  datasheet's generated table), the five planted faults caught (287 s), sb_bridge and sb_dac
  SIGNOFF PASS. It took 52.1 minutes and 377 CPU-minutes of user time (1.3 of system time).
  `make datasheet RUN=build/ci_e871ae8` made the datasheet's table from its sign-off folder.
- S2: `signoff sim signoff/sprig_bridge.toml trim --corner tt` on the tree of commit e871ae8.
- E: `signoff sim signoff/sprig_bridge.toml electrode --corner tt --samples 0 --at load=5,6` with
  F44's bridge (the tree of commit f3c0745).
- S: `signoff sim signoff/sprig_bridge.toml electrode --corner tt --samples 0` with `--at load=5`,
  `--at load=6` and `--at load=4 --at code=16 --at pw=200 --at vdd=3.0` on the branch that brought
  F26's fix (sb_dac schematic, trtol 7).
- M: `make star` at commit af6dd99's cells (sb_dac extracted, sb_bridge before F26's fix).
- G: `make layout` (layout/core.py, then `signoff run signoff/sb_bridge.toml` and
  `signoff/sb_dac.toml`) on the branch that drew sb_dac.
- O: `signoff sim signoff/sprig_bridge.toml comp` at tt with `--samples 10` and with `--samples 20
  --seed 2`, and at the other three corners with `--samples 0`, with F32's larger preamp loads
  (commit e7b3ebe); the figures before it from `--samples 30` at commit 008c3ea.
- G2: `make layout` at commit c378be0 (sb_dac with the cascode-gate pull-downs of F31).

## CI cost

The plan gives CI 200 CPU-minutes (design review R30, R33), so that a two-core machine finishes
within CI's 120 minutes. It is far from that: CI needs this machine's 8 cores. CI3 took 330
CPU-minutes (46 minutes) on a fast day, CI7 339 (46 minutes), CI12 377 (52 minutes, the same circuit
with two more trim runs), CI2 760 (110 minutes) on a slow one;
on two cores, CI7's work alone would take ~170 minutes. The table gives each bench's budget toward
the 200 and its cost in each run: the sum of its runs' times, eight at once (each run is one ngspice
thread, so its time is close to its CPU time). Three rounds of attempts on the pulse run, the bulk
of it, are in `doc/failures.md` (F24, F34, F43); the comparator's samples (F41) and the trim
readings (F42, taken back) are the others. What is left is in the circuit: ~680 MOS instances at
~3.6 Newton iterations for each of ~17 000 time points a pulse run, the clock's ~117 idle cycles and
the comparator's strobes taking most of the points (F43).

| bench | runs in CI3 | budget, CPU-minutes | CI2, minutes | CI3, minutes | CI7, minutes | CI12, minutes |
|---|---|---|---|---|---|---|
| pulse (44 locked runs, 8 of the project's, and the faults of R1 and F44 after the sign-off; CI2 ran 49 and one fault) | 52 + 2 | 100 (2 a run) | 525 (10.7 a run) + ~11 | 218 (4.2 a run) + ~9 | 215 (4.1 a run) | 239 (4.6 a run) |
| trim | 81 | 34 (0.4 a run) | 46 (0.57 a run with the DC sweep of F42, since taken back) | 44 (0.54 a run, readings from scratch) | not counted | not counted |
| comp, comp_offset, comp_unarmed (and the fault of R2) | 4 + 10 + 1 + 1 | 20 | 45 + 47 + 0.3 | 14.5 + 15.4 + 0.1 | 14.8 + 15.3 + 0.1 | 16.5 + 18.1 + 0.1 |
| powerup | 20 | 15 | 34 | 13.3 | 30.0 (KLU, F27) | 33.7 (KLU) |
| guard, clockloss | 4 + 4 | 8 | 17 + 16 | 5.4 + 5.9 | 5.5 + 6.6 | 6.3 + 6.9 |
| dnl, vset, rout, compliance, lshift, noise, model, seq, seq_rtl, seq_flow | 50 | 15 | 24 | 9.3 | 5.5 for dnl, vset, rout, lshift, noise, seq; the rest not counted | 5.9 for dnl, vset, rout, lshift, noise, seq; the rest not counted |
| set-up (co-simulation library, unit tests, layout, sb_bridge and sb_dac sign-off) and the other three faults | | 8 | ~6 | ~4 | | |
| total | | 200 | 760 (user time of the whole `.ci/run`) | 330 | 339 | 377 |

CI7's and CI12's columns are each deck bench's run folders, from the deck's writing to its log's last line, eight
at once; the command benches (trim, compliance, model, seq_rtl, seq_flow) and the faults were not
counted there.

## Model

`model/` is a Python model of the macro, one module a block (bias and trim law, DAC, bridge and
discharge, comparator, sequencer timing, electrode, noise). Every parameter comes from a simulation
of one block at the same corner, and `model/README.md` gives the equations. The bench `model` runs
those block simulations at each corner of the sign-off, fits the parameters and compares the
model's full-scale current in each phase with the transistors' (bias, DAC, bridge and shifters at
DC, read as the trim procedure reads them). The model takes the procedure's trim code, and its own
fitted law must pick the same code from its own reading. The planted fault
`model_trim_element_long` draws one trim element at twice its length: the model's trim table then
loses its linearity and row `model_trim_inl` fails.

| figure | value | limit | run |
|---|---|---|---|
| model's full-scale current against the transistors', each phase, tt / ss_cold / ss_hot / ff_hot | 0.0008 / 0.0006 / 0.0001 / 0.0010 % | <= 1 % | CI |
| the model's own trim code against the procedure's, four corners | 0 | 0 (R11) | CI |
| trim step and span fitted to sb_bias's table, tt | 1.186 %, -8.90 / +8.90 % | | CI |
| a unit's / the reference's / a trim element's sigma(I)/I, mismatch decks at tt | 1.73 / 0.49 / 1.04 % | unit <= 1.5 % (plan) | CI |
| one pair into `capacitive`, model, tt: net charge, handover | -0.046 %, 43.8 us | | CI |
| current noise density of full scale at 1 kHz, tt (estimate) | 88 pA/rtHz | | CI |
| charge noise of a phase / of a pair's net charge, tt (estimate) | 0.53 / 0.29 pC rms | | CI |

`make model LOAD=deep` runs the bench at tt for the parameters, then the model over 10 000 pulse
pairs at 1000 pairs a second into the load, 10 000 mismatch draws of the DAC for the DNL, and the
trim procedure on each draw. It prints a short table and writes `build/model/LOAD.png`; `LOAD` is
any load of `tests/cases/loads.spice` (deep, cortical, capacitive, resistive, overdriven, open,
shorted). On `deep` (commit c524415, 57 s) it gave:

| figure (model, tt, `deep`) | value |
|---|---|
| net charge a pulse pair, first pair / mean over 10 000 / largest | 0.351 / 0.351 / 0.374 % of 5.026 nC |
| charge noise of the net charge a pair (estimate) | 0.290 pC rms |
| V(Cdl) left at START after the passive discharge, last / largest | 11.8 / 12.4 uV |
| handover from the anodic phase's start | 0.304 us |
| dies within row `dnl` (0.5 LSB) / `dnl_stretch` (0.25 LSB), 10 000 draws | 99.96 / 92.53 % (median 0.128 LSB) |
| untrimmed full scale, sigma over the draws | 0.890 % |
| dies within `fs_trimmed` after the procedure at tt | 100 % (-0.932 ... +0.821 %) |
| dies whose code the model's own fitted law would change | 8.98 % |

The model loses more charge than the transistors on a load that starves the DAC in the discharge
(`deep`: 0.351 % against the pulse bench's 0.283 %), because it leaves out the switches' gate
kicks, the armed edge's skew and the comparator's kickback on VSET; on `capacitive` the two agree
(model -0.046 %, transistors 0.044 % as a magnitude).

The noise figures are `.noise` estimates of the bias and DAC at one operating point, because
ngspice has no periodic noise analysis. The bench `noise` also shows that the kit's poly resistors
and fully-on hv switches in the path make their thermal noise (rows `noise_*`).

## Sequencer

`rtl/sb_seq.sv` has a self-checking testbench (`benches/seq_rtl/sb_seq_tb.sv`) with its own model
of the sequence table. It checks every output after each clock edge, after every input change and
just before each edge, flags an output that changes twice in one time step, and checks that both
phases of every pair run the registered code and pw. Forty directed cases (START and configuration
changes while busy, pw 0 to 3, gap 0, BELOW and HANDOVER_OK early, late, glitching and never, reset
in every state) are followed by 200 random pulses from each of three fixed seeds. A reset test in
Icarus (`benches/seq_rtl/sb_seq_reset_tb.sv`) fails on any X or Z output after reset. Both simulate
Yosys's `read_slang` elaboration of the RTL, because Icarus cannot read its struct patterns (F37).

`flow/flow.sh` takes sb_seq through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 with the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5 % derate, and the bench `seq_flow`
times the routed design at each corner in its own OpenROAD session.

| figure | value | limit | run |
|---|---|---|---|
| testbench checks / failures | 3 345 867 / 0 | 0 failures | CI |
| outputs unknown after reset (Icarus) | 0 | 0 | CI |
| setup slack, slow / fast corner, 5 % derate | 8.44 / 9.27 ns | >= 0 | CI |
| hold slack, slow / fast corner, 5 % derate | 0.270 / 0.046 ns | >= 0 | CI |
| routing DRC, antenna, placement and electrical violations | 0 | 0 | CI |
| cells after synthesis, their area | 637, 8596 um2 (10 758 um2 placed with the clock tree, 190 x 190 um die) | | CI |

The planted logic fault `seq_below_term_in_bridge` leaves BELOW's hold on A_VL enabled through
BRIDGE; the testbench fails it.

## Layout

`layout/core.py` draws sb_bridge and sb_dac into `build/layout/` (never committed). The devices
are the kit's PCells, drawn by KLayout's Python module; the script assembles, ties and routes them
with gdstk. `make layout` then runs `signoff run signoff/sb_bridge.toml`, which checks the GDS with
the kit's KLayout DRC deck, matches it against `spice/sb_bridge.spice` (Magic and netgen), extracts
it and simulates the extracted netlist in `benches/switch.sp` at the four corners. sb_dac follows
with `signoff/sb_dac.toml` and `benches/dac_unit.sp`. The target fails when any of these fails.
From a clean build folder it takes 24 s (37 CPU-seconds) on two cores.

![sb_bridge layout](doc/sb_bridge_layout.png)

The NMOS switches, the V_LO follower and its standby sinks stand in one row, each in its own
substrate ring. Above them, A_HI, DUMP and R_HI share one NWell and its ring, with the slow-gate
NMOS and rhigh of each HI switch mirrored on either side, then A_LO's two gate resistors, RLON's
resistor and, in a small NWell ring at the right end, the PMOS halves of R_LO's inverter, A_LO's
transmission gate and the break-before-make NOR, and the HI gates' two keepers, then R_LO's gate
resistor; the NMOS halves and RLON's gate capacitor end the lower row.
Every device terminal rises on Metal2 into a channel of Metal3 tracks, and the nets used in more
than one channel are joined on Metal4 at the left edge, where every port is labelled on its Metal3
track. An inner net's track (AHG, RHG, ALG, ALM) spans its own risers only, because ALG drawn from the
left edge beside ALO coupled 7 fF past its 50 kohm (1.8 fF now, 9.4 fF of wiring on ALG in all). The
HI gates' rhigh, XRAS and XRLD are eight straight segments of 13.75 um in series and XRAL is two of 7.5 um
(Design failures met on the way, F25).

| figure | value | limit | run |
|---|---|---|---|
| area, 114.6 x 43.8 um | 5013 um2 | | CI3 |
| DRC (kit deck), LVS | no violation, 30 devices and 16 ports match | | CI3 |
| wiring capacitance, extracted | 367 fF | | CI3 |
| A_DAC, R_DAC on-resistance at 100 uA, four corners, extracted | 171-265 ohm | <= 1 kohm | CI3 |
| A_HI, R_HI on-resistance at 100 uA, four corners, extracted | 255-434 ohm | <= 1 kohm | CI3 |
| A_VL on-resistance at 100 uA, four corners, extracted | 157-234 ohm | <= 1 kohm | CI3 |

The planted layout fault `lay_ahi_gate_on_shifter` (A_HI's gate drawn on AHI_B) is caught by LVS.

![sb_dac layout](doc/sb_dac_layout.png)

In sb_dac the 63 units form a 4 x 16 array inside a ring of 44 dummy units (gate, source and drain
on VSS), with one more dummy in the array's spare place. One quarter of the array is laid out by
hand and the other three are its mirror images, so every group's centroid is the array's centre
except the single unit's, which sits half a place off it. Neighbouring rows are rotated against
each other, so that their drains leave at opposite ends of their cells and share a channel; every
group but the single unit has half its units in each orientation. Each group's sources run on their own Metal3 tracks and one Metal4 strap at the left edge down to the
VSS pin's track, where the six straps land within 5 um of each other (the star of design review
R12). The dummies and tie rings reach the same track on a separate strap. The six group cascodes
stand in one row above the array. XK and XKR share a p-well isolated by nBuLay under an NWell ring on AVDD,
with R_D (32 straight rppd segments of 22.625 um) on its left, and the VG2 branch's replica unit,
its cascode, the enable devices and the PMOS mirror on its right.
The CODE inverters, the cascode-gate selects and their pull-downs for the disabled DAC form the top
rows, each PMOS group in its own well (DVDD, VCNE).

| figure | value | limit | run |
|---|---|---|---|
| area, 139.0 x 159.5 um | 22 175 um2 | | G2 |
| DRC (kit deck), LVS | no violation, 108 devices and 15 ports match (dummies dropped) | | G2, CI |
| wiring capacitance, extracted | 1515 fF | | G2 |
| full-scale current at D = 1.0 V from ideal bias at Iu, four corners, extracted | 99.990-99.993 uA | 99.21-100.79 uA | G2 |
| output resistance, D from 1.0 to 3.0 V, four corners, extracted | 1.75-2.75 Gohm | | G |

The planted layout fault `lay_dac_unit_gate_on_vss` (one group-5 unit's gate drawn on VSS) is caught
by LVS.

## Set-up and the two commands

On a fresh machine of this project's kind (IHP SG13G2 in `$PDK_ROOT`, ngspice 45, Verilator,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy,
pytest, matplotlib, gdstk and KLayout's Python module; `.ci/run` installs the Python packages):

    make typ      # the main job: a pulse pair at typical into each of the four loads, full scale and code 1
    make check    # the test command (CI runs it): the measurement code's tests, the netlists'
                  # name check, the co-simulation library, make layout, the whole sign-off,
                  # the open list

`make check` needs the project's sign-off tool **`signoff`** on the PATH. It is the project's
sign-off: it runs the benches at every corner and mismatch sample and judges every row against the
locked limits. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that
failed is on the list in `signoff/pending`, which `make check` prints.

`make typ` prints what it runs and each run as it finishes, then every figure against its limit
with PASS or FAIL; its exit status is non-zero when the sign-off command fails or a figure misses.

Other commands: `make tables` (gm/ID and switch tables of sg13_hv and sg13_lv at typical, then the
sizing scripts print the sizes used in `spice/`), `make cosim` (the sequencer's co-simulation
library), `make trim SEEDS=20` (the production trim on mismatch samples at every corner),
`make trim-code MEASURED=93.1e-6` (the trim code for one full-scale reading at TRIM = 8; a reading
outside the trim range, a non-number or an empty value is refused), `make errors` (the error
cases that CI leaves out for their time: the open and shorted electrodes, the load past
compliance as the review wrote it), `make star` (the pulse with 5 ohm between the
DAC's source star and sb_bias's ground, design review R12), `make layout` (the drawn blocks and their
sign-off, below), `make layout-png` (the layout plots in `doc/`), `make model LOAD=deep` (the
model over long pulse trains, below), `make seq-rtl` (the sequencer's testbench and reset test),
`make flow` (the sequencer through the OpenROAD flow), `make plots` (the datasheet's plots) and
`make datasheet RUN=build/signoff/sprig_bridge` (the datasheet's table from a sign-off run).

## Layout of the repository

`spice/` the blocks; `layout/` the layout script and its plot; `rtl/` the sequencer; `flow/` its
OpenROAD flow; `model/` the Python model; `benches/` the benches (plain ngspice decks, the trim,
compliance and model procedures as commands, the sequencer's testbench); `scripts/` tables, sizing,
the trim law, the netlist name check and `make typ`'s summary; `tests/unit/` the measurement code's tests; `tests/cases/` the
electrode loads, the pad, the name check's cases and the R12 case; `tests/faults/` deliberate test bugs that the
sign-off must catch; `signoff/` the configuration, the locked limits and the open list; `doc/` the
datasheet with its plots and their generators, the design review table and the design failures met.
