# sprig-bridge

sprig-bridge is transistor-level IP for IHP SG13G2: a single-channel biphasic current stimulator
macro for an implantable neural-stimulation chip. A 6-bit cascoded NMOS current DAC (100 uA full
scale, 4-bit gain trim of +-10 %) drives an H-bridge with 2.2 V of electrode compliance from a
3.0-3.6 V analog supply. The anodic phase starts with a regulated discharge of the charged
electrode into ground; a StrongARM comparator hands it over to the bridge when the DAC node falls to
its regulation voltage, so no driver node is pushed past a rail whatever the load capacitance.
A seven-state SystemVerilog sequencer runs it from a 1 MHz clock at 1.08-1.32 V.

```
 IREF 10uA ->[sb_bias]--VBN,VCN-->[sb_dac]--D--+-->[sb_bridge]--ELA (active)
                |  \--VSET, VLG--+   CODE[5:0]  |      |   |    \--ELR (return)
                |                +-->[sb_comp]<-+    gates (AVDD)   V_LO follower
                |                     | BELOW           ^
 DVDD, CLK -->[sb_guard]--FORCE_IDLE--+----------> [sb_lshift] x10 <-- commands (DVDD); CODE, TRIM direct
 CLK 1MHz, RST_N, START, CODE, TRIM, PW, GAP, PDIS, SDIS --> [sb_seq] (registers them at start)
```

| block | file | what it is |
|---|---|---|
| sb_bias | spice/sb_bias.spice | IREF mirror with a 15-element equal-step gain trim; VBN, VCN; VSET; V_LO's gate |
| sb_dac | spice/sb_dac.spice | 63 unit sinks in binary groups, each group cascoded and switched by its cascode gate |
| sb_bridge | spice/sb_bridge.spice | HI, LO, DAC switches per electrode; V_LO follower and VL switch on ELA; DUMP |
| sb_lshift | spice/sb_lshift.spice | cross-coupled DVDD-to-AVDD shifter with force-to-IDLE inputs |
| sb_comp | spice/sb_comp.spice | PMOS-input StrongARM, armed at AVDD level, self-timed strobe, set-only latch |
| sb_guard | spice/sb_guard.spice | forces IDLE while DVDD is absent or the clock has stopped |
| sprig_bridge | spice/sprig_bridge.spice | the top: instances and nets only |
| sb_seq | rtl/sb_seq.sv | the sequencer; rtl/sb_seq_cosim.sv wraps it for ngspice's d_cosim |

## Results

First-cut figures (schematic, no layout yet). Each names the run that made it. Every row of the
specification over all corners and mismatch samples is judged by `make check`; what it does not
meet yet is listed in `signoff/pending`. A whole `make check` has not been timed end to end yet.

