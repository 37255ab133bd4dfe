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

RESULTS_TABLE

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
