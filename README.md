# thasense

thasense is a chopped current-feedback instrumentation amplifier IP for SKY130. It senses the drop across a shunt on a 1.0 to 1.3 V processor core rail and drives a power-telemetry ADC with a gain of 20 V/V, referred to a 0.3 V output reference: OUT = VREF + 20·(INP − INN) for inputs from −5 to +50 mV. It runs from 1.62 to 1.98 V over 0 to 100 °C and its gain is set by one trim at 27 °C and 1.8 V through five trim pins. The two transconductor currents are summed in folded mirrors that use the adaptive self-biased cascode, in which a linear-region transistor under a diode-connected one sets each cascode gate from the mirror's own input current.

This is the first cut: every block is transistors on the kit's devices, sized but not drawn, and the figures below come from the schematic. It works at the typical and the fast corner at their own supplies (1.8 and 1.98 V). The summing stack needs a supply of about 1.74 V at tt, so at 1.62 V the gain falls by 20% at tt and by 46% at the slow corner (ss, 0 °C).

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

Every figure is from the schematic (no layout is drawn yet), made by the sign-off run `signoff run signoff/thasense.toml` of 2026-12-25 with the benches named in the last column. The corners are tt (1.8 V, 27 °C, common mode 1.15 V), slow_cold (ss, 1.62 V, 0 °C, 1.0 V) and fast_hot (ff, 1.98 V, 100 °C, 1.3 V). Rows with mismatch use 10 fixed-seed samples.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| gain error at code 16, chopped | ±2% (tt), ±5% | +0.23% | −45.9% | +0.35% | function |
| the same with VDD at 1.62 V and 1.98 V (project row) | ±5% | −19.9%, +0.81% | −45.9%, +3.87% | −4.62%, +0.35% | function |
| trimmed gain error, typical, mismatch | ±0.3% | −0.19 to +0.20% in 9 samples, −2.84% in one | | | trim |
| trimmed gain error, 0/27/100 °C | ±1% | −0.38 to +0.01% | −18.3 to −45.9% | +0.25 to +0.42% | trim |
| chopped input offset, mismatch | ±50 uV | −7.3 to +7.0 mV | −4.4 to +5.9 mV | −0.65 to +32.5 mV | offset |
| held raw offset, mismatch (not a row) | 3 mV rms budget | −19 to +50 mV | −27 to +71 mV | −10 to +45 mV | offset |
| DC CMRR, mismatch | ≥ 80 dB | 41 to 58 dB | 62.5 to 66.4 dB | 29.9 to 61.3 dB | cmrr |
| nonlinearity, held in phase A and B | ≤ 0.1% FS | 0.018% | 1.57% | 0.021% | linearity |
| closed-loop bandwidth (row at the slow corner) | ≥ 200 kHz | | 298 kHz | | bandwidth |
| supply power, reference included | ≤ 1.0 mW | 0.588 mW | | | power |
| phase margin, held | ≥ 55° | 88.8° | 131.9° | 88.2° | stability |
| start-up, VDD ramped with the rail applied | ≤ 50 us | 2 us | 2 us | 1 us | startup |
| peak current from the sensed rail during start-up (not a row) | | 1.0 uA | 1.1 uA | 0.6 uA | startup |
| gm·R, input / feedback pair | ≥ 10 | 13.0 / 13.6 | 14.7 / 15.7 | 10.3 / 11.2 | transconductors |
| input over feedback gm·R | 0.9 to 1.1 | 0.958 | 0.939 | 0.921 | transconductors |
| gm_in change from 1.3 to 1.0 V common mode (project row) | ±0.2% | +2.2% | +3.5% | +1.5% | transconductors |
| output ripple, mismatch (stretch) | ≤ 5 mVpp | | | 31 to 792 mVpp | ripple |
| gain step between adjacent trim codes, largest and smallest (project rows) | ≤ 0.5%, ≥ 0% | 0.465%, 0.408% | 0.465%, 0.408% | 0.465%, 0.408% | fb_div |
| input noise at the chopping frequency, held (stretch, estimate from .noise) | ≤ 40 nV/√Hz | 428 | 479 | 406 | noise |

The held raw offset of every sample is far above the 3 mV budget, so the chopped output carries 30 to 800 mV of ripple and clips in some samples. That, and cascode threshold mismatch against the fold devices' drain conductance, sets the chopped offset and the CMRR. The offset-reduction loop is needed. The unmet rows and the parts not built yet are listed with their best figures in `signoff/pending`, and the design review is in `doc/design_review.rst`.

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
```

`make sim` runs the benches in parallel on every core and prints one line per bench as it ends: the rows met and missed, and the log. A bench run that gives no figure makes it fail. `make trim` runs the production trim search at one corner (CORNER=tt by default) and prints the code and the trimmed gain error. `make netlist` synthesises chop_ctrl and writes its netlist of kit cells to `build/`. `make layout lvs pex`, `make model` and `make datasheet` are not built yet and stop with a message.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off command (required) |
| ngspice 45 | every bench, and the trim search in pipe mode |
| Yosys with read_slang | synthesis of chop_ctrl |
| Python 3 with pytest | the trim search, the netlist converter and their tests |

`tools/verilog_to_spice.py` turns the synthesised chop_ctrl into a SPICE subcircuit of kit cells. Yosys's own `write_spice` does not serve here: it writes each cell's pins in the order of the Liberty view, leaves out the power and body pins VPWR, VGND, VPB and VNB that the kit's SPICE cells take in their own order, and writes no subcircuit with the block's ports. The converter reads the pin order of each cell from the kit's SPICE library and ties the power pins to VDD and VSS.
| SKY130 kit in PDK_ROOT (sky130A) | device models and sky130_fd_sc_hd cells |

The last line of `signoff run` gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, so the run exits 0 but nothing is signed off; SIGNOFF FAIL means a failure outside that list.

CI (`.ci/run`) installs pytest and runs `make test` on a clean clone. Its measured wall time on 8 cores was 1404 s (23 minutes) on a clean-clone run of 2026-12-25 and 1792 s on an earlier one; it prints its own wall time in its last line.
