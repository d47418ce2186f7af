* sum_mirror bench: summing path (sum_src, sum_mirror, out_stage, bias, chop_drv) with ideal transconductor currents
.include circuit/bias.spice
.include circuit/sum_src.spice
.include circuit/sum_mirror.spice
.include circuit/out_stage.spice
.include circuit/chop_drv.spice

* supplies, bias input, reference
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VREF vref 0 0.3

* PH from a kit buffer: held low (phase A) or high (phase B), or a 1 MHz clock
VPHD phd 0 dc 0
VPHB phc phd dc 0 pulse(0 0 2u 0.7n 0.7n 2u 1)
VPHC phs phc dc 0 pulse(0 0 4.5u 0.7n 0.7n 499.3n 1u)
RPH phs phr 50
XPH phr 0 0 vdd vdd phk sky130_fd_sc_hd__buf_1
XD vdd 0 phk pa pab pb pbb oad oabd obd obbd chop_drv
* output-chopper drives pass through; offsets of vdd open every switch (C_d runs)
VOA oa oad 0
VOAB oab oabd 0
VOB ob obd 0
VOBB obb obbd 0

* device under test
XB vdd 0 ibias nbt nbc pbs pbt pbc pbo nbr bias
XS vdd dl dr g gr pbs pbc oa oab ob obb sum_src
XM vdd 0 g gr so el er oa oab ob obb sum_mirror
XO vdd 0 so out pbo out_stage

* gm_in drains (sinks, 34 uA a side as gm_in draws at tt) and gm_fb drains (sources, 40 uA a side)
IDL dl 0 dc 34u ac 0
IDR dr 0 dc 34u ac 0
IEL 0 el dc 40u ac 0
IER 0 er dc 40u ac 0

* output load: 5 pF || 100 kOhm, feedback divider 100 kOhm to VREF
RL out 0 100k
CL out 0 5p
RFB out vref 100k

* DC servo: sets OUT = VTGT through ER, open above 1e-12 Hz
VTGT vtgt 0 0.3
RSV out outf 1G
CSV outf 0 1k
GSV 0 er outf vtgt 1m

* SO held by 1 F (AC short, and a fixed level in the transient), removed for the R_SO run
VAM so som 0
CSH som 0 1
ISO 0 so dc 0 ac 0
* known charge at SO for the check of the charge figure: 1 fC at every PH edge
ICAL 0 so dc 0 pulse(0 0 0.2n 0.1n 0.1n 0.9n 0.5u)

* C_d runs: each switched drain node held at DC by 1 S through a 1e6 s low-pass
* (open at 10 MHz); gain 0 otherwise. A known capacitor checks the C_d figure.
EHCL ecl 0 xs.cl g 1
RHCL ecl fcl 1
CHCL fcl 0 1e6
GHCL xs.cl g fcl 0 0
EHCR ecr 0 xs.cr gr 1
RHCR ecr fcr 1
CHCR fcr 0 1e6
GHCR xs.cr gr fcr 0 0
EHD3 ed3 0 xm.d3 xm.b 1
RHD3 ed3 fd3 1
CHD3 fd3 0 1e6
GHD3 xm.d3 xm.b fd3 0 0
EHD4 ed4 0 xm.d4 so 1
RHD4 ed4 fd4 1
CHD4 fd4 0 1e6
GHD4 xm.d4 so fd4 0 0
ICDL 0 xs.cl dc 0 ac 0
ICDR 0 xs.cr dc 0 ac 0
ICD3 0 xm.d3 dc 0 ac 0
ICD4 0 xm.d4 dc 0 ac 0
CCAL xs.cl 0 1e-21

.control
set num_threads=1
let vd = 0
let sgn = 1
let ph = 0
let lev = 0
let nd = 0
let qrun = 0
let q_main = -1e30
let cd_cl0 = 0
* phase A first (sgn = 1), then phase B (sgn = -1: every chopper crossed)
while ph < 2
if ph = 1
  echo "---- phase B"
  alter @vphd[dc] = $&vd
  let sgn = -1
  alter @gsv[gain] = -1m
  alter csh = 1
  alter @iso[acmag] = 0
