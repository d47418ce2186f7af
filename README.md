# thasense

thasense is a chopped current-feedback instrumentation amplifier IP for SKY130. It senses the drop across a shunt on a 1.0 to 1.3 V processor core rail and drives a power-telemetry ADC with a gain of 20 V/V, referred to a 0.3 V output reference: OUT = VREF + 20·(INP − INN) for inputs from −5 to +50 mV. It runs from 1.62 to 1.98 V over 0 to 100 °C and its gain is set by one trim at 27 °C and 1.8 V through five trim pins. The two transconductor currents are summed in folded mirrors that use the adaptive self-biased cascode, in which a linear-region transistor under a diode-connected one sets each cascode gate from the mirror's own input current.

This is revision 2 of the first cut: every block is transistors on the kit's devices, sized but not drawn, and the figures below come from the schematic. Revision 2 chops for real (PH is checked in every chopped run), moves the output chopper to the cascode drains, adds the offset-reduction loop (orl) and cascodes the transconductor tails. At the typical and the fast corner it meets the specification's rows except the chopped offset (three samples of ten outside ±50 uV at each, by up to 22 uV) and the trimmed gain at tt and 1.62 V (−1.53%). At the slow corner (ss, 1.62 V, 0 °C) the summing stack does not fit, so the gain, nonlinearity, CMRR and offset rows miss there; that is the next piece of work.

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

Every figure is from the schematic (no layout is drawn yet), made by the sign-off run `signoff run signoff/thasense.toml` of 2026-12-26 on the slow-corner circuit, before the review's fix to the stack bench (its branch currents now come from the real gm_in, gm_fb and orl; the stack rows below are from `signoff sim` of the stack bench after it, on the same circuit). Every chopped figure comes from a run in which PH was seen to chop. The corners are tt (1.8 V, 27 °C, common mode 1.15 V), slow_cold (ss, 1.62 V, 0 °C, 1.0 V) and fast_hot (ff, 1.98 V, 100 °C, 1.3 V). Rows with mismatch use 10 fixed-seed samples.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| gain error at code 16, chopped | ±2% (tt), ±5% | +1.85% | +0.34% | +2.20% | function |
| the same with VDD at 1.62 V and 1.98 V (project row) | ±5% | +1.46%, +2.02% | +0.34%, +1.61% | +1.90%, +2.20% | function |
| trimmed gain error, typical, mismatch | ±0.3% | −0.17 to +0.16% | | | trim |
| trimmed gain error at 0, 27 and 100 °C | ±1% | −0.19, +0.13, +0.36% | −1.34, −0.55, +0.04% | +0.03, +0.33, +0.47% | trim |
| trimmed gain error at 1.62 V and 1.98 V (project row) | ±1% | −0.26%, +0.29% | −1.34%, −0.09% | +0.17%, +0.47% | trim |
| chopped input offset, mismatch | ±50 uV | −50.1 to −7.5 uV | −124.4 to −7.1 uV | −39.0 to −5.7 uV | offset |
| DC CMRR, mismatch | ≥ 80 dB | 87.3 to 88.6 dB | 83.6 to 85.3 dB | 88.7 to 89.8 dB | cmrr |
| nonlinearity, held in phase A and B | ≤ 0.1% FS | 0.003% | 0.045% | 0.004% | linearity |
| closed-loop bandwidth (row at the slow corner) | ≥ 200 kHz | | 238.6 kHz | | bandwidth |
| supply power, reference included | ≤ 1.0 mW | 0.853 mW | | | power |
| phase margin, held; loop gain A·β (project row, ≥ 54 dB) | ≥ 55° | 85.9°, 88.8 dB | 86.5°, 85.9 dB | 84.8°, 90.6 dB | stability |
| output stage's inner loop margin (project row) | ≥ 55° | 72.9° | 75.6° | 68.7° | inner_loop |
| start-up, VDD ramped with the rail applied, orl settled | ≤ 50 us | 2 us | 3 us | 1 us | startup |
| residual raw offset after the orl, mismatch (project row) | ±0.5 mV | −0.17 to +0.14 mV | −0.17 to +0.18 mV | −0.16 to +0.13 mV | orl |
| orl settling from reset, mismatch (project row) | ≤ 20 us | 2.5 to 9.5 us | 2.5 to 10.5 us | 2.5 to 7.5 us | orl |
| gm·R, input / feedback pair | ≥ 10 | 13.6 / 13.2 | 15.6 / 15.4 | 11.0 / 11.0 | transconductors |
| input over feedback gm·R | 0.9 to 1.1 | 1.031 | 1.014 | 1.005 | transconductors |
| x1/x2 from 1.8 to 1.62 V; from the trim point (project rows) | ±2% | −1.38%; 0.00% | −4.15%; −6.44% | −0.85%; −1.72% | transconductors |
| worst stack margin V_DS − V_DSAT, fold source / PMOS cascode (project rows, 0 to 100 °C, 1.62 and 1.98 V) | ≥ 50 mV | 49.0 / 90.4 mV | 48.6 / 54.1 mV | 49.2 / 126.6 mV | stack |
| V_DS5/V_DSAT5, M5 linear (project row) | ≤ 0.7 | 0.60 | 0.60 | 0.61 | stack |
| drift of ε_X − ε_DL and of xfer_in from 27 °C, 1.8 V (project rows) | ±0.3% | −0.29 to +0.19%; −0.42 to +0.43% | −0.38 to +0.19%; −0.51 to +0.43% | −0.25 to +0.18%; −0.37 to +0.42% | stack |
| output ripple, mismatch (stretch) | ≤ 5 mVpp | | | 6.3 to 8.0 mVpp | ripple |
| input noise at the chopping frequency, held (stretch, estimate from .noise) | ≤ 40 nV/√Hz | 413 | 450 | 386 | noise |

At tt and fast_hot every row of the specification is met except the chopped offset at tt, where one sample of ten reads −50.1 uV. At slow_cold the summing stack now fits at 1.62 V with M5 in the linear region and every device saturated by at least 50 mV except the fold sources (48.6 to 49.2 mV at 0 °C and 1.62 V at all three corners), and the function, nonlinearity, bandwidth, CMRR, phase margin and start-up rows are met there. The trimmed gain at slow_cold, 0 °C and 1.62 V (−1.34%) and the chopped offset at slow_cold (eight samples outside) are missed. The design notes take both apart, and the design review lists the open faults. `doc/crossings.md` has the block benches at the cross corners. The unmet rows and the parts not built yet are listed with their best figures in `signoff/pending`.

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
| TRIM0..TRIM4 | digital | input | static gain-trim code, 16 nominal, a higher code gives a higher gain |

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

CI (`.ci/run`) installs pytest and runs `make test` on a clean clone. Its last clean-clone run of 2026-12-26 spent 2451 s in the spec check and 341 s in the faults, about 48 minutes in all on 8 cores, against an aim of 30 minutes; the trim rows and the benches with ten samples at three corners take most of it. It prints its own wall time in its last line.
