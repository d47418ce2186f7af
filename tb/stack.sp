* stack bench: saturation margins of the summing stack, M5's region, transfer losses and their drift from 27 C and 1.8 V
.include circuit/bias.spice
.include circuit/gm_in.spice
.include circuit/gm_fb.spice
.include circuit/orl.spice
.include circuit/sum_src.spice
.include circuit/sum_mirror.spice
.include circuit/out_stage.spice
.include circuit/chop_drv.spice

* supplies, bias input, reference; PH static (low: phase A, VDD: phase B)
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VREF vref 0 0.3
VPH ph 0 0
XD vdd 0 ph pa pab pb pbb oa oab ob obb chop_drv

* device under test
XB vdd 0 ibias nbt nbc pbs pbt pbc pbo nbr bias
XS vdd dl dr g gr pbs pbc oa oab ob obb sum_src
XM vdd 0 g gr so el er oa oab ob obb sum_mirror
XO vdd 0 so out pbo out_stage

* The real neighbours set the branch currents: gm_in with both inputs at the
* common mode, gm_fb with both at VREF (zero input, OUT at VREF), the orl held
* in reset. Ammeters read gm_fb's currents into X1, X2.
VCM vcm 0 {vcm}
XGI vdd 0 vcm vcm dr dl nbt nbc gm_in
XGF vdd vref vref dyp dyn pbs pbt gm_fb
VAEL dyp el 0
VAER dyn er 0
XL vdd 0 out dl dr pa pab pb pbb 0 0 nbr orl

* AC injection only
IDL dl 0 dc 0 ac 0
IDR dr 0 dc 0 ac 0
IEL 0 el dc 0 ac 0
IER 0 er dc 0 ac 0

* load and divider; DC servo from OUT into ER (open in AC)
RL out 0 100k
CL out 0 5p
RFB out vref 100k
VTGT vtgt 0 0.3
RSV out outf 1G
CSV outf 0 1k
GSV 0 er outf vtgt 1m

* SO held for AC (1 F), open at DC
VAM so som 0
CSH som 0 1

* Bench copies of sum_mirror's devices. Each terminal follows the block's node
* through an ideal source, so the copy sits at the device's operating point
* and its model reports V_DSAT; nothing is read from inside the block but node
* voltages, which survive extraction. M6 and M5 are copied as one of their two
* halves. Each copy's current is checked against the branch current that the
* device carries.
BQG qg 0 V=v(g)
BQGR qgr 0 V=v(gr)
BQA qa 0 V=v(xm.a)
BQAR qar 0 V=v(xm.ar)
BQB qb 0 V=v(xm.b)
BQSO qso 0 V=v(so)
BQX1 qx1 0 V=v(el)
BQX2 qx2 0 V=v(er)
BQY3 qy3 0 V=v(xm.y3)
BQY4 qy4 0 V=v(xm.y4)
BQD3 qd3 0 V=v(xm.d3)
BQD4 qd4 0 V=v(xm.d4)
XQM6 qg qg qa qa sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28
XQM5 qa qg qb qb sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=30 ad=87 as=89.9 pd=617.4 ps=638.56
XQM3 qy3 qa qx1 qx1 sky130_fd_pr__nfet_01v8 W=480 L=0.5 nf=48 ad=69.6 as=72.5 pd=507.84 ps=529
XQM3C qd3 qg qy3 qx1 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XQM4 qy4 qa qx2 qx2 sky130_fd_pr__nfet_01v8 W=480 L=0.5 nf=48 ad=69.6 as=72.5 pd=507.84 ps=529
XQM4C qd4 qg qy4 qx2 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XQM1 qx1 qb 0 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
XQM2 qx2 qb 0 0 sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
XQM6R qgr qgr qar qar sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28
XQM5R qar qgr qso qso sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=30 ad=87 as=89.9 pd=617.4 ps=638.56

