# Design notes

Each note is a failure met while building the first cut, with its cause and the fix. Figures are from the schematic (plain ngspice runs of the block benches while designing, or `signoff sim` where a bench is named).

## Chopping in simulation

**PH never chopped.** In the function bench's own deck at tt on revision 1's netlist, chop_ctrl's second flip-flop never followed the first, so PH stayed at HOLD_PH from 8 to 32 us (mean 0 V, no rising edge) and the "chopped" gain was the held one. Mismatch samples skipped single periods in the same way. Cause: under ngspice's default truncation tolerance (trtol=7) the time step can jump over the kit flip-flop's internal transition. The sign-off figures of revision 1 were therefore partly held figures. Fix: every chopped bench and the trim search now check PH over their measuring window (mean at half the supply, exactly one rising edge a period, `tb/ph_chops.inc`) and give no figure otherwise, and the configuration sets trtol=1 for every deck.

The setting was chosen on a PH-check deck of the whole circuit (revision 1 with the new ports), 10 fixed-seed samples at each of the three corners, through `signoff sim` while designing:

| setting | PH chopped | run time, one tt run |
|---|---|---|
| default (trtol=7), 2 ns step limit | no (tt, nominal) | 45 s |
| method=gear, 2 ns | 16 of 18 runs finished (tt samples 8 and 9 lost periods) | 49 s |
| trtol=3, 2 ns | 30 of 30 | 61 s |
| trtol=3, 5 ns | 29 of 30 (fast_hot sample 9 lost one period) | 40 s |
| trtol=1, 2 ns | every run tried | 76 s |
| trtol=1, 5 ns | 30 of 30 | about 50 s |

The chopped benches now use a 5 ns step limit with trtol=1. The 5 ns limit moved the chopped gain by less than 0.001% against 2 ns. Every revision-1 figure that came from a chopped bench was measured again on revision 2 (see the README's results).

With trtol=1 kept, the chop edges set the time step and the step limit between them only costs run time, so revision 2's chopped benches and the trim search moved to a 50 ns limit, which cut a 33 us offset run from 110 s to 67 s. The orl_stop bench stays at 5 ns: it times the clock-loss hold and the resume to a few ns, and at 50 ns its known-answer tests read 7 ns long. On the schematic at tt (nominal, the offset bench's deck) the offset read 3.555 uV at 5 ns, 3.541 at 20 ns, 3.560 at 50 ns and 3.595 at 100 ns. Over the ten fixed-seed samples (`signoff sim signoff/thasense.toml offset --samples 10`) the offset at 50 ns was −65.97 to +16.50 uV at tt and −72.31 to −7.15 uV at fast_hot, against −66.0 to +16.5 and −72.4 to −7.2 uV at 5 ns, and PH chopped in all twenty runs (eleven rising edges in each window).

The trim search now takes all its codes from one transient. The first code waits 22 us for the offset loop to settle from reset, and each later code is set on the trim pins while the run is paused, then gets 5 us to settle, a 4 us window, the input step and the other window (16 us in place of a fresh 33 us run). On the schematic at tt over the ten samples the fifteen runs at tt (ten samples, three temperatures, two supplies) chose the codes of the separate runs and their trimmed gains agreed within 0.002 %; each run took 88 to 182 s, against 173 to 300 s for the same runs at a 5 ns limit with separate transients in the last CI run, with other runs sharing the machine in both.

A trial of trtol=3 with breakpoints after the clock edges lost periods in a whole run; see the next section.

## CI time: tolerance, clock breakpoints and gain windows

**trtol=1 sets the run time.** Most of CI's time is chopped transients, and each chop edge sets a run of short time steps. Scratch copies of the offset bench's run at tt on nominal devices (`signoff sim ... offset --corner tt`, then `ngspice -b` with `set ngbehavior=hsa`; other runs shared the machine):

| setting | PH | transient iterations | offset (uV) | gain |
|---|---|---|---|---|
| trtol=1, pulse clock (kept) | chopped | 46 445 | −27.478 | 20.3727 |
| trtol=7, pulse clock | stalled, no edge | 6 936 | none | none |
| trtol=5, pulse clock | stalled, one edge | 7 774 | none | none |
| trtol=3, pulse clock | chopped | 29 000 | −27.577 | 20.3721 |
| trtol=7, method=gear | chopped | 28 146 | −27.226 | 20.3743 |
| trtol=7, clock with breakpoints | chopped | 26 042 | −27.113 | 20.3744 |
| trtol=3, clock with breakpoints | chopped | 32 037 | −27.463 | 20.3729 |
| as above, bypass=1 | chopped | 32 838 | −40.906 | 20.3563 |

KLU in place of Sparse 1.3 took the same iterations and 4 % less time on the circuit of that table. On the present circuit, in scratch copies of the offset bench's runs (trtol=1, six runs sharing the machine), KLU gave the same figures to every printed digit and took less time: with KLU, tt 154 s against 192 s with Sparse 1.3, slow_cold sample 1 131 s against 178 s, fast_hot sample 1 132 s against 151 s. The held linearity sweep at tt took 595 s with KLU against 844 s. Device evaluation still sets most of the cost.

**KLU only in six benches.** With `klu` beside trtol=1 for every run, a clean-clone CI run (on 897a5dd) lost two benches. The orl_noreset runs, whose VDD ramps from 0 V, ran over 20 minutes and were stopped; a scratch copy of the tt run needed 94 s for its first 16 us with Sparse 1.3 and more than 5 minutes with KLU. The inner_loop bench found no operating point at tt at its third output level. KLU has no absolute pivot tolerance, which these near-singular matrices need. Worse, the stand-in circuits of the orl and orl_stop bench tests, built of behavioural sources, gave a wrong solution under KLU with no error: VDD read 0 V and other nodes held the values of their neighbours, so the tests failed. The configuration therefore keeps Sparse 1.3, and only these decks set `.options klu` themselves: offset (the same figures to every printed digit at tt, slow_cold and fast_hot sample 1, scratch runs), the trim search (in that run, the same gains to five decimals as in the previous CI run), ripple (in that run, the same range over the ten samples, 5.7492 to 8.9485 mVpp), linearity (0.0029440 against 0.0029441 % at tt), and cmrr and function, which have offset's structure: the whole circuit, controlled sources at the input and one transient from a settled operating point.

A looser reltol (2e-3) took 23 to 36 % fewer iterations again, and moved the offset by 0.07 to 0.5 uV. It loosens the truncation test as trtol=2 would, between trtol=1 and the trtol=3 that lost a PH period in a whole run, so it is not used.

**Breakpoints after the clock edges, with trtol=3: not kept.** After a clock edge the next source breakpoint is 499 ns away, so with a loose tolerance ngspice takes long steps across the few hundred picoseconds in which a kit flip-flop's latch regenerates. A trial clock had extra points on its flat parts 0.2, 0.5, 1, 2, 4, 8 and 16 ns after each edge, so that each point, as a breakpoint, capped the step at a tenth of the gap to the next.

At trtol=7 with that clock, the cmrr bench read 89.83 dB against 88.23 dB at trtol=1 at tt, and the orl bench gave no figure. At trtol=3 with that clock, at tt on nominal devices, the figures stayed close to trtol=1's:
- the chopped gain moved by 0.001 %, the offset by 0.02 uV and the orl figures by under 0.01 mV;
- cmrr read 87.71 dB against 88.23 dB;
- run times fell to 0.64 to 0.78 of trtol=1's.

The whole sign-off run of that setting, though (`signoff run -j 6`, on the circuits of 80aca15), lost figures:
- In one trim run (tt, sample 1), PH skipped a period (9 rising edges in 10 us).
- In six of thirty orl sample runs (tt sample 1, fast_hot samples 2, 4, 6, 8, 10), RUN stayed high through the holds after CHOP_EN fell (1.88 to 1.99 V between 30 and 41 us). CHOP_EN falls at 28 us, on a clock edge, inside the sampling window of chop_ctrl's synchronizer, which is the likely cause; the flip-flops' inner nodes were not saved, so this is not confirmed. The same runs at trtol=1 in the last CI run gave their figures.

So the configuration keeps trtol=1 and the pulse clock. A faster setting needs every asynchronous bench edge placed away from the clock edges and a full run without a lost period. The 1 us reset release of the chopped benches and the orl bench's CHOP_EN and HOLD_PH edges all fall on clock edges today.

**Gain windows 3 us after the step read low.** The period means of OUT after the function bench's 40 mV input step (nominal devices, step at 26.1 us) were:

| time after the step | 2.9 to 3.9 us | 3.9 to 4.9 us | 4.9 to 5.9 us | 5.9 to 6.9 us | 6.9 to 7.9 us |
|---|---|---|---|---|---|
| left of the step at tt (mV) | 1.06 | 0.13 | 0.01 | 0.00 | 0.00 |
| left of the step at slow_cold (mV) | 4.2 | 0.87 | 0.26 | 0.07 | 0.03 |

The step is about 810 mV, so the old window (2.9 to 6.9 us after the step) read the gain 0.04 % low at tt and 0.16 % low at slow_cold. The figures it made were function, function_typical, function_supply and the trim rows. Fix: the function bench and the trim search now read the second level from 5.9 to 7.9 us after the step (2 periods, about 0.006 % left at slow_cold), and the first level from 22 to 24 us. The trim search's later codes wait 6 us after their input step, and still 5 us after a code change (at most 40 mV of OUT moves there).

The offset bench uses its gain only to refer OUT to the input, so its second window stays 2.9 to 4.9 us after the step (about 0.3 % of the gain at slow_cold, 0.4 uV at −120 uV). The cmrr bench's common-mode step left about 12 uV at OUT 3 to 4 us after it at slow_cold. After that, OUT carried a pattern with a 3 us period of about ±10 uV. So its second window stays 3 us after the step and 4 periods long, and only the first window and the start moved.

**orl_stop at a 50 ns step.** The stand-in circuit of the orl_stop bench's test draws its stop windows from a source, so that their edges are breakpoints; with that, its known answers hold at a 50 ns step. On the whole circuit at tt with trtol=3 and the trial clock, a 50 ns step left RUNE low after the first restart (−0.05 V at 39 us), and the bench gave no figure. With trtol=1 and the pulse clock, the whole-circuit run at tt on nominal devices gave every figure at 50 ns as at 5 ns (hold delays 1.671 and 1.663 us against 1.664 and 1.662 us, stopped-clock gains −0.0006 and +0.0030 % against +0.0002 and +0.0031 %) in 210 s against 356 s. The bench now steps at most 50 ns, as the other chopped benches do.

**Held nonlinearity sweep.** In the linearity bench, every DC point fell back to gmin stepping, even with 50 nV steps, and with itl2 up to 2000, KLU, a larger abstol, vntol or reltol, rshunt, or chop_ctrl, chop_drv, orl, fb_div or the choppers replaced by ideal parts. A 111-point sweep took about 20 minutes at tt with other runs sharing the machine. The cause is not found. The sweep now steps 1 mV (56 points a phase), which halves the time. At tt, the 5 mV steps of a trial read 0.00272 % against 0.00297 % at 0.5 mV.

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

**Scratch runs drew other samples.** signoff runs ngspice in HSPICE compatibility mode, which changes the kit's mismatch draws for the same seed, so a plain `ngspice -b` of a copied run.sp gave another sample (tt sample 2 of the offset bench: −55.1 uV against −7.9 uV). Fix: a scratch copy of a sample's deck runs with `set ngbehavior=hsa` in a `.spiceinit` beside it; nominal-device decks agree either way (fast_hot offset −42.8 and −43.0 uV).

**Phase-B servo latched** the sum_mirror bench (OUT at 0 V), because the loop polarity of the bench servo flips with the chopper. Fix: the servo sign follows the phase.

