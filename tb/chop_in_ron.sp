* chop_in_ron: phase-A switch on-resistance and input time constant into the gm_in gate
.include circuit/chop_in.spice
.include circuit/gm_in.spice
.include circuit/bias.spice

VDD vdd 0 {vdd}
* phase A held: PA high, PAB low, PB low, PBB high
VPA pa 0 {vdd}
VPAB pab 0 0
VPB pb 0 0
VPBB pbb 0 {vdd}

* R_on: INP and INN at the test level, test current into XP
VLP lp 0 1.0
VLN ln 0 1.0
ITP 0 tp 0
Xron vdd 0 lp ln tp tn pa pab pb pbb chop_in
RTN tn 0 1e12

* tau: differential drive through 100 Ohm each, next stage gm_in as load
VCM cm 0 {vcm}
VSP sp cm 0 ac 0.5
ESN sn cm sp cm -1
RSP sp inp 100
RSN sn inn 100
Xchop vdd 0 inp inn xp xn pa pab pb pbb chop_in
IBIAS vdd ibias 10u
XB vdd 0 ibias nbt nbc pbs pbt pbc pbo nbr bias
VFD fd 0 {vdd-0.15}
Xgmin vdd 0 xp xn fd fd nbt nbc gm_in

.control
set num_threads=1
let ok = 1
* on-resistance at 1.0 V and 1.3 V, switch only (AP to XP)
foreach lev 1.0 1.3
  alter VLP dc = $lev
  alter VLN dc = $lev
  dc ITP -2u 2u 1u
  let vsw = v(xron.ap) - v(tp)
  let vsw_lo = 1e99
  let vsw_hi = 1e99
  meas dc vsw_lo find vsw at=-1u
  meas dc vsw_hi find vsw at=1u
  if (vsw_lo gt 1e98) | (vsw_hi gt 1e98)
    let ok = 0
  end
  let ron = (vsw_lo - vsw_hi) / 2u
  if $lev = 1.0
    set ron_a = "$&ron"
  else
    set ron_b = "$&ron"
  end
end
* time constant from the phase lag of v(xp, xn) at 1 MHz
ac lin 3 0.5e6 1.5e6
let phxp = ph(v(xp) - v(xn))
let tau = 1e99
meas ac tau find phxp at=1e6
if tau gt 1e98
  let ok = 0
end
if ok = 1
  let ron_1v0_ohm = $ron_a
  let ron_1v3_ohm = $ron_b
  let ron_ratio = ron_1v0_ohm / ron_1v3_ohm
  let tau_xp_ns = -tau / (2 * pi * 1e6) * 1e9
  print ron_1v0_ohm ron_1v3_ohm ron_ratio tau_xp_ns
else
  echo chop_in_ron: a measurement failed
end
.endc
.end
