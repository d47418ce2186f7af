* thasense power: supply power while chopping, reference current included
.include circuit/thasense.spice
.include tb/fixture.spice
.param code=16

Vvdd vdd 0 dc {vdd}
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vrst rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
Ven chop_en 0 dc {vdd}
Vhold hold_ph 0 dc 0
Vdiff vdiff 0 dc 0

.control
set num_threads=1
save v(vdd) i(vvdd)
tran 50n 20u
meas tran i_vdd avg i(vvdd) from=10u to=20u
meas tran v_sup avg v(vdd) from=10u to=20u
let power_mw = -i_vdd*v_sup*1e3
let current_ua = -i_vdd*1e6
echo "power_mw = $&power_mw"
echo "current_ua = $&current_ua"
.endc
.end
