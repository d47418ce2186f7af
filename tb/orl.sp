* thasense orl: residual raw offset after the offset-reduction loop has settled, and its settling time from reset
.include circuit/thasense.spice
.include tb/fixture.spice
.param code=16

* reset, PH held: the input that holds OUT at 0.7 V in each held phase, found by
* operating points with secant steps on the input (at most twelve);
* the raw offset is half the difference of the two inputs, at any raw offset the input
* stage takes. Chopped at 20 mV from the release at 6 us to 28 us; then, with the
* integrators holding, held in phase A and in phase B at 20 mV, and in phase B at zero
* input for the gain.
.param phb=1

* bench-only current out of DL (0 by default): a raw offset of iraw/Gm for the range rows
.param iraw=0
Iraw xdut.dl 0 dc {iraw}
Vvdd vdd 0 dc {vdd}
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vrst rst_n 0 pwl(0 0 6u 0 6.01u {vdd})
Ven chop_en 0 pwl(0 {vdd} 28u {vdd} 28.01u 0)
Vhold hold_ph 0 pwl(0 {phb*vdd} 33u {phb*vdd} 33.01u {vdd})

* input: the level found in reset until 5.8 us, then 20 mV from 5.9 us
Vsv vsv 0 dc 20m
Vgsv gsv 0 pwl(0 1 5.8u 1 5.81u 0)
Vstep vstep 0 pwl(0 0 5.9u 0 5.91u 20m 37u 20m 37.01u 0)
Bdiff vdiff 0 v = v(vsv)*v(gsv) + v(vstep)

.control
set num_threads=1
let sent = -1e30

* input for OUT at 0.7 V in reset: phase B (1), then phase A (0), left applied for the transient
set vin_b = -1e30
set out_sb = -1e30
set vin_a = -1e30
foreach phase 1 0
  if $phase = 0
    alterparam phb=0
    reset
  end
  set vin = 0.02
  set vout = -1e30
  set vprev = 1
  set oprev = 0
  repeat 12
    alter vsv dc = $vin
    op
    let o = v(out)
    set vout = "$&o"
    if abs(o - 0.7) < 2e-5
      break
    end
    * slope from the last two points when it is a plausible gain, else the nominal 20
    let slope = 20
    let dv = $vin - $vprev
    if abs(dv) > 1e-4
      let sl = (o - $oprev)/dv
      if (sl > 2) & (sl < 60)
        let slope = sl
      end
    end
    set vprev = $vin
    set oprev = "$&o"
    let vn = $vin + (0.7 - o)/slope
    if vn > 0.3
      let vn = 0.3
    end
    if vn < -0.3
      let vn = -0.3
    end
    set vin = "$&vn"
  end
  if $phase = 1
    set vin_b = $vin
    set out_sb = $vout
  else
    set vin_a = $vin
  end
end

save v(out) v(vdd) v(xdut.ph) v(xdut.run) v(xdut.xorl.v1) v(xdut.xorl.v2) v(vdiff)
tran 50n 41u

let vdd_set = v(vdd)[0]
let vd = v(xdut.xorl.v1) - v(xdut.xorl.v2)
let vin_b = $vin_b
let out_sb = $out_sb
let vin_a = $vin_a

* phase A in reset, held at the level found until 5.8 us
let out_sa = sent
let out_sa_pp = sent
meas tran out_sa avg v(out) from=5u to=5.8u
meas tran out_sa_pp pp v(out) from=5u to=5.8u

* output levels held in phase A and B after settling
let out_a = sent
let out_b = sent
let out_b0 = sent
meas tran out_a avg v(out) from=32u to=33u
meas tran out_b avg v(out) from=36u to=37u
meas tran out_b0 avg v(out) from=40u to=41u

* PH chopped and RUN high over the last periods before the hold; RUN low in both holds
let ph_avg = sent
let run_chop = sent
let run_hold = sent
meas tran ph_avg avg v(xdut.ph) from=22u to=28u
meas tran run_chop min v(xdut.run) from=8u to=28u
meas tran run_hold max v(xdut.run) from=30u to=41u
let ph_rises = 0
let k = 1
while k < 10
  let edge_t = sent
  meas tran edge_t when v(xdut.ph)=vdd_set/2 rise=$&k from=22u to=28u
  if edge_t = sent
    break
  end
  let ph_rises = ph_rises + 1
  let k = k + 1
end

* loop state: integrator difference in reset and held at its final value
let vd_reset = sent
let vd_final = sent
meas tran vd_reset avg vd from=5u to=5.8u
meas tran vd_final avg vd from=32u to=33u

let ok = 1
foreach m vin_a out_sa out_sa_pp out_a out_b out_b0 ph_avg run_chop run_hold vd_reset vd_final
  if $m = sent
    echo "orl: measure $m failed"
    let ok = 0
  end
end
if ok = 1
  if (abs(ph_avg/vdd_set - 0.5) > 0.05) | (ph_rises < 6)
    echo "orl: PH did not chop (average $&ph_avg V, $&ph_rises rising edges)"
    let ok = 0
  end
  if (run_chop < 0.9*vdd_set) | (run_hold > 0.1*vdd_set)
    echo "orl: RUN not high while chopping or not low while held"
    let ok = 0
  end
end

if ok = 1
  let gain = (out_b - out_b0)/20m
  if gain lt 1
    echo "orl: held gain $&gain too low"
    let ok = 0
  end
end

if ok = 1
  * residual: half the phase-A to phase-B difference, input-referred
  let resid_mv = (out_a - out_b)/(2*gain)*1e3
  echo "orl_resid_mv = $&resid_mv"
  echo "orl_gain = $&gain"

  * raw offset before the loop acts: the search found the input that puts OUT at 0.7 V in
  * each held phase, so the raw offset (phase A sense) is half their difference. A search
  * that left OUT more than 1 mV away gives no figure.
  let raw_mv = sent
  if (abs(out_sa - 0.7) < 1m) & (abs(out_sb - 0.7) < 1m) & (out_sa_pp < 1m)
    let raw_mv = (vin_b - vin_a)/2*1e3
  end
  if raw_mv = sent
    echo "orl: input search did not hold OUT in reset ($&out_sa and $&out_sb V)"
    let ok = 0
  else
    let corr_mv = raw_mv - resid_mv
    echo "orl_raw_mv = $&raw_mv"
  end
else
  echo "orl_resid_mv = failed"
end

if ok = 1
  * raw offset left at the end of each chop period, from the integrator difference sampled
  * just before PH falls; settled from the first sample after which it stays within 0.5 mV
  let dvd = vd_final - vd_reset
  let t_settled = sent
  let n = 0
  while n < 22
    let t_k = 6.49u + n*1u
    let vd_k = sent
    meas tran vd_k find vd at=$&t_k
    if vd_k = sent
      let ok = 0
      break
    end
    if abs(dvd) > 1e-6
      let left_mv = resid_mv + (vd_final - vd_k)/dvd*corr_mv
    else
      let left_mv = resid_mv + corr_mv
    end
    if abs(left_mv) > 0.5
      let t_settled = sent
    else
      if t_settled = sent
        let t_settled = t_k
      end
    end
    let n = n + 1
  end
  if (ok = 1) & (t_settled > 0)
    let settle_us = (t_settled - 6u)*1e6
    echo "orl_settle_us = $&settle_us"
  else
    echo "orl_settle_us = failed"
  end
else
  echo "orl_settle_us = failed"
end
.endc
.end