**Figures that passed when nothing was measured.** A reading of the benches found three paths to a passing figure without a measurement: chop_ctrl_tran printed a minimum pulse of 10^18 ns when it found fewer than four PH edges, and it counted runt pulses without letting them reach the pulse row; fb_div printed its step figures even when some operating points gave no plot; the common-mode sweep of the transconductors bench would have compared a sweep with itself had the second one failed. Fix: each prints `failed` in those cases, which leaves the row without a value, so the row fails; a runt sets the minimum pulse to zero. A new row, trim_direction, holds no trim step below zero, because the step row alone passes a divider whose codes run the wrong way.

## Transconductors and their bias (revision 2)

**Tail conductance hidden by the bench.** The first cut's bench took R as the voltage across R divided by half the differential drain current. That current includes the tails' share, so their conductance came out of R and x looked clean. Fix: R comes from a bench copy of the unit string driven by the two source voltages, and x = a/(1 − a) with a = Gm·R/2, so every conductance at the sources stays in x. With that figure a 0.1% change of Gm shows as about 1.5% of x.

**Bottom devices in strong inversion.** The first cut's NBT unit (W=2 L=4 at 5 uA) has a V_DSAT of 0.35 V, which does not fit under a cascode in the 0.32 V left at 1.0 V common mode. Fix: an NBT unit of W=40 L=4 (V_DSAT 65 to 90 mV) and a cascoded replica branch, so the unit sits at the tail's V_DS.

**Cascode drain at the source node.** A low-density cascode (W=240 L=4) gave the best DC output resistance, but its drain capacitance at S leads the chopped Gm by 4·f·C_S·R/2: 5.6 ns at tt and 34 ns at slow_cold, where the cascode was near the edge of saturation. Fix: W=60 L=1 cascodes (τ 1.6 ns at tt, 2.8 ns at slow_cold). The p-well junction estimate (55 fF) is now the largest part of C_S.

**Short PMOS pair.** gm_fb at L=0.25 put its source at 1.17 to 1.2 V at slow_cold, but its g_ds (0.5/V) sits across R2/2 like a tail, and x2 barely fell from 27 to 100 °C while x1 fell 10%: −9% of x1/x2 at fast_hot. Wider pairs at L=0.35 drift 5 to 8%. Fix: W=240 L=0.35 (−1.9% from temperature at fast_hot), which leaves the source node at 1.32 V at slow_cold. That row stays open.

**PBT from a resistor.** A replica cascode over res_high_po units moved the fold units' V_SD against their V_DSAT over corners (resistance high at slow_cold, low at fast_hot), so one corner always had a device out of saturation. Fix: PBT from a PMOS diode at four times the PBS unit's density, whose extra overdrive tracks the fold unit's V_DSAT (margins 45 to 63 mV over the three corners).

**gm_fb tail at 1.62 V.** The fold units on PBS need 0.16 V of V_DSAT, so with the pair's source at 1.25 V (tt) or 1.32 V (slow_cold) the cascode has 0.15 V or less. Its conductance then raises Gm_fb, and x1/x2 moves −4.0% at tt and −25% at slow_cold from 1.8 to 1.62 V. A wider or longer cascode halves the tt figure but triples τ at the source node. Open: the tail's lower device wants its own low-density bias line instead of PBS.

## Output chopper, summing mirror and output stage (revision 2)

Figures in this section are from the schematic, in plain ngspice runs of scratch copies of the benches (sum_mirror bench with ideal transconductor currents, and the offset bench with the raw offset nulled by an ideal current at DL, DR found from the held operating point of the same sample).

**Switched drain capacitance set by overlap, not junctions.** The first sizing kept revision 1's cascode densities and put 110 fF (top) and 210 fF (bottom) on the switched drains. Most of it is gate overlap and fringe (0.28 fF/um for the PMOS, 0.44 fF/um for the NMOS at L=0.5), so only a narrower device helps. Fix: 34 uA in each summing branch (13 fold units), the PMOS cascode at W=144 and M3, M4 at W=120, giving 93 to 96 fF per node at tt.

**Switch size from the measured drop.** A PMOS switch of W=10 L=0.15 at 1.25 V has 950 Ohm at ss and 0 °C, so 20 mV at 34 uA needs about 16 um, a quarter of the first estimate. Fix: W=16 top and W=8 bottom; a larger switch raised the charge per transition in proportion (W=8/16/32: −0.39/−1.24/−3.07 fC).

**Charge per transition from the composite's swing.** With the halves at the drains and a 0.2 ns gap the charge at SO was −1.2 fC per transition, almost all from the top half, nearly independent of the gap from 0 to 0.5 ns and of the edge rate, and growing with switch width. The switch charges cancel on every node by construction, but G and GR swing by 60 mV while they do, and the composites' exponential V-I rectifies the swing, differently on the two sides (G's far end is B, GR's is the held SO). Fix: 1 pF MIM on G and on GR, which gives −0.015 fC at tt. A zero gap helped less (−1.04 fC), and 0.2 ns of overlap gave +4.8 fC.

**Output stage gain.** A single common source into 50 kOhm (load and divider) needs 5 mS for 48 dB, about 300 uA at the density that matches M1. Fix: two stages with nested Miller compensation. The input device, a copy of M1, drives a 7:1 PMOS mirror into a high-impedance node N, and an NMOS common source drives OUT. 69 dB at OUT = 0.3 V, 0.5 pF from OUT to N.

**V_SO − V_B moves with corner and sample.** SO rests at V_B only if the input device runs at M1's density and drain voltage. A plain drain at the mirror diode (0.6 to 0.9 V) cost 3 to 5 mV through DIBL, a 0.5 um PMOS mirror with unequal V_SD moved its ratio with supply, and a PBO taken from IBIAS missed the PBS line's own error, which M1's current (fold − gm_in + gm_fb) carries: one sample sat at +6.5 mV. Fix: a cascode on the input device biased from the N-sink diode (its V_DS 0.18 V against V_X 0.18 V), an L=2 mirror, PBO copied from PBS through a fold unit, and large-area mirrors in that path. In the whole circuit V_SO − V_B is now −0.8 mV at tt, −2.2 mV at fast_hot and +0.1 mV at slow_cold (nominal devices). Open: gm_in's share of M1's current follows NBT, so fast_hot still sits 2 mV low, and the random part is still about 1.1 mV rms.

**Offset follows the levels.** Over thirty tt runs (ten samples in each of three sizings) the residual fitted −13 uV + 10 uV/mV·(V_SO − V_B) + 14 uV/mV·(V_GR − V_G) within 11 uV. The intercept is the charge per transition; everything else comes from the two levels. With M5 at W=17 L=0.35, V_GR − V_G reached 5 mV, because M5 is saturated and its threshold goes straight into V_G − V_B. Fix: M5 and M5R at W=34 L=1.05 (six times the area), which leaves the two composites 0.55 mV rms apart. A longer, wider M5 (W=51) lowered V_X to 0.16 V, where M1's current depends on its drain voltage; that doubled the random V_SO − V_B and raised the gain by 2.5%, so it was not kept.

## Offset-reduction loop

**Loop sign.** In the first whole-circuit run the phase-A integrator drove the DL side of Gm5, and the integrator difference ran to −1.5 V within 8 us while the output swung rail to rail. Fix: the phase-A integrator drives DR, which closes the loop with negative feedback (tt, mismatch sample 6: residual 0.15 mV from 16.7 mV).

**OTA mirror headroom at slow_cold.** With a W=8 L=4 PMOS mirror at 1.25 uA the mirror node sat at 0.43 V at slow_cold, leaving the input device on that side 0.13 V. Fix: W=16 L=2 at 0.16 uA per square, which puts the node at 0.52 V and leaves 0.21 V.

**Raw offset read from a clipped level.** The first orl bench took the raw offset from the output held in phase A in reset, at 20 mV input. One tt sample with −31 mV of raw offset clipped there at 0.08 V, so the correction, and with it the scale that turns the integrator difference into input-referred offset, read low. Fix: the bench holds the output in both phases in reset at zero input, and uses a level only inside the output's linear range, so one phase always serves up to 45 mV of raw offset.

**Residual read at the wrong gain.** The bench first divided the held phase difference by the nominal gain of 20. At slow_cold the first cut's summing path gives a held gain near 11, so the printed residual (−0.30 mV worst) was about half the real one. Fix: the bench holds phase B once more at zero input after the loop has settled and divides by the gain it measures.

**Slow loop and integrator offsets at slow_cold.** With C_int of 1.35 pF the loop's time constant was 2.6 us at tt and about 4 us at slow_cold, where the first cut's summing path passes less of the DL, DR current to SO; the sample with −28 mV of raw offset took 20.5 us to settle. The residual is the integrators' offset difference referred through the output's triangle (OUT moves by that difference in each phase), and the OTAs' W=16 L=2 PMOS mirrors contributed as much as their input pairs. Fix: C_int 1.06 pF, input pairs W=16 L=4 and mirrors W=32 L=4. With 10 samples (`signoff sim`, orl bench) the residual is −0.09 to +0.07 mV at tt (σ 0.05 mV, half the earlier spread), −0.06 to +0.06 mV at fast_hot and −0.21 to +0.11 mV at slow_cold, and settling takes 6.5 to 11.5, 5.5 to 9.5 and 9.5 to 18.5 us.

## Common-mode rejection, chopped offset and middle-code gain (gm_in tails, bias NBC, sum_mirror composite, out_stage)

Figures in this section are from the schematic at tt and fast_hot. Scratch runs are plain ngspice runs of copies of the whole-circuit benches with nominal devices; sign-off figures are from `signoff sim signoff/thasense.toml function offset cmrr --corner tt,fast_hot --samples 10`, every run with PH verified.

**The CMRR row measured a gain change.** The cmrr bench applies 20 mV and moves the common mode from 1.0 to 1.3 V. At tt the output moved by −63.6 uV (input-referred) at 20 mV, −127 uV at 40 mV and −1.4 uV at zero input, so the miss was the chopped gain falling by 0.32% over the common-mode range, not an offset. Blocks were replaced by ideal stand-ins one at a time (tt, 20 mV):

| stand-in | shift (uV) |
|---|---|
| none | −63.6 |
| ideal input switches (500 Ω, no charge) | −62.6 |
| gm_in's 55 fF well estimates at S1, S2 removed | −53.6 |
| ideal 30 uA tails in gm_in | −4.8 |

Held in phase A, the same circuit lost 0.13% of gain over the range, the change of gm_in's Gm in the transconductors bench. The rest came only with chopping. Cause: at 1.0 V common mode the tail cascode has about 0.2 V across it. There its output conductance (110 nS against 45 nS at 1.3 V) and its channel capacitance seen at S (105 fF against 54 fF at 1 MHz) depend on the source level, and both sit across R1/2. Letting NBC follow the common mode moves the problem to the bottom device, and a lower bottom drain makes the cascode worse.

Fix: each tail cascode is regulated. A PMOS pair at the tail's low level (20 uA, mirror load, 1 pF on the cascode gate for a unity gain near 35 MHz) holds the bottom drain at NBC, which bias now gives as the source of a cascode replica over four R units (0.13 V at tt); the replica's gate biases the NBT replica so that unit also runs at NBC. The cascode is W=30 L=0.5, a quarter of the old gate area, because at 1 MHz the regulator no longer fixes its channel capacitance: W=60 L=1 left 57 to 39 fF between 0.35 and 0.65 V, W=30 L=0.5 leaves 29 to 22 fF. Without the 1 pF the short cascode made the regulator ring (T1 swung 180 mV peak to peak). The tails' DC conductance change over the range fell from 65 nS to about 1.5 nS. Scratch, nominal devices: shift −15.6 uV at tt (85.7 dB) and −14.7 uV at fast_hot (86.2 dB, −49.1 uV before).

