* sum_mirror bench: summing path (sum_src, sum_mirror, out_stage, bias) with ideal transconductor currents
.include circuit/bias.spice
.include circuit/sum_src.spice
.include circuit/sum_mirror.spice
.include circuit/out_stage.spice

* supplies, bias input, phase A held (phase B set in .control)
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VPA pa 0 {vdd}
VPAB pab 0 0
VPB pb 0 0
VPBB pbb 0 {vdd}
VREF vref 0 0.3

* device under test
XB vdd 0 ibias nbt nbc pbs pbt pbc pbo nbr bias
XS vdd dl dr g gr pbs pbc pa pab pb pbb sum_src
XM vdd 0 g gr so el er pa pab pb pbb sum_mirror
XO vdd 0 so out pbo out_stage

* gm_in drains (sinks) and gm_fb drains (sources)
IDL dl 0 dc 40u ac 0
IDR dr 0 dc 40u ac 0
IEL 0 el dc 40u ac 0
IER 0 er dc 40u ac 0

* output load: 5 pF || 100 kOhm, feedback divider 100 kOhm to VREF
RL out 0 100k
CL out 0 5p
RFB out vref 100k

* DC servo: sets OUT = VREF through ER, open above 1e-12 Hz
RSV out outf 1G
CSV outf 0 1k
GSV 0 er outf vref 1m

* AC short at SO (1 F), removed for the R_SO run
VAM so som 0
CSH som 0 1
ISO 0 so dc 0 ac 0

.control
set num_threads=1
let vd = 0
let sgn = 1
let ph = 0
* phase A first (sgn = 1), then phase B (sgn = -1: every chopper crossed)
while ph < 2
if ph = 1
  echo "---- phase B"
  alter @vpa[dc] = 0
  alter @vpab[dc] = $&vd
  alter @vpb[dc] = $&vd
  alter @vpbb[dc] = 0
  let sgn = -1
  alter @gsv[gain] = -1m
  alter csh = 1
  alter @iso[acmag] = 0
else
  echo "---- phase A"
end

* operating point from a transient (the servo holds it)
tran 10n 2u
foreach f v_vdd v_g v_gr v_b v_a v_so v_x1 v_x2 v_dl v_dr v_csl v_out v_pbc v_pbo v_pbs v_nbt v_ibias i_vdd
  let $f = -1e30
end
meas tran v_vdd avg v(vdd) from=1u to=2u
meas tran v_g avg v(g) from=1u to=2u
meas tran v_gr avg v(gr) from=1u to=2u
meas tran v_b avg v(xm.b) from=1u to=2u
meas tran v_a avg v(xm.a) from=1u to=2u
meas tran v_so avg v(so) from=1u to=2u
meas tran v_x1 avg v(el) from=1u to=2u
meas tran v_x2 avg v(er) from=1u to=2u
meas tran v_dl avg v(dl) from=1u to=2u
meas tran v_dr avg v(dr) from=1u to=2u
meas tran v_csl avg v(xs.csl) from=1u to=2u
meas tran v_out avg v(out) from=1u to=2u
meas tran v_pbc avg v(pbc) from=1u to=2u
meas tran v_pbo avg v(pbo) from=1u to=2u
meas tran v_pbs avg v(pbs) from=1u to=2u
meas tran v_nbt avg v(nbt) from=1u to=2u
meas tran v_ibias avg v(ibias) from=1u to=2u
meas tran i_vdd avg i(vdd) from=1u to=2u
let vd = v_vdd
let v_gr_g_mv = (v_gr - v_g)*1000
let v_so_b_mv = (v_so - v_b)*1000
let v_ds5_mv = (v_a - v_b)*1000
let v_sd_fold = v_vdd - v_dl
let v_sd_casc = v_csl - v_g
let m1_vds_vdsat = v_x1 - @m.xm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let fold_vds_vdsat = v_sd_fold - abs(@m.xs.xmfl.msky130_fd_pr__pfet_01v8[vdsat])
let casc_vds_vdsat = v_sd_casc - abs(@m.xs.xmcl.msky130_fd_pr__pfet_01v8[vdsat])
let i_supply_ua = -i_vdd*1e6
foreach f v_vdd v_g v_gr v_b v_a v_so v_x1 v_x2 v_dl v_dr v_out v_pbc v_pbo v_pbs v_nbt v_ibias v_gr_g_mv v_so_b_mv v_ds5_mv v_sd_fold v_sd_casc m1_vds_vdsat fold_vds_vdsat casc_vds_vdsat i_supply_ua
  let tmp = $f
  if tmp > -1e29
    echo "$f = $&tmp"
  else
    echo "$f = failed"
  end
end

* xfer_fb: differential EL-ER current into SO shorted by 1 F; delay at 1 MHz, -3 dB frequency
alter @iel[acmag] = 0.5
alter @ier[acmag] = -0.5
ac dec 20 1 10g
let ifb = -sgn*i(vam)
let ifb_re = real(ifb)
let ifb_db = db(ifb)
let ifb_ph = cph(ifb)
foreach f xfer_fb phfb f3fb
  let $f = -1e30
