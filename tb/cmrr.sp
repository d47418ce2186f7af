* thasense cmrr: chopped output shift as the common mode moves from 1.0 to 1.3 V
.include circuit/thasense.spice
.include tb/fixture.spice
* KLU solver, for speed; its figures against Sparse 1.3: design notes, CI time
.options klu
.param code=16

Vvdd vdd 0 dc {vdd}
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vrst rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
Ven chop_en 0 dc {vdd}
Vhold hold_ph 0 dc 0
Vdiff vdiff 0 dc 20m

.control
set num_threads=1
save v(out) v(vdd) v(xdut.ph)
* the common mode source steps from 1.0 to 1.3 V from 24 to 25 us
alter @vcm[pwl] = [ 0 1.0 24u 1.0 25u 1.3 ]
* windows open 21 us after reset, once the offset-reduction loop has settled
tran 50n 32u
meas tran out_low avg v(out) from=22u to=24u
meas tran out_high avg v(out) from=28u to=32u
set ph_from = 22u
set ph_to = 32u
set ph_periods = 10
.include tb/ph_chops.inc
if ph_chops & (out_low > 0) & (out_high > 0)
  let shift = abs(out_high - out_low)/20
  let cmrr_db = 20*log10(0.3/max(shift, 1e-12))
  let vos_shift_uv = (out_high - out_low)/20*1e6
  echo "cmrr_db = $&cmrr_db"
  echo "vos_shift_uv = $&vos_shift_uv"
else
  echo "cmrr: no figure, PH did not chop or the output averages were not measured"
end
.endc
.end
