# thasense

thasense is a chopped current-feedback instrumentation amplifier IP for SKY130. It senses the drop across a shunt on a 1.0 to 1.3 V processor core rail and drives a power-telemetry ADC with a gain of 20 V/V, referred to a 0.3 V output reference: OUT = VREF + 20·(INP − INN) for inputs from −5 to +50 mV. It runs from 1.62 to 1.98 V over 0 to 100 °C and its gain is set by one trim at 27 °C and 1.8 V through five trim pins. The two transconductor currents are summed in folded mirrors that use the adaptive self-biased cascode, in which a linear-region transistor under a diode-connected one sets each cascode gate from the mirror's own input current.

This is revision 2 of the first cut: every block is transistors on the kit's devices, sized but not drawn, and every figure below comes from the schematic. Revision 2 chops for real (PH is checked in every chopped run), moves the output chopper to the cascode drains, adds the offset-reduction loop (orl), cascodes the transconductor tails and fits the summing stack at 1.62 V and 0 °C with M5 in the linear region. The feedback divider's code 16 sits two steps above β = 1/20, so that the untrimmed gain lies nearer 20 V/V (a departure from the plan, design review D22). What is still missed at the slow corner (the chopped offset, the trimmed gain at 0 °C and 1.62 V, and the fold and cascode margins over the mismatch samples) stands in `signoff/pending` with its best figure.

## Block diagram

```
 INP,INN ─ chop_in ─ gm_in (NMOS, R1, cascoded tails) ──► DR,DL ◄── orl (Gm5) ◄── OUT (sense capacitor, RUN, RST_N)
                                                            │
                 sum_src: PMOS fold sources, PMOS cascodes, top output chopper at the cascode drains ─► G, GR
                                                                                                     │   │
 VREF ─┬─ fb_div (R string, 32 taps, tree mux) ─ FB ─┐                                   sum_mirror ◄┘   │
       └──────────── VREFS (matched path) ──────────┴─ chop_fb ─ gm_fb (PMOS, R2) ─► EL,ER ───────────┘   │
                                                       (bottom output chopper at the NMOS cascode drains)    │
 OUT ◄─ out_stage (two stages, nested Miller C) ◄───────────────────────────────────────────── SO ◄──────────┘
 IBIAS ─ bias ─► NBT, NBC, PBS, PBT, PBC, PBO, NBR
 CLK, RST_N, CHOP_EN, HOLD_PH ─ chop_ctrl ─► PH, RUN ─ chop_drv ─► PA, PAB, PB, PBB (input and feedback choppers)
                                                                  OA, OAB, OB, OBB (output chopper, own gap)
```

## Results

Every figure is from the schematic (no layout is drawn yet). Rows marked A come from the sign-off run `signoff run signoff/thasense.toml` of 2026-12-26 on commit 6449dc1, before the PBC diode array, the top switches of W=26, the divider's shift and the settled gain windows (design review D10, D14, D17); they were not run again on the present circuit. Rows marked B come from `signoff sim signoff/thasense.toml BENCH --corner tt,slow_cold,fast_hot` on the present circuit, and the offset from the clean reference run that `signoff run signoff/thasense.toml --only faults` makes (commit a7d4f87, stopped after the offset bench). Rows marked C come from `signoff sim` runs on the circuit with the PBC diode array, W=26 switches and the divider's shift, before the settled gain windows, which read the gain at slow_cold about 0.16 % higher and at tt about 0.04 % higher. Every chopped figure comes from a run in which PH was seen to chop. The corners are tt (1.8 V, 27 °C, common mode 1.15 V), slow_cold (ss, 1.62 V, 0 °C, 1.0 V) and fast_hot (ff, 1.98 V, 100 °C, 1.3 V). Rows with mismatch use 10 fixed-seed samples.

