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
     - Startup row at every corner, VDD ramped with the rail applied; the startup bench prints the peak current drawn from the rail, at most 1.1 uA (slow_cold). The guard ring waits for the layout.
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
     - Offset bench (vraw_mv for each sample). Measured σ(V_raw) far above 3 mV at tt; listed as offset_loop in the pending list.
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
     - Row gm_in_common_mode (transconductors bench, gm_in from 1.3 to 1.0 V): +2.2% at tt. Open.
   * - C3
     - sum_mirror puts six devices in isolated p-wells but has no VDD port for their deep n-well, so it cannot be drawn and pass LVS as specified.
     - moderate
     - A VDD port on sum_mirror (and on gm_in) when the core is drawn.
     - LVS of the drawn core; listed as deep_nwell_tie. Open.

The reviewer found no fault in the changes to gm_fb, fb_div, chop_in's wells, the bias block or the supply current.
