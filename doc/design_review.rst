Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan and reported the faults below (R1 to R13). A second reading of the plan and the specification added S1 to S5. Revision 2 of the plan was reviewed in the same way (R14 to R19), and the first cut of revision 2, which departs from the plan in places, had its own review (D1 to D8). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test is not built yet, or its row is not met, the row says so and the item stands in ``signoff/pending``.

All figures quoted here are from the schematic, run by ``signoff run signoff/thasense.toml`` (the sign-off run) or by ``signoff sim`` of the named bench at the named corner.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - R1
     - Body effect in the degenerated pairs: with bodies at VSS, Gm tends to 1/((1+η)R), and η moves with common mode and supply by 1.6 to 2% of gain.
     - fatal
     - Every input device has its body at its own source (isolated p-wells in deep n-well for gm_in, own n-wells for gm_fb).
     - Trimmed-gain rows at slow_cold and fast_hot after the trim at 1.15 V and 1.8 V (trim bench). The crossings outside CI are not run yet.
   * - R2
     - The feedback current enters M1/M2 drains that sit below saturation, so part of gm_fb's current is lost before SO.
     - fatal
     - Summing branches at 48 uA, V_X raised to 0.24 V by the composite ratio and low-density cascodes. The first cut still loses about 2% at tt and more at slow_cold.
     - Rows mirror_transfer_fb and mirror_transfer_in (sum_mirror bench, every corner at 0, 27 and 100 °C) and the function rows. Transfers are unmet and pending. The planted fault M5 as a diode is not built yet.
   * - R3
     - x ≥ 10 fails at fast_hot with I·R/2 = 0.52 V.
     - fatal
     - I·R/2 = 0.81 V at tt for gm_in (31 uA, 51 kΩ) and 1.0 V for gm_fb; gm/I measured before sizing.
     - Rows degeneration_input and degeneration_feedback at every corner (transconductors bench).
   * - R4
     - x1/x2 tracking is looser than the gain budget, because gm_fb's tail V_DS follows VDD and gm_in's follows the common mode.
     - serious
     - Self-cascode tails with three to four times the output resistance of a plain long tail; x1/x2 near 1.
     - Row degeneration_match and the transconductors bench's x1, x2 and ratio at every corner; trimmed-gain rows.
   * - R5
     - Each chopper-to-demodulator lag τ loses 4·f·τ of its path's gain, and the input and feedback lags do not track.
     - serious
     - chop_in R_on below 1 kΩ at slow_cold; FB and VREFS paths matched to 0.07 ns; trim and verification chopped. R_on flatness over 1.0 to 1.3 V is not reachable with a PMOS-only switch (see the design notes) and stays open.
     - Rows input_switch_resistance and input_switch_flatness (chop_in_ron bench); trimmed-gain rows at corners whose common mode differs from the trim's; the function bench (chopped gain) against the linearity bench (held gain).
   * - R6
     - Offset behind the output chopper: SO moves with VDD while G does not.
     - serious
     - Symmetric branches: the replica composite from GR to SO, and an NMOS common-source out_stage at M1's current density.
     - Rows mirror_gr_level and mirror_so_level (V_GR − V_G and V_SO − V_B, sum_mirror bench); offset row at slow_cold and fast_hot.
   * - R7
     - The ripple budget used a low f_u and left out gm_fb's tails; 12 mV of raw offset puts OUT near the rails.
     - serious
     - f_u formula corrected; every mismatch group is in V_raw; the ADC averages whole chop periods; the offset-reduction loop comes forward if the first cut misses 3 mV.
     - The offset bench prints the held raw offset of each sample (vraw_mv); ripple row at fast_hot with mismatch. The first cut misses the raw-offset budget (see S1).
   * - R8
     - With the chopper held, OUT carries 20·V_raw and clips for a sample with more than 5 mV of raw offset.
     - serious
     - Held-phase rows run on the nominal device set; the datasheet gives the held-mode range.
     - Nonlinearity rows in phase A and B at every corner, without mismatch samples. The datasheet is not built yet.
   * - R9
     - The summing mirror has no room at slow_cold for the overdrive it is meant to give.
     - moderate
     - V_G budget with the composite's real V_GS. The first cut reaches V_G = 1.42 V at slow_cold against 1.36 V.
     - sum_mirror bench at slow_cold (v_g); phase-margin row. Open.
   * - R10
     - Linearity measured in one held phase only, though the phases are different amplifiers.
     - moderate
     - Both phases measured.
     - Rows nonlinearity_phase_a and nonlinearity_phase_b (linearity bench).
   * - R11
     - chop_ctrl runt pulse when the mode changes on the wrong edge; DC and AC runs leave the flop undefined.
     - moderate
     - The enable commits on the CLK edge after which CLK equals HOLD_PH, through the kit's mux cell; asynchronous reset to the held state; DC and AC benches hold the circuit in reset.
     - Rows ph_min_pulse and ph_min_pulse_high (transistor-level chop_ctrl_tran bench, both HOLD_PH levels), with the planted fault hold_commit_edge (commit clocked by CLK XOR HOLD_PH), which must fail ph_min_pulse. The logic bench around the model is not built yet.
   * - R12
     - Power-up with the sensed rail present forward-biases chop_in's p+ diffusions into VDD.
     - moderate
     - 1 kΩ of res_high_po in each input, switch n-wells tied to the resistor-side node, a guard ring at layout.
     - Startup row at every corner, VDD ramped with the rail applied; the startup bench prints the peak current drawn from the rail: at most 1.1 uA in the first cut, 8.6 to 18.3 uA in revision 2 (CI run of 2026-12-26, schematic), about 18 mV across the input resistor, below a junction's forward voltage; its source is not traced yet. The guard ring waits for the layout.
   * - R13
     - Feedback polarity is not fixed by the port order.
     - moderate
     - DXP drains into DR and DYP into EL at the top level.
     - Function rows (the sign of the gain).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - S1
     - The 3 mV raw-offset budget cannot be met together with the headroom and the chopped-node limit: tail and fold-source mismatch alone give several mV, mirror mismatch more.
     - serious
     - The offset-reduction loop is needed and is planned as a block of its own. Not built in the first cut.
     - Offset bench (vraw_mv for each sample). Measured σ(V_raw) far above 3 mV at tt. The loop is built in revision 2 (orl): rows orl_residual and orl_settling, −0.19 to +0.41 mV and at most 11.5 us over 10 samples at every corner.
   * - S2
     - Tail output conductance shunts R1 and R2 and drifts with common mode and supply beyond the gain budget.
     - serious
     - Self-cascode tails on the existing bias lines, with no new ports. The drift that remains is judged by the trimmed-gain rows.
     - Transconductors bench (effective r1_kohm and r2_kohm, tails included); gain_trimmed at every corner and temperature.
   * - S3
     - The start-up row passes when the circuit never starts, because its final value is not tied to a correct output.
     - serious
     - The startup bench first runs the chopped amplifier with VDD already up at the same corner, code and a 20 mV input, and takes that output as the reference; the ramped run must reach it within 1% and hold it for its last 20 periods, or the bench gives no figure.
     - Startup row at every corner.
   * - S4
     - Threshold mismatch of the cascodes behind the output chopper is an unchopped offset that the budget leaves out.
     - serious
     - Kept in the offset row, whose mismatch samples include every device. No budget line yet.
     - Offset row with 10 samples at each corner; open while the ripple of large raw offsets dominates the chopped figure.
   * - S5
     - No sign-off row holds the extracted core to gain, nonlinearity or bandwidth.
     - serious
     - A configuration of kind analog for the drawn core, with gain_trimmed, both nonlinearity rows and bandwidth repeated on the whole circuit with the extracted core.
     - Not built yet (analog_core in the pending list).

