# The sprig-bridge model

The model predicts the macro's phase current and pulse trains from equations whose every
parameter comes from a simulation of one block at the same corner. The bench `model`
(`benches/model.py`) runs those simulations through the sign-off command, fits the parameters and
compares the model's full-scale current in each phase with the transistors' (bias, DAC, bridge and
shifters at DC, read as the trim bench reads them). `make model LOAD=deep` then runs the model over
records too long for CI.

## Blocks and their simulations

| module | block simulation | parameters |
|---|---|---|
| `bias` | sb_bias alone, TRIM swept over 0..15 | reference current at each code, VBN, VCN, VSET, VLG; the trim law fitted to the table; which devices are trim elements |
| `dac` | sb_dac alone, gates held at sb_bias's VBN and VCN; D swept (10 mV steps below 0.6 V, 50 mV above) | full scale along D (the Vds axis, dropout included), each group's current from its cascode, leakage at CODE 0, capacitance at D |
| `bridge` | sb_bridge alone, one copy a switch at full scale | HI, DAC (along the electrode voltage), VL and LO switch resistances, V_LO at full scale and at standby, D under DUMP |
| `comparator` | sb_comp alone, armed, D falling through VSET at 20 mV/us through the capacitive load's Rs | offset, strobe period, blanking, strobe-to-BELOW delay, BELOW to HANDOVER_OK |
| `electrode` | the pad alone (AC at nine voltages) | pad capacitance and leakage; the Randles loads are read from `tests/cases/loads.spice` |
| `noise` | sb_bias and sb_dac, `.noise` from 0.1 Hz to 10 MHz | the density of the full-scale current (an estimate) |
| `mismatch` | 16 sb_bias and 4 sb_dac instances with the kit's mismatch models (tt only) | spread of a unit, of the reference current and of a trim element |
| `sequencer` | none: the counts of sb_seq | pw, gap, pdis, sdis in 1 us cycles |

The full scale in a phase is `I = Iref(code) * G(D)`, where `G` is the DAC's gain over its Vds
axis and D follows from AVDD, the HI switch, the load and the DAC switch. The model takes the trim
code that the production procedure picks from the transistors' typical reading. The fitted law
(each code adds one step; `base` steps always on) picks its own code from the model's typical
reading, and the bench prints the difference as `code_diff`. No constant of the law is taken from
`scripts/trimlaw.py`.

A pulse pair integrates V(Cdl) through each state of the sequence. In a phase the DAC current is
the solution of `u = D + I R` on the Vds axis, u being the voltage that the rail and V(Cdl) offer
through R (switches and Rs), so a load that cannot carry the current starves the DAC as on
silicon. BELOW comes at the first strobe after D crosses VSET plus offset, the handover once D is
below V_LO after the comparator's settling delay, and the last cycle forces it. At each step of
the switches the pads and D take or give charge through the electrode. After BRIDGE the pads
redistribute, PASSIVE and SHORT follow, and IDLE shorts the electrode until the next START.

Left out: the kick of gate overlap at the switch edges, the skew of the armed edge, leakage
at D, the comparator's own kickback on VSET (the block sees an ideal VSET), the 5 mV of the
HANDOVER_OK pair, and the noise's correlation from one pair to the next.

## Noise

ngspice has no periodic noise analysis, so every noise figure is a `.noise` estimate of the DAC at
one operating point. The charge of a phase is the current integrated over `pw`, so the model
weights the density with `|sin(pi f pw) / (pi f)|^2`, and the net charge with that times
`4 sin^2(pi f (pw + gap))`, under which the flicker noise slower than a pulse pair cancels. The
bench `noise` states the density at 1 and 10 kHz and the rms current from 1 Hz to 10 kHz (the noise
bandwidth of a 50 us phase). Before trusting the estimate we checked that the kit's devices in the
path make noise: a lone rppd and a lone rhigh give 4kTR to 1e-5, and a fully-on hv NMOS and PMOS
switch at zero Vds give 1.006 and 1.003 times 4kT/Ron, positive at every corner (rows `noise_*`).

## Results

`signoff sim signoff/sprig_bridge.toml model --corner tt` (and each other corner), commit 638f0f1:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| full scale, model / transistors, both phases | 100.511 / 100.512 uA | 100.431 / 100.432 uA | 100.701 / 100.701 uA | 100.673 / 100.674 uA |
| current_error_pct | 0.0008 | 0.0006 | 0.0001 | 0.0010 |
| code_diff | 0 | 0 | 0 | 0 |
| trim step, span | 1.186 %, -8.90/+8.90 % | 1.183 % | 1.210 % | 1.201 % |
| output resistance at full scale | 2082 Mohm | 2247 Mohm | 2287 Mohm | 1515 Mohm |
| comparator latency (a whole strobe period) | 64 ns | 80 ns | 97 ns | 57 ns |
| pair into `capacitive`: net charge, handover | -0.046 %, 43.8 us | -0.046 %, 43.8 us | -0.047 %, 43.5 us | -0.045 %, 43.8 us |
| charge noise of a phase / of the net charge (estimate) | 0.53 / 0.29 pC rms | 0.53 / 0.29 | 0.54 / 0.30 | 0.52 / 0.29 |

At tt the mismatch runs give a unit spread of 1.7 % (252 draws), 0.49 % on the
reference current and 1.0 % on a trim element.

`make model LOAD=deep` (10 000 pairs at 1000 a second, 10 000 dies, tt): net charge 0.351 % a
pair, 12 uV left on the double layer at each START, handover 0.30 us; 99.96 % of dies within the
DNL row and 92.5 % within its stretch (median 0.128 LSB); untrimmed full scale 0.89 % sigma, every
die trimmed within the row (-0.93 ... +0.82 %); the model's own law would change the code of 9 % of
dies. The pulse bench's transistors give 0.044 % on `capacitive` and 0.283 % on `deep`: the model
agrees on the capacitive load, and on loads that starve in the discharge (`deep`, `resistive`) it
loses more charge before BELOW than the transistors do.
