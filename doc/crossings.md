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

The results below took 2169 s with two runs at once on the shared 8-core machine.

## Results

Rows met / missed at each crossing. No run failed.

| bench (met / missed) | ss_cold_rc_low | ff_hot_1v62_rc_high | sf_cold_1v62 | sf_cold_1v98 | sf_hot_1v62 | sf_hot_1v98 | fs_cold_1v62 | fs_cold_1v98 | fs_hot_1v62 | fs_hot_1v98 |
|---|---|---|---|---|---|---|---|---|---|---|
| transconductors | 6 / 3 | 8 / 1 | 6 / 3 | 7 / 2 | 7 / 2 | 8 / 1 | 7 / 2 | 8 / 1 | 8 / 1 | 8 / 1 |
| sum_mirror | 8 / 5 | 9 / 4 | 9 / 4 | 11 / 2 | 9 / 4 | 11 / 2 | 8 / 5 | 11 / 2 | 8 / 5 | 11 / 2 |
| out_stage | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| fb_div | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 | 2 / 0 |
| chop_in_ron | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 2 / 0 | 1 / 1 | 1 / 1 | 1 / 1 | 2 / 0 |
| chop_drv | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 | 9 / 0 |
| chop_ctrl_tran | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 | 3 / 0 |
| orl_stop | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 | 6 / 0 |

out_stage, fb_div, chop_drv, chop_ctrl_tran and orl_stop meet every row at every crossing.

## Misses

Each missed row with its worst figure at the crossings, against its limit and its figure at slow_cold and fast_hot from the same target with `CROSSINGS="slow_cold fast_hot"`. "Listed" means the row already stands in the pending list as missed at slow_cold or fast_hot.

| row (bench) | limit | worst at the crossings | missed at | slow_cold | fast_hot | listed |
|---|---|---|---|---|---|---|
| x_ratio_supply_low (transconductors) | ±2% | −64.4% (sf_cold_1v98) | ss_cold_rc_low −14.6, sf_cold_1v62 −64.3, sf_cold_1v98 −64.4, sf_hot_1v62 −2.15, sf_hot_1v98 −2.56, fs_cold_1v62 −2.56, fs_cold_1v98 −2.78 | −24.7% | −1.15% (met) | at slow_cold |
| x_ratio_tracking (transconductors) | ±2% | −64.9% (sf_cold_1v62) | ss_cold_rc_low −15.5, ff_hot_1v62_rc_high −3.83, sf_cold_1v62 −64.9, sf_hot_1v62 −4.18, fs_cold_1v62 −3.30, fs_hot_1v62 −3.76, fs_hot_1v98 −2.86 | −25.6% | −2.84% | at both |
| gm_fb_source_level (transconductors) | ≤ 1.25 V | 1.358 V (sf_cold_1v98) | ss_cold_rc_low 1.322, sf_cold_1v62 1.356, sf_cold_1v98 1.358 | 1.322 V | 1.076 V (met) | at slow_cold |
| mirror_transfer_fb (sum_mirror) | 0.999 to 1.001 | 0.969 (fs at 1.62 V, 0 °C) | every crossing, 0.969 to 0.976 | 0.971 | 0.975 | at both |
| mirror_transfer_in (sum_mirror) | 0.999 to 1.001 | 0.962 (fs at 1.62 V, 0 °C) | every crossing, 0.962 to 0.989 | 0.967 | 0.988 | at both |
| switched_drain_cap_cl (sum_mirror) | ≤ 100 fF | 756 fF (fs_cold_1v62) | every crossing at 1.62 V: ss_cold_rc_low 704, ff_hot_1v62_rc_high 140, sf_cold_1v62 217, sf_hot_1v62 138, fs_cold_1v62 756, fs_hot_1v62 431 | 704 fF | 71 fF (met) | at slow_cold |
| switched_drain_cap_cr (sum_mirror) | ≤ 100 fF | 757 fF (fs_cold_1v62) | as the left drain, within 1 fF | 705 fF | 71 fF (met) | at slow_cold |
| output_chopper_charge (sum_mirror) | ±0.3 fC | −0.405 fC (ss_cold_rc_low) | ss_cold_rc_low −0.405, fs_cold_1v62 −0.316, fs_hot_1v62 −0.322 | −0.407 fC | −0.216 fC (met) | at slow_cold |
| input_switch_flatness (chop_in_ron) | ≤ 1.3 | 4.67 (sf_cold_1v62) | all but sf_hot_1v98 and fs_hot_1v98: ss_cold_rc_low 3.73, ff_hot_1v62_rc_high 1.72, sf_cold_1v62 4.67, sf_cold_1v98 1.31, sf_hot_1v62 2.01, fs_cold_1v62 2.41, fs_cold_1v98 1.58, fs_hot_1v62 1.71 | 3.73 | 1.11 (met) | at slow_cold |

The mirror's transfer rows sweep 0, 27 and 100 °C at every crossing, and their worst value is at 0 °C everywhere, so they depend only on process, supply and common mode.

Every row missed at a crossing is already missed at slow_cold and stands in the pending list, so no new row is needed. The crossings add two things to what the slow-corner work has to hold:

- The summing stack's misses follow the supply, not the process. At 1.62 V the switched drain capacitance misses at every process and temperature (138 to 140 fF at ff and sf when hot, 431 fF at fs when hot), the output-chopper charge misses at fs when hot, and the input switch's flatness misses at ff and 100 °C (1.72). fast_hot, at 1.98 V, meets all three. A re-sized stack should be checked at 1.62 V at ff and fs too, not only at slow_cold.
- Some crossings are worse than slow_cold. At sf (slow PMOS) and 0 °C gm_fb's ratio changes by −64% from 1.8 to 1.62 V, against −25% at slow_cold, and its source level reaches 1.358 V. At fs (slow NMOS) and 1.62 V the mirror's transfer falls to 0.962 and the switched drain capacitance rises to 757 fF. The input switch's flatness is 4.67 at sf, 0 °C and 1.62 V, against 3.73 at slow_cold.

Passives against the transistors made no miss of their own: ss_cold_rc_low misses the same rows as slow_cold, with gm_fb's ratio less far out (−14.6% against −24.7%), and ff_hot_1v62_rc_high misses what the low supply brings.

Some rows are met, but with little margin at a crossing: gm_fb's source level at fs (1.249 V at fs_cold_1v98 against at most 1.25 V), gm_in's tail headroom (0.309 V at fs_cold_1v62 against at least 0.3 V, 0.321 V at slow_cold), SO and GR against B and G at zero input (0.946 mV at sf_hot_1v98 against ±1 mV, 0.80 mV at fast_hot) and the input switch's resistance (813 Ω at sf_cold_1v62 against at most 1000 Ω, 632 Ω at slow_cold).

None of these is mended on this branch. The summing stack and the transconductors are being re-sized separately, and `make crossings` is to be run again on those circuits.
