* thasense orl_stop: gain with the clock stopped low and high during a chopped run, against the held gain in the same phase
.include circuit/thasense.spice
.include tb/fixture.spice
.param code=16

* reset until 3 us, chopped at zero input while the loop settles; CLK stopped low from
* 24.75 us (phase A) and high from 42.25 us (phase B) with CHOP_EN high, each time with a
* 20 mV input step once the orl holds; then CHOP_EN low and the same steps held in phase A
* and in phase B. Each level is read 3 us after a small disturbance or 5.5 us after a step.
* The clock gate changes only while the clock is at the level it stops at.
Vvdd vdd 0 dc {vdd}
Vclkp clkp 0 pulse(0 1 0 1n 1n 499n 1u)
Vcg cg 0 pwl(0 1 24.75u 1 24.76u 0 35.75u 0 35.76u 1 42.25u 1 42.26u 0 53.25u 0 53.26u 1)
Vcf cf 0 pwl(0 0 42.25u 0 42.26u 1 53.25u 1 53.26u 0)
Bclk clk_s 0 v = {vdd}*(v(clkp)*v(cg) + v(cf))
Vrst rst_n 0 pwl(0 0 3u 0 3.01u {vdd})
Ven chop_en 0 pwl(0 {vdd} 57.1u {vdd} 57.11u 0)
Vhold hold_ph 0 pwl(0 0 69u 0 69.01u {vdd})
Vdiff vdiff 0 pwl(0 0 28.75u 0 28.76u 20m 35.25u 20m 35.26u 0 46.25u 0 46.26u 20m 52.75u 20m 52.76u 0
+ 62.5u 0 62.51u 20m 69u 20m 69.01u 0 75.5u 0 75.51u 20m)

.control
set num_threads=1
save v(out) v(vdd) v(xdut.ph) v(xdut.run) v(xdut.xorl.rune)
tran 50n 82u

let sent = -1e30
let vdd_set = v(vdd)[0]
let vh = vdd_set/2

* output at zero and 20 mV: stopped low (l), stopped high (h), held A and held B
let out_l0 = sent
let out_l20 = sent
let out_h0 = sent
let out_h20 = sent
let out_a0 = sent
let out_a20 = sent
let out_b0 = sent
let out_b20 = sent
meas tran out_l0 avg v(out) from=27.75u to=28.75u
meas tran out_l20 avg v(out) from=34.25u to=35.25u
meas tran out_h0 avg v(out) from=45.25u to=46.25u
meas tran out_h20 avg v(out) from=51.75u to=52.75u
meas tran out_a0 avg v(out) from=61.5u to=62.5u
meas tran out_a20 avg v(out) from=68u to=69u
meas tran out_b0 avg v(out) from=74.5u to=75.5u
meas tran out_b20 avg v(out) from=81u to=82u

* PH static while stopped, RUN high throughout the chopped run (stops included), RUN low
* while held; RUNE high while chopping, low over both stopped windows
let ph_pp_l = sent
let ph_pp_h = sent
let ph_l = sent
let ph_h = sent
let run_min = sent
let run_held = sent
let rune_chop = sent
let rune_chop2 = sent
let rune_chop3 = sent
let rune_l = sent
let rune_h = sent
meas tran ph_pp_l pp v(xdut.ph) from=25u to=35.5u
meas tran ph_pp_h pp v(xdut.ph) from=42.5u to=53u
meas tran ph_l avg v(xdut.ph) from=25u to=35.5u
meas tran ph_h avg v(xdut.ph) from=42.5u to=53u
meas tran run_min min v(xdut.run) from=6u to=57u
meas tran run_held max v(xdut.run) from=60u to=82u
meas tran rune_chop min v(xdut.xorl.rune) from=6u to=24.6u
meas tran rune_chop2 min v(xdut.xorl.rune) from=36.6u to=42.2u
meas tran rune_chop3 min v(xdut.xorl.rune) from=54.1u to=57u
meas tran rune_l max v(xdut.xorl.rune) from=27.75u to=35.25u
meas tran rune_h max v(xdut.xorl.rune) from=45.25u to=52.75u

* PH edges: chopping before each stop and after each restart
let ph_rises = 0
let k = 1
while k < 40
  let edge_t = sent
  meas tran edge_t when v(xdut.ph)=vh rise=$&k from=6u to=24.6u
  if edge_t = sent
    break
  end
  let ph_rises = ph_rises + 1
  let k = k + 1
end
let ph_rises2 = 0
let k = 1
while k < 20
  let edge_t = sent
  meas tran edge_t when v(xdut.ph)=vh rise=$&k from=35.9u to=42.2u
  if edge_t = sent
    break
  end
  let ph_rises2 = ph_rises2 + 1
  let k = k + 1
end

