# Block benches at the crossings

CI judges every row at three corners: tt, slow_cold (ss, 1.62 V, 0 °C, common mode 1.0 V, resistors and capacitors high) and fast_hot (ff, 1.98 V, 100 °C, 1.3 V, passives low). Those corners move process, supply, temperature, common mode and passives together. The specification's ranges also allow the cases in between, so before the corners count as closed each block's shortest bench is run once at the crossings of those ranges, outside CI. This page lists the crossings, the command and its results. Every figure here is from the schematic (no block is drawn yet), on nominal devices.

## Crossings

The crossings are corners of their own in `tb/crossings.toml`. That configuration includes the project's configuration, so it has the same library, benches and rows, and adds only the corners below. It lives outside `signoff/` because CI runs every configuration there.

| crossing | process | VDD | temperature | common mode | passives | why |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 V | 0 °C | 1.0 V | low | slow and cold with the passives against the transistors |
| ff_hot_1v62_rc_high | ff | 1.62 V | 100 °C | 1.0 V | high | fast and hot at low supply, passives against the transistors |
| sf_cold_1v62 | sf | 1.62 V | 0 °C | 1.0 V | typical | slow PMOS, cold, low supply |
| sf_cold_1v98 | sf | 1.98 V | 0 °C | 1.3 V | typical | slow PMOS, cold, high supply |
| sf_hot_1v62 | sf | 1.62 V | 100 °C | 1.0 V | typical | slow PMOS, hot, low supply |
| sf_hot_1v98 | sf | 1.98 V | 100 °C | 1.3 V | typical | slow PMOS, hot, high supply |
| fs_cold_1v62 | fs | 1.62 V | 0 °C | 1.0 V | typical | slow NMOS, cold, low supply |
| fs_cold_1v98 | fs | 1.98 V | 0 °C | 1.3 V | typical | slow NMOS, cold, high supply |
| fs_hot_1v62 | fs | 1.62 V | 100 °C | 1.0 V | typical | slow NMOS, hot, low supply |
| fs_hot_1v98 | fs | 1.98 V | 100 °C | 1.3 V | typical | slow NMOS, hot, high supply |

The common mode is placed where the ranges make it hardest: 1.0 V at 1.62 V, where the input stage and the input switches have the least headroom, and 1.3 V at 1.98 V.

In the kit's combined models `sf` has the fast NMOS and the slow PMOS, and `fs` the slow NMOS and the fast PMOS (the first letter does not name the NMOS). The parameter files shift the threshold and mobility that way, and a plain operating point agrees. The cross corners slow their weak device further than ss does:

| process | NMOS drain current | PMOS drain current |
|---|---|---|
| tt | 1.00 | 1.00 |
| ss | 0.90 | 0.86 |
| ff | 1.11 | 1.16 |
| sf | 1.11 | 0.65 |
| fs | 0.89 | 1.43 |

Drain currents are relative to tt, for W = 2 um, L = 0.5 um, |V_GS| = 1.2 V, |V_DS| = 0.9 V at 27 °C (plain ngspice operating points). sf takes 35% off the PMOS current where ss takes 14%.

The plan was to pair the cross corners as slow_cold and fast_hot do, 1.62 V at 0 °C and 1.98 V at 100 °C. The other pairing was run too, and at 100 °C it is the worse one: at 1.62 V sf and fs missed 7 rows each over the three benches that miss anything, against 3 at 1.98 V, and the summing stack and the input switch missed rows there that fast_hot meets. At 0 °C 1.62 V is still the worse supply overall (8 missed rows against 4 or 5), but gm_fb's ratio over supply and its source level are slightly worse at 1.98 V with 1.3 V of common mode (−2.78% against −2.56% at fs, 1.358 V against 1.356 V at sf). Neither pairing covers the other, so each cross corner runs at both supplies and both temperatures.

## Benches

Each block is run through its shortest bench, with the project's rows for that bench.