Review of the first cut's changes
---------------------------------

The first cut departed from the plan in its currents and in some device arrangements: gm_in tails of 31 uA and self-cascode tails in both transconductors, summing branches of 48 uA, the composite's upper device in a p-well at A, a 42-unit tap string in fb_div, the input switch n-wells on the resistor-side node, and a separate bias input diode. A reviewer who had no part in the changes worked cases through them. Gain errors below are from DC sweeps of the whole circuit held in phase A, against the trim point at tt, 27 °C, 1.8 V, 1.15 V.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - C1
     - The summing path collapses at minimum supply at every process, not only at slow_cold: at tt, 27 °C, 1.62 V the PMOS cascode of sum_src has 27 mV and the gain falls 18.5% (held); the stack needs VDD of about 1.74 V at tt.
     - fatal
     - None in the first cut; the stack must be rearranged for 1.62 V, which changes the architecture and needs its own review.
     - Row function_supply (function bench at 1.62 and 1.98 V at every corner): −19.9% at tt, 1.62 V, chopped. Open.
   * - C2
     - gm_in's self-cascode tails lose output resistance at 1.0 V common mode, where the smaller pair leaves them 0.35 V, so the gain rises 1.85% from 1.15 to 1.0 V at tt, ten times the tracking line.
     - serious
     - None yet; wider pairs trade it against the x1/x2 row, and a cascode tail with its own bias or a lower-density NBT unit is the next step.
     - Row gm_in_common_mode (transconductors bench, gm_in from 1.3 to 1.0 V): +2.2% at tt in the first cut; met at every corner in revision 2 (+0.02 to +0.04%) with regulated tail cascodes (R14).
   * - C3
     - sum_mirror puts six devices in isolated p-wells but has no VDD port for their deep n-well, so it cannot be drawn and pass LVS as specified.
     - moderate
     - A VDD port on sum_mirror (and on gm_in) when the core is drawn.
     - VDD ports on gm_in and sum_mirror in revision 2. LVS of the drawn core waits for the layout.