| row | limit | tt | slow_cold | fast_hot | bench, run |
|---|---|---|---|---|---|
| gain error at code 16, chopped | ±2% (tt), ±5% | +1.44% (B) | −0.12% | +1.71% | function, B at tt, C |
| the same with VDD at 1.62 V and 1.98 V (project row) | ±5% | +1.08%, +1.59% | | | function, B |
| trimmed gain error, typical, mismatch | ±0.3% | −0.17 to +0.16% | | | trim, A |
| trimmed gain error at 0, 27 and 100 °C | ±1% | −0.13 to +0.23% | −1.37, −0.64, −0.16% | −0.24 to −0.01% | trim, C |
| trimmed gain error at 1.62 V and 1.98 V (project row) | ±1% | −0.23%, +0.27% | −1.37%, −0.18% | −0.27%, −0.01% | trim, C |
| chopped input offset, mismatch | ±50 uV | −48.2 to −7.2 uV (B) | −121.9 to −12.8 uV (B) | −39.0 to −5.7 uV (A; −35.0 to −3.6 uV over five samples, B) | offset |
| DC CMRR, mismatch | ≥ 80 dB | 87.3 to 88.6 dB | 83.6 to 85.3 dB | 88.7 to 89.8 dB | cmrr, A |
| nonlinearity, held in phase A and B | ≤ 0.1% FS | 0.003% | 0.045% | 0.004% | linearity, A (slow_cold also C) |
| closed-loop bandwidth (row at the slow corner) | ≥ 200 kHz | | 238.6 kHz | | bandwidth, A |
| supply power, reference included | ≤ 1.0 mW | 0.854 mW | | | power, B |
| phase margin, held; loop gain A·β (project row, ≥ 54 dB) | ≥ 55° | 85.9°, 88.8 dB | 86.4°, 86.1 dB (C) | 84.8°, 90.6 dB | stability, A |
| output stage's inner loop margin (project row) | ≥ 55° | 72.9° | 75.6° | 68.7° | inner_loop, A |
| start-up, VDD ramped over 10 us (0 at 2 us, full at 12 us) with the rail applied, RST_N released at 13 us, orl settled: from VDD at 90 % to OUT's chop-period mean within 1 % of its final value; a faster ramp takes longer, as the bias lines charge after VDD is up | ≤ 50 us | 2 us | 3 us (also C) | 1 us | startup, A |
| residual raw offset after the orl, mismatch (project row) | ±0.5 mV | −0.17 to +0.14 mV | −0.17 to +0.18 mV | −0.16 to +0.13 mV | orl, A |
| orl settling from reset, mismatch (project row) | ≤ 20 us | 2.5 to 9.5 us | 2.5 to 10.5 us | 2.5 to 7.5 us | orl, A |
| gm·R, input / feedback pair | ≥ 10 | 13.6 / 13.2 | 15.6 / 15.4 | 11.0 / 11.0 | transconductors, A |
| input over feedback gm·R | 0.9 to 1.1 | 1.031 | 1.014 | 1.005 | transconductors, A |
| x1/x2 from 1.8 to 1.62 V; from the trim point (project rows) | ±2% | −1.38%; 0.00% | −4.15%; −6.44% | −0.85%; −1.72% | transconductors, A |
| worst stack margin V_DS − V_DSAT, fold source / PMOS cascode (project rows, 0 to 100 °C, 1.62 and 1.98 V) | ≥ 50 mV | 55.0 / 86.7 mV | 52.8 / 52.4 mV | 56.9 / 120.7 mV | stack, B |
| the same over the mismatch samples at 0 °C and 1.62 V (project rows) | ≥ 50 mV | | 47.1 to 56.7 / 47.8 to 54.3 mV | | stack, C |
| V_DS5/V_DSAT5, M5 linear (project row) | ≤ 0.7 | 0.60 | 0.60 | 0.61 | stack, B |
| drift of ε_X − ε_DL and of xfer_in from 27 °C, 1.8 V (project rows) | ±0.3% | −0.21 to +0.12%; −0.33 to +0.30% | −0.30 to +0.12%; −0.43 to +0.33% | −0.16 to +0.12%; −0.27 to +0.27% | stack, B |
| output ripple at 20 mV input, mismatch (stretch); larger toward full scale | ≤ 5 mVpp | | | 6.3 to 8.0 mVpp | ripple, A |
| input noise at the chopping frequency, held (stretch, estimate from .noise) | ≤ 40 nV/√Hz | 413 | 450 | 386 | noise, A |