end
meas ac xfer_fb find ifb_re at=1
meas ac phfb find ifb_ph at=1e6
let fb3 = db(xfer_fb) - 3
meas ac f3fb when ifb_db=fb3
if xfer_fb > -1e29
  set xfb = "$&xfer_fb"
  set fbok = 1
  echo "xfer_fb = $&xfer_fb"
else
  set fbok = 0
  echo "xfer_fb = failed"
end
if phfb > -1e29
  let tau_fb_ns = -phfb/(2*pi*1e6)*1e9
  echo "tau_fb_ns = $&tau_fb_ns"
else
  echo "tau_fb_ns = failed"
end
if f3fb > -1e29
  let f3_fb_mhz = f3fb/1e6
  echo "f3_fb_mhz = $&f3_fb_mhz"
else
  echo "f3_fb_mhz = failed"
end

* xfer_in: differential DL-DR sink current
alter @iel[acmag] = 0
alter @ier[acmag] = 0
alter @idl[acmag] = 0.5
alter @idr[acmag] = -0.5
ac dec 20 1 10g
let iin = sgn*i(vam)
let iin_re = real(iin)
let iin_db = db(iin)
let iin_ph = cph(iin)
foreach f xfer_in phin f3in
  let $f = -1e30
end
meas ac xfer_in find iin_re at=1
meas ac phin find iin_ph at=1e6
let in3 = db(xfer_in) - 3
meas ac f3in when iin_db=in3
if xfer_in > -1e29
  echo "xfer_in = $&xfer_in"
  if $fbok = 1
    let xfer_ratio = xfer_in/$xfb
    echo "xfer_ratio = $&xfer_ratio"
  else
    echo "xfer_ratio = failed"
  end
else
  echo "xfer_in = failed"
  echo "xfer_ratio = failed"
end
if phin > -1e29
  let tau_in_ns = -phin/(2*pi*1e6)*1e9
  echo "tau_in_ns = $&tau_in_ns"
else
  echo "tau_in_ns = failed"
end
if f3in > -1e29
  let f3_in_mhz = f3in/1e6
  echo "f3_in_mhz = $&f3_in_mhz"
else
  echo "f3_in_mhz = failed"
end

* chopped-node time constants at 10 MHz, SO shorted: tau = Im(Y)/(omega*Re(Y)) of the node admittance.
* X node on the output side (X2 in phase A, X1 in phase B; the input side sits inside the mirror loop);
* DL, DR differentially (+-0.5 A), so that PBC does not move
alter @idl[acmag] = 0
alter @idr[acmag] = 0
if ph = 0
  alter @ier[acmag] = 1
else
  alter @iel[acmag] = 1
end
ac lin 1 10e6 10e6
if ph = 0
  let yn = 1/v(er)
else
  let yn = 1/v(el)
end
let tau_x_ns = imag(yn)/(2*pi*10e6*real(yn))*1e9
echo "tau_x_ns = $&tau_x_ns"
alter @iel[acmag] = 0
alter @ier[acmag] = 0
alter @idl[acmag] = -0.5
alter @idr[acmag] = 0.5
ac lin 1 10e6 10e6
let yn = 1/(v(dl) - v(dr))
let tau_d_ns = imag(yn)/(2*pi*10e6*real(yn))*1e9
echo "tau_d_ns = $&tau_d_ns"
alter @idl[acmag] = 0
alter @idr[acmag] = 0

* R_SO: SO free, 1 A into SO at 0.01 Hz
alter csh = 1e-18
alter @iso[acmag] = 1
ac dec 5 0.01 0.1
let zso = real(v(so))
let rso = -1e30
meas ac rso find zso at=0.01
let r_so_mohm = rso/1e6
let a_so_db = 20*log10(36.6u*abs(rso))
foreach f r_so_mohm a_so_db
  let tmp = $f
  if tmp > -1e29
    echo "$f = $&tmp"
  else
    echo "$f = failed"
  end
end

* loop gain T = beta*Gm*v(OUT)/i(EL-ER), beta = 1/20, Gm = 36.6 uS
alter @iso[acmag] = 0
alter @iel[acmag] = 0.5
alter @ier[acmag] = -0.5
ac dec 20 0.01 1g
let tloop = sgn*v(out)*36.6u/20
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
foreach f f_u ph_u t0_db
  let $f = -1e30
end
meas ac t0_db find tdb at=0.01
meas ac f_u when tdb=0
meas ac ph_u find tph when tdb=0
let f_u_khz = f_u/1e3
let pm_deg = 180 + ph_u
foreach f t0_db f_u_khz pm_deg
  let tmp = $f
  if tmp > -1e29
    echo "$f = $&tmp"
  else
    echo "$f = failed"
  end
end
alter @iel[acmag] = 0
alter @ier[acmag] = 0
let ph = ph + 1
end
.endc
.end