else
  echo "---- phase A"
end

* operating point from a transient (the servo holds it)
tran 10n 2u
foreach f v_vdd v_g v_gr v_b v_a v_so v_x1 v_x2 v_dl v_dr v_cl v_out v_pbc v_pbo v_pbs v_nbt v_ibias i_vdd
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
meas tran v_cl avg v(xs.cl) from=1u to=2u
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
let v_sd_casc = v_dl - v_cl
let fold_vds_vdsat = v_sd_fold - abs(@m.xs.xmfl.msky130_fd_pr__pfet_01v8[vdsat])
let casc_vds_vdsat = v_sd_casc - abs(@m.xs.xmcl.msky130_fd_pr__pfet_01v8[vdsat])
let i_supply_ua = -i_vdd*1e6
foreach f v_vdd v_g v_gr v_b v_a v_so v_x1 v_x2 v_dl v_dr v_out v_pbc v_pbo v_pbs v_nbt v_ibias v_gr_g_mv v_so_b_mv v_ds5_mv v_sd_fold v_sd_casc fold_vds_vdsat casc_vds_vdsat i_supply_ua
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
* ---- phase A again for the level, C_d and charge runs
alter @vphd[dc] = 0
let sgn = 1
alter @gsv[gain] = 1m
alter csh = 1
alter @iso[acmag] = 0

* V_SO - V_B and V_GR - V_G with OUT at 0.2 and 1.3 V
let lev = 0
while lev < 2
  if lev = 0
    alter @vtgt[dc] = 0.2
    set levname = "0p2"
  else
    alter @vtgt[dc] = 1.3
    set levname = "1p3"
  end
  tran 10n 2u
  foreach f lv_g lv_gr lv_b lv_so lv_out
    let $f = -1e30
  end
  meas tran lv_g avg v(g) from=1u to=2u
  meas tran lv_gr avg v(gr) from=1u to=2u
  meas tran lv_b avg v(xm.b) from=1u to=2u
  meas tran lv_so avg v(so) from=1u to=2u
  meas tran lv_out avg v(out) from=1u to=2u
  let tend = time[length(time)-1]
  if (tend lt 1.99u)
    let lv_out = -1e30
  end
  if (lv_g > -1e29) & (lv_gr > -1e29) & (lv_b > -1e29) & (lv_so > -1e29) & (lv_out > -1e29)
    let dso = (lv_so - lv_b)*1000
    let dgr = (lv_gr - lv_g)*1000
    echo "v_so_b_mv_$levname = $&dso"
    echo "v_gr_g_mv_$levname = $&dgr"
    echo "v_out_$levname = $&lv_out"
  else
    echo "v_so_b_mv_$levname = failed"
    echo "v_gr_g_mv_$levname = failed"
  end
  let lev = lev + 1
end
alter @vtgt[dc] = 0.3