| figure | value | limit | run |
|---|---|---|---|
| net charge per pulse pair, `capacitive`, full scale | 0.0070 % | <= 1 % (stretch 0.3 %) | A: `signoff sim signoff/sprig_bridge.toml pulse --corner tt --samples 0` on the final cells |
| net charge, `capacitive`, code 1 (forced last-cycle handover) | 0.36 % | <= 1 % | A, `at code=1` |
| current error 1 us after CATH start / anodic start / handover | 0.64 / 0.68 / 0.64 % | <= 5 % | A |
| supply power during a full-scale phase | 0.472 mW | <= 1 mW | A |
| largest excursion beyond a rail, `capacitive` / load driven past compliance | 0.046 / 0.046 V | <= 0.05 V | A; A `at load=4` |
| handover, `capacitive`, from the anodic phase's start | 46.2 us | (about 45 us planned) | A |
| electrode current 1 us before each phase's end | 99.31 / 99.36 uA | 100 uA set, TRIM 8 | A |
| accepted time points of a pulse run | 33 124 | <= 150 000 (design review R8) | A |
| net charge / settling / over-rail, `capacitive`, nominal ss_cold and ff_hot | 0.017 / 0.82 % / 0.038 V; 0.023 / 0.53 % / 0.054 V | 1 % / 5 % / (0.05 V at tt) | B: `signoff sim ... pulse --corner ss_cold` and `--corner ff_hot`, `--samples 0 --at load=2`, cells of commit 066e653 (before the guard's one-ramp watchdog) |
| full-scale error after trim, 20 samples x 4 corners | -0.79 ... +0.63 % | +-2 % | C: the trim bench of `make check` on a CI clone of commit 7dff5be (the run was stopped during the pulse benches) |
| full-scale error before trim (TRIM 8), same samples | -2.41 ... +0.58 % | reported | C |
| trim-code INL / largest step, same samples | 0.062 % / 1.26 % | 0.15 % / 1.4 % | C |
| full-scale spread over DVDD 1.08-1.32 V, 20 samples at tt | 0.0073 % | 0.5 % | C |
| current error with 2.2 V across the electrode, ss_cold | 0.80 % | <= 5 % | `signoff sim signoff/sprig_bridge.toml compliance --corner ss_cold`, commit 28ac549 |
| VSET above the 1 % dropout after offset and latency, nominal four corners | 122-184 mV | >= 60 mV | `signoff sim` of benches/vset.sp at each corner in a development configuration with the same sb_bias and sb_dac |
| comparator strobe period / blanking, tt, ss_cold, ss_hot, ff_hot | 57.7 / 72.1 / 88.2 / 51.3 ns; 46 / 55 / 70 / 44 ns | 100 ns; >= 20 ns | `signoff sim signoff/sprig_bridge.toml comp --corner X --samples 0`, commit 7dff5be |
| comparator offset sigma, 10 samples at tt | 2.13 mV | 3 mV | benches/comp.sp in a development configuration, sb_comp before its near gate |
| level shifter delay, ss_cold at DVDD 1.08 V | 2.54 / 3.06 ns | 20 ns | benches/lshift.sp in a development configuration |
| guard clock timeout / DVDD trip / power, four corners | 2.45-3.00 us / 0.93-1.02 V / 1.0-1.6 uW | 2-4 us / >= 0.9 V / 5 uW | `signoff sim signoff/sprig_bridge.toml guard --corner X --samples 0`, final cells |

`make typ` (cells of commit 066e653, before the guard's one-ramp watchdog):

| load | net charge % | over-rail V | handover us | I cath uA | I anod uA | no_handover |
|---|---|---|---|---|---|---|
| deep | 0.0832 | 0.0435 | 4.058 | 99.403 | 99.403 | 0 |
| cortical | 0.1072 | 0.0498 | 4.047 | 99.330 | 99.373 | 0 |
| capacitive | 0.0051 | 0.0463 | 46.210 | 99.310 | 99.364 | 0 |
| resistive | 5.0123 | 0.0502 | 4.046 | 99.368 | 99.369 | 0 |

The `resistive` load loses ~5 % of the anodic charge: its 2 V across Rs leaves no room for the
discharge path, BELOW fires at once, and the two synchronised steps of the discharge (ELA on VSS,
then on V_LO) take ~4 us before the bridge takes over (docs/failures.md, F13). The specification's
net-charge row is for the most capacitive load; this is still a defect to mend.

## Set-up and the two commands

On a fresh machine of this project's kind (IHP SG13G2 in `$PDK_ROOT`, ngspice 45, Verilator,
Python 3 with numpy):

    make typ      # the main job: one pulse pair at typical into each of the four electrode loads
    make check    # the test command (CI runs it): co-simulation library, the whole sign-off, the open list

`make check` needs the project's sign-off tool **`signoff`** on the PATH. It is the project's
sign-off: it runs the benches at every corner and mismatch sample and judges every row against the
locked limits. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that
failed is on the list in `signoff/pending`, which `make check` prints.

Other commands: `make tables` (gm/ID and switch tables of sg13_hv and sg13_lv at typical, then the
sizing scripts print the sizes used in `spice/`), `make cosim` (the sequencer's co-simulation
library), `make trim SEEDS=20` (the production trim on mismatch samples at every corner),
`make trim-code MEASURED=93.1e-6` (the trim code for one full-scale reading at TRIM = 8).

## Layout of the repository

`spice/` the blocks; `rtl/` the sequencer; `benches/` the benches (plain ngspice decks, and the
trim and compliance procedures as commands); `tests/cases/` the electrode loads and pad;
`tests/faults/` deliberate test bugs that the sign-off must catch; `signoff/` the configuration,
the locked limits and the open list; `scripts/` tables, sizing and the trim law; `docs/` the
review table and the design failures met.