| block | bench |
|---|---|
| gm_in, gm_fb, bias | transconductors |
| sum_src, sum_mirror (stack margins, losses) | stack |
| sum_src, sum_mirror (summing path) | sum_mirror |
| out_stage | out_stage |
| fb_div | fb_div |
| chop_in | chop_in_ron |
| chop_drv | chop_drv |
| chop_ctrl | chop_ctrl_tran |
| orl | orl_stop |

`signoff sim CONFIG BENCH --corner NAME` replaces each row's corners by the named one, so rows that CI judges only at named corners (ph_min_pulse) are judged at each crossing as well. A row that sweeps a condition of its own keeps its sweep at the crossing's process: the mirror's transfer rows run at 0, 27 and 100 °C, and the gm ratio rows compare 1.62 V, 1.98 V and the trim point with the crossing's own conditions. Rows with mismatch samples are left out (nominal devices); no block bench has one.

orl_stop is the orl's shortest bench: one run of 82 us took 160 s at sf_cold_1v62, where the orl bench took 214 s for its two runs of 41 us at ±3.7 uA of bench current, each after an operating-point search. That orl run, made once (`signoff sim tb/crossings.toml orl --corner sf_cold_1v62 --samples 0` repeats it), found the range rows' failing side reversed: with −3.7 uA the residual never came within 0.5 mV, so the run gave no settling time, while +3.7 uA left −0.16 mV after 13.5 us. At the CI corners it is the +3.7 uA side that misses (orl_residual_range and orl_settling_range, listed).

## Command

    make crossings CROSS_JOBS=2

runs every bench at every crossing with `-j 1` per run and fixed seeds, at most `CROSS_JOBS` runs at once (4 by default), and prints one line per bench and crossing once all have ended: rows met and missed with the missed rows' names, or FAILED where a run or a row gave no figure. It exits non-zero when a run failed; missed rows alone do not fail it. The logs are in `build/crossings/`. `CROSSINGS=` and `CROSS_BENCHES=` narrow a run, and the same configuration also names slow_cold and fast_hot, which gave the reference figures below.

The results below come from two runs on the schematic, nominal devices. Every bench but the stack bench was run by `make crossings CROSS_JOBS=4` on the circuits of the slow-corner change before the review's fixes (2210 s with four runs at once on the shared 8-core machine). The stack bench was run again at every crossing, through `tools/crossings.py` as the target runs it, after the review's fix (the stack bench fed by the real gm_in, gm_fb and orl), with a PBC diode of W=1.2 that was later reverted to W=1.25 (design notes); at W=1.25 the fold margin is about 3 mV lower and the cascode's about 3 mV higher than below.

## Results

Rows met / missed at each crossing. "failed" means a run gave no figure.

| bench (met / missed) | ss_cold_rc_low | ff_hot_1v62_rc_high | sf_cold_1v62 | sf_cold_1v98 | sf_hot_1v62 | sf_hot_1v98 | fs_cold_1v62 | fs_cold_1v98 | fs_hot_1v62 | fs_hot_1v98 |
|---|---|---|---|---|---|---|---|---|---|---|
| transconductors | 12 / 3 | 14 / 1 | 10 / 5 | 11 / 4 | 13 / 2 | 13 / 2 | 14 / 1 | 15 / 0 | 14 / 1 | 15 / 0 |
| stack | 13 / 2 | 14 / 1 | 13 / 2 | 13 / 2 | 13 / 2 | 13 / 2 | failed | failed | failed | failed |
| sum_mirror | 11 / 2 | 11 / 2 | 11 / 2 | 11 / 2 | 11 / 2 | 11 / 2 | 11 / 2 | 11 / 2 | 11 / 2 | 10 / 3 |
| out_stage | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| fb_div | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| chop_in_ron | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 2 / 0 | 1 / 1 | 1 / 1 | 1 / 1 | 2 / 0 |
| chop_drv | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 |
| chop_ctrl_tran | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 |
| orl_stop | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 |

