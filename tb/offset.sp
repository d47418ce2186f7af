* thasense offset: untrimmed chopped input offset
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
Vdiff vdiff 0 pwl(0 0 24u 0 24.1u 20m)

.control
set num_threads=1
save v(out) v(vdd) v(xdut.ph)
* windows open 21 us after reset, once the offset-reduction loop has settled
tran 50n 29u
* chopped, Vin = 0 and 20 mV; the gain only refers OUT to the input, so 3 us after
* the step (0.3% of it left at slow_cold) is enough
meas tran out_zero avg v(out) from=22u to=24u
meas tran out_step avg v(out) from=27u to=29u
set ph_from = 22u
set ph_to = 29u
set ph_periods = 7
.include tb/ph_chops.inc
if ph_chops & (out_step > out_zero)
  let gain = (out_step - out_zero)/20m
  let vos_uv = (out_zero - 0.3)/gain*1e6
  echo "vos_uv = $&vos_uv"
  echo "gain = $&gain"
else
  echo "offset: no figure, PH did not chop or the output averages were not measured"
end
.endc
.end
