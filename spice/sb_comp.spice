* sb_comp: BELOW detector of sprig-bridge (architecture, blocks and R2 of the design review).
* PMOS-input StrongARM behind a preamp, comparing D against VSET, strobed by a self-timed loop that runs
* only while armed = EN_H & RDAC_H & !DUMP_H (sensed at AVDD level) and only after a blanking delay
* (>= 20 ns at ff_hot); a decision D < VSET sets a set-only latch, cleared while EN_H is low;
* BELOW is the latch through one inverter on DVDD. All devices hv, all logic on AVDD except the
* output inverter. Not armed: no strobe, every node held by a gate, only leakage. Once BELOW is set
* the strobe stops, and HOK (the second output) reports D below V_LO after a settling delay.
* Near gate: while armed, a small continuous-time pair (~1.4 uA) lets the strobe run only while D is
* within ~20 mV above VSET (or below it). A regulated discharge spends tens of microseconds with D far
* above VSET; strobing there decides nothing, costs power and, in simulation, most of a pulse run's
* time points (design review R8): each strobe costs the macro's transient ~600 time points (F21). The
* StrongARM still makes every decision; the gate only starts it early enough: at the ~38 mV/us of the
* most capacitive load, ~0.5 us (~9 strobes) before D reaches VSET. Its own offset (4 sigma ~5 mV)
* moves that by a quarter.
* Strobe: CKN low = evaluate (tail on, resets off), CKN high = reset. Evaluate lasts while DL
* ramps from 0 V to the NMOS detector's threshold (~0.9 V, ~55 ns); reset lasts the slow pull-down
* of DRN (~1.5 ns, long enough to empty the StrongARM and DL). Sizes and their numbers:
* scripts/size_comp.py.
.subckt sb_comp D VSET VLO EN_H RDAC_H DUMP_H BELOW HOK DVDD AVDD VSS
* --- arming: ARMN = NAND3(EN_H, RDAC_H, !DUMP_H), low when armed (static AVDD logic, minimum size)
XDIP DMPN DUMP_H AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u   $ inverter for DUMP_H; drives two gates only
XDIN DMPN DUMP_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XAP1 ARMN EN_H AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u     $ any input off disarms at once (one PMOS, < 1 ns)
XAP2 ARMN RDAC_H AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XAP3 ARMN DMPN AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XAN1 ARMN DMPN A1 VSS sg13_hv_nmos w=1u l=0.5u          $ stack of three: 1u keeps the arming edge ~1 ns
XAN2 A1 RDAC_H A2 VSS sg13_hv_nmos w=1u l=0.5u
XAN3 A2 EN_H VSS VSS sg13_hv_nmos w=1u l=0.5u
* --- blanking: BLK charged by a long PMOS (current ~1.4 uA, nearly corner-free at full gate drive).
*     A strobe while the preamp's outputs still rise from 0 V decides on their unequal slew, not
*     on D: at 80 ns after arming a sample 12 mV above VSET fired BELOW (doc/failures.md, F18)
XBP BLK ARMN AVDD AVDD sg13_hv_pmos w=0.5u l=30u        $ ~1.4 uA into ~160 fF: ~190 ns (tt), long enough for the preamp to settle
XBN BLK ARMN VSS VSS sg13_hv_nmos w=1u l=0.5u           $ disarm empties BLK in < 1 ns: strobes stop at once
XBC BLK VSS cap_cmim w=10u l=10u                        $ 150 fF MIM: the preamp's outputs start from 0 V at arming and need ~150 ns
XB1P RUNN BLK AVDD AVDD sg13_hv_pmos w=0.5u l=1u        $ RUNN = NAND(BLK, NEAR, QB); L=1u limits the crowbar of the slow BLK ramp
XB1Q RUNN NEAR AVDD AVDD sg13_hv_pmos w=0.5u l=1u
XB1R RUNN QB AVDD AVDD sg13_hv_pmos w=0.5u l=1u         $ once BELOW is set, further strobes decide nothing: stop them
XB1N RUNN BLK B1 VSS sg13_hv_nmos w=0.5u l=1u
XB1M B1 NEAR B2 VSS sg13_hv_nmos w=0.5u l=1u
XB1S B2 QB VSS VSS sg13_hv_nmos w=0.5u l=1u
* --- near gate: PMOS pair with a 23:16 width ratio, so the two halves balance with D ~20 mV above VSET
XNT TN ARMN AVDD AVDD sg13_hv_pmos w=0.5u l=30u         $ tail ~1.4 uA, on only while armed (gate ARMN low)
XND NO D TN AVDD sg13_hv_pmos w=23u l=2u                $ D side 1.44x wider: takes the larger share until D is ~20 mV above VSET
XNV NV VSET TN AVDD sg13_hv_pmos w=16u l=2u             $ VSET side; 32-46 um2: sigma(dVt) ~1 mV
XNM1 NV NV VSS VSS sg13_hv_nmos w=2u l=8u               $ mirror load, 16 um2: ~0.6 mV at the input; NO high when the D side carries more
XNM2 NO NV VSS VSS sg13_hv_nmos w=2u l=8u
XNR NO ARMN VSS VSS sg13_hv_nmos w=0.5u l=0.5u          $ not armed: the tail is off, so NO is held low (no half-level on NON's inverter)
XNI1P NON NO AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u       $ two inverters square up NO into NEAR
XNI1N NON NO VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XNI2P NEAR NON AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XNI2N NEAR NON VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XB2P RUN RUNN AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u      $ RUN drives two gates of the DRN NAND
XB2N RUN RUNN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* --- strobe latch: CKN = INV(P) drives the StrongARM; P = weak INV(CKN) that the detectors overturn
XCP CKN P AVDD AVDD sg13_hv_pmos w=1u l=0.5u            $ CKN load ~45 fF: 0.5 ns edges; small keeps crowbar low
XCN CKN P VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XPP P CKN AVDD AVDD sg13_hv_pmos w=0.5u l=4u            $ holds P high in evaluate, ~10 uA: the DL detector wins at ~0.9 V
XPN P CKN VSS VSS sg13_hv_nmos w=0.5u l=2u              $ holds P low in reset; XRT (1u) overturns it
XPR P RUNN VSS VSS sg13_hv_nmos w=0.5u l=0.5u           $ not running: P low, CKN high (reset), nothing moves
* --- evaluate timer: DL ramps while CKN is low; the NMOS detector ends evaluate
XRL R1 VSS AVDD AVDD sg13_hv_pmos w=0.5u l=30u          $ current limiter ~1.4 uA at full drive (gate at VSS: no gate charge moves)
XRS DL CKN R1 AVDD sg13_hv_pmos w=0.5u l=0.5u           $ switch: ramp only while evaluating
XRN DL CKN VSS VSS sg13_hv_nmos w=2u l=0.5u             $ empties DL (~90 fF from 0.9 V) in ~0.3 ns, well inside the reset
XRC AVDD DL AVDD AVDD sg13_hv_pmos w=5u l=4u            $ ~90 fF: 0.9 V at 1.4 uA = ~55 ns evaluate (tt)
XDN P DL VSS VSS sg13_hv_nmos w=1u l=0.5u               $ detector: beats XPP near Vtn (~0.9 V); no other device sees the slow ramp
* --- reset timer and re-arm: DRN = NAND(RUN, CKN) with a slow pull-down; XRT lifts P to end the reset
XD3P DRN RUN AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XD4P DRN CKN AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u       $ DRN back high within ~0.3 ns of evaluate start
XD4N DRN CKN D3 VSS sg13_hv_nmos w=0.5u l=8u            $ slow fall (L=8u): reset ~1.5 ns with CKN at the rail
XD3N D3 RUN VSS VSS sg13_hv_nmos w=0.5u l=0.5u          $ RUN at the bottom: D3 stays at 0 while running
XRT P DRN AVDD AVDD sg13_hv_pmos w=1u l=0.5u            $ re-arm, ~4x XPN; also starts the first strobe when RUN rises
* --- preamp: keeps the StrongARM's kickback off D and VSET
* Each reset pulls the StrongARM's input-pair channels down by ~100 fC; on D (~1.3 pF behind the
* switch and Rs) that was a 60-70 mV dip lasting longer than the 1.5 ns reset, so the next decision
* saw D low. The StrongARM now reads the preamp's outputs, whose two sides are equal by construction.
XPT TP ARMN AVDD AVDD sg13_hv_pmos w=0.5u l=8u          $ tail ~4 uA, on only while armed
XP1 PD D TP AVDD sg13_hv_pmos w=16u l=2u                $ 32 um2 each: sigma(dVt) ~1.2 mV at the input (scripts/size_comp.py)
XP2 PV VSET TP AVDD sg13_hv_pmos w=16u l=2u
XPL1 PD PD VSS VSS sg13_hv_nmos w=4u l=8u               $ diode loads, Vov ~0.4 V, outputs near 0.9 V; 32 um2 each: the preamp alone ~1.4 mV sigma at the input (2.0 with 2u/4u)
XPL2 PV PV VSS VSS sg13_hv_nmos w=4u l=8u
XPC1 PD VSS cap_cmim w=10u l=10u                        $ 150 fF each: the StrongARM's tail edge kicked PD and PV by ~0.8 V
XPC2 PV VSS cap_cmim w=10u l=10u                        $ through its pair's gates; now ~0.06 V, and the preamp still settles in ~5 ns
* --- StrongARM, PMOS input; X nodes and outputs reset low while CKN is high
XMT T CKN AVDD AVDD sg13_hv_pmos w=1u l=2u              $ tail ~30 uA: input pair at ~1 uA/um, gm/Id ~7, gain ~11 over the latch offset
XM1 XD PV T AVDD sg13_hv_pmos w=4u l=1u                 $ PV on the D side: D low lifts PD, so XM2 carries less and OD rises
XM2 XV PD T AVDD sg13_hv_pmos w=4u l=1u                 $ 4 um2: its offset and kickback both divided by the preamp
XM3 OD OV XD AVDD sg13_hv_pmos w=2u l=1u                $ latch PMOS, 2 um2: ~4.5 mV before the preamp gain
XM4 OV OD XV AVDD sg13_hv_pmos w=2u l=1u
XM5 OD OV VSS VSS sg13_hv_nmos w=2u l=1u                $ latch NMOS, 2 um2: ~7 mV before the preamp gain
XM6 OV OD VSS VSS sg13_hv_nmos w=2u l=1u
XR1 XD CKN VSS VSS sg13_hv_nmos w=0.5u l=0.5u           $ resets: ~20 fF each emptied in < 0.3 ns
XR2 XV CKN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XR3 OD CKN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XR4 OV CKN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XI1P SETN OD AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u       $ OD high = D below VSET: SETN low sets the latch
XI1N SETN OD VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XI2P DUMMY OV AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u      $ equal load on OV with its Miller swing (a gate-only dummy left 1.8 mV offset)
XI2N DUMMY OV VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* --- set-only latch: Q = NAND(SETN, QB), QB = NAND(EN_H, Q); EN_H low forces QB high, Q low
XLP1 Q SETN AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XLP2 Q QB AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XLN1 Q SETN L1 VSS sg13_hv_nmos w=1u l=0.5u
XLN2 L1 QB VSS VSS sg13_hv_nmos w=1u l=0.5u
XLP3 QB EN_H AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u       $ asynchronous clear, < 1 ns
XLP4 QB Q AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XLN3 QB EN_H L2 VSS sg13_hv_nmos w=1u l=0.5u
XLN4 L2 Q VSS VSS sg13_hv_nmos w=1u l=0.5u
* --- DVDD output: BELOW = NOT QB; gate at AVDD level, PMOS off with its gate above DVDD
XOP BELOW QB DVDD DVDD sg13_hv_pmos w=2u l=0.5u         $ Vgs only -1.08 V at ss_cold: 2u gives ~10 uA, < 5 ns into 20 fF
XON BELOW QB VSS VSS sg13_hv_nmos w=1u l=0.5u           $ gate at AVDD: strong clear
* --- handover: once BELOW is set the sequencer has moved ELA from VSS to V_LO; after a settling
*     delay a continuous-time pair sets HOK while D is below V_LO + ~5 mV. With ELA on V_LO, A_HI
*     then lifts ELR no higher than AVDD + 5 mV + I*(R_VL + R_DAC - R_HI) in the steady state. The
*     5 mV (~5 sigma of the pair) lets an electrode that is fully discharged at a low code hand over
*     despite the pair's offset; 15 mV landed on ELR at every handover (doc/failures.md, F22). This
*     replaces a second clocked decision, which kept a load that cannot carry the current starved
*     for microseconds.
XHBP BLK2 QB AVDD AVDD sg13_hv_pmos w=0.5u l=30u        $ ~1.4 uA into ~110 fF: ~120 ns from BELOW to HOK armed (tt)
XHBN BLK2 QB VSS VSS sg13_hv_nmos w=1u l=0.5u           $ cleared with BELOW
XHBC BLK2 VSS cap_cmim w=8.2u l=8.2u                    $ 100 fF MIM: the settling delay, 10x the move of ELA to V_LO
XHT  TH QB AVDD AVDD sg13_hv_pmos w=0.5u l=30u          $ pair tail ~1.4 uA, only while BELOW is set
XHD  HO D TH AVDD sg13_hv_pmos w=17.6u l=2u            $ D side 1.1x wider: HO high while D < V_LO + ~5 mV, sigma(dVt) ~1 mV
XHV  HV VLO TH AVDD sg13_hv_pmos w=16u l=2u             $ V_LO side
XHM1 HV HV VSS VSS sg13_hv_nmos w=2u l=8u               $ mirror load, 16 um2: HO high when D is below V_LO
XHM2 HO HV VSS VSS sg13_hv_nmos w=2u l=8u
XHR  HO QB VSS VSS sg13_hv_nmos w=0.5u l=0.5u           $ not set: HO held low, no half level on the inverter
XHI1P HON HO AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XHI1N HON HO VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XHI2P LOW HON AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XHI2N LOW HON VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XHSP S2N BLK2 AVDD AVDD sg13_hv_pmos w=0.5u l=1u        $ S2N = NAND(BLK2, LOW); L=1u for the slow BLK2 ramp
XHSQ S2N LOW AVDD AVDD sg13_hv_pmos w=0.5u l=1u
XHSN S2N BLK2 H1 VSS sg13_hv_nmos w=0.5u l=1u
XHSM H1 LOW VSS VSS sg13_hv_nmos w=0.5u l=1u
* --- set-only latch 2: Q2 = NAND(S2N, Q2B), Q2B = NAND(EN_H, Q2)
XKP1 Q2 S2N AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XKP2 Q2 Q2B AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XKN1 Q2 S2N K1 VSS sg13_hv_nmos w=1u l=0.5u
XKN2 K1 Q2B VSS VSS sg13_hv_nmos w=1u l=0.5u
XKP3 Q2B EN_H AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XKP4 Q2B Q2 AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XKN3 Q2B EN_H K2 VSS sg13_hv_nmos w=1u l=0.5u
XKN4 K2 Q2 VSS VSS sg13_hv_nmos w=1u l=0.5u
XHOP HOK Q2B DVDD DVDD sg13_hv_pmos w=2u l=0.5u         $ as BELOW's output stage
XHON HOK Q2B VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends
