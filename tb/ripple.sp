* thasense ripple: output chop ripple, peak to peak, after settling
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
* windows open 21 us after reset, once the offset-reduction loop has settled
tran 50n 26u
meas tran out_pp pp v(out) from=22u to=26u
meas tran out_mean avg v(out) from=22u to=26u
set ph_from = 22u
set ph_to = 26u
set ph_periods = 4
.include tb/ph_chops.inc
if ph_chops
  let ripple_mvpp = out_pp*1e3
  echo "ripple_mvpp = $&ripple_mvpp"
  echo "out_mean = $&out_mean"
else
  echo "ripple: no figure, PH did not chop"
end
.endc
.end