.control
set num_threads=1
* Figures pass between analyses as shell variables (each analysis starts a new plot)
set vd = 0
set fail = 0
set s_fold = 1e30
set s_casc = 1e30
set s_sw = -1e30
set s_m6 = 1e30
set s_m34 = 1e30
set s_m12 = 1e30
set s_rep = 1e30
set s_ma = 1e30
set s_r5 = -1e30
set s_cur = -1e30

* operating point in phase A (ph 0), then in phase B (every chopper crossed)
let ph = 0
while ph lt 2
  if ph = 1
    alter @vph[dc] = $vd
    alter @gsv[gain] = -1m
  end
  op
  let vdv = v(vdd)
  set vd = "$&vdv"
  if vdv lt 1.5
    set fail = 1
  end

  * branch currents from sum_src's cascodes (G side and GR side) and the servo
  let icl = abs(@m.xs.xmcl.msky130_fd_pr__pfet_01v8[id])
  let icr = abs(@m.xs.xmcr.msky130_fd_pr__pfet_01v8[id])
  let isv = @gsv[gain]*(v(outf) - v(vtgt))
  if ph = 0
    let ig = icl
    let igr = icr
    let i3 = ig
    let i4 = igr
  else
    let ig = icr
    let igr = icl
    let i3 = igr
    let i4 = ig
  end
  let i1 = i3 + i(vael)
  let i2 = i4 + i(vaer) + isv

  * copies' currents against their branches (%)
  let e6 = abs(@m.xqm6.msky130_fd_pr__nfet_01v8[id]*2/ig - 1)
  let e5 = abs(@m.xqm5.msky130_fd_pr__nfet_01v8[id]*2/ig - 1)
  let e3 = abs(@m.xqm3.msky130_fd_pr__nfet_01v8[id]/i3 - 1)
  let e3c = abs(@m.xqm3c.msky130_fd_pr__nfet_01v8[id]/i3 - 1)
  let e4 = abs(@m.xqm4.msky130_fd_pr__nfet_01v8[id]/i4 - 1)
  let e4c = abs(@m.xqm4c.msky130_fd_pr__nfet_01v8[id]/i4 - 1)
  let e1 = abs(@m.xqm1.msky130_fd_pr__nfet_01v8[id]/i1 - 1)
  let e2 = abs(@m.xqm2.msky130_fd_pr__nfet_01v8[id]/i2 - 1)
  let e6r = abs(@m.xqm6r.msky130_fd_pr__nfet_01v8[id]*2/igr - 1)
  let e5r = abs(@m.xqm5r.msky130_fd_pr__nfet_01v8[id]*2/igr - 1)
  let l_cur = 100*max(max(max(e6, e5), max(e3, e3c)), max(max(e4, e4c), max(max(e1, e2), max(e6r, e5r))))

  * V_DS - V_DSAT of each device (mV), the worst of each group
  let mfl = abs(v(vdd) - v(dl)) - abs(@m.xs.xmfl.msky130_fd_pr__pfet_01v8[vdsat])
  let mfr = abs(v(vdd) - v(dr)) - abs(@m.xs.xmfr.msky130_fd_pr__pfet_01v8[vdsat])
  let l_fold = 1000*min(mfl, mfr)
  let mcl = abs(v(dl) - v(xs.cl)) - abs(@m.xs.xmcl.msky130_fd_pr__pfet_01v8[vdsat])
  let mcr = abs(v(dr) - v(xs.cr)) - abs(@m.xs.xmcr.msky130_fd_pr__pfet_01v8[vdsat])
  let l_casc = 1000*min(mcl, mcr)
  if ph = 0
    let l_sw = 1000*max(v(xs.cl) - v(g), v(xs.cr) - v(gr))
  else
    let l_sw = 1000*max(v(xs.cl) - v(gr), v(xs.cr) - v(g))
  end
  let l_m6 = 1000*(v(g) - v(xm.a) - @m.xqm6.msky130_fd_pr__nfet_01v8[vdsat])
  let m3 = v(xm.y3) - v(el) - @m.xqm3.msky130_fd_pr__nfet_01v8[vdsat]
  let m3c = v(xm.d3) - v(xm.y3) - @m.xqm3c.msky130_fd_pr__nfet_01v8[vdsat]
  let m4 = v(xm.y4) - v(er) - @m.xqm4.msky130_fd_pr__nfet_01v8[vdsat]
  let m4c = v(xm.d4) - v(xm.y4) - @m.xqm4c.msky130_fd_pr__nfet_01v8[vdsat]
  let l_m34 = 1000*min(min(m3, m3c), min(m4, m4c))
  let l_m12 = 1000*min(v(el) - @m.xqm1.msky130_fd_pr__nfet_01v8[vdsat], v(er) - @m.xqm2.msky130_fd_pr__nfet_01v8[vdsat])
  let l_rep = 1000*(v(gr) - v(xm.ar) - @m.xqm6r.msky130_fd_pr__nfet_01v8[vdsat])
  let mma = @m.xo.xc.xma.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xc.xma.msky130_fd_pr__nfet_01v8[vdsat]
  let mmac = @m.xo.xc.xmac.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xc.xmac.msky130_fd_pr__nfet_01v8[vdsat]
  let l_ma = 1000*min(mma, mmac)
  let r5a = (v(xm.a) - v(xm.b))/@m.xqm5.msky130_fd_pr__nfet_01v8[vdsat]
  let r5b = (v(xm.ar) - v(so))/@m.xqm5r.msky130_fd_pr__nfet_01v8[vdsat]
  let l_r5 = max(r5a, r5b)

  * worst over both phases
  let w = min($s_fold, l_fold)
  set s_fold = "$&w"
  let w = min($s_casc, l_casc)
  set s_casc = "$&w"
  let w = max($s_sw, l_sw)
  set s_sw = "$&w"
  let w = min($s_m6, l_m6)
  set s_m6 = "$&w"
  let w = min($s_m34, l_m34)
  set s_m34 = "$&w"
  let w = min($s_m12, l_m12)
  set s_m12 = "$&w"
  let w = min($s_rep, l_rep)
  set s_rep = "$&w"
  let w = min($s_ma, l_ma)
  set s_ma = "$&w"
  let w = max($s_r5, l_r5)
  set s_r5 = "$&w"
  let w = max($s_cur, l_cur)
  set s_cur = "$&w"
  if ph = 0
    let w = 1000*(v(xm.a) - v(xm.b))
    echo "v_ds5_mv = $&w"
    let w = 1000*v(el)
    echo "v_x_mv = $&w"
    let w = v(g)
    echo "v_g = $&w"
  end
  let ph = ph + 1