The reviewer found no fault in the changes to gm_fb, fb_div, chop_in's wells, the bias block or the supply current.

Revision 2 of the plan
----------------------

The first whole-circuit cut was measured, and its misses led to revision 2 of the plan: the output chopper at the cascode drains, the offset-reduction loop, cascoded tails, and a headroom budget at slow_cold. A reviewer who had no part in revision 2 worked cases through it (R14 to R17), and two more faults were found by measurement on revision 1's netlists (R18, R19). Figures in the last column are from the schematic, ``signoff sim`` runs of the named benches of 2026-12-25 and 2026-12-26 (nominal devices unless samples are named).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - R14
     - gm_fb's tail conductance sits across R2/2 and raises its Gm by 5 to 8% at slow_cold, 1.62 V, against about 3% at the trim point, so the trimmed gain misses ±1% over supply.
     - fatal
     - Cascoded tails in both transconductors: gm_in's cascode regulated to a fixed drain level on NBC, gm_fb's cascode on PBT. The gm_fb pair at W=240 L=0.35.
     - Transconductors bench rows x_ratio_supply_low, x_ratio_supply_high, x_ratio_tracking and gm_fb_source_level; row gain_trimmed_supply (trim bench at 1.62 and 1.98 V, every corner); nonlinearity rows. gm_in_common_mode and x_ratio_supply_high are met at every corner (+0.02 to +0.04 %); x_ratio_supply_low, x_ratio_tracking and gm_fb_source_level are missed at slow_cold (and x_ratio_supply_low at tt, 1.62 V: −3.99 %), listed for the slow-corner work; gain_trimmed_supply is met at tt and fast_hot.
   * - R15
     - Swap charge with real drain capacitance: 130 to 200 fF on each switched drain gives about 86 uV, the two halves cap R_SO near 1.25 MΩ, and out_stage's current moves V_SO by 15 to 25 mV over the output range.
     - serious
     - Cascodes narrowed (34 uA a branch) for C_d ≤ 100 fF; out_stage's input device a copy of M1 at M1's current with a cascode that holds its drain at V_X, and a second gain stage (gain 81 to 84 dB).
     - Rows switched_drain_cap_cl, _cr, _d3, _d4, mirror_so_level_zero, mirror_gr_level_zero (sum_mirror bench), out_stage_gain and out_stage_input_shift (out_stage bench), loop_gain (stability bench), offset. C_d 71 to 96 fF at tt and fast_hot (609 to 705 fF at slow_cold, listed); V_SO − V_B and V_GR − V_G within ±1 mV at zero input at every corner (sum_mirror bench, nominal devices); out_stage gain 80.8 to 84.2 dB; loop gain met. The offset row is missed (listed).
   * - R16
     - Minimum-size top-chopper switches drop 0.16 V at slow_cold and put the PMOS cascode into triode.
     - serious
     - PMOS switches W=16 L=0.15, 0.6 kΩ at slow_cold, 20 mV at 34 uA.
     - Function and gain rows at slow_cold; stack-margin rows not built yet. The function row is met at tt and fast_hot and missed at slow_cold (−5.71 %), where the PMOS cascode is in triode for reasons of the stack, not the switch drop. After the slow-corner change the function row is met at slow_cold (+0.34 %), the top-switch drop is 19.3 mV at most (stack_switch_drop, W=20) and every stack-margin row but the fold source's (48.6 to 49.2 mV at 0 °C and 1.62 V, listed) is met at the three corners on nominal devices (sign-off run and stack bench of 2026-12-26).
   * - R17
     - The loss at X, ε_X ≥ 3.4% with the cascode at a third of M1's current, drifts by −0.5% of gain from 27 to 100 °C.
     - moderate
     - The losses at DL and X are made alike so that they cancel in xfer_in/xfer_fb: ε_DL 2.7 to 3.5 % and ε_X 3.9 to 4.3 % (stack bench, real gm_in, gm_fb and orl at DL, DR and X1, X2). M1 at 1.5 uA/sq keeps V_X − V_DSAT1 above 70 mV with M5 linear.
     - Row eps_drift (stack bench, drift of ε_X − ε_DL from 27 °C, 1.8 V and 1.15 V at 0, 27 and 100 °C and 1.62 and 1.98 V, every corner): met at tt (−0.29 to +0.19 %) and fast_hot (−0.25 to +0.18 %), missed at slow_cold, 0 °C, 1.62 V (−0.38 %, listed). Rows mirror_transfer_fb_drift (met) and mirror_transfer_in_drift (−0.51 to +0.43 %, missed, listed).
   * - R18
     - The chopper did not chop: under ngspice's default truncation tolerance chop_ctrl's second flip-flop missed its transition, so "chopped" figures were held ones.
     - fatal
     - trtol=1 for every deck and a 50 ns step limit in the chopped benches; every chopped bench and the trim search check PH's duty and rising-edge count over the window (`tb/ph_chops.inc`) and give no figure otherwise.
     - Unit tests of the check (tests/test_ph_chops.py: clean, stalled, skipped period, runt, wrong duty); every chopped figure of the sign-off run. Done: every chopped figure of the schematic runs of 2026-12-25 and 2026-12-26 came with PH's duty and edge count checked.
   * - R19
     - With the output chopper at the cascode drains, −49 to +145 uV remained at tt with the raw offset nulled, from about 2.6 fC per transition and V_SO − V_B, V_GR − V_G.
     - serious
     - Own drives OA..OBB with a 0.13 to 0.40 ns gap centred on PA..PBB's transitions; each switched node meets one switch turning off and a matched one turning on; 1 pF on G and GR stops the composites rectifying the swap.
     - Rows output_drive_gap_*, output_drive_centre_* (chop_drv bench), output_chopper_charge and its known-answer row (sum_mirror bench), offset. Drive gaps 0.13 to 0.40 ns and centres within ±0.12 ns at every corner (met); charge per transition −0.10 fC at tt and −0.22 fC at fast_hot after the bottom switches went to W=4 (−0.41 fC at slow_cold, listed).

