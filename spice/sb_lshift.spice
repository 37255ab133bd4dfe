* sb_lshift: DVDD -> AVDD level shifter of sprig-bridge (architecture, blocks; R4 of the design review).
* IN is DVDD logic; OUT follows IN at AVDD level, OUTB is its complement, both full swing and able to
* drive a bridge switch gate (~200 fF). Cross-coupled weak PMOS (Q, QB) flipped by wide NMOS
* pull-downs from IN and from its DVDD inverter INB. FEN_N low cuts both input pull-downs (connect
* FORCE_N); FLO high forces OUT low, FHI high forces OUT high, from AVDD alone (DVDD may be 0 V);
* the unused force pin is tied to VSS. No static path in any state: only leakage.
* OUT = buf(Q), OUTB = buf(QB): each output's slow edge (a weak PMOS pull-up) and the DVDD
* inverter's delay fall on opposite edges, which keeps rise and fall delays within ~20 %.
* Sizes and their numbers: scripts/size_lshift.py.
.subckt sb_lshift IN OUT OUTB FLO FHI FEN_N DVDD AVDD VSS
* input inverter on DVDD (hv devices: |Vgs| only 1.08 V at ss_cold)
XMIP INB IN DVDD DVDD sg13_hv_pmos w=2u l=0.5u      $ ~10 uA at Vsg 1.08 V (ss_cold): drives XMB (~15 fF) in ~1 ns
XMIN INB IN VSS VSS sg13_hv_nmos w=1u l=0.5u
* input pull-downs; FEN_N device on top so the input device keeps its whole DVDD gate drive
XMA NA IN VSS VSS sg13_hv_nmos w=6u l=0.5u          $ ~150 uA at Vgs 1.08 V ss_cold (overdrive ~0.3 V): ~4x the cross PMOS
XMAE QB FEN_N NA VSS sg13_hv_nmos w=4u l=0.5u       $ enable, gate at AVDD: ~400 ohm, ~60 mV at 150 uA (on the drain side)
XMB NB INB VSS VSS sg13_hv_nmos w=6u l=0.5u
XMBE Q FEN_N NB VSS sg13_hv_nmos w=4u l=0.5u
* cross-coupled PMOS, weak (L=1u) so that 0.3 V of input overdrive wins at every corner
XP1 QB Q AVDD AVDD sg13_hv_pmos w=0.5u l=1u         $ ~35 uA at Vsg 3.0 V: lifts the ~10 fF node in ~1 ns
XP2 Q QB AVDD AVDD sg13_hv_pmos w=0.5u l=1u
* force pull-downs, gates at AVDD level: win over the weak PMOS with DVDD absent
XFL Q FLO VSS VSS sg13_hv_nmos w=1u l=0.5u          $ ~400 uA at Vgs 3.0 V vs 35 uA: forced in < 1 ns
XFH QB FHI VSS VSS sg13_hv_nmos w=1u l=0.5u
* output buffers: small first stage keeps Q/QB light; strong NMOS lowers its threshold so the slow
* (weak PMOS) edge of Q/QB is caught early
XS1P X Q AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u      $ ~5 fF on Q
XS1N X Q VSS VSS sg13_hv_nmos w=1u l=0.5u
XS2P Y QB AVDD AVDD sg13_hv_pmos w=0.5u l=0.5u
XS2N Y QB VSS VSS sg13_hv_nmos w=1u l=0.5u
XO1P OUT X AVDD AVDD sg13_hv_pmos w=4u l=0.5u       $ 200 fF in ~1 ns each way at 3.0 V
XO1N OUT X VSS VSS sg13_hv_nmos w=2u l=0.5u
XO2P OUTB Y AVDD AVDD sg13_hv_pmos w=4u l=0.5u
XO2N OUTB Y VSS VSS sg13_hv_nmos w=2u l=0.5u
.ends
