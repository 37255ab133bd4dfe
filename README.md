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

First-cut figures (schematic, no layout yet). Each names the run that made it; every row of the
specification over all corners and mismatch samples is judged by `make check`, whose open items
are listed in `signoff/pending`.

| figure | value | limit | run |
|---|---|---|---|
| net charge per pulse pair, `capacitive`, full scale | 0.0051 % | <= 1 % (stretch 0.3 %) | `signoff sim signoff/sprig_bridge.toml pulse --corner tt --samples 0`, commit 28ac549 |
| net charge, `capacitive`, code 1 (forced last-cycle handover) | 0.35 % | <= 1 % | same run, `at code=1` |
| current error 1 us after CATH start / anodic start / handover | 0.64 / 0.68 / 0.64 % | <= 5 % | same run |
| supply power during a full-scale phase | 0.531 mW | <= 1 mW | same run |
| largest excursion beyond a rail, `capacitive` / load driven past compliance | 0.046 / 0.046 V | <= 0.05 V | same run, `at load=4` for the second |
| handover, `capacitive`, from the anodic phase's start | 46.2 us | (about 45 us planned) | same run |
| electrode current 1 us before each phase's end | 99.31 / 99.36 uA | 100 uA set, TRIM 8 | same run |
| accepted time points of a pulse run | 46 437 | <= 150 000 (design review R8) | same run |
| full-scale error after trim, 20 samples x 4 corners | -0.79 ... +0.63 % | +-2 % | `make check` trim bench, commit 28ac549 (CI clone, trim finished; run stopped during pulse) |
| full-scale error before trim (TRIM 8), same samples | -2.41 ... +0.58 % | reported | same run |
| trim-code INL / largest step, same samples | 0.062 % / 1.26 % | 0.15 % / 1.4 % | same run |
| full-scale spread over DVDD 1.08-1.32 V, 20 samples at tt | 0.0073 % | 0.5 % | same run |
| current error with 2.2 V across the electrode, ss_cold | 0.80 % | <= 5 % | `signoff sim signoff/sprig_bridge.toml compliance --corner ss_cold`, commit 28ac549 |
| VSET above the 1 % dropout after offset and latency, nominal | 122-184 mV | >= 60 mV | `signoff sim ... vset --corner X` (tt, ss_cold, ss_hot, ff_hot), before commit 28ac549 with the same sb_bias and sb_dac sizes |
| comparator offset sigma, 10 samples at tt | 2.13 mV | 3 mV | benches/comp.sp through a development configuration with this sb_comp before its near gate |
| level shifter delay, ss_cold at DVDD 1.08 V | 2.54 / 3.06 ns | 20 ns | benches/lshift.sp, development configuration |
| guard clock timeout, four corners | 2.81-2.89 us | 2-4 us | benches/guard.sp, development configuration |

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
