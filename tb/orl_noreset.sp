* thasense orl_noreset: integrator common mode and residual after a supply ramp with no reset pulse
.include circuit/thasense.spice
.include tb/fixture.spice
.param code=16

* VDD 0 V until 1 us, full at 11 us; RST_N and CHOP_EN follow VDD, so the integrators start
* wherever the ramp leaves them; chopped at 20 mV until 90 us, then held in phase A, in
* phase B at 20 mV and in phase B at zero input
Vvdd vdd 0 pwl(0 0 1u 0 11u {vdd})
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vrst rst_n vdd dc 0
Veng eng 0 pwl(0 1 90u 1 90.01u 0)
Ben chop_en 0 v = v(vdd)*v(eng)
Vhold hold_ph 0 pwl(0 0 95u 0 95.01u {vdd})
Vdiff vdiff 0 pwl(0 20m 99.5u 20m 99.51u 0)

.control
set num_threads=1
save v(out) v(vdd) v(xdut.ph) v(xdut.run) v(xdut.xorl.v1) v(xdut.xorl.v2) v(xdut.xorl.vcm)
tran 50n 104.5u

let sent = -1e30
let vdd_set = v(vdd)[length(v(vdd)) - 1]
let cm = (v(xdut.xorl.v1) + v(xdut.xorl.v2))/2 - v(xdut.xorl.vcm)

* common mode against VCM, once a period from the end of the ramp; the last period
* whose mean lies outside 20 mV
let cm_start = sent
let cm_end = sent
meas tran cm_start avg cm from=11u to=12u
meas tran cm_end avg cm from=88u to=90u
let t_out = 11u
let cm_fail = 0
let k = 11
while k < 90
  let t_a = k*1u
  let t_b = (k+1)*1u
  let cm_k = sent
  meas tran cm_k avg cm from=$&t_a to=$&t_b
  if cm_k = sent
    let cm_fail = 1
    break
  end
  if abs(cm_k) > 20m
    let t_out = t_b
  end
  let k = k + 1
end

let out_a = sent
let out_b = sent
let out_b0 = sent
meas tran out_a avg v(out) from=94u to=95u
meas tran out_b avg v(out) from=98.5u to=99.5u
meas tran out_b0 avg v(out) from=103.5u to=104.5u
let run_chop = sent
let run_hold = sent
meas tran run_chop min v(xdut.run) from=20u to=90u
meas tran run_hold max v(xdut.run) from=92u to=104.5u

let ok = 1
foreach m cm_start cm_end out_a out_b out_b0 run_chop run_hold
  if $m = sent
    echo "orl_noreset: measure $m failed"
    let ok = 0
  end
end
set ph_from = 80u
set ph_to = 90u
set ph_periods = 10
.include tb/ph_chops.inc
if ph_chops = 0
  echo "orl_noreset: PH did not chop"
  let ok = 0
end
if (run_chop < 0.9*vdd_set) | (run_hold > 0.1*vdd_set)
  echo "orl_noreset: RUN not high while chopping or not low while held"
  let ok = 0
end
if ok = 1
  let gain = (out_b - out_b0)/20m
  if gain lt 1
    echo "orl_noreset: held gain $&gain too low"
    let ok = 0
  end
end
if ok = 1
  let cm_start_mv = cm_start*1e3
  let cm_end_mv = cm_end*1e3
  let resid_mv = (out_a - out_b)/(2*gain)*1e3
  echo "orl_noreset_cm_start_mv = $&cm_start_mv"
  echo "orl_noreset_cm_mv = $&cm_end_mv"
  echo "orl_noreset_resid_mv = $&resid_mv"
  if cm_fail = 1
    echo "orl_noreset_cm_settle_us = failed"
  else
    * from the end of the ramp (11 us) until the common mode stays within 20 mV
    let settle_us = (t_out - 11u)*1e6
    echo "orl_noreset_cm_settle_us = $&settle_us"
  end
else
  echo "orl_noreset_cm_mv = failed"
  echo "orl_noreset_resid_mv = failed"
  echo "orl_noreset_cm_settle_us = failed"
end
.endc
.end
