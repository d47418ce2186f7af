* thasense startup: VDD ramps from zero with the sensed rail already applied
.include circuit/thasense.spice
.include tb/fixture.spice
.param code=16
.param ramp=0

* ramp=0: supply up from the start (reference run); ramp=1: 0 V until 2 us, full at 12 us
Vvdd vdd 0 pwl(0 {vdd*(1-ramp)} 2u {vdd*(1-ramp)} 12u {vdd})
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vrst rst_n 0 pwl(0 0 {1u+12u*ramp} 0 {1.01u+12u*ramp} {vdd})
Ven chop_en 0 dc {vdd}
Vhold hold_ph 0 dc 0
Vdiff vdiff 0 dc 20m

.control
set num_threads=1
save v(out) v(vdd) i(vcm) v(xdut.ph)

* reference: the settled chopped output at this corner, code and input
tran 50n 26u
meas tran out_final avg v(out) from=22u to=26u
meas tran v_sup avg v(vdd) from=22u to=26u
let v90 = 0.9*v_sup
let band = 0.01*out_final
set ph_from = 22u
set ph_to = 26u
set ph_periods = 4
.include tb/ph_chops.inc
* plain variables outlive the plot of this run
set v90_level = "$&v90"
set out_ref = "$&out_final"
set out_band = "$&band"
set reference_chops = "$&ph_chops"

alterparam ramp=1
reset
tran 50n 72u
meas tran t90 when v(vdd)=$v90_level rise=1
* current drawn from the sensed rail while VDD comes up
let rail_current = abs(i(vcm))
meas tran rail_peak max rail_current from=0 to=14u
let rail_current_ua = rail_peak*1e6
echo "rail_current_ua = $&rail_current_ua"

* last chop period whose mean lies outside 1% of the reference
let t_settled = -1
let k = 2
while k < 72
  let t_a = k*1u
  let t_b = (k+1)*1u
  meas tran out_period avg v(out) from=$&t_a to=$&t_b
  if abs(out_period - $out_ref) > $out_band
    let t_settled = t_b
  end
  let k = k + 1
end

* the output must hold the reference over the last 20 periods, both runs chopping
set ph_from = 52u
set ph_to = 72u
set ph_periods = 20
.include tb/ph_chops.inc
if ph_chops & $reference_chops & (t_settled < 52u) & (t_settled > 0)
  let settle_us = (t_settled - t90)*1e6
  echo "settle_us = $&settle_us"
  echo "out_final = $out_ref"
else
  echo "startup: no figure, PH did not chop in both runs or OUT did not reach and hold its reference value $out_ref"
end
.endc
.end