**Loss at X.** With M6 and M6R at four times the width (two W=600 L=0.35 halves each, 0.01 uA per square), M5 takes more of V_G − V_B: V_DS5 rises from 115 to 169 mV, V_X from 0.180 to 0.231 V, and xfer_fb from 0.963 to 0.976 (sum_mirror bench, tt), while V_G stays at 1.291 V (1.297 V before). The brief's alternative, M5 at W=17 L=2.1, gave 0.978 but raised V_G by 69 mV and cut the PMOS cascode margin from 147 to 81 mV at tt; twice the M6 width gave 0.971. M3 at L=0.25 lowered V_X (0.162 V, the short-channel threshold rises), so it was not kept. The wider M6 moved the charge per output-chopper transition from +0.04 to −0.16 fC (row limit ±0.3 fC), about −11 uV of offset.

**Out_stage against B, tried and not kept.** A first stage with a third copy of M1's kind at B (MA at SO, MB at B, both at W=90 L=2 and cascoded to V_X, into a cascoded 1:1 PMOS mirror) set V_SO − V_B to 0.002 mV in the out_stage bench and took the bias lines out of it. The whole circuit then sat at V_SO − V_B = −36 mV: the transimpedance at SO gained phase above 3 MHz (a right-half-plane pole). The 1:1 mirror gives the inner Miller loop seven times the old transconductance (0.9 mS into 0.5 pF, unity near 290 MHz), while the mirror's gate node, 2 × 224 um² of PMOS for a 0.5% match, has its pole near 27 MHz. A mirror small enough for that pole matches to 1 to 2%, which is the V_SO − V_B error it was meant to remove, and an inner Miller capacitor large enough (about 15 pF) does not fit. The old 7:1 mirror is kept.

**Results.** `signoff sim`, 10 samples, PH verified in every run:

| row (limit) | tt, before | tt, now | fast_hot, before | fast_hot, now |
|---|---|---|---|---|
| cmrr (≥ 80 dB) | 72.5 to 73.8 dB | 85.1 to 86.4 dB | 75.2 to 75.9 dB | 85.9 to 87.1 dB |
| function_typical (±2%), nominal | +3.03% | +1.35% | +2.6% | +1.26% |
| gain error, samples (not a row) | +2.2 to +4.3% | +0.83 to +2.10% | | +0.80 to +1.95% |
| offset (±50 uV) | −92.7 to −11.5 uV (σ 29) | −62.8 to +18.6 uV (σ 26.5), 1 of 10 outside | −90.8 to −23.7 uV (σ 23) | −71.6 to −7.1 uV (σ 21), 3 of 10 outside |
| power at tt (≤ 1.0 mW) | 0.74 mW | 0.83 mW | | 0.95 mW |
| phase margin, loop gain | | 88.7°, 88.8 dB | | 88.3°, 90.3 dB |

The offset row is still missed. Its systematic part moved from about −50 uV to −21 uV at tt and −37 uV at fast_hot, and its spread is nearly unchanged, because the random part of V_SO − V_B (about 1.1 mV rms, through the bias lines that set out_stage's input current against M1's) is untouched now that the reference leg is not kept. At tt with nominal devices V_SO − V_B is −0.04 mV and the offset −28.5 uV, so the remaining systematic part is the intercept: the charge per transition (−0.16 fC at tt, −11 uV, from the wider M6) and about −15 uV that appears with the real offset-reduction loop in place of an ideal null.

Rows outside the three targets, same runs: CMRR-related gm_in_common_mode is +0.023% at tt (+0.13% before). The charge per output-chopper transition is −0.16 fC at tt and −0.47 fC at fast_hot, where it was −0.31 fC before the M6 change and so already outside ±0.3 fC; M6 at twice the width gives −0.40 fC, and 2 pF instead of 1 pF on G and GR −0.51 fC, so this row stays open at fast_hot. x_ratio_tracking at fast_hot is −2.84% (−2.95% before). At slow_cold nothing was run: the regulators need V_SG of the PMOS pair plus NBC (about 1.3 V) under 1.62 V, which leaves their tail source about 0.3 V, and V_G is unchanged by the M6 change.

## Offset-reduction loop: common mode, stopped clock and wide offsets (orl)

These notes answer findings 3, 4 and 8 of the design review of revision 2's first cut. Figures are from the schematic on nominal devices, `signoff sim` of the orl_stop, orl_cm and orl_noreset benches unless a note says otherwise.

**Integrator common mode without control.** The two integrators set only their own charge, so (V1 + V2)/2 followed OUT through C_s, drifted with junction leakage while RUN was low and, after a power-up with no reset, stayed where the ramp left it (155 mV above VCM at tt). Gm5's common-mode current into DL and DR moved with it. Fix: common-mode feedback that holds the Gm5 pair's total current, not a voltage. Four R5 units from each Gm5 source to a midpoint SC give SC = R5·(I5A + I5B)/2 whatever the split (the differential degeneration becomes R5 ∥ 4R5, Gm5 rises from 5.7 to 6.9 uS at tt and the range at ±0.6 V from 3.4 to 4.0 uA). A PMOS pair compares SC with the replica's source node SR at 100 nA, and equal currents of (I_C2 − I_C1)/18, at most about 5.5 nA, go into both virtual grounds, so the integrator difference, and with it the correction, does not see the loop. With 2 nA into, or out of, each virtual ground (a thousand times the junction leakage) the common mode sits at −57 to +34 mV from VCM chopped and −66 to +42 mV held over tt, slow_cold and fast_hot, and the residual stays below 7 uV. The output devices' mismatch leaves a differential current of about 2.6% of their 2.8 nA idle current, about 20 uV of residual per sigma by estimate.

**CMFB mirror ratio from two device lengths.** The first CMFB took its 1/10 from W=4 L=4 diodes and W=4 L=40 outputs. In weak inversion the two lengths do not scale, and at balance the sinks drew 3.9 nA against 2.9 nA from the sources; the common mode ran off until the pair's imbalance made up the 1 nA. Fix: one unit (W=2 L=20), six in parallel for each diode and three in series for each output. The sink and source idle currents now agree within 3 to 10% over corners, a few mV of common mode.

**Timer sources on the orl's PMOS line.** The clock-loss timers first hung on PR, the line that feeds the VCM replica. When a timer's drain rose to VDD the change of its channel charge moved VCM by 4 mV for about 1 us. Fix: a line of their own (PT, 1.25 uA from four NBR units in series).

**Stopped clock with CHOP_EN high.** RUN stays high when CLK stops, so S stayed on one integrator and turned C_s into a proportional path from OUT into DR or DL (gain −23% at tt, in the review). Fix: each phase's drive clears a 128 fF timing capacitor that about 80 nA charges in the other phase; when PH has not moved for 1.5 to 1.8 us one capacitor crosses its inverter's threshold and RUNE = RUN·TAB·TBB falls, which puts S on VCM and holds both integrators. The first PH edge after the clock returns clears the capacitor within 5 ns. The gain with the clock stopped low or high agrees with the held gain in the same phase within 0.024% at all three corners. The hold comes 1.5 to 1.8 us after the last edge: a large OUT step in that window still reaches one integrator.

**Raw offset beyond 46 mV.** The bench took the raw offset from OUT held in reset at zero input, which clips in both phases above about 46 mV of raw offset (slow_cold, sample 8 of the review). Fix: in reset a bench servo on the input holds OUT at 0.7 V, solved by an operating point in phase B and at the start of the transient in phase A; the raw offset is half the difference of the two inputs, whatever the gain or the unchopped offset. The servo's own transient first rang for 4 us at slow_cold with its crossover near the amplifier's bandwidth; solving it in the operating point removes the transient. A bench current of ±3.7 uA out of DL (about 100 mV) checks the loop and the bench at the range's end.

**Held levels read before they settled.** The first stopped-clock bench read each level 2.5 us after an input step. At about 300 kHz closed-loop bandwidth that leaves 1% of the step, and the held phase-B level also followed a phase change, so the held gain read 0.55% apart at tt. Fix: every level 5.5 us after a step, or 3 us after a small disturbance.

**CMFB start-up after a supply ramp.** With no reset the common mode stayed at +155 mV for 30 us after the ramp before it moved: the mirror gates (about 3 pF) charged from the pair's 25 nA. Doubling the pair current with six-unit diodes brought the common mode within 20 mV of VCM 54 us after the ramp at tt (64 us before). A reset, as the start-up sequence has, holds the integrators at VCM meanwhile.

**Noise.** Each output device of the CMFB adds shot noise of its 2.8 nA, about 16 nV/√Hz at the input within the orl's bandwidth. Like the Gm5 and OTA noise it enters at DL and DR, ahead of the output chopper, so it lands at the chopping frequency rather than in the baseband.

## Output stage inner loop (out_stage)

**Inner loop under-damped.** Broken at MO's gate in the whole circuit (held in phase A, Middlebrook's double injection, inner_loop bench), the nested Miller loop through C_M2 = 0.5 pF had 28° of margin at fast_hot and OUT = 1.3 V, and 44° at tt: MO's gate node and OUT share the crossing near 30 MHz. Fix: C_M2 = 2 pF, which brings the crossing down to 15 to 27 MHz. `signoff sim signoff/thasense.toml inner_loop stability --corner tt,slow_cold,fast_hot`, nominal devices: inner margin 72.5° at tt, 79.1° at slow_cold and 68.7° at fast_hot (worst of OUT at 0.2, 0.7 and 1.3 V); the main loop keeps 86.2°, 87.0° and 85.3° of margin and 88.8, 70.8 and 90.3 dB of loop gain. A known loop of 45.0° broken the same way in the same deck reads 44.9°.

## Charge per output-chopper transition at fast_hot (sum_mirror)

**Charge set by the bottom switches.** After M6 went to four times the width the charge per transition at SO was −0.16 fC at tt and −0.47 fC at fast_hot against the row's ±0.3 fC. Scratch runs of the sum_mirror bench at fast_hot (nominal devices) took it apart. Twice or four times the capacitance on G and GR changed nothing (−0.51, −0.53 fC), and neither did the top switches at half or twice the width (−0.54, −0.50 fC). The bottom switches set it: W = 2, 4, 8 and 16 gave −0.15, −0.21, −0.47 and −1.48 fC. Fix: the bottom switches at W=4 L=0.15. Their drop at 34 uA is taken from M3's and M4's V_DS, which has about 0.3 V to spare, not from the summing stack's headroom. `signoff sim` of the sum_mirror bench, nominal devices: −0.10 fC at tt and −0.22 fC at fast_hot. At slow_cold it is −0.41 fC, where the PMOS cascode is in triode (the slow-corner work).

The chopped offset did not move with it (`signoff sim signoff/thasense.toml offset --corner fast_hot,tt --samples 10`, PH verified): −72.4 to −7.2 uV at fast_hot (σ 21.3, 6 of 20 outside ±50 uV over both corners) and −66.0 to +16.5 uV at tt (σ 26.6), as before. The bench's charge figure, taken with ideal transconductor currents, is not what sets the offset's mean; V_SO − V_B (−2.2 mV at fast_hot on nominal devices, 10 uV/mV) is.

## Orl bench: the input servo's operating point

**Operating point that did not converge.** The input servo that finds the raw offset in reset was an integrator of 1e8 V/V DC gain, solved by an operating point of the whole circuit. In the first full run of the orl bench (`signoff sim`, 36 runs) 18 runs gave no figure: gmin and source stepping failed, or a phase-B solution sat at OUT = 1.93 V with the servo's node at +1.3 kV, where the input switches no longer behave like switches, and a single fast_hot run took 17 minutes. Lowering the DC gain to 1e4 and clamping the servo's input at ±0.3 V fixed two of three such runs, not the third. Fix: no servo. Operating points with a fixed input, at most twelve, take secant steps on the input until OUT is within 20 uV of 0.7 V (the nominal gain of 20 until two points give a slope between 2 and 60), first in phase B, then in phase A, whose level the transient starts from. The bench's own tests (stand-in with a known residual, raw offset from −100 to +100 mV and held gains of 11 and 20) pass.

