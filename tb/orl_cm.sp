* thasense orl_cm: integrator common mode and correction with an equal leakage into both integrators, chopped and held
.include circuit/thasense.spice
.include tb/fixture.spice
.param code=16
.param ileak=2n

* reset until 6 us, chopped at 20 mV while the loop settles; from 28 us a bench current of
* ileak into each integrator's virtual ground (a leakage a thousand times the junctions'),
* chopped until 60 us; then held in phase A, in phase B at 20 mV and in phase B at zero
Vvdd vdd 0 dc {vdd}
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vrst rst_n 0 pwl(0 0 6u 0 6.01u {vdd})
Ven chop_en 0 pwl(0 {vdd} 60u {vdd} 60.01u 0)
Vhold hold_ph 0 pwl(0 0 65u 0 65.01u {vdd})
Vdiff vdiff 0 pwl(0 0 5.9u 0 5.91u 20m 69.5u 20m 69.51u 0)
Ilk1 0 xdut.xorl.vg1 pwl(0 0 28u 0 28.1u {ileak})
Ilk2 0 xdut.xorl.vg2 pwl(0 0 28u 0 28.1u {ileak})

.control
set num_threads=1
save v(out) v(vdd) v(xdut.ph) v(xdut.run) v(xdut.xorl.v1) v(xdut.xorl.v2) v(xdut.xorl.vcm)
tran 50n 74.5u

let sent = -1e30
let vdd_set = v(vdd)[0]
let cm = (v(xdut.xorl.v1) + v(xdut.xorl.v2))/2 - v(xdut.xorl.vcm)
let vd = v(xdut.xorl.v1) - v(xdut.xorl.v2)

* common mode against VCM: before the leakage, at the end of the chopped run, and at the
* start and end of the hold; integrator difference at the same times
let cm_0 = sent
let cm_chop = sent
let cm_hold0 = sent
let cm_hold1 = sent
let vd_0 = sent
let vd_chop = sent
let vd_hold0 = sent
let vd_hold1 = sent
meas tran cm_0 avg cm from=26u to=28u
meas tran cm_chop avg cm from=58u to=60u
meas tran cm_hold0 avg cm from=62u to=62.5u
meas tran cm_hold1 avg cm from=74u to=74.5u
meas tran vd_0 avg vd from=26u to=28u
meas tran vd_chop avg vd from=58u to=60u
meas tran vd_hold0 avg vd from=62u to=62.5u
meas tran vd_hold1 avg vd from=74u to=74.5u

* held levels for the residual and the gain
let out_a = sent
let out_b = sent
let out_b0 = sent
meas tran out_a avg v(out) from=64u to=65u
meas tran out_b avg v(out) from=68.5u to=69.5u
meas tran out_b0 avg v(out) from=73.5u to=74.5u

* RUN high while chopping, low while held
let run_chop = sent
let run_hold = sent
meas tran run_chop min v(xdut.run) from=8u to=60u
meas tran run_hold max v(xdut.run) from=62u to=74.5u

let ok = 1
foreach m cm_0 cm_chop cm_hold0 cm_hold1 vd_0 vd_chop vd_hold0 vd_hold1 out_a out_b out_b0 run_chop run_hold
  if $m = sent
    echo "orl_cm: measure $m failed"
    let ok = 0
  end
end
set ph_from = 50u
set ph_to = 60u
set ph_periods = 10
.include tb/ph_chops.inc
if ph_chops = 0
  echo "orl_cm: PH did not chop"
  let ok = 0
end
if (run_chop < 0.9*vdd_set) | (run_hold > 0.1*vdd_set)
  echo "orl_cm: RUN not high while chopping or not low while held"
  let ok = 0
end

if ok = 1
  let gain = (out_b - out_b0)/20m
  if gain lt 1
    echo "orl_cm: held gain $&gain too low"
    let ok = 0
  end
end
if ok = 1
  let cm_0_mv = cm_0*1e3
  let cm_chop_mv = cm_chop*1e3
  let cm_hold_mv = cm_hold1*1e3
  let cm_hold_drift_mv = (cm_hold1 - cm_hold0)*1e3
  let vd_shift_mv = (vd_chop - vd_0)*1e3
  let vd_hold_drift_mv = (vd_hold1 - vd_hold0)*1e3
  let resid_mv = (out_a - out_b)/(2*gain)*1e3
  echo "orl_cm_start_mv = $&cm_0_mv"
  echo "orl_cm_leak_chop_mv = $&cm_chop_mv"
  echo "orl_cm_leak_hold_mv = $&cm_hold_mv"
  echo "orl_cm_hold_drift_mv = $&cm_hold_drift_mv"
  echo "orl_cm_vd_shift_mv = $&vd_shift_mv"
  echo "orl_cm_vd_hold_drift_mv = $&vd_hold_drift_mv"
  echo "orl_cm_leak_resid_mv = $&resid_mv"
else
  echo "orl_cm_leak_chop_mv = failed"
  echo "orl_cm_leak_resid_mv = failed"
end
.endc
.end
