* thasense stability: loop gain and phase margin by double injection at OUT, chopper held in phase A
* the blocks of the top level, as circuit/thasense.spice wires them, with OUT opened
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
xout vdd vss so outx pbo out_stage
xorl vdd vss out dl dr pa pab pb pbb run rst_n nbr orl
.param code=16
.param vi=1 ii=0

Vvdd vdd 0 dc {vdd}
Vvss vss 0 dc 0
Vclk clk 0 dc 0
Vrst rst_n 0 dc 0
Ven chop_en 0 dc 0
Vhold hold_ph 0 dc 0
Vcm ncm 0 dc {vcm}
Vp inp_s ncm dc 10m
Vn ncm inn_s dc 10m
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

* loop broken between the output stage (outx) and the divider and load (out)
Vi outx out dc 0 ac {vi}
Ii 0 out dc 0 ac {ii}

.control
set num_threads=1
ac dec 20 10 100meg
let t_v = -v(outx)/v(out)
alterparam vi=0
alterparam ii=1
reset
ac dec 20 10 100meg
let t_i = -i(vi)/(i(vi) + 1)
let loop = (ac1.t_v*t_i - 1)/(ac1.t_v + t_i + 2)
let loop_db = vdb(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac f_cross when loop_db=0 fall=1
meas ac phase_cross find loop_deg when loop_db=0 fall=1
let pm_deg = 180 + phase_cross
let f_cross_khz = f_cross/1e3
echo "pm_deg = $&pm_deg"
echo "f_cross_khz = $&f_cross_khz"
echo "loop_dc_db = $&loop_dc_db"
.endc
.end