Review of revision 2's first cut
--------------------------------

The first cut of revision 2 departs from the plan in six ways: a two-stage output stage with nested Miller compensation, 1 pF on G and GR, 34 uA summing branches, an offset-reduction loop with one integrator per chopper phase, bias lines built from replicas and diodes as listed in the design notes, and wider transconductor pairs with well-junction estimates. A reviewer who had no part in it read the specification, the plan and the circuit, and worked cases through it with hand figures and short scratch runs of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - D1
     - The summing stack does not fit at 1.62 V: at slow_cold, held, V_G is 1.36 V and the sum_src cascode has 30 mV of V_SD against 90 mV of V_DSAT; also in triode at tt, 1.62 V. Held gain −5.0% from 1.8 to 1.62 V at ss, 0 °C; C_d at CL 727 fF; offset −1677 to +197 uV.
     - fatal
     - None in this cut: about 0.1 V must be won back at slow_cold (mirror devices at lower density, fold units at half density, less switch drop), with the plan's stack-margin rows. That is the slow-corner work.
     - Fixed by the slow-corner change except 1.4 mV of fold margin: V_G 1.28 V at slow_cold, fold source 48.6 mV and PMOS cascode 54.1 mV above V_DSAT (stack bench), C_d 93 fF, offset −124 to −7 uV at slow_cold (listed).
   * - D2
     - M5 is saturated at every corner (V_DS5/V_DSAT5 1.18 to 1.23), so the composite is a plain self-cascode rather than the linear-region divider.
     - serious
     - None in this cut; M5 is brought into the linear region with the slow-corner sizing, with its row and the planted fault M5 as a diode.
     - Fixed: M5 at W/L 2400, V_DS5/V_DSAT5 0.59 to 0.61 at every corner (row m5_linear, met); the planted fault m5_diode fails that row.
   * - D3
     - The two offset-loop integrators have no common-mode control: their common mode follows OUT through the sense capacitor, drifts under leakage while holding, and a common mode far from VCM moved the offset by tens of uV.
     - serious
     - Common-mode feedback that holds the Gm5 pair's total current: four R5 units from each Gm5 source to a midpoint, compared with the replica's source node by a PMOS pair that puts equal currents of at most about 5.5 nA into both virtual grounds.
     - Rows orl_cm_leak_chopped, orl_cm_leak_held and orl_cm_leak_residual (orl_cm bench, 2 nA into and out of each virtual ground) and orl_noreset_cm, orl_noreset_residual (orl_noreset bench, supply ramp with no reset), every corner: met.
   * - D4
     - A stopped clock with CHOP_EN high keeps RUN high, so the sense capacitor becomes a proportional path from OUT into DR or DL (gain −23% at tt).
     - serious
     - Clock-loss timers: each phase's drive clears a 128 fF capacitor that about 80 nA charges in the other phase; when PH has not moved for 1.5 to 1.8 us the orl's RUNE falls, S goes to VCM and both integrators hold.
     - Rows orl_stop_low_gain, orl_stop_high_gain (gain within ±0.5 % of the held gain with the clock stopped low and high), orl_stop_hold_low/high and orl_stop_resume_low/high (orl_stop bench, every corner): met. The planted fault orl_no_clock_hold (timers removed) fails orl_stop_low_gain.
   * - D5
     - The output stage's inner loop has 32° of margin at fast_hot and 35° at tt, broken at MO's gate, and a load step rings.
     - moderate
     - C_M2 from 0.5 to 2 pF.
     - Row inner_loop_margin (inner_loop bench: Middlebrook double injection at MO's gate in the whole circuit, held, OUT at 0.2, 0.7 and 1.3 V) with a known 45° loop in the same deck (inner_loop_margin_check): 72.5° at tt, 79.1° at slow_cold, 68.7° at fast_hot. Main loop 85.3 to 87.0°.
   * - D6
     - The chopped offset misses at tt (7 of 10 samples outside ±50 uV); the random part of V_SO − V_B is 1.1 mV rms against 0.5 mV, set by out_stage's current-defining devices and the PBO chain.
     - serious
     - Not fixed. The bottom output-chopper switches at W=4 halve the charge per transition. A level servo on the p-well of M1 and M2 met the offset at tt and fast_hot but had a second equilibrium with OUT at the rail (held nonlinearity 29.7 % at tt), so it was taken out. About −43 uV at fast_hot is systematic on nominal devices: about −12 uV from the feedback chopper, the rest not yet traced.
     - Offset row missed: −66.0 to +16.5 uV at tt, −72.4 to −7.2 uV at fast_hot (``signoff sim`` of the offset bench, 10 samples each). Listed, with three recorded attempts.
   * - D7
     - The transfer losses drift by −0.40% from 27 to 100 °C at tt against ±0.3%, because the 34 uA branch raised I1/I3 to 2.2.
     - moderate
     - Traded against D1's fix in the slow-corner work.
     - gain_trimmed rows at 0 and 100 °C: met at tt and fast_hot (−0.19 to +0.47 %), missed at slow_cold, 0 °C (−1.34 %, listed).
   * - D8
     - The orl bench gives no figure when the raw offset before correction exceeds about 46 mV (slow_cold sample 8), though the loop settled.
     - moderate
     - The bench finds the input that holds OUT at 0.7 V in reset in each held phase by operating points with secant steps on the input, so the raw offset is read at any level the input stage takes; bench currents of ±3.7 uA out of DL (about ±100 mV) test the loop at the end of its range.
     - Rows orl_residual and orl_settling (10 samples, every corner) met: −0.19 to +0.41 mV and at most 11.5 us. The range rows are missed on the +100 mV side (residual 0.65 to 0.72 mV; Gm5's range is 3.4 to 4.0 uA) and listed.

The reviewer found no fault in the main loop's stability (phase margin 88 to 89°, loop gain 70 to 90 dB), the output stage's gain and swing, the power (0.74 mW at tt), the start-up of every bias line, the orl's loop sign, range and step recovery, or the transconductors. sum_mirror's isolated p-wells had no junction estimate (the junction estimates were drawn up with the level servo and went out with it; they are listed with the layout).

Review of the slow-corner change
--------------------------------

The slow-corner change re-sized the summing stack and both transconductors for 1.62 V and 0 °C. It departs from the plan in these ways: a narrow device on G (M3C, M4C) stacked over a wide M3, M4, M5 at W/L 2400 so that it stays linear, M1 at 1.5 uA/sq, gm_fb's tails of L=8 units under a cascode biased from a replica of the tail, and gm_in's NBT fed from a fold unit with NBC from a replica. A reviewer who had no part in it read the specification, the plan and the change, and worked cases through the merged circuit with held whole-circuit decks and short scratch runs (schematic, nominal devices).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - D9
     - The stack bench fed DL, DR and X1, X2 from ideal 34 uA and 40 uA sources, so its rows passed where the circuit missed. At slow_cold the whole circuit had a fold-source margin of 48.6 mV against the bench's 52.5 mV.
     - serious
     - The stack bench now takes its branch currents from the real gm_in (inputs at the common mode), gm_fb (inputs at VREF) and orl (in reset), with ammeters on gm_fb's drains for the copies' current check. It then read 48.6 mV, as the whole circuit did. A PBC diode of W=1.2 moved about 3 mV from the cascode to the fold source (fold 51.4 mV, cascode 50.9 mV), but it raised the gain at code 16 at tt from +1.85 % to +2.07 % in the clean-clone CI run, against ±2 %, so it was reverted to W=1.25.
     - Stack rows at every corner, 0, 27 and 100 °C, 1.62 and 1.98 V: the bench is fixed; the fold margin at 0 °C and 1.62 V is 48.6 mV at slow_cold, 49.0 mV at tt and 49.2 mV at fast_hot (stack_margin_fold, listed); the cascode keeps 54.1 mV at slow_cold. After D10's change the fold margin is 52.8 mV and the row is met.
   * - D10
     - The PBC diode (W=1.25 L=0.7) has σ(V_T) of about 6.3 mV, and the fold and cascode margins share about 102 mV at slow_cold. About a third of samples would take one of them below 50 mV. The stack rows run on nominal devices only.
     - serious
     - The diode is now 36 equal units (W=1.5 L=0.7, six in series by six in parallel, σ(V_T) near 1 mV), and the top switches went from W=20 to W=26, which gives the pair about 3 mV more room. The lower fold loss raised the untrimmed gain, so the divider was re-centred two steps (code 16 0.88 % lower). Rows stack_margin_fold_samples and stack_margin_cascode_samples judge both margins over ten fixed-seed samples at slow_cold, 0 °C, 1.62 V, which adds ten stack runs to CI (about 20 s each on an idle core). The stack bench prints the blocks' own margins in a mismatch run, where its copies of sum_mirror's devices are 1.4 to 9.3 % off their currents.
     - ``signoff sim`` of the stack bench, schematic: fold 52.8 mV and cascode 52.4 mV at slow_cold, 0 °C, 1.62 V on nominal devices, and every stack row met at 0, 27 and 100 °C, 1.62 and 1.98 V at the three corners but mirror_transfer_in_drift. Over the ten samples the fold margin is 47.1 to 56.7 mV and the cascode margin 47.8 to 54.3 mV, five samples below 50 mV on one of them. The diode no longer dominates: the PBC sink's current through the dense diode (1.9 mV per %), V_G and the fold V_DSAT do. The sample rows are listed. function_typical +1.41 % at tt (+1.85 % before). On the cross corners the array moves the split by 12 mV between sf and fs (D14).
   * - D11
     - V_SO − V_B in the whole circuit is −0.47, −1.12 and +0.89 mV at tt, slow_cold and fast_hot (−1.39 mV at sf, 0 °C, 1.62 V), against +0.10, −0.10 and +0.32 mV in the sum_mirror bench. M1 carries the fold current less gm_in's tail and the orl plus gm_fb's tail, while MA carries seven PBO sinks; at 18 to 20 uV/mV that is −9 to +18 uV of offset.
     - moderate
     - Not fixed. A comparison of SO with B in out_stage (a 3/7 copy of MA on B) brought V_SO − V_B within ±0.05 mV at the three corners and the offset at slow_cold to −54.9 to +7.5 uV, but it was taken out again: with it the stack bench's operating point did not converge at 100 °C (design notes; D18 to D23 review it).
     - Offset rows (listed).
   * - D12
     - The gain drift at slow_cold is over the plan's budget. The held gain falls 0.92 % from the trim point (ss, 27 °C, 1.8 V) to slow_cold and 1.38 % on sf. Terms: x1/x2 −0.34 % (−0.63 % on sf) against ±0.2 %, stack losses −0.28 % against ±0.3 %, gm_fb's source-node time constant 2.09 to 2.96 ns (0.35 %) against ±0.1 %, and about −0.3 % not assigned.
     - serious
     - Not fixed: gm_fb's tail needs headroom at 1.62 V, and the time constants at gm_in's and gm_fb's source nodes need the same cascode type and density so that they track.
     - Rows gain_trimmed and gain_trimmed_supply at slow_cold: −1.37 % at 0 °C and 1.62 V after D10's change (−1.34 % before), listed with three recorded attempts.
   * - D13
     - The stack branch's whole-circuit figures (function −3.36 %, trimmed gain −4.59 %, nonlinearity 0.495 %) were measured before gm_fb's change was merged, and the design notes blamed gm_fb with figures that its own change had replaced.
     - moderate
     - The design notes now give the merged circuit's figures from the sign-off run beside the older ones.
     - Sign-off run of the merged circuit (README results). Fixed.
   * - D14
     - The top-switch drop is 21.2 to 28.8 mV at sf, 0 °C, 1.62 V against 20 mV (22.0 mV in the whole circuit).
     - moderate
     - In part: W=26 switches. W=30 put C_d at CL at 101.4 fF at slow_cold against 100 fF, and W=26 gives 98.3 fF and +0.07 to +0.14 fC per transition (sum_mirror bench, three corners).
     - Crossing run of the stack bench at sf_cold_1v62: drop 17.4 to 22.6 mV, above 20 mV at 1.98 V. The same run found the fold margin at 48.5 mV on sf and the cascode margin at 33.9 mV on fs at 0 °C, 1.62 V, with the 36-unit PBC diode of D10; the cause is V_G's rise on fs, which the PMOS-only replica does not follow (D19). Listed (crossings_misses).
   * - D15
     - At sf, 0 °C, 1.62 V, held in phase A, the nonlinearity is about 0.115 % of full scale (four-point estimate); gm_fb's tail cascode is 29 mV from its edge at 50 mV of input.
     - moderate
     - As D12: headroom for gm_fb's tail at 1.62 V on the slow PMOS.
     - Listed (crossings_misses); the linearity bench is a whole-circuit bench and is not in the crossing runs.
   * - D16
     - The pending list gave figures and causes from before the change (M5 saturated, stack rows not built, C_d of 609 to 704 fF).
     - minor
     - Rewritten from the sign-off run of the merged circuit.
     - ``signoff/pending``. Fixed.
   * - D17
     - The function bench and the trim search read the second gain level from 2.9 us after the input step, while the step still had 1.06 mV of about 810 mV left at tt and 4.2 mV at slow_cold over the first period. The gains they printed were 0.04 % low at tt and 0.16 % low at slow_cold (period means after the step, design notes, CI time).
     - moderate
     - The second window now opens 5.9 us after the step (0.07 mV left at slow_cold), for function, function_typical, function_supply and every trim row. The offset bench keeps 2.9 us, because there the gain only refers OUT to the input.
     - Rows function, function_typical, function_supply, gain_trimmed, gain_trimmed_supply and gain_trimmed_typical. Fixed.

The reviewer found no start-up failure or second operating point: three operating points at slow_cold from all-low, all-high and mixed starting guesses reached the same state, the start-up bench settled in 3 us, and with M1 off gm_fb's current flows back through M3 and M3C into B and turns M1 on. M5 stays linear (V_DS5/V_DSAT5 0.58 to 0.61 at tt, slow_cold, fast_hot, sf and fs), M3C's mismatch moves only Y3, and the new bias replicas add less mismatch to V_SO − V_B than the units they replace. Not checked in the review: chopped offset and trimmed gain with mismatch on the merged circuit, the charge per transition with mismatch, the pole at Y3, start-up at fast_hot and at the crossings, and anything extracted.

Review of the offset and fold-margin changes
--------------------------------------------

Three changes followed the slow-corner review: out_stage compares SO with B (a new port B of out_stage and sum_mirror, D11's fix), the PBC diode became 36 units with top switches of W=26 (D10, D14), and the divider's code 16 moved two steps up in β so that the untrimmed gain sits nearer 20 V/V. A reviewer who had no part in them read the specification, the plan and the changes, and ran scratch cases on the schematic (nominal devices, one run at a time).

The first change was taken out of the circuit after this review: in the clean-clone CI run of the merge the stack bench's operating point did not converge at 100 °C with it (design notes, the section on out_stage's input against B). D18, D20, D22 (port B) and D23 concern that change, which stays in the repository's history; D19 and D21 concern the circuit as it is.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and status
   * - D18
     - The random part of V_SO − V_B at slow_cold is about 1.1 mV rms over the ten samples (the D11 change's own run), against about 0.5 mV in the plan. out_stage's comparison chains four ratioed pairs (MA:MB, MPD:MPM, MPE:MPF, MNE:MNS); from the kit's matching coefficients they give about 0.84 mV rms at SO, most from MPE:MPF (0.50), MB (0.43) and MPD:MPM (0.41). At 34 uV per mV at slow_cold that alone is 29 to 38 uV rms of offset, so the offset row cannot pass at slow_cold at this area. circuit_so_level runs on nominal devices only.
     - serious
     - Not fixed: take out the MPE/MPF/MNE/MNS turn-around (MPM at three MPD fingers into N, sunk there by MBC and MB; about 0.69 mV rms and 20 uA less), check the inner loop again, and add a row on the spread of V_SO − V_B over the samples.
     - Offset row at slow_cold (listed). The change is taken out; the spread of V_SO − V_B stays for its next form.
   * - D19
     - On fs at 0 °C and 1.62 V the PMOS cascode keeps 33.9 mV (54.6 mV at 27 °C). The 36-unit diode follows the cascode's V_SG within 4.0 mV over tt, ss, ff, sf and fs (11.6 mV for the old single device), so the cause is not the array: the fold and cascode split is referred to VDD by a PMOS-only replica, and V_G, set by the NMOS composite, rises 40 mV from 27 to 0 °C on fs. The design notes and D14 had given the array's tracking as the cause.
     - moderate
     - Diagnosis corrected in the design notes and D14. Not fixed: a PBC replica that follows V_G part-way, or headroom elsewhere; a single diode would bring back D10's mismatch.
     - ``signoff sim tb/crossings.toml stack --corner fs_cold_1v62`` and a scratch DC comparison of diode and cascode at five corners (review runs, schematic, nominal devices). Listed (crossings_misses).
   * - D20
     - Overload recovery at fast_hot is slower: after an input sequence of 20, +120, −40 and 20 mV, OUT overshoots by 246 mV against 78 mV before the change and comes back inside 1 % about 1 us later. SO slews at −0.38 V/us against −0.50 V/us, because MA's 140 um² of gate (50 um² before) adds about 0.8 pF at SO. Nothing latches, and slow_cold recovers within 2 to 3 periods.
     - minor
     - Not fixed: no row covers recovery. The datasheet's settling figure after a full-scale step (model and datasheet work) will show it; a clamp of SO near B is the fix if the ADC needs it.
     - Scratch overload decks of the review (schematic, nominal devices). No row; the change is taken out.
   * - D21
     - VREFS copies the FB path's resistance at code 16 only (15.0 units). At the codes that the trim picks (12 and 13) the tap's resistance is 15.4 units, and at code 31 it is 6.7 units. The offset at tt reads −21.1 uV at code 16, −21.5 uV at code 13 and −9.6 uV at code 31, so a part trimmed far from 16 has an offset that the row, run at code 16, does not see.
     - minor
     - Not fixed: match VREFS at the most used code, or run the offset row at the trimmed code.
     - ``signoff sim signoff/thasense.toml offset --corner tt --at code=N`` for N = 0, 13, 16 and 31 (review runs, schematic, nominal). Listed (offset_at_code).
   * - D22
     - Departures from the architecture are not recorded: out_stage and sum_mirror had a new port B (out_stage compared SO with B; taken out again), and the divider's code 16 now sits two steps above β = 1/20. The README still called code 16 nominal, and the generator's text gives the shift as 0.88 % where its header says −0.86 %.
     - minor
     - The README's pin table and this table record the departures; the generator's text is left as it is until the model work reads it.
     - README (pins and results). Fixed in part.
   * - D23
     - B and SO are now a sensitive pair between blocks (1 mV between them costs 20 to 34 uV of offset), and out_stage carries no wire estimate on B.
     - minor
     - For the drawn core: route B and SO as a shielded pair, with a B pin on sum_mirror.
     - Layout work (listed under layout), if the comparison comes back.
   * - D24
     - The offset bench runs typical devices only at 1.8 V and 27 °C; on typical devices at 0 °C the offset fails, worst at 1.62 V.
     - serious
     - Not fixed; as the offset row.
     - No project run yet. Listed (offset).

The reviewer found no latch, second DC state or start-up fault in the comparison of SO with B: OUT came back from both rails at slow_cold and fast_hot with PH chopping, start-up at fast_hot took 1 us, B carries gate capacitance only, the inner loop kept 77.3 to 91.5° over the three corners at OUT of 0.2, 0.7 and 1.3 V, the main loop 83.2° with 90.6 dB at fast_hot, and power at tt was 0.929 mW. V_SO − V_B at sf and fs, 0 °C, 1.62 V read +0.22 and −0.15 mV (−1.39 mV on sf before). The trim search takes β from the generator, so it follows the shift. Not checked in the review: anything with mismatch, the trim search, linearity, bandwidth, CMRR, noise, the sum_mirror bench after the change, start-up at slow_cold and with a slow supply ramp, reset and hold during operation, overload at sf and fs, and anything extracted.
