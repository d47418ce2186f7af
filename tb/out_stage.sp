* out_stage bench: open-loop gain, output pole and linear range with the real load
.include circuit/bias.spice
.include circuit/out_stage.spice

* supplies and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VREF vref 0 0.3
XB vdd 0 ibias nbt nbc pbs pbt pbc pbo nbr bias
XO vdd 0 so out pbo out_stage

* load: 5 pF || 100 kOhm, feedback divider 100 kOhm to VREF
RL out 0 100k
CL out 0 5p
RFB out vref 100k

* DC servo holds OUT at VT through a 1 GOhm feed; SO is a high-impedance node above 1e-9 Hz
VT vt 0 0.3
RSV out outf 1G
CSV outf 0 1
ESV sov 0 outf vt 100
RSO sov so 1G
ISO 0 so dc 0 ac 1

.control
set num_threads=1
* gain and output pole at OUT = VREF: transimpedance v(OUT)/i(SO) with SO driven by a current
ac dec 20 1 1g
let zt = v(out)
let zdb = db(zt)
let zph = 180/pi*cph(zt)
foreach f z10k ph10k f_pole
  let $f = -1e30
end
meas ac z10k find zdb at=10k
meas ac ph10k find zph at=10k
let ph_pole = ph10k - 45
meas ac f_pole when zph=ph_pole
let c_m_pf = 1e12/(2*pi*10k*10^(z10k/20))
let f_pole_mhz = f_pole/1e6
foreach f c_m_pf f_pole_mhz
  let tmp = $f
  if tmp > -1e29
    echo "$f = $&tmp"
  else
    echo "$f = failed"
  end
end

* static transfer and incremental gain over the output range
dc vt 0.02 1.95 0.01
let vso = v(so)
let vo = v(out)
let gain = -deriv(vo)/deriv(vso)
let gain_db_v = db(abs(gain) + 1e-6)
foreach f gain_db g_min g_max out_min out_max so_lo so_hi
  let $f = -1e30
end
meas dc gain_db find gain_db_v when vo=0.3
let g_half = gain_db - 6
meas dc out_min find vo when gain_db_v=g_half rise=1
meas dc out_max find vo when gain_db_v=g_half fall=last
meas dc g_min find gain_db_v when vo=0.1
meas dc g_max find gain_db_v when vo=1.4
* input level over the output range: SO must stay at V_B
meas dc so_lo find vso when vo=0.2
meas dc so_hi find vso when vo=1.3
if (so_lo > -1e29) & (so_hi > -1e29)
  let so_shift_mv = (so_hi - so_lo)*1000
  echo "so_shift_mv = $&so_shift_mv"
else
  echo "so_shift_mv = failed"
end
foreach f gain_db out_min out_max g_min g_max
  let tmp = $f
  if tmp > -1e29
    echo "$f = $&tmp"
  else
    echo "$f = failed"
  end
end
.endc
.end
