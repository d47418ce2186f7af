# Design notes

Each note is a failure met while building the first cut, with its cause and the fix. Figures are from the schematic (plain ngspice runs of the block benches while designing, or `signoff sim` where a bench is named).

## Transconductors

**Tail output resistance shunts R.** A plain W=16 L=4 tail has about 150 kΩ at 0.35 V and 450 kΩ at 0.5 V, and it sits in parallel with R/2. That cut the effective R by 6 to 18% and moved it with common mode (gm_in) and supply (gm_fb), about −0.9% of gain at slow_cold. Longer L did not help, because the tail V_DS sits in the knee of the device. Fix: self-cascode tails (a linear-region bottom device of NBT or PBS units under a wide weak-inversion top device), which give three to four times the output resistance at 0.3 to 0.5 V.

**PMOS pair headroom.** gm_fb at L=0.5 W=200 left its tails 0.29 V at slow_cold, and the gain drifted −2.2%. Fix: L=0.35 W=280, which puts the source node at 1.27 V and leaves the tails 0.35 V.

**Narrow-width effect in multiples.** Tails and fold sources drawn with wider fingers than their bias unit carried 5 to 10% more or less current than the unit count says. Fix: every multiple uses the unit's finger width, or its W is scaled by simulation where L differs (fold unit W=18 L=4 against the W=8 L=2 PBS unit).

**x1 and x2 unequal.** With equal tail currents and equal R, x1/x2 came out at 1.42, which is the ratio of NMOS to PMOS gm/I. Fix: gm_in at 30 uA a side with a W=32 L=1 pair in moderate inversion, which gives x1/x2 of 0.96 at tt (`signoff sim`, transconductors). The fold sources were cut from 18 to 16 units to keep 48 uA in each summing branch.

**Tails out of headroom at 1.0 V common mode.** The smaller gm_in pair (W=32) that matches x1 to x2 has about 50 mV more V_GS than the first one, so at 1.0 V common mode its source node sits at 0.35 V. The self-cascode tails' top device then has 0.19 V, and the tail output resistance falls from 1.35 to 0.6 MΩ, shunting R1/2: gm_in rises 2.2% from 1.3 to 1.0 V at tt. Wider pairs (W=48, W=64) cut this to 1.0% but put x1/x2 at 1.10 at slow_cold; more bottom units raise the current instead of the headroom. Open: a cascode tail with its own bias, or a lower-density NBT unit, is the next step.

**Input switch flatness.** At 1.0 to 1.3 V only the PMOS of chop_in conducts well, and its overdrive doubles over that range, so R_on changes by a factor of 2.3 at tt and 3.7 at slow_cold. No sizing fixes this. Its effect is a 35 ps change of the input time constant, about 0.014% of gain. The n-wells of the switch PMOS are tied to the resistor-side node, which halves R_on and leaves no p+ to n-well path into an unpowered VDD. The flatness row stays open.

## Summing path

**Current lost in the fold devices.** The first cut lost 7% of gm_fb's current and 4% of gm_in's before SO (xfer_fb 0.931, xfer_in 0.963 at tt). The loss is the drain conductance of M2 (at the X2 fold node) and of the fold sources against the cascodes' 1/g_s. In these models nfet_01v8 loses 0.2 to 0.9 of its current per volt below V_DS = 0.25 V whatever its length, and pfet_01v8 at the PBS density 0.63 per volt at 0.2 V. Fix for the typical corner: 48 uA in each summing branch (more cascode g_s), V_X raised from 0.15 to 0.24 V through the composite ratio (A6/A5 = 17.6) and low-density cascodes, fold sources at L=4. The sign-off run of 2026-12-25 gives xfer_fb 0.980 and xfer_in 0.988 at tt, 27 °C. At slow_cold the PMOS cascode leaves saturation (V_G 1.42 V at 1.62 V), xfer_in falls to 0.917 at 0 °C and the loop gain collapses; this needs an architecture change and stays open.

**Longer L for the mirror devices.** At V_DS of 0.25 to 0.4 V an nfet of L=2 showed no lower g_ds than one of L=1 (0.158 against 0.153 per volt at 0.3 V), and cost pole frequency at B. M1 and M2 stay at L=1.

**IBIAS pin too high.** Using the NBT diode as the IBIAS input put the pin at 0.83 to 0.86 V, above 0.8 V. Fix: a separate W=16 L=4 input diode, and NBT made by its own unit diode fed from a PBS unit.

**Composite in strong inversion.** A small M5 (W=2 to 8) put V_G at 1.45 to 1.6 V. Fix: M6 W=300 L=0.35 in its own p-well at A over M5 W=17, and M3/M4 with their bodies at their own sources.