* C_d: every output-chopper switch open, each drain node held at DC through
* 1 MH, 1 A at 10 MHz into one node at a time: C_d = Im(Y)/omega.
* Run 4 repeats run 0 with a known 50 fF on CL.
alter @voa[dc] = -$&vd
alter @voab[dc] = $&vd
alter @ghcl[gain] = 1
alter @ghcr[gain] = 1
alter @ghd3[gain] = 1
alter @ghd4[gain] = 1
let nd = 0
while nd < 5
  alter @icdl[acmag] = 0
  alter @icdr[acmag] = 0
  alter @icd3[acmag] = 0
  alter @icd4[acmag] = 0
  if (nd = 0) | (nd = 4)
    alter @icdl[acmag] = 1
  end
  if nd = 1
    alter @icdr[acmag] = 1
  end
  if nd = 2
    alter @icd3[acmag] = 1
  end
  if nd = 3
    alter @icd4[acmag] = 1
  end
  if nd = 4
    alter ccal = 50f
  end
  ac lin 1 10e6 10e6
  if (nd = 0) | (nd = 4)
    let cdv = imag(1/v(xs.cl))/(2*pi*10e6)*1e15
    set cdname = "cd_cl_ff"
  end
  if nd = 1
    let cdv = imag(1/v(xs.cr))/(2*pi*10e6)*1e15
    set cdname = "cd_cr_ff"
  end
  if nd = 2
    let cdv = imag(1/v(xm.d3))/(2*pi*10e6)*1e15
    set cdname = "cd_d3_ff"
  end
  if nd = 3
    let cdv = imag(1/v(xm.d4))/(2*pi*10e6)*1e15
    set cdname = "cd_d4_ff"
  end
  if nd = 0
    let cd_cl0 = cdv
  end
  if nd = 4
    let cdv = cdv - cd_cl0
    set cdname = "cd_cal_ff"
  end
  if (cdv > 0) & (cdv < 1e4)
    echo "$cdname = $&cdv"
  else
    echo "$cdname = failed"
  end
  let nd = nd + 1
end
alter ccal = 1e-21
alter @icdl[acmag] = 0
alter @voa[dc] = 0
alter @voab[dc] = 0
alter @ghcl[gain] = 0
alter @ghcr[gain] = 0
alter @ghd3[gain] = 0
alter @ghd4[gain] = 0

* charge per transition at SO: SO held by 1 F, PH held in A (1-2 us), held in
* B (3-4 us), then chopped at 1 MHz (6.75-10.75 us, 8 transitions). Run 1 adds
* a known 1 fC at each PH edge.
alter @vphb[pulse] = [ 0 $&vd 2u 0.7n 0.7n 2u 1 ]
alter @vphc[pulse] = [ 0 $&vd 4.5u 0.7n 0.7n 499.3n 1u ]
let qrun = 0
while qrun < 2
  if qrun = 1
    alter @ical[pulse] = [ 0 1u 4.5u 0.1n 0.1n 0.9n 0.5u ]
  end
  tran 2n 11u
  foreach f ia ib ic phavg cl_max cl_min d3_max d3_min
    let $f = -1e30
  end
  meas tran ia avg i(vam) from=1u to=2u
  meas tran ib avg i(vam) from=3u to=4u
  meas tran ic avg i(vam) from=6.75u to=10.75u
  meas tran phavg avg v(phk) from=6.75u to=10.75u
  meas tran cl_max max v(xs.cl) from=6.5u to=7.5u
  meas tran cl_min min v(xs.cl) from=6.5u to=7.5u
  meas tran d3_max max v(xm.d3) from=6.5u to=7.5u
  meas tran d3_min min v(xm.d3) from=6.5u to=7.5u
  let tend = time[length(time)-1]
  if (tend lt 10.99u)
    let ic = -1e30
    let d3_min = -1e30
  end
  let phok = (phavg gt 0.4*vd) & (phavg lt 0.6*vd)
  let qok = (ia gt -1e29) & (ib gt -1e29) & (ic gt -1e29) & phok
  if qok
    let q = (ic - (ia + ib)/2)*0.5u*1e15
  end
  if qrun = 0
    if qok
      let q_main = q
      echo "q_so_fc = $&q"
    else
      echo "q_so_fc = failed"
    end
    if (cl_max > -1e29) & (cl_min > -1e29) & (d3_max > -1e29) & (d3_min > -1e29)
      let swing_cl_mv = (cl_max - cl_min)*1000
      let swing_d3_mv = (d3_max - d3_min)*1000
      echo "swing_cl_mv = $&swing_cl_mv"
      echo "swing_d3_mv = $&swing_d3_mv"
    end
  else
    if qok & (q_main gt -1e29)
      let q_cal = q - q_main
      echo "q_cal_fc = $&q_cal"
    else
      echo "q_cal_fc = failed"
    end
  end
  let qrun = qrun + 1
end
.endc
.end