## Systematic chopped offset at fast_hot

The chopped offset on nominal devices is −43 uV at fast_hot (offset bench, `signoff sim`, and −43.0 uV in a plain ngspice run of the same deck), so three samples of ten miss ±50 uV however small the random part. Scratch runs of that deck with one block replaced at a time:

| change | offset (uV) |
|---|---|
| none | −43.0 |
| no offset-reduction loop | −57.0 |
| ideal input chopper (switching sources, no charge) | −39.3 |
| ideal feedback chopper | −31.0 |
| ideal output chopper, both halves (switches of 300 Ω, no charge) | −43.9 |

The output chopper's charge, which the sum_mirror bench's row measures, takes no part in it, and the input chopper little. The feedback chopper gives −12 uV; about −30 uV comes from elsewhere and has not been traced yet. It is open.

## Level servo on the summing mirror's well (sum_mirror)

The servo puts M1 and M2 in one isolated p-well W and drives W from a slow integrator that compares SO with B through RC filters, so that the body effect moves V_B onto V_SO whatever current error out_stage's input path carries. out_stage's MA is 4/3 of M1's width, so W rests at a few tens of mV of forward bias. Figures are from the schematic: `signoff sim` where a row is named, otherwise plain ngspice runs of the whole circuit from a supply ramp (VDD from 0 in 1 us, reset released at 2 us, chopped, read over the offset bench's windows, PH seen to chop in every run).

**Slow start, not a second state.** The first cut's operating points left four fast_hot samples with W near 0 and V_SO − V_B near −18 mV. There the operating point had fallen back to ngspice's pseudo-transient, which stopped with the integrator output Z at 0.32 V, below the threshold of the follower MF; a transient from that point reached the working state (fast_hot sample 1: W 0.08 V, V_SO − V_B +0.39 mV at 22 us). The servo was simply slow: the tail, a W=5 L=20 device at V_B against the pair's W/L of 1, carried 0.3 uA, so the pair gave 3.5 uS and the loop's unity frequency was 64 kHz, not 0.2 MHz. After a supply ramp Z has to climb about 0.65 V before MF conducts, driven only by V_SO − V_B at W = 0 (about −15 mV). From a ramp at nominal devices W was still 0.04 V at tt and 4 mV at slow_cold in the offset window, with V_SO − V_B −5.1 and −13.3 mV and an offset of +325 uV and −3.5 mV.

**No room for the integrator's PMOS mirror at slow_cold.** With three times the tail current (W=15, 0.9 uA at tt, 10 uS) the W=2 L=40 mirror needed a V_SG near 1.4 V at ss and 0 °C, which left the cascode MC2 and the pair device in triode and held Z at 0.1 V. Fix: W=4 L=20.