end
alter @vph[dc] = 0
alter @gsv[gain] = 1m

* The fold, cascode, switch and MA figures are read from the blocks' own
* devices. A copy off its branch current sits at another operating point, so
* the copies' figures are left out then and their rows fail as not measured.
* With mismatch every copy differs from its device, and the sample rows use
* only the blocks' own figures.
if $fail = 0
  echo "margin_fold_mv = $s_fold"
  echo "margin_cascode_mv = $s_casc"
  echo "switch_drop_mv = $s_sw"
  echo "margin_ma_mv = $s_ma"
  if $s_cur lt 1
    echo "margin_m6_mv = $s_m6"
    echo "margin_m34_mv = $s_m34"
    echo "margin_m12_mv = $s_m12"
    echo "margin_replica_mv = $s_rep"
    echo "m5_ratio = $s_r5"
  else
    echo "stack: no copy figures, a copy is off its branch current"
  end
else
  echo "margin_fold_mv = failed"
end
echo "copy_current_err_pct = $s_cur"

* Transfers into SO (shorted by 1 F) at 1 Hz in phase A, at the corner (pass 0),
* at 27 C, 1.8 V and 1.15 V common mode on the same process (pass 1), and there again with every
* AC source 1% larger (pass 2), a known +1% for the drift figures.
* xfer_fb, xfer_in: differential EL-ER and DL-DR currents, as the sum_mirror bench.
* eps_dl: loss at DR, from DR alone (DR, CR, GR, the replica composite, SO).
* eps_x: loss at X2, from ER alone (X2, M4, SO).
set pass = 0
repeat 3
  if $pass = 1
    option temp=27
    alter @vdd[dc] = 1.8
    alter @vcm[dc] = 1.15
  end
  if $pass = 2
    set amp = 1.01
  else
    set amp = 1
  end
  alter @iel[acmag] = 0.5*$amp
  alter @ier[acmag] = -0.5*$amp
  ac lin 1 1 1
  let w = -real(i(vam))
  set xfb$pass = "$&w"
  alter @iel[acmag] = 0
  alter @ier[acmag] = 0
  alter @idl[acmag] = 0.5*$amp
  alter @idr[acmag] = -0.5*$amp
  ac lin 1 1 1
  let w = real(i(vam))
  set xin$pass = "$&w"
  alter @idl[acmag] = 0
  alter @idr[acmag] = -1*$amp
  ac lin 1 1 1
  let w = real(i(vam))
  set tdr$pass = "$&w"
  alter @idr[acmag] = 0
  alter @ier[acmag] = 1*$amp
  ac lin 1 1 1
  let w = real(i(vam))
  set ter$pass = "$&w"
  alter @ier[acmag] = 0
  let w = $pass + 1
  set pass = "$&w"
