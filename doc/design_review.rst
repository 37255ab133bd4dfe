Design review
=============

The plan was reviewed once before any circuit existed (R1-R12), the plan and the specification were
read again for three cases (C1-C3), the first cut was reviewed with block and macro runs (R13-R22),
and a third round and a review of its change found R23-R34 (R27-R30, R33 and R34 stand here; R23-R26,
R31 and R32 come with the change that mends them). Each row gives the failing case, its severity, what was done, and the row, bench or
planted fault that shows it. A row of ``signoff/sprig_bridge.toml`` is named as ``row NAME``; what is
still open stands in ``signoff/pending`` with its reason.

Severity: **serious** (a binding row fails or a node goes past a rail), **major** (a budget the
rows rest on is missed), **minor** (a flag or a measurement is wrong, no row fails).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 32 26

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - ``capacitive``, full scale: with ELA on VSS in the discharge, BELOW fires with ~0.45 V still
       stored and the handover lifts ELR to AVDD + 0.45 V.
     - serious
     - ELA sits on V_LO (an hv follower at VSET + ~100 mV) once the discharge has started.
     - row ``pulse_overrail`` (every corner), ``pulse_overrail_tt``; planted fault
       ``r1_ela_disch_on_vss``
   * - R2
     - GAP to DISCH at ss_cold: the comparator decides while D still floats and hands over at once.
     - serious
     - The comparator arms only from R_DAC's gate high and DUMP's gate low at AVDD level, then
       blanks for 44-70 ns.
     - rows ``comp_unarmed`` (every corner), ``comp_blank``; planted fault
       ``r2_comp_armed_from_comp_en`` (arming from COMP_EN alone) fails ``comp_unarmed_tt``, which
       reads the comparator bench's first microsecond on its own (``benches/comp_unarmed.sp``)
   * - R3
     - ss_hot: VSET at its floor overlaps the DAC's 1 % dropout; ~70 pC lost.
     - serious
     - VSET from a replica unit and cascode; the margin, not the level, is budgeted.
     - row ``vset_margin`` (every corner, 10 samples)
   * - R4
     - AVDD up with DVDD absent: the shifters settle at random and can close A_HI with R_LO.
     - serious
     - sb_guard senses DVDD in the AVDD domain and forces every shifter to the IDLE row.
     - rows ``lshift_forced``, ``guard_powerup``, ``guard_dvdd_trip``; rows ``powerup_*`` (the
       macro, 20 samples at tt, the bench on the KLU solver since F27): all met
   * - R5
     - Code 1 from IDLE: ELA's pad charge returns through a switch, ~4.7 % net charge.
     - serious
     - An armed IDLE cycle lifts both electrodes together.
     - row ``pulse_net_charge_code1``
   * - R6
     - CODE or a count written while busy changes the anodic phase.
     - serious
     - sb_seq registers code, trim and the counts on an accepted start; changes while busy set
       ``cfg_err``.
     - row ``seq_bench``: the testbench ``seq_rtl`` changes CODE, TRIM and the counts while busy and
       checks ``cfg_err`` and that both phases of every pair run the registered code and pw
   * - R7
     - A clock stopped in CATH holds the current path.
     - serious
     - sb_guard's watchdog forces IDLE 2-4 us after the last edge and latches CLK_FAULT.
     - rows ``guard_timeout``, ``guard_latched``; rows ``clockloss_*`` (the macro at tt, clock
       stopped high or low in CATH and in the discharge); D's dip below VSS at the forced IDLE
       was mended in sb_dac (F31)
   * - R8
     - No simulation budget: 44 pulse runs at 6-45 min each.
     - major
     - The run ends 1 us after BRIDGE, the strobe runs only within ~20 mV of VSET, the clock
       watchdog moves only tens of nA on a clock edge, the handover needs no second strobe burst.
       The decks with the co-simulated sequencer keep trtol at 3, where ngspice would lower it to 1
       (F24). ``capacitive`` takes 18 500 points at tt, 2.5-3.4 CPU-minutes alone on this machine
       and ~8 with eight runs at once.
     - ``tran_points`` of every pulse run; the convergence run (2.205-2.242 pC over reltol 1e-4 to
       1e-6, within 0.2 pC) is stated in the pulse deck; the run's cost and the CI time are open
   * - R9
     - A binary trim carry toggles four elements at once: ~21 % of samples fail +-2 %.
     - serious
     - 15 equal trim elements.
     - rows ``trim_inl``, ``trim_step``, ``fs_trimmed``
   * - R10
     - DVDD-gated CODE switches in the current path move full scale by 7-9 %.
     - serious
     - Groups and trim elements are switched at their cascode gates.
     - row ``fs_dvdd``
   * - R11
     - A model that picks its own trim code flips it near a boundary.
     - major
     - The model takes the trim procedure's code; its full scale comes from sb_dac's current along
       a Vds axis at the same corner, with D solved through the bridge's switch resistances.
     - row ``model`` (every corner) and row ``model_code`` (its own law's code against the
       procedure's, every corner); planted fault ``model_trim_element_long`` fails row
       ``model_trim_inl``
   * - R12
     - A VSS path shared by A_LO and the DAC's sources shifts the DAC in DISCH.
     - major
     - The DAC's sources meet in a star that sb_bias references: each group's sources run on
       their own strap to the VSS pin of the drawn sb_dac.
     - ``make star`` (tests/cases/dac_star_5ohm.patch): 5 ohm between the star and sb_bias's
       ground moved the net charge on ``capacitive`` at tt from 0.04438 % to 0.04423 % and at
       code 1 from 0.10154 % to 0.10155 %, against 0.02 %
   * - C1
     - Code 1: the return pad's charge is not returned when D never reaches VSET.
     - serious
     - The anodic phase's last cycle is forced to the bridge when the handover has not come.
     - row ``pulse_net_charge_code1``
   * - C2
     - A load driven past compliance, discharged from V_LO, lifts ELR past AVDD.
     - serious
     - The discharge starts with ELA on VSS; BELOW moves it to V_LO.
     - row ``pulse_overrail_overdriven`` (every corner); the case as written (code 16, 200 us,
       3.0 V) runs in ``make errors`` and misses (0.180 V below VSS as SHORT starts), open
   * - C3
     - Signed figures pass one-sided limits.
     - minor
     - Magnitudes where a row has only a maximum.
     - the benches' printouts
   * - R13
     - The StrongARM's kickback moves VSET from sb_bias by up to 1.5 V; the comparator fires
       ~200 mV early at ss_hot.
     - serious
     - A preamp in front of the StrongARM (~4 uA while armed) keeps its kickback off D and VSET;
       VSET has a 2 pF MIM and two unit sinks. The blanking lasts ~190 ns, so the preamp's outputs
       have settled before the first strobe (strobes right after arming tripped early, F18). The
       preamp's diode loads are 4u/8u (F32): offset sigma 2.34 mV over 30 samples at tt (2.91 mV
       with 2u/4u); VSET moves ~1.5 mV while strobing.
     - rows ``comp_offset`` (tt, 10 samples, from the comparator bench's offset segment on its
       own, ``benches/comp_offset.sp``), ``comp_latency`` (every corner); both benches take VSET
       from sb_bias and D through the DAC, R_DAC and Rs
   * - R14
     - A load that cannot carry the current in the discharge (``resistive``) waits ~4 us for two
       clocked steps: 5 % net charge.
     - serious
     - A second comparator output, HANDOVER_OK (D below V_LO + ~5 mV, armed ~120 ns after BELOW),
       hands over at once; the clocked re-arm is gone.
     - rows ``pulse_net_charge_loads``, ``pulse_settling_loads``, ``comp_hok_delay``,
       ``comp_hok_early``, ``comp_hok_false``
   * - R15
     - A_HI's turn-off at the end of the armed cycle kicks ELA 46-54 mV above AVDD.
     - major
     - The HI switches' gates go through an NMOS (gate AVDD) beside 300 kohm of rhigh: the last
       ~0.7 V of the turn-off is slow, and the kick leaks away through the switch. 19-21 mV at tt.
       A_LO's gate goes through 50 kohm, so its fall at BELOW no longer kicks ELA below VSS, and
       HANDOVER_OK's margin is ~5 mV. ELR still overshoots AVDD after the handover because D's step
       lifts the DAC's cascode node (F22): 0.032 V at tt, 0.048 V at ff_hot on ``capacitive``.
     - rows ``pulse_overrail`` (every corner), ``pulse_overrail_overdriven`` (tt; ff_hot 0.033 V
       outside CI)
   * - R16
     - The DAC's output resistance is 6 Mohm against 50 Mohm.
     - major
     - One output cascode shared by the six groups, in an isolated p-well with its body on its
       source, so its substrate current returns into the units; its gate from a replica. 1466-2283
       Mohm over the corners.
     - row ``r_out`` (every corner)
   * - R17
     - The trim mirror's cascodes are in triode at ss_cold, 3.0 V.
     - major
     - A low-voltage cascode PMOS mirror: 1.17 V across the base cascode at ss_cold, 3.0 V.
     - row ``fs_avdd`` (ss_cold); the vset bench prints ``base_cascode_vds_v``
   * - R18
     - The DAC_EN edge pulls VCN, VSET and VLG for 0.3 us.
     - minor
     - Harmless with one channel; comes with the second channel.
     - open until the second channel
   * - R19
     - Measurements that pass a broken circuit: absolute currents, a clipped trim code, V(Cdl)
       assumed 0, one of two runs read, ideal drivers.
     - serious
     - Polarity kept in the trim and compliance readings; ``make trim-code`` rejects readings out of
       the trim range, non-numbers and empty values; net charge from the change of V(Cdl); both
       sequencer runs printed under one name; drivers with a buffer's source resistance.
     - ``tests/unit``; rows ``seq_overlap``, ``seq_anodic``; the pulse bench's header
   * - R20
     - The DUMP shifter's output and the DUMP input were one net (names equal but for case): AVDD
       drew ~842 uA in the armed cycle and GAP.
     - serious
     - Distinct net names; ``scripts/netcase.py`` fails on names equal but for case in any netlist.
     - row ``pulse_supply_current``; ``tests/unit/test_netcase.py``
   * - R21
     - Low-impedance loads never hand over: D sits just above the near window on V_LO.
     - minor
     - HANDOVER_OK compares D with V_LO + ~5 mV, which such a load reaches at once.
     - rows ``pulse_handover`` (every corner), ``pulse_handover_loads``
   * - R22
     - An open electrode pulls D and ELR ~60 mV below VSS.
     - major
     - D not fixed: 0.213 V below VSS as BRIDGE ends on the open electrode. ELR's dip as SHORT starts
       (0.569 V, also 0.18 V past compliance) is fixed in sb_bridge: R_LO 64 um and A_LO's slow
       turn-on in SHORT, 0.014 V on the open electrode (doc/failures.md, F26); ELR at the armed edge
       0.016 V (F44).
     - the electrode bench in ``make errors``; open
   * - R27
     - The trim spans -9.4 / +8.3 %, not +-10 %, with steps of ~1.18 % where the law assumes
       1.325 %; every sample reads near the mid code, so ``fs_trimmed`` cannot see it.
     - serious
     - Not fixed in the tree: a wide base carries 12 % more per element than a 2u element. The
       fix (every device on the input diode's gate 2u wide, 66 base elements against 15, the
       law's base fitted to the simulated table: 10.2 % each side) met every trim row in a
       clean-clone CI but waits for the pulse bench's stops (doc/failures.md, F45, F35).
     - rows ``trim_span_below``, ``trim_span_above`` (20 samples), ``fs_trimmed_iref`` (IREF 8 %
       low and high), ``model_code``; both span rows on the open list
   * - R28
     - Net charge counted from CATH missed the armed edge's ~1.4 pC (A_LO opened late): 1.85 % at
       code 1.
     - serious
     - Counted from IDLE; HI closes after both LO open; R_LO gate 10 kohm: 0.007-0.213 % (F44).
     - rows ``pulse_net_charge_code1``, ``pulse_net_charge_code1_tt``; fault ``bridge_hi_before_lo_off``
   * - R29
     - Measurements that cannot fail: clock-loss charge clipped at 0, unit tests that pass a doubled
       net charge, a settling time moved by 1 us, a halved DNL or a trim error at the wrong code,
       worst-of picks tested in one order, a clipping offset ramp, ``make typ`` judging its own copy
       of the limits.
     - major
     - In part: the offset ramp spans VSET +- 14 mV (4.8 sigma of the 3 mV budget) and a trip
       outside it leaves the run without a value (``benches/comp_offset.sp``). The rest is not
       done yet.
     - ``tests/unit``; open
   * - R30
     - CI does not fit a two-core machine: 243-849 CPU-minutes on clean clones.
     - major
     - Cheaper runs with every tolerance, sample and corner kept (doc/failures.md, F41-F43): the
       comparator's offset samples and the fault of R2 on short decks of their own, CLK without
       the driver's resistance in the pulse bench (the trim readings as one DC sweep failed at two
       samples and were taken back, F42). Still far over 200 CPU-minutes: the README gives each
       bench's share from a clean-clone run.
     - the README's CI figures; open list ``ci_time``
   * - R33
     - 200 CPU-minutes needs a pulse run of about 2 CPU-minutes and a trim run under 0.4.
     - major
     - A pulse run at tt has 16 891 accepted points (18 539 before F43), ~11 CPU-minutes alone on
       this machine today; three rounds of attempts (F24, F34, F43) found no bench setting that
       keeps the tolerances and removes the cost of ~675 MOS instances at ~3.6 Newton iterations a
       point. A trim run takes ~0.9 CPU-minutes alone; one DC sweep for its readings failed at
       two samples (F42).
     - open list ``pulse_cost``, ``ci_time``
   * - R34
     - A segmented decode turns seven elements over at three codes: the largest step reaches
       1.418 % at 4 sigma of a 1.333 % mean step.
     - major
     - Not fixed in the tree: a thermometer decode (each code adds one element) and 2u/50u
       elements (sigma(I)/I 0.54 % against ~1 % at 2u/25u) come with R27's fix (F45).
     - rows ``trim_step`` with ``trim_span_below`` and ``trim_span_above``, 20 samples; both span
       rows on the open list
