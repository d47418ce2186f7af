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

## Output chopper, summing mirror and output stage (revision 2)

Figures in this section are from the schematic, in plain ngspice runs of scratch copies of the benches (sum_mirror bench with ideal transconductor currents, and the offset bench with the raw offset nulled by an ideal current at DL, DR found from the held operating point of the same sample).

**Switched drain capacitance set by overlap, not junctions.** The first sizing kept revision 1's cascode densities and put 110 fF (top) and 210 fF (bottom) on the switched drains. Most of it is gate overlap and fringe (0.28 fF/um for the PMOS, 0.44 fF/um for the NMOS at L=0.5), so only a narrower device helps. Fix: 34 uA in each summing branch (13 fold units), the PMOS cascode at W=144 and M3, M4 at W=120, giving 93 to 96 fF per node at tt.

**Switch size from the measured drop.** A PMOS switch of W=10 L=0.15 at 1.25 V has 950 Ohm at ss and 0 °C, so 20 mV at 34 uA needs about 16 um, a quarter of the first estimate. Fix: W=16 top and W=8 bottom; a larger switch raised the charge per transition in proportion (W=8/16/32: −0.39/−1.24/−3.07 fC).

**Charge per transition from the composite's swing.** With the halves at the drains and a 0.2 ns gap the charge at SO was −1.2 fC per transition, almost all from the top half, nearly independent of the gap from 0 to 0.5 ns and of the edge rate, and growing with switch width. The switch charges cancel on every node by construction, but G and GR swing by 60 mV while they do, and the composites' exponential V-I rectifies the swing, differently on the two sides (G's far end is B, GR's is the held SO). Fix: 1 pF MIM on G and on GR, which gives −0.015 fC at tt. A zero gap helped less (−1.04 fC), and 0.2 ns of overlap gave +4.8 fC.

**Output stage gain.** A single common source into 50 kOhm (load and divider) needs 5 mS for 48 dB, about 300 uA at the density that matches M1. Fix: two stages with nested Miller compensation. The input device, a copy of M1, drives a 7:1 PMOS mirror into a high-impedance node N, and an NMOS common source drives OUT. 69 dB at OUT = 0.3 V, 0.5 pF from OUT to N.

**V_SO − V_B moves with corner and sample.** SO rests at V_B only if the input device runs at M1's density and drain voltage. A plain drain at the mirror diode (0.6 to 0.9 V) cost 3 to 5 mV through DIBL, a 0.5 um PMOS mirror with unequal V_SD moved its ratio with supply, and a PBO taken from IBIAS missed the PBS line's own error, which M1's current (fold − gm_in + gm_fb) carries: one sample sat at +6.5 mV. Fix: a cascode on the input device biased from the N-sink diode (its V_DS 0.18 V against V_X 0.18 V), an L=2 mirror, PBO copied from PBS through a fold unit, and large-area mirrors in that path. In the whole circuit V_SO − V_B is now −0.8 mV at tt, −2.2 mV at fast_hot and +0.1 mV at slow_cold (nominal devices). Open: gm_in's share of M1's current follows NBT, so fast_hot still sits 2 mV low, and the random part is still about 1.1 mV rms.

**Offset follows the levels.** Over thirty tt runs (ten samples in each of three sizings) the residual fitted −13 uV + 10 uV/mV·(V_SO − V_B) + 14 uV/mV·(V_GR − V_G) within 11 uV. The intercept is the charge per transition; everything else comes from the two levels. With M5 at W=17 L=0.35, V_GR − V_G reached 5 mV, because M5 is saturated and its threshold goes straight into V_G − V_B. Fix: M5 and M5R at W=34 L=1.05 (six times the area), which leaves the two composites 0.55 mV rms apart. A longer, wider M5 (W=51) lowered V_X to 0.16 V, where M1's current depends on its drain voltage; that doubled the random V_SO − V_B and raised the gain by 2.5%, so it was not kept.
