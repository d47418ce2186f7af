* thasense linearity: deviation from the least-squares line, chopper held in phase A and in phase B
.include circuit/thasense.spice
.include tb/fixture.spice
* KLU solver, for speed; its figures against Sparse 1.3: design notes, CI time
.options klu
.param code=16
.param hold=0

Vvdd vdd 0 dc {vdd}
Vclk clk_s 0 dc 0
Vrst rst_n 0 dc 0
Ven chop_en 0 dc 0
Vhold hold_ph 0 dc {vdd*hold}
Vdiff vdiff 0 dc 0

.control
set num_threads=1
save v(out) v(vdiff) v(xdut.ph)

* held by reset: PH equals HOLD_PH
dc vdiff -5m 50m 1m
let x = v(vdiff)
let y = v(out)
let dx = x - mean(x)
let slope = mean(dx*(y - mean(y)))/mean(dx*dx)
let dev = abs(y - mean(y) - slope*dx)
let nonlin_a_pct = vecmax(dev)/abs(slope*55m)*100
echo "nonlin_a_pct = $&nonlin_a_pct"
echo "gain_held_a = $&slope"
meas dc ph_a find v(xdut.ph) at=0

alterparam hold=1
reset
dc vdiff -5m 50m 1m
let x = v(vdiff)
let y = v(out)
let dx = x - mean(x)
let slope = mean(dx*(y - mean(y)))/mean(dx*dx)
let dev = abs(y - mean(y) - slope*dx)
let nonlin_b_pct = vecmax(dev)/abs(slope*55m)*100
echo "nonlin_b_pct = $&nonlin_b_pct"
echo "gain_held_b = $&slope"
meas dc ph_b find v(xdut.ph) at=0
.endc
.end