out_stage, fb_div, chop_drv, chop_ctrl_tran and orl_stop meet every row at every crossing. Rows that sweep temperature and supply of their own (the stack rows, the mirror's transfer rows) keep their sweep at the crossing's process, so the four crossings of one process give the same figures there.

## Misses

Each row missed at a crossing, with its worst figure there and its figure at slow_cold from the CI configuration.

| row (bench) | limit | worst at the crossings | slow_cold |
|---|---|---|---|
| x_ratio_supply_low (transconductors) | ±2% | −7.68% (sf_cold_1v98); −7.42% at sf_cold_1v62, −2.35% at ss_cold_rc_low | −4.15% |
| x_ratio_tracking (transconductors) | ±2% | −9.74% (sf_cold_1v62); −4.55% at ss_cold_rc_low, −2.15 to −2.94% at ff_hot_1v62_rc_high and fs at 1.62 V | −6.44% |
| gm_fb_source_level (transconductors) | ≤ 1.25 V | 1.324 V (sf_cold_1v98); 1.322 V at sf_cold_1v62, 1.287 V at ss_cold_rc_low | 1.288 V |
| gm_fb_stack_bottom, gm_fb_stack_cascode (transconductors) | ≥ 50 mV | 48.4 mV and 27.7 mV at sf, 0 °C, 1.62 V | met |
| stack_switch_drop (stack) | ≤ 20 mV | 28.7 mV at sf, 100 °C, 1.98 V; 22.2 mV at its best condition | met (19.3 mV) |
| stack_margin_cascode (stack) | ≥ 50 mV | 42.1 mV at fs, 0 °C, 1.62 V | met (50.9 mV) |
| eps_drift (stack) | ±0.3% | −0.36% at ss_cold_rc_low, 0 °C, 1.62 V; −0.34% at fs, 0 °C, 1.62 V | −0.36% |
| mirror_transfer_in_drift (stack) | ±0.3% | −0.49% at ss_cold_rc_low, 0 °C, 1.62 V; −0.51% at fs, 0 °C, 1.62 V; +0.40% at 100 °C, 1.98 V on ff and sf | −0.49% |
| mirror_transfer_fb, mirror_transfer_in (sum_mirror) | 0.999 to 1.001 | 0.955 and 0.965 (fs, 0 °C) | 0.957, 0.967 |
| output_chopper_charge_check (sum_mirror) | 0.95 to 1.05 fC | −2061 fC at fs_hot_1v98: the known 1 fC was not read back | met |
| input_switch_flatness (chop_in_ron) | ≤ 1.3 | 4.67 (sf_cold_1v62); all but sf_hot_1v98 and fs_hot_1v98 | 3.73 |

The stack bench gave no figure at fs, 100 °C, 1.98 V: the operating point of the bench (the summing stack with the real gm_in, gm_fb and orl) did not converge there, by gmin or by source stepping, and the bench copies then carried 632% off their branch currents, so the run printed `failed`. That is a failure of the bench at that condition, not a pass.

The slow-corner change removed the crossings' earlier misses of the summing stack: the switched drain capacitance (up to 757 fF at fs, 0 °C, 1.62 V before) and the output-chopper charge are now met at every crossing. What is left follows the slow PMOS at 0 °C and the low supply. gm_fb's tail leaves its margin at sf, 0 °C, 1.62 V (cascode 27.7 mV), which moves x1/x2 by −7 to −10%, and the top switches drop 22 to 29 mV on the slow PMOS. At fs the PMOS cascode keeps 42 mV at 0 °C and 1.62 V. The held nonlinearity at sf, 0 °C, 1.62 V was about 0.115% of full scale in a four-point scratch estimate of the review (the linearity bench is a whole-circuit bench and is not part of these runs).

None of these is mended yet. They stand in the pending list under crossings_misses, with the output-chopper charge check and the stack bench's failed operating point.

The tables above predate two later changes to the summing stack: the PBC diode as 36 units and top switches of W=26 (design review D10 and D14). The stack bench was run again on that circuit at sf and fs, 0 °C, 1.62 V only (`signoff sim tb/crossings.toml stack --corner sf_cold_1v62,fs_cold_1v62 --at temp=0 --at vdd=1.62`, schematic, nominal devices): fold margin 48.5 mV on sf, cascode margin 33.9 mV on fs, and a top-switch drop of 17.4 to 22.6 mV on sf. The diode array follows process skew less well than the single device did; a whole crossing run of the new circuit has not been made.