At the tt corner itself (1.8 V, 27 °C) and at fast_hot every binding row of the specification is met in the runs above; the chopped offset at tt reads −48.2 to −7.2 uV on the present circuit, but on typical devices at 0 °C it fails, worst at 1.62 V. At slow_cold the summing stack fits at 1.62 V with M5 in the linear region, every device of the stacks keeps at least 50 mV on nominal devices, and the function, nonlinearity, bandwidth, CMRR, phase margin and start-up rows are met. Still missed there: the trimmed gain at 0 °C and 1.62 V, the chopped offset, and the fold and cascode margins over the mismatch samples (three or four of ten below 50 mV). A comparison of SO with B in out_stage brought the offset at slow_cold to −54.9 to +7.5 uV, but was taken out again because the stack bench lost its operating point at 100 °C with it (design notes). The design notes take each miss apart, and the design review lists the open faults. `doc/crossings.md` has the block benches at the cross corners. The unmet rows and the parts not built yet are listed with their best figures in `signoff/pending`.

## Pins

| pin | type | direction | range |
|---|---|---|---|
| VDD | power | | 1.62 to 1.98 V; the sensed rail may be present before VDD |
| VSS | ground | | 0 V |
| INP, INN | signal | input | common mode 1.0 to 1.3 V, difference −5 to +50 mV, each driven through 100 Ω |
| VREF | signal | input | 0.3 V, takes the divider current (at most 10 uA) |
| OUT | signal | output | 0.2 to 1.3 V into 5 pF ∥ 100 kΩ |
| IBIAS | bias | input | 10 uA into the pin, pin below 0.8 V |
| CLK | digital | input | 1 MHz, duty 50 ± 0.05% |
| RST_N, CHOP_EN, HOLD_PH | digital | input | static levels; reset and hold select the held phase HOLD_PH |
| TRIM0..TRIM4 | digital | input | static gain-trim code, 0 to 31, a higher code gives a higher gain; code 16 lies two steps (0.88 %) below β = 1/20 in gain, and the trim picks 12 to 13 on nominal devices |

## Use

```
make sim                              # every transistor bench at tt, nominal devices, one line per bench
make sim CORNER=ss VDD=1.62 TEMP=0    # the same at another corner
make sim SAMPLES=10                   # with the 10 fixed-seed mismatch samples where a row has them
make test                             # unit tests, then signoff run on every configuration in signoff/
make crossings                        # each block's shortest bench at the crossing corners, outside CI
```

`make sim` runs the benches in parallel on every core and prints one line per bench as it ends: the rows met and missed, and the log. A bench run that gives no figure makes it fail. `make trim` runs the production trim search at one corner (CORNER=tt by default) and prints the code and the trimmed gain error. `make crossings` runs each block's shortest bench at the crossings of process, supply, temperature and passives that CI does not reach (`tb/crossings.toml`) and prints one line per bench and crossing; `doc/crossings.md` holds its results. `make netlist` synthesises chop_ctrl and writes its netlist of kit cells to `build/`. `make layout lvs pex`, `make model` and `make datasheet` are not built yet and stop with a message.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off command (required) |
| ngspice 45 | every bench, and the trim search in pipe mode |
| Yosys with read_slang | synthesis of chop_ctrl |
| Python 3 with pytest | the trim search, the netlist converter and their tests |
| SKY130 kit in PDK_ROOT (sky130A) | device models and sky130_fd_sc_hd cells |

`tools/verilog_to_spice.py` turns the synthesised chop_ctrl into a SPICE subcircuit of kit cells. Yosys's own `write_spice` does not serve here: it writes each cell's pins in the order of the Liberty view, leaves out the power and body pins VPWR, VGND, VPB and VNB that the kit's SPICE cells take in their own order, and writes no subcircuit with the block's ports. The converter reads the pin order of each cell from the kit's SPICE library and ties the power pins to VDD and VSS.

The last line of `signoff run` gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, so the run exits 0 but nothing is signed off; SIGNOFF FAIL means a failure outside that list.

CI (`.ci/run`) installs pytest and runs `make test` on a clean clone, and prints its own wall time in its last line. Its clean-clone run of 2026-12-27 on commit b6166c8 took 4186 s in all on 8 cores (spec check 3712 s, faults 398 s), against an aim of 30 minutes for the whole of CI; the run before it, without the KLU solver in the chopped benches and with orl_stop at a 5 ns step, took 6661 s (design notes, CI time). The trim rows, the benches with ten samples at three corners and the orl benches take most of it.
