Cases from the second review of the plan
========================================

Three cases were found by reading the plan and the specification. Each held for the plan; what
the project did is below, and the project's review table (docs/review.md) carries their status
beside R1-R12.

1. Return-pad charge at the lowest code
---------------------------------------
At code 1 a phase carries only ~79 pC. After the gap, ELR and D sit at AVDD; the discharge takes
them down, and the 1 pF pad's charge (a few pC) goes into the DAC without crossing the electrode.
At full scale the handover lifts ELR again and returns it, but at code 1 D never reaches VSET, so
nothing is returned: a few per cent of net charge that a full-scale bench cannot see.

Done: when BELOW has not risen by the anodic phase's last cycle, sb_seq forces the handover for
that cycle (and sets no_handover), so ELR recharges through the electrode. The pulse bench runs at
code 1 for the project row ``pulse_net_charge_code1`` (at most 1 %).

2. Discharge started on V_LO from a load driven past compliance
---------------------------------------------------------------
When a load takes more voltage than the compliance (for example 2 kohm with 1 nF), ELA falls to
VSS and the double layer charges to about AVDD. Moving ELA to V_LO at the start of the discharge
then lifts ELR by V_LO above AVDD for many microseconds; the V_LO limit only covered a load charged
to 2.2 V.

Done: the discharge starts with ELA on VSS (DISCH-1). The first BELOW moves ELA to V_LO and re-arms
the comparator (DISCH-2); the second BELOW hands over to the bridge. Load 4 of the bench loads
(2 kohm + 1 nF, driven past compliance at full scale with 50 us phases) is checked by the project
row ``pulse_overrail_overdriven`` (at most 0.05 V). The case as written (code 16, 200 us, AVDD
3.0 V) drives the same load past compliance more slowly; it is not run yet.

3. Signed figures against one-sided limits
------------------------------------------
Rows with only a maximum pass any negative figure, so a current that is 30 % low, or a negative net
charge, would pass.

Done: net_charge_pct, settle_error_pct and the compliance bench's current_error_pct are printed as
magnitudes; trimmed_error_pct stays signed, since its row has both bounds.
