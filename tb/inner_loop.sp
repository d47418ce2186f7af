* thasense inner loop: out_stage's loop broken at MO's gate by double injection,
* whole circuit, chopper held in phase A, OUT at 0.2, 0.7 and 1.3 V.
* A closed copy of the whole circuit beside it shows that the break leaves the
* operating point where it was.
.include circuit/thasense.spice
* the blocks of the top level, as circuit/thasense.spice wires them, with out_stage
* opened between N (driven by MPM, MNS and C_M2) and MO's gate NG
xctrl vdd vss clk rst_n chop_en hold_ph ph run chop_ctrl
xdrv vdd vss ph pa pab pb pbb oa oab ob obb chop_drv
xbias vdd vss ibias nbt nbc pbs pbt pbc pbo nbr bias
xchin vdd vss inp inn xp xn pa pab pb pbb chop_in
xgmin vdd vss xp xn dr dl nbt nbc gm_in
xdiv vdd vss out vref trim0 trim1 trim2 trim3 trim4 fb vrefs fb_div
xchfb vdd vss fb vrefs yp yn pa pab pb pbb chop_fb
xgmfb vdd yp yn el er pbs pbt gm_fb
xsrc vdd dl dr g gr pbs pbc oa oab ob obb sum_src
xmir vdd vss g gr so el er oa oab ob obb sum_mirror
xout vdd vss so out pbo n ng out_stage_core
xorl vdd vss out dl dr pa pab pb pbb run rst_n nbr orl
.param code=16
.param vi=1 ii=0 vin=20m

Vvdd vdd 0 dc {vdd}
Vvss vss 0 dc 0
Vclk clk 0 dc 0
Vrst rst_n 0 dc 0
Ven chop_en 0 dc 0
Vhold hold_ph 0 dc 0
Vcm ncm 0 dc {vcm}
Vp inp_s ncm dc {vin/2}
Vn ncm inn_s dc {vin/2}
Rsp inp_s inp 100
Rsn inn_s inn 100
Vref vref 0 dc 0.3
Iibias vdd ibias dc 10u
Vt0 trim0 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 trim1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 trim4 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
Cload out 0 5p
Rload out 0 100k

* closed copy: same supply, inputs and trim code, own bias current and load
xref vdd vss inp_r inn_r vref out_r ibias_r clk rst_n chop_en hold_ph trim0 trim1 trim2 trim3 trim4 thasense
Rrp inp_s inp_r 100
Rrn inn_s inn_r 100
Iibias_r vdd ibias_r dc 10u
Cload_r out_r 0 5p
Rload_r out_r 0 100k

* loop broken between N and MO's gate
Vi n ng dc 0 ac {vi}
Ii 0 ng dc 0 ac {ii}

* check of the margin figure: a known loop broken the same way, an integrator
* (unity near 10 MHz) and a pole at 10 MHz behind a driver resistance into a
* load capacitance (pole at 10 GHz): 45.0 deg of margin
Gk1 0 kb ka 0 88.858u $ 2 pi 10 MHz 1 pF sqrt(2)
Ck1 kb 0 1p
Rk1 kb 0 1e12
Ek2 kc0 0 kb 0 1
Rk2 kc0 kc 1k
Ck2 kc 0 15.915p $ 10 MHz with 1 kOhm
Ek3 kd0 0 kc 0 -1
Rk3 kd0 kd 15.915
Vki kd ka dc 0 ac {vi}
Iki 0 ka dc 0 ac {ii}
Cka ka 0 1p

.control
set num_threads=1
set pm_min = 1e30
set pm_ok = 1
let lv = 0
while lv < 3
  if lv = 0
    alterparam vin=-5m
    set lvname = "0p2"
  end
  if lv = 1
    alterparam vin=20m
    set lvname = "0p7"
  end
  if lv = 2
    alterparam vin=50m
    set lvname = "1p3"
  end
  alterparam vi=1
  alterparam ii=0
  reset
  op
  let v_out = v(out)
  let v_ref = v(out_r)
  set v_out = "$&v_out"
  set v_ref = "$&v_ref"
  ac dec 40 10 1g
  let t_v = -v(n)/v(ng)
  let k_v = -v(kd)/v(ka)
  set pv = $curplot
  alterparam vi=0
  alterparam ii=1
  reset
  ac dec 40 10 1g
  let t_i = -i(vi)/(i(vi) + 1)
  let k_i = -i(vki)/(i(vki) + 1)
  let loop = ({$pv}.t_v*t_i - 1)/({$pv}.t_v + t_i + 2)
  let kloop = ({$pv}.k_v*k_i - 1)/({$pv}.k_v + k_i + 2)
  let loop_db = vdb(loop)
  let loop_deg = 180/pi*cph(loop)
  let kloop_db = vdb(kloop)
  let kloop_deg = 180/pi*cph(kloop)
  let f_cross = -1e30
  let ph_cross = -1e30
  let t_lo = -1e30
  meas ac t_lo find loop_db at=10
  * last unity crossing (the inner loop's); the loop holds more gain below it
  meas ac f_cross when loop_db=0 fall=last
  meas ac ph_cross find loop_deg when loop_db=0 fall=last
  let op_ok = 0
  let v_out = $v_out
  let v_ref = $v_ref
  if (v_ref > 0.1) & (v_ref < 1.5)
    let op_shift_mv = (v_out - v_ref)*1000
    echo "inner_op_shift_mv_$lvname = $&op_shift_mv"
    let op_ok = abs(op_shift_mv) lt 1
  end
  if (f_cross > 0) & (ph_cross > -1e29) & (t_lo > 0) & op_ok
    let pm = 180 + ph_cross
    * wrap the phase into (-180, 180]
    if pm > 180
      let pm = pm - 360
    end
    if pm le -180
      let pm = pm + 360
    end
    let f_mhz = f_cross/1e6
    echo "inner_pm_deg_$lvname = $&pm"
    echo "inner_f_cross_mhz_$lvname = $&f_mhz"
    echo "inner_out_v_$lvname = $&v_out"
    if pm < $pm_min
      set pm_min = "$&pm"
    end
  else
    echo "inner_pm_deg_$lvname = failed"
    set pm_ok = 0
  end
  if lv = 0
    let k_f = -1e30
    let k_ph = -1e30
    meas ac k_f when kloop_db=0 fall=last
    meas ac k_ph find kloop_deg when kloop_db=0 fall=last
    if (k_f > 0) & (k_ph > -1e29)
      let kpm = 180 + k_ph
      echo "inner_pm_check_deg = $&kpm"
    else
      echo "inner_pm_check_deg = failed"
    end
  end
  let lv = lv + 1
end
if $pm_ok = 1
  echo "inner_pm_deg = $pm_min"
else
  echo "inner_pm_deg = failed"
end
.endc
.end