* hold delay from the last PH edge, and resumption at the first PH edge after the restart
let ph_last_l = sent
let ph_last_h = sent
let rune_fall_l = sent
let rune_fall_h = sent
let ph_first_l = sent
let ph_first_h = sent
let rune_rise_l = sent
let rune_rise_h = sent
meas tran ph_last_l when v(xdut.ph)=vh fall=1 from=24u to=24.75u
meas tran ph_last_h when v(xdut.ph)=vh rise=1 from=41.9u to=42.25u
meas tran rune_fall_l when v(xdut.xorl.rune)=vh fall=1 from=24.6u to=35u
meas tran rune_fall_h when v(xdut.xorl.rune)=vh fall=1 from=42.1u to=52u
meas tran ph_first_l when v(xdut.ph)=vh rise=1 from=35.75u to=37u
meas tran ph_first_h when v(xdut.ph)=vh fall=1 from=53.25u to=54.5u
meas tran rune_rise_l when v(xdut.xorl.rune)=vh rise=1 from=35.75u to=37u
meas tran rune_rise_h when v(xdut.xorl.rune)=vh rise=1 from=53.25u to=54.5u

* the scenario: every output level, PH chopping and stopped, RUN high through the stops
let ok = 1
foreach m out_l0 out_l20 out_h0 out_h20 out_a0 out_a20 out_b0 out_b20 ph_pp_l ph_pp_h ph_l ph_h run_min run_held
  if $m = sent
    echo "orl_stop: measure $m failed"
    let ok = 0
  end
end
if ok = 1
  if (ph_rises < 15) | (ph_rises2 < 5)
    echo "orl_stop: PH did not chop ($&ph_rises and $&ph_rises2 rising edges)"
    let ok = 0
  end
  if (ph_pp_l > 0.1*vdd_set) | (ph_pp_h > 0.1*vdd_set) | (ph_l > 0.1*vdd_set) | (ph_h < 0.9*vdd_set)
    echo "orl_stop: PH not held low and high while the clock is stopped"
    let ok = 0
  end
  if (run_min < 0.9*vdd_set) | (run_held > 0.1*vdd_set)
    echo "orl_stop: RUN not high through the stops or not low while held"
    let ok = 0
  end
end

* the orl's response: RUNE high while PH chops, low before each step, and the delays
if ok = 1
  let rune_ok = 1
  foreach m rune_chop rune_chop2 rune_chop3 rune_l rune_h ph_last_l ph_last_h rune_fall_l rune_fall_h ph_first_l ph_first_h rune_rise_l rune_rise_h
    if $m = sent
      echo "orl_stop: measure $m failed"
      let rune_ok = 0
    end
  end
  if rune_ok = 1
    if (rune_chop < 0.9*vdd_set) | (rune_chop2 < 0.9*vdd_set) | (rune_chop3 < 0.9*vdd_set)
      echo "orl_stop: RUNE fell while PH chopped"
      let rune_ok = 0
    end
    if (rune_l > 0.1*vdd_set) | (rune_h > 0.1*vdd_set)
      echo "orl_stop: RUNE high during a stopped-clock step"
      let rune_ok = 0
    end
  end
  if rune_ok = 1
    let hold_l_us = (rune_fall_l - ph_last_l)*1e6
    let hold_h_us = (rune_fall_h - ph_last_h)*1e6
    let resume_l_us = (rune_rise_l - ph_first_l)*1e6
    let resume_h_us = (rune_rise_h - ph_first_h)*1e6
    echo "orl_stop_hold_low_us = $&hold_l_us"
    echo "orl_stop_hold_high_us = $&hold_h_us"
    echo "orl_stop_resume_low_us = $&resume_l_us"
    echo "orl_stop_resume_high_us = $&resume_h_us"
  else
    echo "orl_stop_hold_low_us = failed"
    echo "orl_stop_hold_high_us = failed"
    echo "orl_stop_resume_low_us = failed"
    echo "orl_stop_resume_high_us = failed"
  end
end

if ok = 1
  let g_l = (out_l20 - out_l0)/20m
  let g_h = (out_h20 - out_h0)/20m
  let g_a = (out_a20 - out_a0)/20m
  let g_b = (out_b20 - out_b0)/20m
  echo "orl_stop_gain_held_a = $&g_a"
  echo "orl_stop_gain_held_b = $&g_b"
  if (g_a < 1) | (g_b < 1)
    echo "orl_stop: held gain too low ($&g_a, $&g_b)"
    let ok = 0
  end
end
if ok = 1
  let err_l = (g_l/g_a - 1)*100
  let err_h = (g_h/g_b - 1)*100
  echo "orl_stop_low_gain_pct = $&err_l"
  echo "orl_stop_high_gain_pct = $&err_h"
else
  echo "orl_stop_low_gain_pct = failed"
  echo "orl_stop_high_gain_pct = failed"
end
.endc
.end