**PBC replica.** A W=3 L=0.5 replica left the fold sources at 0.13 to 0.16 V, in the linear region. Fix: two fold units in the linear region under a W=1 L=0.7 diode, retuned when the cascodes were widened.

## Divider and drives

**Exact 1/20 with a 31-unit tap string.** A 31-unit interpolating string across m main units gives β(16) = 1/20 exactly only if 31 + m divides 8339, which no small m does. Fix: a 42-unit string across one main unit with 11 untapped units; 107 + 42 identical res_high_po_1p41 units. The gain range became −6.5% to +7.0% with every step between 0.41 and 0.47%.

**FB and VREFS lags unequal.** FB lagged 2.9 ns against 1.7 ns for VREFS, a 0.47% gain term. The copy lacked the string's and the tap switches' capacitance. Fix: a MIM capacitor on the copy's tap node, which leaves 0.07 ns at tt.

**Drive gap too short.** Feedback inverters of L=0.5 gave a 1.1 ns gap. Fix: L=1.2, giving 1.96 ns at tt.

**Logic rebuilt by synthesis.** abc can rebuild the commit XNOR and the output mux of chop_ctrl as AND-OR logic whose select-to-output path can glitch. Fix: both are kit cells instantiated in the RTL, and the synthesis script stops unless the netlist holds exactly those cells and two flops.

## Benches

**Vectors lost between analyses.** Vectors made by `let` belong to the plot of their analysis, so a later analysis could not read them (startup, linearity, sum_mirror). Fix: print each figure right after its analysis, and carry values across analyses in `set` variables.

**A `>` in `.control`** was read as a redirect. Fix: `gt`.

**Phase-B servo latched** the sum_mirror bench (OUT at 0 V), because the loop polarity of the bench servo flips with the chopper. Fix: the servo sign follows the phase.

**Figures that passed when nothing was measured.** A reading of the benches found three paths to a passing figure without a measurement: chop_ctrl_tran printed a minimum pulse of 10^18 ns when it found fewer than four PH edges, and it counted runt pulses without letting them reach the pulse row; fb_div printed its step figures even when some operating points gave no plot; the common-mode sweep of the transconductors bench would have compared a sweep with itself had the second one failed. Fix: each prints `failed` in those cases, which leaves the row without a value, so the row fails; a runt sets the minimum pulse to zero. A new row, trim_direction, holds no trim step below zero, because the step row alone passes a divider whose codes run the wrong way.

## Offset-reduction loop

**Loop sign.** In the first whole-circuit run the phase-A integrator drove the DL side of Gm5, and the integrator difference ran to −1.5 V within 8 us while the output swung rail to rail. Fix: the phase-A integrator drives DR, which closes the loop with negative feedback (tt, mismatch sample 6: residual 0.15 mV from 16.7 mV).

**OTA mirror headroom at slow_cold.** With a W=8 L=4 PMOS mirror at 1.25 uA the mirror node sat at 0.43 V at slow_cold, leaving the input device on that side 0.13 V. Fix: W=16 L=2 at 0.16 uA per square, which puts the node at 0.52 V and leaves 0.21 V.

**Raw offset read from a clipped level.** The first orl bench took the raw offset from the output held in phase A in reset, at 20 mV input. One tt sample with −31 mV of raw offset clipped there at 0.08 V, so the correction, and with it the scale that turns the integrator difference into input-referred offset, read low. Fix: the bench holds the output in both phases in reset at zero input, and uses a level only inside the output's linear range, so one phase always serves up to 45 mV of raw offset.

**Residual read at the wrong gain.** The bench first divided the held phase difference by the nominal gain of 20. At slow_cold the first cut's summing path gives a held gain near 11, so the printed residual (−0.30 mV worst) was about half the real one. Fix: the bench holds phase B once more at zero input after the loop has settled and divides by the gain it measures.

**Slow loop and integrator offsets at slow_cold.** With C_int of 1.35 pF the loop's time constant was 2.6 us at tt and about 4 us at slow_cold, where the first cut's summing path passes less of the DL, DR current to SO; the sample with −28 mV of raw offset took 20.5 us to settle. The residual is the integrators' offset difference referred through the output's triangle (OUT moves by that difference in each phase), and the OTAs' W=16 L=2 PMOS mirrors contributed as much as their input pairs. Fix: C_int 1.06 pF, input pairs W=16 L=4 and mirrors W=32 L=4. With 10 samples (`signoff sim`, orl bench) the residual is −0.09 to +0.07 mV at tt (σ 0.05 mV, half the earlier spread), −0.06 to +0.06 mV at fast_hot and −0.21 to +0.11 mV at slow_cold, and settling takes 6.5 to 11.5, 5.5 to 9.5 and 9.5 to 18.5 us.
