* thasense function: chopped closed-loop gain at the middle trim code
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
Vdiff vdiff 0 pwl(0 0 24u 0 24.1u 40m)

.control
set num_threads=1
save v(out) v(vdiff) v(vdd) v(xdut.ph)
* windows open 21 us after reset, once the offset-reduction loop has settled; the
* second 6 us after the step, when 0.01% of it is left at slow_cold (design notes)
tran 50n 32u
meas tran out_lo avg v(out) from=22u to=24u
meas tran out_hi avg v(out) from=30u to=32u
set ph_from = 22u
set ph_to = 32u
set ph_periods = 10
.include tb/ph_chops.inc
if ph_chops & (out_lo > 0) & (out_hi > 0)
  let gain = (out_hi - out_lo)/40m
  let gain_error_pct = (gain/20 - 1)*100
  echo "gain = $&gain"
  echo "gain_error_pct = $&gain_error_pct"
else
  echo "function: no figure, PH did not chop or the output averages were not measured"
end
.endc
.end