end

* Losses in %, their difference and the drifts. The loop sets the gain by
* xfer_in/xfer_fb = (1 - eps_dl)/(1 - eps_x), about 1 + eps_x - eps_dl, so the
* single-sided losses are checked against the differential ratio.
let xfb0 = $xfb0
let xin0 = $xin0
let xfb1 = $xfb1
let xin1 = $xin1
let xfb2 = $xfb2
let eps_dl0 = 100*(1 - $tdr0)
let eps_x0 = 100*(1 - $ter0)
let eps_dl1 = 100*(1 - $tdr1)
let eps_x1 = 100*(1 - $ter1)
let ok = (xfb0 gt 0.5) & (xfb0 lt 1.5) & (xin0 gt 0.5) & (xin0 lt 1.5) & (xfb1 gt 0.5) & (xin1 gt 0.5) & (abs(eps_dl0) lt 50) & (abs(eps_x0) lt 50) & (abs(eps_dl1) lt 50) & (abs(eps_x1) lt 50)
if ok
  let eps_diff = eps_x0 - eps_dl0
  let eps_drift_pct = eps_diff - (eps_x1 - eps_dl1)
  let eps_check_pct = 100*((1 - eps_dl0/100)/(1 - eps_x0/100)/(xin0/xfb0) - 1)
  let xfer_fb_drift_pct = 100*(xfb0/xfb1 - 1)
  let xfer_in_drift_pct = 100*(xin0/xin1 - 1)
  let drift_check_pct = 100*(xfb2/xfb1 - 1)
  echo "eps_dl_pct = $&eps_dl0"
  echo "eps_x_pct = $&eps_x0"
  echo "eps_diff_pct = $&eps_diff"
  echo "eps_drift_pct = $&eps_drift_pct"
  echo "eps_check_pct = $&eps_check_pct"
  echo "xfer_fb_drift_pct = $&xfer_fb_drift_pct"
  echo "xfer_in_drift_pct = $&xfer_in_drift_pct"
  echo "drift_check_pct = $&drift_check_pct"
else
  echo "eps_drift_pct = failed"
  echo "xfer_fb_drift_pct = failed"
  echo "xfer_in_drift_pct = failed"
end
.endc
.end
