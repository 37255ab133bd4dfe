* sb_bridge: H-bridge of sprig-bridge, all sg13_hv.
* Per electrode: HI (PMOS to AVDD), LO (NMOS to VSS), DAC (NMOS to D). On ELA also VL (NMOS to V_LO)
* where V_LO is an NMOS source follower from AVDD with its gate at VLG (from sb_bias) and a small
* standby sink, so V_LO is a low-impedance rail that sources the DAC's current in DISCH (design
* review R1). DUMP is a weak PMOS from D to AVDD that keeps the DAC's cascodes alive while neither
* DAC switch is closed (armed IDLE cycle and GAP).
* Gates come from sb_lshift outputs at AVDD level: the PMOS gates are active low (the shifter's OUTB).
* Switch resistances at ss_hot (Ron*W from `make tables`, 3.0 V gate): NMOS ~2.7 kohm*um with its
* source near 0.5 V, PMOS ~8.8 kohm*um. Budget (architecture, Budgets): HI, DAC, VL <= 1 kohm; and
* V_LO - VSET >= I_FS*(R_DAC + R_VL - R_HI) + droop + 30 mV, so R_DAC + R_VL - R_HI is kept near 0.
* The HI switches are no wider than that needs: a 36 um HI switch turning off with its electrode at
* AVDD kicked it 60 mV above AVDD through its gate overlap (pulse bench, overrail_v; doc/failures.md,
* F10), and the 20 um one still 46-50 mV until its turn-off was slowed (F17).
* Sizes and their numbers: scripts/size_bridge.py prints them.
*
* Pins: ELA, ELR (electrodes), D (DAC output), VLG (V_LO follower gate), VLO (V_LO, out, for the
*       comparator's handover decision), VBN (unit gate, for the
*       standby sink), AHI_B, RHI_B, DUMP_B (active-low PMOS gates), ALO, RLO, AVL, ADAC, RDAC
*       (NMOS gates), AVDD, VSS.
.subckt sb_bridge ELA ELR D VLG VLO VBN AHI_B ALO AVL ADAC RHI_B RLO RDAC DUMP_B AVDD VSS
* HI gates: the shifter's edge goes through an NMOS (gate AVDD) in parallel with 300 kohm of rhigh.
* Turn-on is fast; turn-off is fast up to AVDD - Vtn, where the switch stops conducting, and then
* ~10 ns slow, so the switch is barely off while its gate overlap still couples charge into the
* electrode and most of the kick leaks away through it: ELA 46-50 mV above AVDD at the end of the
* armed cycle before, 19-21 mV after (pulse bench, tt; doc/failures.md, F17).
* Break-before-make: the fast path's gate is LOFF, high only once both LO switches are off, and
* while either LO conducts a keeper holds both HI gates at AVDD against XRAH and XRRH. At the armed
* edge A_LO's gate falls ~1.5 ns after R_LO's, through the transmission gate and XRAL; both HI
* switches wait for the same LOFF edge, so both electrodes rise together and no charge crosses the
* electrode (doc/failures.md, F44). The handover (A_LO off since BELOW) and every HI turn-off with
* both LO open do not wait.
XRAH AHI_B AHG VSS rhigh w=0.5u l=110u              ; 300 kohm (220 squares) into ~35 fF of gate
XNAH AHI_B LOFF AHG VSS sg13_hv_nmos w=1u l=0.5u    ; fast path, off above AVDD - Vtn, and while a LO conducts
XKAH AHG LOFF AVDD AVDD sg13_hv_pmos w=1u l=1u      ; keeper: 40 uA at 0.5 V below AVDD (tt) against XRAH's 11 uA; long, so XNAH wins once LOFF is up
XRRH RHI_B RHG VSS rhigh w=0.5u l=110u
XNRH RHI_B LOFF RHG VSS sg13_hv_nmos w=1u l=0.5u
XKRH RHG LOFF AVDD AVDD sg13_hv_pmos w=1u l=1u
* LOFF = NOR(ALG, RLG) of the LO switches' own gates: NMOS inputs beside a series PMOS pair put its
* threshold for ALG, once RLG is low, near 1.26 V (tt; 1.19-1.35 V at the other corners): LOFF rises only
* as A_LO's gate nears A_LO's threshold; it drives four small gates (~15 fF)
XNOA LOFF ALG VSS VSS sg13_hv_nmos w=1u l=0.5u
XNOR LOFF RLG VSS VSS sg13_hv_nmos w=1u l=0.5u
XPOA LOFM ALG AVDD AVDD sg13_hv_pmos w=1u l=0.5u
XPOR LOFF RLG LOFM AVDD sg13_hv_pmos w=1u l=0.5u
XAHI ELA AHG AVDD AVDD sg13_hv_pmos w=20u l=0.5u ; A_HI: 8.8k*um/20u = 440 ohm at ss_hot, 44 mV at FS; narrow: its turn-off kicks a node at AVDD up by ~30 mV
XRHI ELR RHG AVDD AVDD sg13_hv_pmos w=20u l=0.5u ; R_HI: as A_HI
* A_LO's gate moves in ~2 ns through XRAL while R_LO is open (DISCH, the armed edge) and for ~60 ns
* after R_LO closes, so A_LO holds ELA as R_DAC's step arrives, its turn-off kick at BELOW stays
* small (F22), and a forced IDLE closes A_LO and R_LO together. Once R_LO has been closed longer
* (PASSIVE, SHORT, IDLE) the transmission gate is off and the gate rises through XRAS over ~50 ns:
* an electrode still charged when SHORT starts then takes ~6 ns to fall instead of ~2 ns, and its
* capacitance no longer drags ELR below VSS (F26).
XINP RLON RLO AVDD AVDD sg13_hv_pmos w=4u l=0.5u   ; RLON: R_LO inverted, up in ~1 ns
XINN RLOD RLO VSS VSS sg13_hv_nmos w=1u l=0.5u     ; discharges XCLD through XRLD only, so its size sets nothing
XRLD RLON RLOD VSS rhigh w=0.5u l=110u             ; 300 kohm into XCLD: RLON below 2 V ~60 ns after R_LO closes
XCLD VSS RLON VSS VSS sg13_hv_nmos w=12u l=4u      ; ~220 fF of gate
XTGN ALO RLON ALM VSS sg13_hv_nmos w=1u l=0.5u     ; transmission gate, a few kohm beside XRAL
XTGP ALO RLO ALM AVDD sg13_hv_pmos w=1u l=0.5u     ; its PMOS half, for the gate's rise near AVDD
XRAL ALM ALG VSS rhigh w=0.5u l=15u                ; ~50 kohm into ~30 fF: a 150 ps fall kicked ELA 43 mV below VSS at BELOW (ff_hot, F22)
XRAS ALO ALG VSS rhigh w=0.5u l=110u               ; 300 kohm: A_LO's turn-on while R_LO is closed
XALO ELA ALG VSS VSS sg13_hv_nmos w=16u l=0.5u     ; A_LO: 170 ohm; carries FS in DISCH-1, where ELA sits 17 mV below VSS
* R_LO's gate through XRRL: ELR floats from R_LO's turn-off until both HI switches close, and with
* the gate straight from its shifter R_LO's turn-off kicked it 48 mV below VSS (pulse bench, tt;
* 54 mV on `cortical` and `resistive`). Falling over ~3 ns, the channel returns most of that charge
* while it still conducts: 19-22 mV (F44)
XRRL RLO RLG VSS rhigh w=0.5u l=3u                 ; 10 kohm (tt) into R_LO's gate, 155 fF with ELR at VSS: 3.2 ns from 90 to 10 %
XRLO ELR RLG VSS VSS sg13_hv_nmos w=64u l=0.5u     ; R_LO: 25 ohm (33 at ss_hot); a load left charged returns ~0.9 mA through it in SHORT, and ELR sits that times R_LO below VSS
XADAC ELA ADAC D VSS sg13_hv_nmos w=12u l=0.5u     ; A_DAC: 2.7k*um/12u = 225 ohm, 23 mV at FS
XRDAC ELR RDAC D VSS sg13_hv_nmos w=12u l=0.5u     ; R_DAC: as A_DAC
XAVL ELA AVL VLO VSS sg13_hv_nmos w=12u l=0.5u     ; A_VL: 225 ohm; R_DAC + R_VL - R_HI ~ 0 at ss_hot
XFOL AVDD VLG VLO VSS sg13_hv_nmos w=100u l=0.5u   ; V_LO follower: 1 uA/um at FS, droop ~0.15 V from standby to FS
XVS1 VLO VBN VSS VSS sg13_hv_nmos w=4u l=4u        ; standby sink, one unit (1.6 uA): V_LO defined when idle
XVS2 VLO VBN VSS VSS sg13_hv_nmos w=4u l=4u        ; second unit: 3.2 uA in all
XDUMP D DUMP_B AVDD AVDD sg13_hv_pmos w=2u l=1u    ; DUMP: weak, ~10 kohm: holds D ~1 V under AVDD at FS
.ends sb_bridge
