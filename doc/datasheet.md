# sprig-bridge datasheet

sprig-bridge is a single-channel biphasic current stimulator macro for an implantable
neural-stimulation chip in IHP SG13G2. A 6-bit cascoded NMOS current DAC sinks up to 100 uA
through an H-bridge, with 2.2 V of electrode compliance from a 3.0 V analog supply. Each pulse pair
is cathodic first. The anodic phase begins with a regulated discharge: the DAC draws its current
through the charged electrode into ground, and a comparator hands the phase over to the bridge only
once the charge stored on the electrode is spent. No electrode or DAC node is then pushed past a
rail, whatever the load capacitance. A 4-bit gain trim sets full scale once on the tester. The
seven-state sequencer sb_seq (SystemVerilog, sg13g2_stdcell on DVDD) sits outside the macro and
runs it from a 1 MHz clock.

## Block diagram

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
 CLK, RST_N, START ---> [sb_seq] (standard cells on DVDD) <-----------------------+
```

| block | function |
|---|---|
| sb_bias | mirrors IREF into the DAC's unit gate (VBN) and cascode gate (VCN) through a 15-element gain trim; makes VSET (the comparator's threshold) from a replica unit and cascode, and the gate of the V_LO follower |
| sb_dac | 63 cascoded unit sinks in binary groups 1 to 32, each group switched by its cascode gate, one shared output cascode in an isolated p-well |
| sb_bridge | HI (PMOS to AVDD), LO (NMOS to VSS) and DAC (NMOS to D) switches on each electrode, the V_LO follower and its switch on ELA, and DUMP, which parks D between phases |
| sb_comp | preamplifier and StrongARM latch comparing D with VSET (BELOW), armed at AVDD level and blanked after arming; a continuous-time pair comparing D with V_LO (HANDOVER_OK) |
| sb_lshift | one cross-coupled DVDD-to-AVDD level shifter per command, forced to the IDLE row by sb_guard |
| sb_guard | forces the IDLE row while DVDD is absent or no clock edge has come for 2 to 4 us, and latches the clock fault until RST_N |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| AVDD | supply | 3.0-3.6 V | analog supply |
| VSS | supply | 0 V | ground; the DAC's source star joins it at the pin |
| DVDD | supply | 1.08-1.32 V | logic supply of the shifters' inputs, the comparator's outputs and sb_seq |
| IREF | input | AVDD | 10 uA reference current sunk into the pin (the pin sits near 1.4 V) |
| ELA | analog | AVDD | active electrode, through its pad |
| ELR | analog | AVDD | return electrode, through its pad |
| CLK | input | DVDD | 1 MHz clock, shared with sb_seq and watched by sb_guard |
| RST_N | input | DVDD | system reset, active low; clears a latched clock fault |
| A_HI, A_LO, A_VL, A_DAC | input | DVDD | the active electrode's switches: to AVDD, to VSS, to V_LO, to the DAC |
| R_HI, R_LO, R_DAC | input | DVDD | the return electrode's switches: to AVDD, to VSS, to the DAC |
| DUMP | input | DVDD | parks D while no DAC switch is closed |
| COMP_EN | input | DVDD | arms the comparator in the discharge |
| DAC_EN | input | DVDD | enables the DAC's bias |
| CODE[5:0] | input | DVDD | amplitude code, full scale at 63 |
| TRIM[3:0] | input | DVDD | gain trim code, 0 to 15 |
| BELOW | output | DVDD | D has fallen below VSET while armed; cleared by COMP_EN low |
| HANDOVER_OK | output | DVDD | D is below V_LO after BELOW: the bridge may take over |
| GUARD_N | output | DVDD | low while the macro forces the IDLE row; must be ANDed into sb_seq's reset |
| CLK_FAULT | output | DVDD | the clock stopped; held until RST_N is low |

Every command, CODE and TRIM input is driven by sb_seq's registers. BELOW and HANDOVER_OK are
asynchronous inputs of sb_seq.

## Operation

A pulse pair starts when sb_seq samples START high in IDLE with a non-zero pulse width. It then
registers the amplitude code, the trim code and the four counts (pw, gap, pdis, sdis, in clock
cycles) and holds them until it is back in IDLE. A change of any of them while busy is ignored and
sets `cfg_err`, and so does a START with pw = 0, which starts nothing.

| state | cycles | A_HI | A_LO | A_VL | A_DAC | R_HI | R_LO | R_DAC | DUMP | COMP_EN | DAC_EN |
|---|---|---|---|---|---|---|---|---|---|---|---|
| IDLE | | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| IDLE, armed | 1 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 1 | 0 | 1 |
| CATH | pw | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 1 |
| GAP | gap | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 1 |
| DISCH, until BELOW | | 0 | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 1 | 1 |
| DISCH, after BELOW | until HANDOVER_OK | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 1 | 1 |
| BRIDGE | rest of pw | 1 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 1 |
| PASSIVE | 1, then pdis | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| SHORT | sdis | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 0 |

- The armed cycle lifts both electrodes to AVDD together, so the cathodic phase starts with the
  active pad already charged. sb_bridge closes the HI switches only once both LO switches are open,
  so no current crosses the electrode at the armed edge.
- The anodic phase (DISCH and BRIDGE together) lasts pw cycles from its start. DISCH starts with ELA
  on VSS. BELOW moves ELA to V_LO (VSET plus about 100 mV) within gate delays, and HANDOVER_OK then
  closes A_HI at once. A load that cannot carry the current through the discharge is handed over
  within a few hundred nanoseconds.
- Both asynchronous terms hold until sb_seq's registered state has followed through its two-flop
  synchroniser, so no command glitches at the handover.
- If HANDOVER_OK has not come by the anodic phase's last cycle, that cycle is forced to the bridge
  and `no_handover` is set as the phase ends. It holds until the next accepted START.
- PASSIVE opens every switch for one cycle, then closes R_LO for pdis cycles. SHORT closes both LO
  switches for sdis cycles.

With the bench timing (pw 50, gap 10, pdis 5, sdis 5 at 1 MHz) a pulse pair takes 122 clock
cycles (122 us) from the START edge to IDLE.

sb_guard forces the IDLE row and holds sb_seq in reset through GUARD_N while DVDD is absent
(it trips at 0.93 to 1.02 V over the corners) and once no clock edge has come for 2 to 4 us. After
a clock fault the macro stays in IDLE until RST_N is pulsed low.

## Electrical characteristics

The table below is generated from the sign-off folder of the clean-clone CI of commit 06c1d16
(copied to `build/ci_06c1d16` before `make datasheet RUN=build/ci_06c1d16`), whose sign-off ended
SIGNOFF PASS. Each figure is the minimum, typical (tt) and maximum over the corners that its row is
run at, and over the mismatch samples where the row has them. The netlist column is signoff's:
"schematic" means that at least one block of the bench is simulated from its schematic; sb_dac is
the extracted layout in every bench that holds it, sb_bridge its schematic (the open list in
`signoff/pending` says why). What the rows do not cover yet stands on that list. The corners are:

| corner | MOS | AVDD | DVDD | temperature | R, C |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.20 V | 27 C | typical |
| ss_cold | slow | 3.0 V | 1.08 V | 0 C | worst |
| ss_hot | slow | 3.0 V | 1.08 V | 85 C | worst |
| ff_hot | fast | 3.6 V | 1.32 V | 85 C | best |

<!-- BEGIN table generated by doc/datasheet_data.py; edits inside are overwritten -->

Generated by `doc/datasheet_data.py` from the signoff out folder `build/ci_e871ae8` (`build/ci_e871ae8/spec/values.csv`, `build/ci_e871ae8/spec/table.md`). Min and Max are the extremes of every value a row has (corners, mismatch samples, swept conditions); Typ is the median of its tt values, the lower of the middle two for an even count. Limit, Netlist and Sign-off are as signoff printed them.

| Parameter | Min | Typ (tt) | Max | Unit | Limit | Over | Netlist | Sign-off |
|---|---|---|---|---|---|---|---|---|
| Full-scale phase current after trim, error from 100 uA, each phase | -0.7255 | 0.104 | 0.589 | % | at least -2, at most 2 | tt, ss_cold, ss_hot, ff_hot; 20 samples; 89 values | schematic | met on the schematic |
| Full-scale phase current before trim, error from 100 uA (reported) | -1.7755 | -0.8276 | 0.254 | % | no limit | tt; 20 samples; 22 values | schematic | measured on the schematic (stretch) |
| Net charge per pulse pair into the most capacitive load, before passive discharge, share of one phase's charge | 0.0405203 | 0.0526741 | 0.0583423 | % | at most 1 | tt, ss_cold, ss_hot, ff_hot; 10 samples; 40 values | schematic | met on the schematic |
| Net charge per pulse pair into the most capacitive load (stretch) | 0.0405203 | 0.0526741 | 0.0583423 | % | at most 0.3 | tt, ss_cold, ss_hot, ff_hot; 10 samples; 40 values | schematic | met on the schematic (stretch) |
| Full-scale current error with 2.2 V across the electrode, each phase | 0.431 |  | 0.431 | % | at most 5 | ss_cold; 1 value | schematic | met on the schematic |
| Full-scale current error 1 us after each phase starts and 1 us after the handover | 0.54394 | 0.70222 | 0.79722 | % | at most 5 | tt, ss_cold, ss_hot, ff_hot; 12 values | schematic | met on the schematic |
| Untrimmed DNL over all codes | 0.0287348 | 0.104744 | 0.210864 | LSB | at most 0.5 | tt; 20 samples; 20 values | schematic | met on the schematic |
| Untrimmed DNL over all codes (stretch) | 0.0287348 | 0.104744 | 0.210864 | LSB | at most 0.25 | tt; 20 samples; 20 values | schematic | met on the schematic (stretch) |
| Supply power during a full-scale phase | 0.49103 | 0.49103 | 0.49103 | mW | at most 1 | tt; 1 value | schematic | met on the schematic |
| The Python model's phase current against the transistors', each phase | 0.0001 | 0.0008 | 0.001 | % | at most 1 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Checks of the sequencer's self-checking bench that failed | 0.0 | 0.0 | 0.0 |  | at most 0 | tt; 1 value | configured | met |
| Outputs unknown after reset in Icarus | 0.0 | 0.0 | 0.0 |  | at most 0 | tt; 1 value | configured | met |
| Setup slack of the routed sequencer, slow and fast corners, 5 % derate | 8.4401 | 8.4401 | 9.2715 | ns | at least 0 | tt; 2 values | configured | met |
| Hold slack of the routed sequencer, slow and fast corners, 5 % derate | 0.0464 | 0.0464 | 0.2697 | ns | at least 0 | tt; 2 values | configured | met |
| Routing and DRC violations of the routed sequencer | 0.0 | 0.0 | 0.0 |  | at most 0 | tt; 1 value | configured | met |
| Net charge per pulse pair into `capacitive`, full scale, typical (first-cut gate) | 0.0525932 | 0.0525932 | 0.0525932 | % | at most 1 | tt; 1 value | schematic | met on the schematic |
| Current error 1 us after each phase start and after the handover, typical (first-cut gate) | 0.7018 | 0.70222 | 0.71605 | % | at most 5 | tt; 3 values | schematic | met on the schematic |
| Largest excursion of ELA, ELR or D beyond AVDD or VSS during a pulse pair (design review R1, R15) | 0.0190483 | 0.0206962 | 0.0332079 | V | at most 0.05 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Over-rail at typical alone: the row that the planted fault of R1 must fail | 0.0206962 | 0.0206962 | 0.0206962 | V | at most 0.05 | tt; 1 value | schematic | met on the schematic |
| AVDD current averaged over each state of the pulse, IDLE, armed cycle and GAP included, the largest (design review R20) | 138.973 | 138.973 | 138.973 | uA | at most 200 | tt; 1 value | schematic | met on the schematic |
| The comparator hands over on a healthy electrode: no_handover stays 0 (design review R21) | 0.0 | 0.0 | 0.0 |  | at most 0 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Net charge per pulse pair into the deep, cortical and resistive loads, full scale (design review R14) | 0.0719008 | 0.138004 | 0.275472 | % | at most 1 | tt; load=0, load=1, load=3; 3 values | schematic | met on the schematic |
| Current error 1 us after each phase start and after the handover, deep, cortical and resistive loads (design review R14) | 0.55552 | 0.66143 | 0.68712 | % | at most 5 | tt; load=0, load=1, load=3; 9 values | schematic | met on the schematic |
| no_handover stays 0 on the deep, cortical and resistive loads (design review R21) | 0.0 | 0.0 | 0.0 |  | at most 0 | tt; load=0, load=1, load=3; 3 values | schematic | met on the schematic |
| VSET above the DAC's 1 % dropout after 4 sigma comparator offset and slew x latency (design review R3) | 149.354 | 152.096 | 156.223 | mV | at least 60 | tt; 10 samples; 10 values | schematic | met on the schematic |
| DAC output resistance at full scale, D from 0.8 to 2.5 V (design review R16) | 1515.35 | 2081.89 | 2287.17 | Mohm | at least 50 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Full-scale spread over AVDD 3.0 / 3.6 V with the trim code held, the trim mirror's cascodes saturated (design review R17) | 0.003 |  | 0.003 | % | at most 0.05 | ss_cold; 1 value | schematic | met on the schematic |
| Trim-code INL over TRIM 0..15 (design review R9) | 0.0084 | 0.0262 | 0.0595 | % | at most 0.15 | tt; 20 samples; 20 values | schematic | met on the schematic |
| Largest step between adjacent trim codes (design review R9) | 1.1943 | 1.2082 | 1.2548 | % | at most 1.4 | tt; 20 samples; 20 values | schematic | met on the schematic |
| Full scale at TRIM 0 below the mid-range full scale, the mean of TRIM 7 and 8 (design review R27, R34) | 8.8288 | 8.8995 | 8.9472 | % | at least 10 | tt; 20 samples; 20 values | schematic | missed on the schematic |
| Full scale at TRIM 15 above the mid-range full scale, the mean of TRIM 7 and 8 (design review R27, R34) | 8.8321 | 8.8952 | 8.9585 | % | at least 10 | tt; 20 samples; 20 values | schematic | missed on the schematic |
| Full-scale phase current after trim with the reference current 8 % low and 8 % high, error from 100 uA, each phase (design review R27) | -1.0741 | -1.0741 | 0.964 | % | at least -2, at most 2 | tt; iref_scale=0.92, iref_scale=1.08; 2 values | schematic | met on the schematic |
| Full-scale spread over DVDD 1.08 / 1.20 / 1.32 V with the trim code held (design review R10) | 0.004 | 0.005 | 0.007 | % | at most 0.5 | tt; 20 samples; 20 values | schematic | met on the schematic |
| Net charge per pulse pair into `capacitive` at code 1, from IDLE before START to the end of PASSIVE's all-open cycle, every corner (design review R5, second review case 1) | 0.00754812 | 0.0669574 | 0.213437 | % | at most 1 | tt, ss_cold, ss_hot, ff_hot; code=1; 4 values | schematic | met on the schematic |
| Net charge at code 1 at typical alone: the row that the planted armed-edge fault must fail | 0.0669574 | 0.0669574 | 0.0669574 | % | at most 1 | tt; code=1; 1 value | schematic | met on the schematic |
| Over-rail with a load driven past compliance (2 kohm + 1 nF at full scale; second review case 2, R15) | 0.0201285 | 0.0201285 | 0.0201285 | V | at most 0.05 | tt; load=4; 1 value | schematic | met on the schematic |
| AVDD up with DVDD absent, then DVDD and RST_N: largest excursion of ELA, ELR or D beyond a rail (design review R4) | 1.96367e-06 | 2.01086e-06 | 2.06794e-06 | V | at most 0.05 | tt; 20 samples; 20 values | schematic | met on the schematic |
| The bridge stays in the IDLE row through power-up: open switches' gate drive below 0.4 V from AVDD = 1 V, both LO gates within 0.3 V of AVDD from 2.5 V (design review R4) | 1.0 | 1.0 | 1.0 |  | at least 1 | tt; 20 samples; 20 values | schematic | met on the schematic |
| FORCE stays above 0.9 AVDD while DVDD is absent (design review R4) | 1.0 | 1.0 | 1.0 |  | at least 1 | tt; 20 samples; 20 values | schematic | met on the schematic |
| After DVDD and RST_N the guard lets go: FORCE low, GUARD_N high, CLK_FAULT low | 1.0 | 1.0 | 1.0 |  | at least 1 | tt; 20 samples; 20 values | schematic | met on the schematic |
| Largest double-layer voltage of `capacitive` through power-up (design review R4: under 1 mV) | 0.00251111 | 0.00465168 | 0.00977784 | mV | at most 1 | tt; 20 samples; 20 values | schematic | met on the schematic |
| Charge left on `capacitive` after power-up (design review R4: under 1 pC) | 6.42188e-05 | 0.000365791 | 0.00170294 | pC | at most 1 | tt; 20 samples; 20 values | schematic | met on the schematic |
| Clock stopped high or low in CATH and in the discharge: last edge to the bridge's IDLE row (design review R7; the guard's 2-4 us) | 2.75415 | 2.75579 | 2.97129 | us | at least 2, at most 4 | tt; stop=0, stop=1, stop=2, stop=3; 4 values | schematic | met on the schematic |
| After a stopped clock the bridge is in the IDLE row, CLK_FAULT is latched and the sequencer is held in IDLE (design review R7) | 1.0 | 1.0 | 1.0 |  | at least 1 | tt; stop=0, stop=1, stop=2, stop=3; 4 values | schematic | met on the schematic |
| Largest excursion of ELA, ELR or D beyond a rail with the clock stopped (design review R7) | 0.0201281 | 0.0201281 | 0.0343177 | V | at most 0.05 | tt; stop=0, stop=1, stop=2, stop=3; 4 values | schematic | met on the schematic |
| Charge the electrode takes after the clock stops: at most the guard's 4 us at full scale (design review R7) | 0.0 | 0.0 | 295.043 | pC | at most 400 | tt; stop=0, stop=1, stop=2, stop=3; 4 values | schematic | met on the schematic |
| Level shifter delay, DVDD 50 % in to AVDD 50 % out, each edge (architecture, Budgets: 20 ns at ss_cold, DVDD 1.08 V) | 1.78492 | 1.96094 | 2.97481 | ns | at most 20 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Level shifter delay, falling edge | 1.5036 | 1.89051 | 3.05922 | ns | at most 20 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Forced to its IDLE value with DVDD absent (design review R4) | 1.0 | 1.0 | 1.0 |  | at least 1 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Strobe period while armed (architecture, Budgets: at most 100 ns) | 51.2845 | 57.7154 | 88.2159 | ns | at most 100 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Strobes while not armed (none allowed) | 0.0 | 0.0 | 0.0 |  | at most 0 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Strobes while not armed, typical alone, the comparator bench's first microsecond on its own: the row that the planted fault of R2 must fail | 0.0 | 0.0 | 0.0 |  | at most 0 | tt; 1 value | schematic | met on the schematic |
| Blanking from arming to the first strobe (design review R2: at least 20 ns) | 161.397 | 176.869 | 279.58 | ns | at least 20 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| BELOW to HANDOVER_OK with D below V_LO: longer than the move of ELA to V_LO, short against the discharge (design review R14) | 108.954 | 120.403 | 191.148 | ns | at least 50, at most 300 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| No HANDOVER_OK while armed before BELOW | 0.0 | 0.0 | 0.0 |  | at most 0 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| No HANDOVER_OK after BELOW while D is above V_LO (the handover would lift ELR past AVDD) | 0.0 | 0.0 | 0.0 |  | at most 0 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Comparator input offset with VSET from sb_bias and D through the DAC, switch and Rs, sigma over mismatch samples (architecture, Budgets: 3 mV; design review R13) | 2.459933445260483 | 2.459933445260483 | 2.459933445260483 | mV | at most 3 | tt; sigma of 10 samples; 1 value | schematic | met on the schematic |
| Latency from D crossing VSET at 40 mV/us to BELOW, worst of six strobe phases, VSET from sb_bias (architecture, Budgets: 150 ns; design review R13) | 70.633 | 70.633 | 110.999 | ns | at most 150 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Clock watchdog: FORCE after the clock stops, high or low (architecture, Budgets: 2-4 us at every corner) | 2.65092 | 2.78938 | 3.23054 | us | at least 2, at most 4 | tt, ss_cold, ss_hot, ff_hot; 8 values | schematic | met on the schematic |
| DVDD at which FORCE rises on a falling DVDD (FORCE for every DVDD below 0.9 V) | 0.932155 | 0.973683 | 1.02288 | V | at least 0.9 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| DVDD at which FORCE falls on a rising DVDD (released in the working range from 1.08 V) | 0.96494 | 1.00741 | 1.05664 | V | at most 1.08 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| FORCE high through an AVDD ramp with DVDD absent, with and without VBN (design review R4) | 1.0 | 1.0 | 1.0 |  | at least 1 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| The clock fault stays latched after the clock resumes, until RST_N | 1.0 | 1.0 | 1.0 |  | at least 1 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Guard power with a 1 MHz clock (architecture, Budgets: 5 uW) | 1.13833 | 1.32045 | 1.69067 | uW | at most 5 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| Accepted time points at which a forbidden pair of commands is on together (two runs) | 0.0 | 0.0 | 0.0 |  | at most 0 | tt; 1 value | configured | met |
| Anodic phase length, DISCH start to BRIDGE end, at pw = 50 cycles of 1 us | 50.0 | 50.0 | 50.0 | us | at least 49.99, at most 50.01 | tt; 1 value | configured | met |
| With BELOW never rising the last anodic cycle is forced to the bridge and no_handover is set (second review case 1) | 1.0 | 1.0 | 1.0 |  | at least 1 | tt; 1 value | configured | met |
| The trim code that the model's own fitted law picks from its own typical reading, against the procedure's (design review R11: 0) | 0.0 | 0.0 | 0.0 |  | at most 0 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| INL of the model's trim table (sb_bias alone, every trim code) against its endpoint line, the budget of trim_inl (design review R9) | 0.0001 | 0.0001 | 0.0001 | % | at most 0.15 | tt; 1 value | schematic | met on the schematic |
| A lone rppd resistor's .noise against 4kTR: the kit's poly resistors in the bias make their thermal noise | 0.9999996526 | 1.000004247 | 1.000004247 |  | at least 0.9, at most 1.1 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| A fully-on hv NMOS switch at zero Vds, its .noise against 4kT/Ron: positive and thermal (the DAC's enable pass) | 1.0062731636 | 1.0062731636 | 1.0081259634 |  | at least 0.9, at most 1.1 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |
| A fully-on hv PMOS switch at zero Vds, its .noise against 4kT/Ron: positive and thermal (the DAC's cascode-gate selects) | 1.0032686762 | 1.0033728298 | 1.0041538306 |  | at least 0.9, at most 1.1 | tt, ss_cold, ss_hot, ff_hot; 4 values | schematic | met on the schematic |

<!-- END table generated by doc/datasheet_data.py -->

## Power and area

| figure | value | run |
|---|---|---|
| supply power during a full-scale phase, tt, 3.3 V (AVDD, DVDD and the reference) | 0.491 mW | CI |
| AVDD current in IDLE / the armed cycle / CATH / GAP / the anodic phase, tt | 35.9 / 119.6 / 138.8 / 139.0 / 82.0 uA | CI |
| guard power with a 1 MHz clock, four corners | 1.14-1.69 uW | CI |
| sb_dac, drawn | 139.0 x 159.5 um, 22 175 um2 | `make layout` |
| sb_bridge, drawn | 114.6 x 43.8 um, 5013 um2 | `make layout` |
| sb_seq, sg13g2_stdcell, placed and routed | 637 cells, 8596 um2 of cells, 10 758 um2 with the clock tree | CI of a326191 |

The stimulus itself takes 0.33 mW of the phase power at full scale; the rest is the bias, the V_LO
follower, the shifters and the guard. sb_bias, sb_comp, sb_guard and the level shifters are not
drawn yet, so the macro's area is not known. CI is the clean-clone CI of commit f3c0745; the placed-and-routed sb_seq is from that of commit a326191, whose sb_seq source f3c0745 keeps unchanged.

## Noise

The noise of the full-scale current is an estimate from `.noise` of the bias and DAC at one
operating point (CODE 63, TRIM 8, D at 1.0 V), because ngspice has no periodic noise analysis and
its devices are silent in a transient. The switching of the bridge and the comparator is left out.

| figure (estimate, tt) | value | run |
|---|---|---|
| current noise density at 1 kHz / 10 kHz | 87 / 35 pA/rtHz | CI of a326191, bench `noise` |
| rms current noise from 1 Hz to 10 kHz (the noise bandwidth of a 50 us phase) | 9.1 nA, 91 ppm of full scale | CI of a326191, bench `noise` |
| charge noise of one phase / of a pulse pair's net charge | 0.53 / 0.29 pC rms | CI of a326191, bench `model` |

The noise is mostly flicker noise below about 20 kHz. Over a pulse pair the
flicker noise slower than the pair cancels, so the net charge sees less of it than one phase does.
The reference current from IREF is taken as noiseless here; its own noise adds to the output,
multiplied by the mirror gain of about 10.5.

## Trim procedure

Full scale is trimmed once on the tester at typical conditions (3.3 V, 1.2 V, 27 C).

1. Run a cathodic phase at CODE 63 and TRIM 8 into a 10 kohm resistor, and read the current.
2. Take the trim code for that reading from the trim law (`make trim-code MEASURED=93.1e-6` prints
   it). A reading outside the trim range is refused, because no code can bring that part to
   100 uA.
3. Store the code in the chip's configuration and apply it as TRIM at every pulse. The code is held
   at every supply and temperature.

The trim law is linear in the code: each code adds one equal element of sb_bias's mirror, so
full scale at code k is the reading times (N + k) / (N + 8), with N the elements that are always
on. We design for a step of 1.33 % of full scale and a span of -10 % to +10 % about the mid code.
The circuit as it stands gives a step of 1.19 % and a span of -8.9 % to +8.9 % at typical, and
the law still assumes the designed step. Every mismatch sample is trimmed within the
specification's 2 % because the readings fall near the middle of the range (fs_trimmed in the
table above). The rows trim_span_below and trim_span_above hold the span against the
specification's 10 % on each side, and stand on the open list with the correction.

## Plots

One pulse pair into `capacitive` at typical, full scale, from the pulse bench. The cathodic
phase charges the electrode to about 2 V. The anodic phase first discharges it with ELA on VSS,
then on V_LO after BELOW, and HANDOVER_OK hands over to the bridge about 44 us into the phase.

![pulse pair](sb_pulse.png)

DNL of each code step over 20 mismatch samples at typical, TRIM 8, from the dnl bench (sb_dac
extracted). The largest steps are at the binary carries, 32 above all.

![DNL](sb_dnl.png)

Full scale against the trim code over 20 mismatch samples at typical, from the trim bench, with
the code that the trim law picks for each sample.

![trim transfer](sb_trim.png)

The drawn blocks, sb_dac (139.0 x 159.5 um) and sb_bridge (114.6 x 43.8 um).

![sb_dac layout](sb_dac_layout.png)

![sb_bridge layout](sb_bridge_layout.png)

Each plot names the run that made it. `make plots` runs the three benches and draws the first
three with `doc/plots.py`; `make layout-png` draws the layouts with `layout/plot.py`.