**Dead travel after the power-up overshoot.** In the first 3 to 5 us after the ramp W rises to 0.4 to 0.48 V at tt and slow_cold (the well's junction clamps it); Z then falls below MF's threshold and climbs back at the small-error rate. Splitting the 1.7 pF between VDD and VSS, so that Z starts near its working level, left the overshoot as it was (slow_cold: W 0.48 V at 3 us either way) and couples the supply into W, so it was not kept. Fix: a floor on Z a little below MF's threshold, set by a replica of MF at about a third of its current and a clamp device at a sixteenth of its replica's density, which leaks at most a few nA into Z once W is live. After the ramp the servo now settles within 10 us at tt and fast_hot and within 15 us at slow_cold (nominal), with one state in every run.

**Levels and offset over ten samples.** Ramp runs (plain ngspice, 10 samples each; these samples are other draws than signoff's, see the last note):

| corner | V_SO − V_B (mV) | V_GR − V_G (mV) | W (mV) | offset (uV) |
|---|---|---|---|---|
| tt | −0.63 to +0.74, mean +0.17, sd 0.40 | −1.24 to +1.29, sd 0.80 | 59 to 72 | −55.6 to −9.0, sd 13.5 |
| fast_hot | −0.51 to +0.92, mean +0.35, sd 0.41 | −1.13 to +1.48, sd 0.81 | 70 to 83 | −65.4 to −26.7, sd 11.4 |

Nominal devices: V_SO − V_B +0.07 mV at tt, +0.06 mV at fast_hot, −0.11 mV at slow_cold, and offset −26.6, −45.1 and −81.0 uV. The remaining V_SO − V_B tracks V_GR − V_G (about 0.45 mV per mV), and the offset follows V_GR − V_G at about 18 uV/mV; the replica composite, which the servo does not see, now sets most of the spread.

**Results.** `signoff sim signoff/thasense.toml offset --corner tt,fast_hot --samples 10 -j 2`, PH chopping in every run:

| row (limit) | before the servo | with the servo (since taken out) |
|---|---|---|
| offset, tt (±50 uV) | −62.8 to +18.6 uV (σ 26.5), 1 outside | −39.3 to −7.9 uV (σ 12), all inside |
| offset, fast_hot (±50 uV) | −71.6 to −7.1 uV (σ 21), 3 outside | −57.7 to −25.4 uV (σ 10.6), 3 outside (samples 4, 9, 10: −57.7, −53.9, −50.8) |
| function_typical, tt nominal (±2%) | +1.35% | +1.03% |
| cmrr, tt, 10 samples (≥ 80 dB) | 85.1 to 86.4 dB | 85.2 to 86.5 dB |

The spread halved; what is left at fast_hot is the systematic part, −45 uV at nominal devices, which the section on the systematic chopped offset takes apart: not the output chopper's charge, about −12 uV from the feedback chopper, and about −30 uV not traced yet. A deliberate width difference in the servo's pair (V_SO held 0.65 mV above V_B) would move the offset by about +12 uV and meet the row at tt and fast_hot, but it cancels an error that is not understood and moves with corner (−81 uV at slow_cold on nominal devices), so it was not kept.

**Cost in phase margin.** `signoff sim signoff/thasense.toml stability`, nominal: 76.6° at tt (loop gain 89.0 dB, crossing 293 kHz), 75.4° at fast_hot (90.9 dB), 77.2° at slow_cold (87.3 dB). The same deck with the summing mirror before the servo gives 86.3° at tt; with W held by an ideal source at its working level, 82.7°. The servo's unity frequency (about 0.2 MHz) sits near the main loop's crossing. A 5 pF integrator capacitor (81.2°) or the old 0.3 uA tail (81.5°) gives back most of it at three times the settling time; the row is met either way, so the faster servo was chosen, before the servo as a whole was taken out (below).

**Scratch samples are not signoff's samples.** signoff runs ngspice in HSPICE compatibility mode ("Compatibility modes selected: hs a"), and that mode changes the kit's mismatch draws for the same seed; a plain `ngspice -b` of a copied run.sp gave another draw (tt sample 2: −55.1 uV against −7.9 uV in the signoff run, and another operating point). A scratch run reproduces a signoff sample only with `set ngbehavior=hsa` in a .spiceinit beside the deck.

**Second equilibrium; the servo is not kept.** In the whole sign-off run with the servo (`signoff run signoff/thasense.toml`, build/full2) the offset row was met at tt (−38.0 to −5.0 uV) and fast_hot (−47.9 to −15.5 uV), but the DC analyses found a second state: at 50 mV of input the operating point put OUT at 1.76 V, the integrator output Z at the rail and W at 0.65 V, where the main loop no longer regulates (nodesets at the working levels did not move it). The held nonlinearity read 29.7% of full scale at tt and fast_hot (0.004% without the servo), the inner-loop bench lost its figures at OUT = 1.3 V, and the orl bench's input search did not settle in two tt samples. A state that a DC sweep reaches is one the circuit can be left in, so the servo was taken out again; the summing mirror and out_stage are as before it. A servo for V_SO − V_B needs a sense that cannot lock when the main loop is out of regulation (for example one that is reset, or held, while OUT is outside its range); that is open.

## Crossings (block benches outside CI)

**Cross corners slower than ss.** In the kit's combined models sf has the slow PMOS and fs the slow NMOS, and sf takes 35% off a PMOS's current where ss takes 14%. At sf, 0 °C and 1.62 V gm_fb's tail leaves saturation far more than at slow_cold: x1/x2 changes by −64% from 1.8 to 1.62 V, against −25%. No fix on the crossing branch; gm_fb's re-sizing has to hold at sf as well as at ss.

**Summing stack short at 1.62 V on every process.** The PMOS cascode drains' capacitance with the top switches open is 71 fF at fast_hot but 140 fF at ff, 100 °C and 1.62 V, and 756 fF at fs, 0 °C, 1.62 V (704 fF at slow_cold): the cascode is in triode whenever the supply is low. No fix on the crossing branch; the re-sized stack has to be checked at 1.62 V at ff and fs.

## Transconductor stacks at slow_cold and 1.62 V (gm_fb, gm_in, bias PBT, NBT, NBC)

The starting point, from `signoff sim` of the transconductors bench: x1/x2 moved −24.7% at slow_cold from 1.8 to 1.62 V and −25.6% from the trim point, because gm_fb's tail cascode had no V_SD left (cascode margin −16 mV at full scale), and gm_fb's source node sat at 1.322 V. Scratch figures below are plain ngspice runs of small decks with the kit's corner files; the rest are `signoff sim` of the transconductors bench.

**The pair cannot reach 1.25 V and keep x2.** gm_fb's source at full scale is FB (0.35 V) plus the pair's V_SG at ss, 0 °C and 41 uA, so the row needs V_SG ≤ 0.90 V. Scratch runs with ideal 40 uA tails at the pair's sources, x1 from the real gm_in:

| pair | V_SG, ss 0 °C | x2, ff 27 °C | x1/x2, ss 27 → 0 °C | x1/x2, ff 27 → 100 °C |
|---|---|---|---|---|
| W=240 L=0.35 (before) | 0.977 V | 12.0 | −2.0% | −0.7% |
| W=480 L=0.35 | 0.940 V | 12.0 | −1.3% | −3.8% |
| W=960 L=0.35 | 0.902 V | 12.0 | +0.1% | −7.3% |
| W=240 L=0.25 | 0.906 V | 8.9 | −0.8% | −3.8% |
| W=240 L=0.2 | 0.862 V | 8.9 | −1.4% | −0.5% |

Short pairs reach the level, but their drain-induced barrier lowering puts a g_ds of about 0.3 to 0.5/V across R2/2, and x2 falls below 10 at fast_hot. With W=240 L=0.2 in the block the bench gave gm·R of 8.1 at fast_hot and a ratio of 1.35 (degeneration rows missed). Wide pairs at L=0.35 have a gm/I that hardly falls above 27 °C in these models (16.8/V at 27 °C, 15.8/V at 100 °C for W=960 at ff), while gm_in's falls about 12%, so x1/x2 drops 4 to 7% at 100 °C. Taken: W=480 L=0.35, which leaves the tail 0.33 V at slow_cold and full scale. The source-level row stays open at 1.289 V.

**Tail currents that drift apart.** gm_in's tail followed a PBS unit (L=2) through NBT and gm_fb's followed fold units (L=4), and that ratio moved with temperature: x1/x2 −3.1% at ff 100 °C for the old pair. Fix: NBT is fed from a fold unit, so gm_in's current also follows the fold sources (which out_stage's input path copies), and gm_fb's tail is made of L=8 units, whose current falls slightly against the fold unit's as the chip warms and offsets the wide pair's flat gm/I. Scratch, W=480 pair: −2.1% at ss 0 °C and −1.8% at ff 100 °C with L=8 units, against −1.1% and −4.1% with fold units. In the bench the drift from the trim point at fast_hot is −1.72% (−2.84% before).

**PBT from a replica.** The bottom unit's V_DSAT is set by PBS's overdrive (0.149 V at ss, 0 °C, 0.174 V at ff, 100 °C) and does not fall with width or length. PBT now comes from two tail units feeding node YT, a follower of tail-unit size whose gate sits a dense diode (the tail unit at 5.3 times its density) below VDD, and a cascode unit at the tail cascode's density from YT to PBT at 5 uA. The tail unit's V_SD is then the two diodes' V_SG difference, 0.20 to 0.26 V, and the bottom margin is 59 to 100 mV at every corner, 0 to 100 °C and 1.62 to 1.98 V. The sink of the dense diode has 30 mV of margin at slow_cold and carries 4.7 uA instead of 5 uA, which moves the level by about 1 mV.

**The cascode: conductance against drain capacitance.** With about 0.13 V for the cascode at slow_cold and full scale, the tail's output conductance at the x operating point is 160 nS at 1.62 V and 70 nS at 1.8 V (scratch, ss, 0 °C). It sits across R2/2, so x2 moves by (1 + x)·Δg·R/2, about 5%. A larger cascode lowers the conductance but loads the source node, which leads the chopped Gm. Each attempt in the block and bench, with W=40 tail units (x drift at slow_cold, stack margins at slow_cold and full scale, chopped-path lead τ_fb):

| cascode | x1/x2, 1.8 → 1.62 V, slow_cold | bottom / cascode margin | τ_fb tt / slow_cold (ns) |
|---|---|---|---|
| W=96 L=1 with the old stack | −24.7% | 45 / −16 mV | 1.34 / 4.67 |
| W=96 L=0.25 | −9.8% | 39 / 68 mV | 1.29 / 2.29 |
| W=96 L=0.5 | −6.7% | 49 / 44 mV | 0.77 / 1.95 |
| W=192 L=0.5 (taken) | −4.7% | 52 / 60 mV | 1.56 / 2.96 |
| W=256 L=0.75 | −3.9% | 54 / 57 mV | 2.07 / 4.09 |
| W=384 L=1 | −3.3% | 56 / 58 mV | 3.15 / 6.37 |

τ_fb moves with the cascode's operating point too: 2.09 ns at ss, 27 °C and 1.8 V against 2.96 ns at slow_cold for W=192, 3.97 against 6.37 ns for W=384, so the large cascodes trade 0.1% of gain drift from x for 0.4 to 1% from the lag. W=192 L=0.5 keeps τ_fb below its old value at slow_cold (2.96 against 4.67 ns) and a little above it at tt (1.56 against 1.34 ns). The supply row at slow_cold stays open. Meeting it needs Δg below about 40 nS between 1.62 and 1.8 V, which two devices in 0.33 V with a 0.149 V V_DSAT below them do not give; more room means a lower pair V_SG, which the tracking at 100 °C does not allow.

**gm_in's bottom margin at fast_hot.** NBC was the source of a diode over four R units, 5 uA × 26 kΩ, which put the bottom drains at V_DSAT + 25 mV at ff and 100 °C, where R is 14% low and V_DSAT high. Five units gave 54.5 mV there but 45.5 mV at ss, 100 °C with low resistors (scratch crossing runs), because I·R does not follow V_DSAT. Fix: NBC is the source of an NBT unit whose gate sits on a diode at eleven times the unit's density, and the R string only sets that follower's current. Over ss, sf, fs, ff and tt, 0 to 100 °C and both resistor corners (scratch, 1.62 V, 1.0 V common mode) the bottom margin is 67 to 81 mV and the cascode margin 97 to 164 mV; the NBT replica's cascode is now an NBT unit too, so that unit still runs at NBC.

**Tail current against the fold sources.** M1's current is the fold current less gm_in's plus gm_fb's, and out_stage's input path copies a fold unit, so any change of the tail currents at tt moves V_SO − V_B and the chopped offset. With W=40 L=8 units gm_fb's tail carried 39.7 uA at tt instead of 38.7 uA, and the nominal offset went from −30.4 to −42.6 uV (`signoff sim` offset, tt, no mismatch). Fix: W=39 units (38.75 uA, offset −28.1 uV). Their current still differs from a fold unit's by about +1.6% at ss, 0 °C and −3.5% at ff, 100 °C, which is what keeps x1/x2 at 100 °C; that is about −0.3 and +0.5 mV of V_SO − V_B at those corners. Two tail units (9.75 uA) now feed the PBT replica's follower with 4.75 uA, which moved about 7 mV of the tail's room from the cascode to the bottom unit (58.7 and 54.2 mV at slow_cold) and took x1/x2's drift at 1.62 V from −4.70 to −4.15%.

**Stack margins from node voltages.** The bench reads each margin from a copy of the device (same W, L and nf) whose terminals follow the block's node voltages through ideal sources, and gives no figure unless the copy's current matches the branch current (drain ammeter plus the R copy's current) within 1%. The short tests compare the figures with V_DS − V_DSAT of the blocks' own devices (within 1 mV), and check that a copy of twice the width, a copy with drain and source swapped, or stand-in blocks without transistors give no figure.

**Results.** `signoff sim signoff/thasense.toml transconductors --corner tt,slow_cold,fast_hot`, stack rows also at 0, 27 and 100 °C and 1.62 and 1.98 V:

| row (limit) | before | now |
|---|---|---|
| x_ratio_supply_low (±2%) | −3.99 / −24.7 / −1.15% (tt / slow_cold / fast_hot) | −1.38 / −4.15 / −0.85% |
| x_ratio_supply_high (±2%) | +0.67 / +1.12 / +0.56% | +0.50 / +0.80 / +0.46% |
| x_ratio_tracking (±2%) | 0.00 / −25.6 / −2.84% | 0.00 / −6.44 / −1.72% |
| gm_fb_source_level (≤ 1.25 V) | 1.246 / 1.322 / 1.076 V | 1.208 / 1.288 / 1.030 V |
| degeneration gm·R, input / feedback (≥ 10) | 11.0 / 11.0 at fast_hot | 11.0 / 11.0 at fast_hot |
| degeneration match (0.9 to 1.1) | 0.999 to 1.029 | 1.005 to 1.031 |
| gm_fb stack, bottom / cascode / pair (≥ 50 mV) | no row | 58.7 / 54.2 / 662 mV worst |
| gm_in stack, bottom / cascode / pair (≥ 50 mV) | no row (bottom 24.7 mV at fast_hot) | 70.0 / 106 / 878 mV worst |
| gm_in tail V_DS at 1.0 V (≥ 0.3 V) | 0.321 V | 0.321 V |
| τ_in / τ_fb at tt (no row) | 1.07 / 1.34 ns | 1.05 / 1.52 ns |

Whole circuit, same sizes (`signoff sim`, PH chopping in every run): power 0.855 mW at tt (0.830 mW before; the two replicas add 10 uA); chopped gain error at the middle code +1.60% at tt and −2.14% at slow_cold (+1.33% and −5.71% before, with the summing stack unchanged); chopped offset over the 10 samples −48.8 to +16.6 uV at tt (−66.0 to +16.5 uV before) and −29.6 to +21.8 uV at fast_hot (−72.4 to −7.2 uV before; −13.7 against −42.8 uV on nominal devices), because gm_in's current now follows the fold units as out_stage's input path does; CMRR on nominal devices 86.2 dB at tt and 79.4 dB at slow_cold (79.6 dB before); input noise at 1 MHz 408.2 nV/√Hz at tt against 407.4 before; start-up at slow_cold within 3 us.

## Summing stack at the slow corner (sum_src, sum_mirror, out_stage input, bias PBC)

At slow_cold the PMOS cascode of sum_src sat in triode (V_SD 31 mV against V_DSAT 86 mV) and M5 was saturated (V_DS5 154 mV, 1.8 times V_DSAT5). V_G was 1.352 V, and the fold source, the cascode and the switch need about 0.36 V below VDD. With M5 in the linear region the composite's drop V_G − V_B is M5's V_GS, so V_G = V_GS1 + V_GS5 falls. But V_X = V_GS1 + V_DS5 − V_GS3 falls by the same V_DS5, and M1 then has no margin. Three sizings were simulated (scratch operating points of the sum_mirror bench's circuit with ideal transconductor currents at tt, ss and ff, 0, 27 and 100 °C, 1.62 and 1.98 V; the figures are at ss, 0 °C, 1.62 V unless named).

| attempt | change | result |
|---|---|---|
| 1 | M5 and M5R at W=1200 L=0.5 (W/L 2400 against M6's 3430) | V_DS5/V_DSAT5 0.59, V_G 1.228 V, but V_X 0.090 V: M1 margin 5 to 11 mV at every condition |
| 2 | as 1, M1, M2 and MA at W=45 L=0.5 (the shorter L has a higher V_T at the same density), 11 fold units, PBC diode W=2 | every margin ≥ 50 mV at all 18 conditions (M1 53, fold 67, cascode 91 mV), but M1's drain conductance at V_X = 0.13 V took 11% of the feedback current: xfer_fb 0.889, xfer_in/xfer_fb 1.093 at slow_cold and 1.100 at tt, beyond the trim range. C_d 107 fF, charge +0.82 fC. M1 at L = 0.6, 0.75 or 1 gave the same trade: ε_X 6 to 12% wherever M1 had 50 mV |
| 3 | as 1, M3 and M4 at W=480 under a narrow stacked device M3C, M4C (W=10 L=0.5, gate on G, in M3's p-well), M1, M2, MA at W=50 L=1, top cascodes W=72, top switches W=20, PBC diode W=1.25 | every margin ≥ 50 mV at all 18 conditions, M5 linear, xfer_in/xfer_fb 1.0089 at slow_cold and 1.0117 at tt (1.0129 before) |

**Why the stacked device.** V_X needs M3 at a low current density, and C_d on M3's drain (the switched node) kept M3 at W=120. M3C carries the same current at 5.6 uA/sq with its gate on G, so its source Y sits about 0.35 V above X. M3 is now four times wider (V_GS3 40 mV lower, so V_X rises 40 mV at the same V_G), and the switched node sees only M3C's drain: C_d on D3 and D4 fell from 86 to 25 fF and the charge per transition from −0.41 to +0.06 fC at slow_cold. Y is between the choppers and its time constant is common to both paths (the in-path and the feedback path both pass M4 on the output side). M3C in M3's p-well (body at X) raises its V_T, which keeps M3C saturated at ff, 100 °C, where V_G is lowest.

**C_d of the PMOS cascode drain at slow_cold.** With the cascode saturated but 60 to 70 mV from its edge, the drain-source capacitance of the channel still counts: W=144 gave 127 fF at slow_cold (84 fF at tt), W=96 gave 106 fF, W=72 gives 95 fF. The cascode's V_SG rises with its density and moves DL, so PBC's diode was retuned with each width (W=1.9, 1.5, 1.25) to hold the fold source at V_DSAT + 52 mV at slow_cold.

**Top switches.** The PMOS switches drop most at ss, 100 °C, 1.98 V, where the body effect at VDD is largest and V_G is low: 23.6 mV at W=16, 19.1 mV at W=20.

**Results.** `signoff sim signoff/thasense.toml stack --corner slow_cold,tt,fast_hot` (the stack bench, 18 conditions at each corner, nominal devices):

| figure | worst | where | limit |
|---|---|---|---|
| fold source V_SD − V_DSAT | 52.5 mV | slow_cold, 0 °C, 1.62 V | ≥ 50 |
| PMOS cascode | 57.6 mV | slow_cold, 0 °C, 1.62 V | ≥ 50 |
| top switch drop | 19.1 mV | slow_cold, 100 °C, 1.98 V | ≤ 20 |
| M6 | 334 mV | fast_hot, 100 °C | ≥ 50 |
| M3, M3C, M4, M4C | 79.5 mV | fast_hot, 100 °C, 1.62 V | ≥ 50 |
| M1, M2 | 73.5 mV | slow_cold, 0 °C, 1.98 V | ≥ 50 |
| replica composite | 334 mV | fast_hot, 100 °C | ≥ 50 |
| MA, MAC | 64.8 mV | slow_cold, 0 °C, 1.62 V | ≥ 50 |
| V_DS5/V_DSAT5 (M5, M5R) | 0.61 | fast_hot, 100 °C | ≤ 0.7 |
| eps_X − eps_DL drift from 27 °C, 1.8 V | −0.28% | slow_cold, 0 °C, 1.62 V | ±0.3 |
| xfer_fb drift | +0.29% | fast_hot, 100 °C, 1.98 V | ±0.3 |
| xfer_in drift | −0.46% (6 of 54 runs outside) | slow_cold, 0 °C, 1.62 V | ±0.3, missed |

The losses themselves are 2.7 to 3.5% at DR (eps_DL) and 3.9 to 4.3% at X2 (eps_X); the gain sees (1 − eps_DL)/(1 − eps_X), so they were made alike and their difference drifts by −0.28 to +0.11%. eps_DL is mostly the fold source's drain conductance, which is steep 50 mV above its V_DSAT: it moves 0.4% with supply at 0 °C although the fold V_SD moves only 3 mV. More fold margin would steady it, but the cascode has only 7.6 mV to give at slow_cold. The stack bench checks its own figures: every bench copy carries its branch current within 0.002%, (1 − eps_DL)/(1 − eps_X) agrees with the differential xfer_in/xfer_fb within 0.0002%, and the reference run repeated with 1% larger sources reads +1.000%.

The sum_mirror bench (`signoff sim signoff/thasense.toml sum_mirror out_stage inner_loop --corner slow_cold,tt,fast_hot`, nominal devices), before and after:

| figure | slow_cold before | slow_cold after | tt after | fast_hot after |
|---|---|---|---|---|
| C_d on CL, CR (fF) | 704 | 94.9 | 56.8 | 48.6 |
| C_d on D3, D4 (fF) | 86 | 25.0 | 25.7 | 28.2 |
| charge per transition (fC) | −0.41 | +0.06 | +0.03 | +0.05 |
| xfer_fb, xfer_in | 0.971, 0.967 | 0.957, 0.965 | 0.958, 0.969 | 0.961, 0.973 |
| tau at DL, DR (ns) | 3.9 | 1.23 | 1.02 (0.84 before) | 0.92 |
| tau at X (ns) | 0.10 | 0.78 | 0.83 (0.13 before) | 0.99 |
| R_SO (MΩ), first-stage loop gain (dB) | 0.13, 71 | 1.85, 93 | 6.9, 104 | 9.5, 104 |
| V_SO − V_B, V_GR − V_G (mV) | +0.31, +0.30 | −0.10, −0.10 | +0.10, +0.10 | +0.32, +0.32 |

The wide M3 puts its source junction on X, so tau at X rose from 0.13 to 0.8 to 1.0 ns, and the lower fold V_SD raised tau at DL at tt from 0.84 to 1.02 ns; both sit at the 1 ns line of the plan's lag budget. out_stage keeps 79 to 83 dB of gain and an input shift of −0.12 mV, the inner loop 68.7° to 75.8° of margin, and the main loop 84.9° to 86.7° of margin with 86 to 91 dB of loop gain (`signoff sim ... stability`). Power at tt is 0.828 mW.

**Whole circuit.** `signoff sim signoff/thasense.toml function stability power --corner tt,slow_cold,fast_hot`, `linearity --corner slow_cold` and `offset --corner tt,fast_hot --samples 10`, schematic, PH chopping in every chopped run:

| row | before | after |
|---|---|---|
| function, slow_cold (±5%) | −5.71% | −3.36% (+1.48% at 1.98 V) |
| function_typical, tt (±2%) | +1.35% | +1.60% (+0.64% at 1.62 V, +1.79% at 1.98 V) |
| function, fast_hot | | +1.87% (+1.49% at 1.62 V) |
| nonlinearity, slow_cold, phase A and B (≤ 0.1% of full scale) | 0.49% | 0.495%, both phases |
| phase margin and loop gain | | 86.7°, 86.1 dB at slow_cold; 85.9°, 88.8 dB at tt; 84.9°, 90.6 dB at fast_hot |
| power, tt (≤ 1.0 mW) | 0.830 mW | 0.828 mW |
| chopped offset, tt, 10 samples (±50 uV) | −66.0 to +16.5 uV | −64.3 to +1.5 uV, mean −29.0, σ 19.9, 1 outside |
| chopped offset, fast_hot, 10 samples | −72.4 to −7.2 uV | −67.6 to −18.5 uV, mean −40.5, σ 14.7, 2 outside |

The middle-code gain at tt rose 0.25% although xfer_in/xfer_fb fell from 1.0129 to 1.0117: the mirror's in-path and feedback-path delays are now closer (5.2 and 4.6 ns against 4.5 and 1.9 ns), so the chopped-path lag takes less of the in-path. What is left at slow_cold is not in the summing stack. Its xfer_in/xfer_fb moves only 0.3% from 1.62 to 1.98 V there, while the gain moves 4.8%; the transconductors bench at slow_cold (`signoff sim ... transconductors --corner slow_cold`) gives x1/x2 −24.7% from 1.8 to 1.62 V and gm_fb's source node at 1.32 V at full scale, so gm_fb's tail runs out of headroom at 1.62 V. The held nonlinearity at slow_cold did not move with the stack (0.49% before and after, the same in both phases) and has not been traced.

**Trimmed gain at slow_cold.** `signoff sim signoff/thasense.toml trim --corner slow_cold --at temp=0` (trim at 27 °C and 1.8 V on ss, then 0 °C and 1.62 V): −4.59% on nominal devices (code 13) and −4.20 to −5.67% over ten samples (codes 10 to 15), against −6.9% before and ±1% in the specification. At 0 °C and 1.98 V the same trim gives +0.19% (nominal devices). The stack's own share of the move from the trim point is small (eps_X − eps_DL −0.28%, and about 0.1% from the change of the mirror's delays), so the row stays missed for the reason above, the feedback transconductor at 1.62 V.

**Still open in these blocks.** xfer_in drifts −0.46% at slow_cold, 0 °C, 1.62 V and +0.39% at 100 °C, 1.98 V (row ±0.3%). It is eps_DL, the fold source's conductance at DL; 9 mV more fold margin (PBC diode W=1.1) only took it to −0.41% and left the cascode at 47.7 mV. The static transfer rows (0.999 to 1.001) are missed as before (xfer_fb 0.957 to 0.961, xfer_in 0.965 to 0.973); their drift is what the gain sees. tau at DL (1.02 ns at tt, 1.23 ns at slow_cold) is above the 1 ns line.

## The merged slow-corner circuit

The summing-stack figures above were measured before gm_fb's change was merged. On the merged circuit (both changes, PBC diode still at W=1.25), `signoff sim` at slow_cold, nominal devices, PH chopping in every chopped run, gave: function +0.34% at 1.62 V and +1.61% at 1.98 V; held nonlinearity 0.045% of full scale in both phases (0.495% before gm_fb's change); bandwidth 238.6 kHz; phase margin 86.5° with 85.9 dB of loop gain; start-up 3 us. The chopped offset at slow_cold over the ten samples was −124.4 to −7.1 uV, eight outside ±50 uV.

**Stack bench fed by ideal currents.** The stack bench drove DL, DR and X1, X2 from ideal 34 uA and 40 uA sources, and its fold-source margin at slow_cold (52.5 mV) was 4 mV better than the whole circuit's (48.6 mV), because the real branch carries 30.1 uA there, not 27.8 uA. Fix: the bench now takes the branch currents from the real gm_in (inputs at the common mode), gm_fb (inputs at VREF) and orl (in reset), with ammeters on gm_fb's drains for the copies' current check, and read 48.6 mV. The fold source and the PMOS cascode share about 102 mV of margin at slow_cold, 0 °C, 1.62 V. A PBC diode of W=1.2 in place of W=1.25 lowers PBC by about 3 mV and gave fold 51.4 mV and cascode 50.9 mV at slow_cold, fold at least 51.7 mV at tt and fast_hot (stack bench). It failed in the clean-clone CI run: the lower fold loss raised the chopped gain at code 16 at tt from +1.85 % to +2.07 %, against ±2 % for function_typical. The diode is back at W=1.25, and the fold margin (48.6 mV at slow_cold, 49.0 mV at tt, 49.2 mV at fast_hot, all at 0 °C and 1.62 V) is listed. The gain at the middle code sits high because the transfer losses, the x1/x2 ratio and the divider all lean the same way; the trim takes it out, but function_typical judges it untrimmed.

**Trimmed gain at slow_cold.** The trim runs at ss, 27 °C and 1.8 V, and the code is then held. On the merged circuit (PBC diode at W=1.25, `signoff sim signoff/thasense.toml trim --corner slow_cold`) the nominal trimmed gain error was −1.34% at 0 °C and 1.62 V, −0.55% at 27 °C and 1.62 V, +0.04% at 100 °C and 1.62 V and −0.09% at 0 °C and 1.98 V; over the ten samples at 0 °C and 1.62 V it was −1.56 to −1.10%. So the loss is the low supply at low temperature. Three sizings were recorded for this row: revision 2's first cut (−6.9%, PMOS cascode in triode), the summing stack re-sized alone (−4.59%, gm_fb's tail out of saturation at 1.62 V) and both stacks re-sized (−1.34%). The held gain at slow_cold is 0.92% below the ss trim point, and the chopped gain loses a further 0.35% through the lag term. The held part splits into x1/x2 (−0.34%, gm_fb's tail conductance at 1.62 V), the summing-stack losses (−0.28%, the fold source 50 mV above its V_DSAT) and about −0.3% not yet assigned; the lag part is gm_fb's source-node time constant, 2.09 ns at the trim point and 2.96 ns at slow_cold, against 1 ns in the plan. Both need more headroom for gm_fb's tail at 1.62 V than 1.25 V at its source allows with the locked degeneration rows (transconductor notes above), so the row stays listed with this figure.

**Chopped offset at slow_cold.** In the sign-off run of the slow-corner circuit the offset was −124.4 to −7.1 uV at slow_cold over the ten samples (eight outside ±50 uV), against −50.1 to −7.5 uV at tt and −39.0 to −5.7 uV at fast_hot, so about −65 uV at slow_cold is systematic. Part of it is the level of SO against B in the whole circuit: −1.12 mV at slow_cold (review D11), where the sum_mirror bench with ideal transconductor currents shows −0.10 mV, because M1 and out_stage's input device MA take their currents from different mixes of bias units. At 18 to 20 uV per mV that accounts for about −22 uV. The rest is not traced yet, and no sizing attempt has been made on this row at slow_cold.

## Fold source, PBC diode and top switches at slow_cold (sum_src, bias PBC, fb_div)

At slow_cold, 0 °C and 1.62 V the fold source and the PMOS cascode share about 102 mV of margin between VDD and CL, and CL sits at V_G plus the top-switch drop. The PBC diode decides how that margin is split. With the W=1.25 L=0.7 diode the fold source had 48.6 mV (49.0 mV at tt, 49.2 mV at fast_hot) and the cascode 54.1 mV, and the diode's own σ(V_T) of about 6.3 mV moved the split by as much again (design review D10). Two things were changed. The diode is now an array of 36 equal units, and the top output-chopper switches are wider, which gives the pair more room.

**PBC diode.** The units (W=1.5 L=0.7) form six series levels of six parallel fingers, so the array has the unit's W/L and 36 times its area (σ(V_T) near 1 mV). A series stack acts as a long device, and its V_SG is higher than a single unit's at the same W/L, so the unit had to be retuned: six by six of the old W=1.25 unit gave the fold source 67.0 mV and left the cascode 38.3 mV. The unit width sets the split steeply, about 5 mV of fold margin per 0.1 um at slow_cold (W=1.45 gave 55.5 and 49.6 mV, W=1.5 gives 52.8 and 52.4 mV).

**Top switches.** W=30 took the drop at slow_cold, 0 °C, 1.62 V from 13.3 to 9.0 mV, but the switched drain capacitance at CL rose from 93.2 to 101.4 fF at slow_cold against 100 fF (sum_mirror bench), with +0.154 fC per transition. W=26 gives a drop of 10.4 mV there and 98.3 fF.

**Middle-code gain.** A lower fold loss raises the untrimmed gain. At tt, 27 °C, 1.8 V the operating point gave the fold source 60.9 mV against 55.1 mV, and ε_DL (estimated as the fold g_ds over the cascode g_m) fell by 0.41 %, so the chopped gain at code 16 would have moved from +1.85 % to about +2.25 %, past the ±2 % of function_typical. We re-centred the divider instead of giving the margin back. Code 16 now takes a tap two steps higher in β (`SHIFT = 2` in the generator), so every code's gain is 0.88 % lower than before, and the trim range about 20 V/V is −7.26 % to +5.99 %. The steps are unchanged (fb_div bench, 0.405 to 0.461 % at every corner). The divider's grid can only be moved in whole steps. One main unit more or less moves it by about 0.15 of a step, so a useful fractional move needs about seven units and leaves the range lopsided.

The sizing attempts, from scratch copies of the stack bench's deck (operating point in phase A, slow_cold, 0 °C, 1.62 V, schematic, nominal devices unless named):

| attempt | change | fold / cascode (mV) | result |
|---|---|---|---|
| 1 | diode six by six of W=1.25, switches W=30 | 67.0 / 38.3 | the stack's V_SG is higher than the single unit's, cascode short |
| 2 | diode unit W=1.5, switches W=30 | 52.9 / 53.7 | C_d at CL 101.4 fF at slow_cold against 100 fF (sum_mirror bench), failed |
| 3 | cascode W=60 L=0.42 (same density, less drain area), switches W=30, diode unit W=1.6 | 53.6 / 51.7 | the shorter cascode has a higher V_DSAT and the pair 1.4 mV less room, rejected |
| 4 | PBC sink at 7.5 uA, diode unit W=4 to 8, switches W=30 | 53.9 / 52.7 to 12.7 / 99.8 | the fold margin's rise from 0 °C, 1.62 V to 100 °C, 1.98 V fell from 12.8 mV (unit W=4) to 0.8 mV (W=8), but at W=8 the margin is 12.7 mV. No mix kept both, not pursued |
| 5 | diode unit W=1.5, switches W=26 | 52.8 / 52.4 | kept |
| 6 | as 5, the PBC sink as 16 units, two in series | 42.6 / 63.8 | sink current about 5 % lower, and the fold margin over ten seeds spread over 8 mV against 10 mV for attempt 5, not worth a retune |

**Mismatch.** The diode is no longer the main term. Over the ten fixed-seed samples at slow_cold, 0 °C, 1.62 V the fold margin was 47.1 to 56.7 mV and the cascode margin 47.8 to 54.3 mV, and five samples took one of them below 50 mV (`signoff sim signoff/thasense.toml stack --corner slow_cold --at temp=0 --at vdd=1.62 --samples 10`). The diode runs at a high density, so 1 % more current in the PBC sink moves 1.9 mV from the cascode to the fold source, and the sum of the two margins moves by 7 to 10 mV between samples with V_G, the fold V_DSAT and the switch drop. The old diode with W=20 switches gave 42.3 to 55.2 mV and 42.2 to 60.4 mV over five seeds in the scratch deck. So the sample rows stay listed, and a fix needs more headroom for the pair at 1.62 V than the switches can give.

**Bench under mismatch.** The stack bench printed no figure in a mismatch run, because its copies of sum_mirror's devices carry their own mismatch and were 1.4 to 9.3 % off their branch currents, and the copy check then withheld every margin. The fold, cascode, switch and MA figures come from the blocks' own devices, so the bench now prints them whenever the operating point holds and leaves out only the copies' figures when a copy is off.

**Results.** `signoff sim signoff/thasense.toml stack --corner slow_cold,tt,fast_hot --at temp=0,27,100 --at vdd=1.62,1.98` (18 conditions at each corner, schematic, nominal devices), before on the merged circuit and after:

| row | before | after | where (after) | limit |
|---|---|---|---|---|
| stack_margin_fold | 48.6 mV | 52.8 mV | slow_cold, 0 °C, 1.62 V | ≥ 50 |
| stack_margin_cascode | 54.1 mV | 52.4 mV | slow_cold, 0 °C, 1.62 V | ≥ 50 |
| stack_switch_drop | 19.3 mV | 15.0 mV | slow_cold, 100 °C, 1.98 V | ≤ 20 |
| eps_drift | −0.38 % | −0.30 % (−0.2991) | slow_cold, 0 °C, 1.62 V | ±0.3 |
| mirror_transfer_in_drift | −0.51 %, +0.43 % | −0.43 %, +0.33 % | slow_cold, 0 °C, 1.62 V and 100 °C, 1.98 V | ±0.3, missed |
| mirror_transfer_fb_drift | +0.25 % | +0.25 % | slow_cold, 100 °C, 1.62 V | ±0.3 |

The other stack rows are within 1 mV of their old figures (M1 71.9 mV, MA 64.8 mV, M3 to M4C 80.2 mV, V_DS5/V_DSAT5 0.61 at worst). xfer_in's drift is ε_DL, whose spread from 0 °C, 1.62 V to 100 °C, 1.98 V fell from 0.89 to 0.72 % at slow_cold. It is now outside ±0.3 % at three conditions (slow_cold, 0 °C, 1.62 V and 100 °C, 1.98 V, and tt, 0 °C, 1.62 V at −0.33 %).

The rest, schematic, nominal devices, PH chopping in every chopped run (11 edges in each window):

| figure | before | after | run |
|---|---|---|---|
| function_typical, tt | +1.85 % | +1.41 % (+1.05 % at 1.62 V, +1.56 % at 1.98 V) | `function --corner tt` |
| function, slow_cold | +0.34 % (+1.61 % at 1.98 V) | −0.12 % (+1.09 % at 1.98 V) | `function --corner slow_cold,fast_hot` |
| function, fast_hot | | +1.71 % (+1.44 % at 1.62 V) | as above |
| C_d at CL, slow_cold | 93.2 fF | 98.3 fF | `sum_mirror --corner slow_cold,tt,fast_hot` |
| charge per transition | +0.07 fC (slow_cold) | +0.07 to +0.14 fC | as above |
| tau at DL, slow_cold / tt | 1.23 / 1.02 ns | 1.20 / 0.97 ns | as above |
| phase margin, loop gain, slow_cold | 86.5°, 85.9 dB | 86.4°, 86.1 dB | `stability startup --corner slow_cold` |
| start-up, slow_cold | 3 us | 3 us | as above |
| held nonlinearity, slow_cold, phase A and B | 0.045 % | 0.0454 %, both phases | `linearity --corner slow_cold` |
| chopped offset, slow_cold, nominal | −57.5 uV | −60.1 uV | `offset --corner slow_cold --samples 0`, before on commit 80aca15 |

The "before" figures of function at slow_cold, the stability rows, start-up and nonlinearity are from the sign-off run of the merged circuit, tau at DL at tt from the summing-stack note above, and the others from runs of commit 80aca15 made for this note.

**Offset at slow_cold.** The nominal chopped offset at slow_cold moved from −57.5 to −60.1 uV, so it is 2.6 uV worse. Two more nominal runs split it. With the new diode and divider and the old W=20 switches it read −61.4 uV, and with the new diode and switches and the old divider −60.1 uV. The PBC diode change (the higher fold margin) adds about 4 uV, the wider switches take back about 1.3 uV, and the divider has no part in it. The mechanism has not been traced. The offset row is listed already (about −65 uV systematic at slow_cold over the samples).

**Trimmed gain.** `signoff sim signoff/thasense.toml trim --corner slow_cold` and `--corner fast_hot`, schematic, nominal devices:

| condition | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|
| code, gain at the trim point | 12, 19.992 | 13, 19.969 | | 12, 19.976 |
| 0 °C (1.62 V at slow_cold, 1.98 V at fast_hot) | −1.34 % | −1.37 % | | −0.24 % |
| 27 °C | −0.55 % | −0.64 % | | −0.01 % |
| 100 °C | +0.04 % | −0.16 % | | −0.01 % |
| 1.62 V (corner's temperature) | −1.34 % | −1.37 % | +0.17 % | −0.27 % |
| 1.98 V (corner's temperature) | −0.09 % | −0.18 % | +0.47 % | −0.01 % |

At tt (`trim --corner tt`) the trim took code 13 with 20.026 at the trim point, and the trimmed gain was −0.13 % at 0 °C, +0.13 % at 27 °C, +0.23 % at 100 °C, −0.23 % at 1.62 V and +0.27 % at 1.98 V, against −0.19 to +0.47 % and −0.26 and +0.29 % on the supply before.

The slow_cold "before" code and trim-point gain are from a run of the old circuit at 0 °C (`trim --corner slow_cold --at temp=0` on commit 80aca15), the other "before" figures from the sign-off run of the merged circuit. The trimmed gain's fall from the ss trim point to 0 °C, 1.62 V shrank from 1.30 to 1.22 %, but the nearest code now sits 0.16 % below 20 V/V at the trim point against 0.04 % before, so the listed figure at 0 °C moved from −1.34 to −1.37 % and the other slow_cold figures by −0.09 to −0.20 %. Every slow_cold and fast_hot figure but the listed one at 0 °C, 1.62 V is within ±0.65 %. The residual at the trim point moves by up to half a step with any change of the gain at ss, and the divider cannot place its grid finer than a step (above), so this was not tuned.

**Cross corners.** The array leaves the fold and cascode split worse on the skewed corners than the single diode did (the cause, found in review D19, follows the figures). `signoff sim tb/crossings.toml stack --corner sf_cold_1v62,fs_cold_1v62` (each row's own sweep of temperature and supply at the crossing's process) gave at 0 °C, 1.62 V a fold margin of 48.5 mV on sf and a cascode margin of 33.9 mV on fs, where the single W=1.25 diode with the same switches holds the fold source at 48.4 to 49.0 mV on ss, sf and fs and leaves the cascode 46.6 mV on fs (scratch operating points). So the array's fold margin moves by 12 mV between sf and fs. Units of the cascode's L=0.5 in the same six by six array moved it by 6 mV (fold 37.8, 39.2 and 33.4 mV on ss, fs and sf at unit W=1.0, scratch), and three levels of twelve narrow units (W=0.45 to 0.55) put the fold source out of saturation. The cross corners are not in CI, and this stands in the crossing misses. The top-switch drop on sf is now 17.4 to 22.6 mV (21.2 to 28.8 mV before), still above 20 mV at 1.98 V. The stack bench's operating point still does not converge at fs, 100 °C, 1.98 V. The review (D19) compared the diode's V_SG with the cascode's at tt, ss, ff, sf and fs at 0 °C: the array follows the cascode within 4.0 mV over the five corners, the single device within 11.6 mV. So the array tracks the cascode better; the cascode loses margin on fs because the split is referred to VDD by a PMOS-only replica while V_G, set by the NMOS composite, rises 40 mV from 27 to 0 °C there. The single diode's V_SG fell about 10 mV on fs and happened to hand that back. A single device would bring back D10's 6.3 mV of V_T sigma; the fix is a PBC replica that follows V_G, or headroom found elsewhere.

## Chopped offset at slow_cold: trace, and out_stage's input against B (out_stage, sum_mirror; taken out again)

**Trace.** Scratch copies of the offset bench's deck at slow_cold (ss, 1.62 V, 0 °C, nominal devices, the deck and `.spiceinit` that `signoff sim signoff/thasense.toml offset --corner slow_cold --samples 0` leaves), one block replaced at a time, plain ngspice, PH with eleven rising edges in every window. The offset-reduction loop was frozen by holding its RUN input low after reset; the switches were ngspice switches without charge; the ideal out_stage input was a transconductance of 0.2 mS from V_SO − V_B into N, with MA's gate left on SO as a load.

| change | offset (uV) | V_SO − V_B (mV) | V_GR − V_G (mV) |
|---|---|---|---|
| none (`signoff sim` gave −57.52 uV) | −57.5 | −1.133 | −1.131 |
| offset-reduction loop frozen at its reset state | −50.8 | −1.133 | −1.131 |
| ideal input chopper (1 kΩ switches) | −54.6 | −1.133 | −1.131 |
| ideal feedback chopper (300 Ω switches) | −48.3 | −1.133 | −1.132 |
| ideal output chopper, both halves (350 Ω top, 1 kΩ bottom) | −54.0 | −1.135 | −1.133 |
| ideal out_stage input (SO held at B) | −21.4 | +0.003 | +0.004 |

The level of SO against B gives −36 uV, not −22 uV: V_GR − V_G follows V_SO − V_B one for one, so both terms of the fit (about 18 and 14 uV/mV) count. The rest, about −21 uV, splits into the feedback chopper (−9 uV), the offset-reduction loop (−7 uV), the output chopper (−3.5 uV) and the input chopper (−3 uV). In the reset state (the operating point at the start of the transient) V_SO − V_B agrees with the chopped average within 0.001 mV, so operating points were used to size the fix. M1 carried 68.9 uA there and MA 67.4 uA.

**Out_stage's input against B (review D11).** MA's current came from seven N-sink currents (two PBO units), M1's from the fold units less gm_in's tails and the orl plus gm_fb's tails, so their ratio moved with corner. Copying that mix into out_stage would still leave each copy's errors and the orl's and the cascodes' share. Fix: a second input device MB, with its gate on B (a new port of sum_mirror and out_stage), at MA's density and V_DS (its cascode MBC at MAC's density on NB), sets the N sink through a PMOS diode MPE at MPD's density, one finger MPF and an NMOS mirror MNE, MNS. N balances when MA carries 7/3 of MB's current, that is at V_SO = V_B, whatever M1 carries. Two things set the systematic rest: the PMOS fingers' V_SD (MPE runs at MPD's density, so SE sits at SD within 0.1 mV) and MPF's drain against MPM's (MNE and MNS at W/L 8 put NE within 15 mV of N, against 180 mV at W=8 L=8, where V_SO − V_B read −0.51 mV). The offset bench now prints V_SO − V_B over its zero-input window, and the project row circuit_so_level holds it within ±1 mV on nominal devices at the three corners (thasense architecture, "Signal path", asks for about 1 mV).

| attempt | change | V_SO − V_B, nominal, tt / slow_cold / fast_hot (mV) | offset at slow_cold, nominal and 10 samples |
|---|---|---|---|
| before | MA from seven N-sink currents | −0.47 / −1.13 / +0.89 | −57.5 uV; −124.4 to −7.1 uV (sign-off run), 8 outside |
| 1 | MA W=49 L=1 in seven fingers, MB W=21 L=1 (three of them), MPE W=48 L=2, MPF W=16 L=2, MNE and MNS W=32 L=4 | −0.06 / −0.10 / −0.03 | −24.4 uV; −131.8 to +61.4 uV, 4 outside; V_SO − V_B −2.87 to +2.47 mV (σ 1.74 mV) |
| 2 | as 1 with more area: MA W=70 L=2 (fourteen W=5 L=2 fingers, M1's current at V_B), MB W=30 L=2 (six of them), MPM and MPF W=32 L=4 (an MPD finger's W/L at four times the area), MNE and MNS W=64 L=8 | +0.01 / −0.04 / +0.03 | −21.1 uV; −95.0 to +37.3 uV, 2 outside; V_SO − V_B −1.80 to +1.61 mV (σ 1.12 mV) |

**Why attempt 1 spread more than before.** Over attempt 1's ten samples the offset fitted −23.5 uV + 34.3 uV/mV·(V_SO − V_B) within 9.6 uV rms, so the fix removed the systematic level but its random part (σ 1.74 mV) was larger than the old one. In the worst sample (2, −2.87 mV) the operating point gave the current ratios: MPD:MPM −0.70 %, MPE:MPF +1.17 %, MNS:MNE −0.20 %, together −2.07 % of MA's current, which at MA's gm/I of 15.8 /V is −1.3 mV; MA against MB gave the rest. The kit's V_T mismatch is 3.36 mV·um (nfet) and 5.86 mV·um (pfet) over √(W·L) of each instance, so the single W=16 L=2 PMOS fingers (1.0 mV each, about 1 % of current at their gm/I of 10 /V) and MB at 21 um² (0.73 mV) set most of it. Attempt 2 gives those devices area at the same W/L. MPD and MPM stay at L=2 and L=4: MPD's gate is the pole of the path from SO to N, and four times its area would bring that pole (near 80 MHz by estimate) close to the crossing of the local loop through the 1 pF Miller capacitor (about 25 MHz by estimate). MA at L=2 carried 43 % more current at W=98 than at W=49 L=1, so its W came down to 70.

**Attempt 2 at the three corners.** `signoff sim signoff/thasense.toml offset --corner slow_cold --samples 10 -j 2` and `--corner tt,fast_hot --samples 10 -j 2` on commit 36f2686, schematic, PH with eleven rising edges in every run:

| corner | offset, nominal (uV) | offset, 10 samples (uV) | V_SO − V_B, nominal; σ over samples (mV) | fit over the samples |
|---|---|---|---|---|
| tt | −20.8 (−27.5 before) | −44.0 to +0.2, all inside (−50.1 to −7.5 before) | +0.012; 1.12 | −21.3 uV + 11.8 uV/mV, 3.1 uV rms |
| slow_cold | −21.1 (−57.5 before) | −95.0 to +37.3, 2 outside (−124.4 to −7.1 before) | −0.039; 1.12 | −21.5 uV + 34.4 uV/mV, 9.3 uV rms |
| fast_hot | −28.1 (−22.2 before) | −44.9 to −12.0, all inside (−39.0 to −5.7 before) | +0.034; 1.12 | −28.7 uV + 8.7 uV/mV, 2.8 uV rms |

The level costs three to four times as much at slow_cold as at the other corners. R_SO there is 1.85 MΩ against 6.9 and 9.5 MΩ at tt and fast_hot (sum_mirror bench), which points to the conductances at SO through which V_SO − V_B and V_GR − V_G act: the cascodes at 1.62 V and 0 °C sit 50 to 60 mV from their edges.

**Attempt 2 against the row.** Its ten samples fitted −21.5 uV + 34.4 uV/mV·(V_SO − V_B) within 9.3 uV rms. The row is still missed at slow_cold. With the fit's slope and ten samples inside ±50 uV at about two sigma, the random V_SO − V_B has to come down to about 0.3 mV rms while the −21 uV of systematic (the feedback chopper, the offset-reduction loop and the two other choppers, from the trace) stays, or to about 0.65 mV rms once that is taken out. Every further step of area in MB, MPE or MA costs either B-path current (MB's density is M1's, so its current grows with its area) or capacitance at SO and SD. The row stays listed.

**Other rows on attempt 2.** `signoff sim` on commit 36f2686, schematic, nominal devices, PH chopping in every chopped run. "Before" is the last sign-off figure where one was at hand; the rest were not run again on the old circuit.

| row (limit) | before | attempt 2 |
|---|---|---|
| function_typical, tt (±2 %) | +1.85 % | +1.865 % |
| function_supply, tt, 1.62 and 1.98 V (±5 %) | | +1.476, +2.030 % |
| power, tt (≤ 1.0 mW) | | 0.926 mW (MB and the N-sink path add about 40 uA) |
| cmrr, tt / slow_cold / fast_hot (≥ 80 dB) | | 88.6 / 85.5 / 89.5 dB |
| phase margin and loop gain, slow_cold | 86.5°, 85.9 dB | 85.5°, 84.4 dB |
| output_chopper_charge (±0.3 fC) | | +0.032 to +0.061 fC |
| switched drain capacitance, CL and CR / D3 and D4 (≤ 100 fF) | | 93.2 / 27.6 fF worst |
| mirror_so_level_zero, sum_mirror bench (±1 mV) | | −0.035 to +0.066 mV |
| held nonlinearity, slow_cold, phases A and B (≤ 0.1 % of full scale) | 0.045 % | 0.045 %, both phases |
| start-up, slow_cold (≤ 50 us) | 3 us | 3 us |
| out_stage gain (≥ 48 dB), input shift (±5 mV) | | 77.6 to 78.5 dB, −0.14 mV worst |
| inner-loop margin (≥ 55°) | | 78.0° to 83.6° |

**MA's margin at L=2.** The stack bench (`signoff sim signoff/thasense.toml stack --corner slow_cold --at temp=0 --at vdd=1.62`) read stack_margin_out_input at 43.0 mV on commit 36f2686, against 64.8 mV before: MA at L=2 has a larger V_DSAT at the same current, and MAC (W=100) held its drain where MA at L=1 needed it. Fix: MAC at W=200 and MBC at W=84 (MAC's density), whose lower V_GS raises SA; MA then has 73.0 mV and MAC 116 mV at slow_cold, 0 °C, 1.62 V. The other stack rows read as before (fold 48.6 mV, eps_drift −0.379 %, mirror_transfer_in_drift −0.514 %, all listed). On nominal devices (`signoff sim ... offset --corner tt,slow_cold,fast_hot --samples 0`, commit b7acee7) the offset is −20.9, −20.9 and −28.1 uV at tt, slow_cold and fast_hot (−20.8, −21.1 and −28.1 uV before the change) and V_SO − V_B +0.021, −0.028 and +0.042 mV; function_typical is +1.863 %; the phase margin is 85.8° with 84.5 dB of loop gain, out_stage's gain 78.7 dB and the inner-loop margin 82.6°. The ten-sample runs above were not repeated with the wider cascodes.

function_typical rose by about 0.015 % (not traced; the row keeps 0.135 % of margin). CMRR was run on nominal devices only. Operating points of the whole circuit at slow_cold from five starting guesses (none, every listed node low, every one high, alternating, OUT and N high; 39 nodes of the summing path, out_stage, bias and orl) reached the same state: OUT 0.29996 V, V_SO − V_B −0.0394 mV, N 0.6550 V, within 10 nV. MB's path has no loop of its own: B comes from the summing mirror, NB from the PBO units, so nothing in it can hold itself off.

**Taken out again.** Merged with the 36-unit PBC diode, the comparison gave −54.9 to +7.5 uV at slow_cold over the ten samples (two outside ±50 uV, −21.4 uV nominal; `signoff sim signoff/thasense.toml offset --corner slow_cold --samples 10`, schematic), and function_typical +1.451 % at tt. In the clean-clone CI run of that merge (commit 9272c56), though, the stack bench's operating point did not converge at 100 °C at any of the three corners, nor at fast_hot's own conditions. ngspice fell back on its transient operating point, the bench copies came off their branch currents, and every stack row lost its figure there. The same deck with the old out_stage converged (tt, 100 °C, 1.98 V, scratch run: fold 70.9 mV, eps_drift +0.064 %). Feeding the bench's DC servo into EL and ER as a pair did not help. A row that was met cannot be left unmeasured, so the change was taken out of the circuit. Its netlists stay in this repository's history (commits 36f2686 and b7acee7, merged in 66b7085 and reverted after it), with the review of it (design review D18, D20, D22 and D23), until the stack bench holds a DC state with it at 100 °C.
