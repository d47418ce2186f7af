* transconductors: degeneration, supply and common-mode tracking and stack margins of gm_in and gm_fb
.include circuit/gm_in.spice
.include circuit/gm_fb.spice
.include circuit/bias.spice

* supply, bias, common mode, feedback reference
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
XB vdd 0 ibias nbt nbc pbs pbt pbc pbo nbr bias
VCM cm 0 {vcm}
VRS rs 0 0.3

* differential input: v(xp,xn) = 2*VD, v(yp,yn) = 2*VD
VD xp cm 0 ac 0.5
EXN xn cm xp cm -1
EYP yp rs xp cm 1
EYN yn rs xp cm -1

* gm_in, drains held at the fold-node level (DL, DR) through ammeters
VFD vdd fd 0.27
VIP fd dxp 0
VIN fd dxn 0
Xgmin vdd 0 xp xn dxp dxn nbt nbc gm_in

* gm_fb, drains held at the summing-mirror fold-node level (X1, X2)
VFS fs 0 0.25
VFP dyp fs 0
VFN dyn fs 0
Xgmfb vdd yp yn dyp dyn pbs pbt gm_fb

* Stack margins from node voltages: bench copies of the pair, tail cascode and
* tail unit (sizes as in gm_in and gm_fb) see the terminal voltages of gm_in's XN
* side and gm_fb's YP side, the sides nearest their rails at full scale, so the
* figures survive extraction of the blocks. Each copy's current must match the
* branch current that the ammeters and the R copies give.
BNT2 nt2 0 V=v(xgmin.t2)
BNS2 ns2 0 V=v(xgmin.s2)
BNG2 ng2 0 V=v(xgmin.gc2)
XQNB nt2 nbt 0 0 sky130_fd_pr__nfet_01v8 W=240 L=4 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
XQNC ns2 ng2 nt2 0 sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
BND2 nd2 0 V=v(dxn)
XQNP nd2 xn ns2 ns2 sky130_fd_pr__nfet_01v8 W=48 L=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
BPT1 pt1 0 V=v(xgmfb.t1)
BPS1 ps1 0 V=v(xgmfb.s1)
XQPB pt1 pbs vdd vdd sky130_fd_pr__pfet_01v8 W=312 L=8 nf=8 ad=45.24 as=56.55 pd=314.3 ps=392.9
XQPC ps1 pbt pt1 vdd sky130_fd_pr__pfet_01v8 W=192 L=0.5 nf=8 ad=27.84 as=34.8 pd=194.3 ps=242.9
BPD1 pd1 0 V=v(dyp)
XQPP pd1 yp ps1 ps1 sky130_fd_pr__pfet_01v8 W=480 L=0.35 nf=24 ad=69.6 as=75.4 pd=486.96 ps=527.54

* R1 and R2 alone, from node voltages: bench copies of the unit strings across
* each pair's sources. The tails' conductance then stays in Gm and out of R.
BRA1 ra1 0 V=v(xgmin.s1)
BRB1 rb1 0 V=v(xgmin.s2)
VRM1 ra1 rc1 0
XRC11 rc1 rc12 0 sky130_fd_pr__res_high_po_0p69 l=12.7
XRC12 rc12 rc13 0 sky130_fd_pr__res_high_po_0p69 l=12.7
XRC13 rc13 rc14 0 sky130_fd_pr__res_high_po_0p69 l=12.7
XRC14 rc14 rc15 0 sky130_fd_pr__res_high_po_0p69 l=12.7
XRC15 rc15 rc16 0 sky130_fd_pr__res_high_po_0p69 l=12.7
XRC16 rc16 rc17 0 sky130_fd_pr__res_high_po_0p69 l=12.7
XRC17 rc17 rc18 0 sky130_fd_pr__res_high_po_0p69 l=12.7
XRC18 rc18 rb1 0 sky130_fd_pr__res_high_po_0p69 l=12.7
BRA2 ra2 0 V=v(xgmfb.s1)
BRB2 rb2 0 V=v(xgmfb.s2)
VRM2 ra2 rc2 0
XRC21 rc2 rc22 vdd sky130_fd_pr__res_high_po_0p69 l=12.7
XRC22 rc22 rc23 vdd sky130_fd_pr__res_high_po_0p69 l=12.7
XRC23 rc23 rc24 vdd sky130_fd_pr__res_high_po_0p69 l=12.7
XRC24 rc24 rc25 vdd sky130_fd_pr__res_high_po_0p69 l=12.7
XRC25 rc25 rc26 vdd sky130_fd_pr__res_high_po_0p69 l=12.7
XRC26 rc26 rc27 vdd sky130_fd_pr__res_high_po_0p69 l=12.7
XRC27 rc27 rc28 vdd sky130_fd_pr__res_high_po_0p69 l=12.7
XRC28 rc28 rb2 vdd sky130_fd_pr__res_high_po_0p69 l=12.7

.control
set num_threads=1
save vdd cm ibias xp xn yp yn dxn dyp xgmin.s1 xgmin.s2 xgmin.t2 xgmin.gc2 xgmfb.s1 xgmfb.s2 xgmfb.t1 vip#branch vin#branch vfp#branch vfn#branch vrm1#branch vrm2#branch
op
let vdd_corner = v(vdd)
let vcm_corner = v(cm)
set vdd_corner = "$&vdd_corner"
set vcm_corner = "$&vcm_corner"
let v_ibias = v(ibias)
echo "v_ibias = $&v_ibias"

* degeneration of each pair at the corner: gm from V_GS, R from the voltage across it
dc VD -1m 1m 0.5m
let i1 = i(vip)
let i2 = i(vin)
let vgs1 = v(xp) - v(xgmin.s1)
let vgs2 = v(xn) - v(xgmin.s2)
let vr1 = v(xgmin.s1) - v(xgmin.s2)
let id1 = i1 - i2
let i3 = i(vfp)
let i4 = i(vfn)
let vsg3 = v(xgmfb.s1) - v(yp)
let vsg4 = v(xgmfb.s2) - v(yn)
let vr2 = v(xgmfb.s1) - v(xgmfb.s2)
let id2 = i3 - i4
let vid = v(xp) - v(xn)
* two operating points, VD = -/+0.5 mV (vid = -/+1 mV)
let i1_lo = 1e99
meas dc i1_lo find i1 at=-0.5m
let i1_hi = 1e99
meas dc i1_hi find i1 at=0.5m
let i2_lo = 1e99
meas dc i2_lo find i2 at=-0.5m
let i2_hi = 1e99
meas dc i2_hi find i2 at=0.5m
let vgs1_lo = 1e99
meas dc vgs1_lo find vgs1 at=-0.5m
let vgs1_hi = 1e99
meas dc vgs1_hi find vgs1 at=0.5m
let vgs2_lo = 1e99
meas dc vgs2_lo find vgs2 at=-0.5m
let vgs2_hi = 1e99
meas dc vgs2_hi find vgs2 at=0.5m
let vr1_lo = 1e99
meas dc vr1_lo find vr1 at=-0.5m
let vr1_hi = 1e99
meas dc vr1_hi find vr1 at=0.5m
let id1_lo = 1e99
meas dc id1_lo find id1 at=-0.5m
let id1_hi = 1e99
meas dc id1_hi find id1 at=0.5m
let i3_lo = 1e99
meas dc i3_lo find i3 at=-0.5m
let i3_hi = 1e99
meas dc i3_hi find i3 at=0.5m
let i4_lo = 1e99
meas dc i4_lo find i4 at=-0.5m
let i4_hi = 1e99
meas dc i4_hi find i4 at=0.5m
let vsg3_lo = 1e99
meas dc vsg3_lo find vsg3 at=-0.5m
let vsg3_hi = 1e99
meas dc vsg3_hi find vsg3 at=0.5m
let vsg4_lo = 1e99
meas dc vsg4_lo find vsg4 at=-0.5m
let vsg4_hi = 1e99
meas dc vsg4_hi find vsg4 at=0.5m
let vr2_lo = 1e99
meas dc vr2_lo find vr2 at=-0.5m
let vr2_hi = 1e99
meas dc vr2_hi find vr2 at=0.5m
let id2_lo = 1e99
meas dc id2_lo find id2 at=-0.5m
let id2_hi = 1e99
meas dc id2_hi find id2 at=0.5m
let vid_lo = 1e99
meas dc vid_lo find vid at=-0.5m
let vid_hi = 1e99
meas dc vid_hi find vid at=0.5m
let bad = (i1_lo gt 1e98) | (i1_hi gt 1e98) | (i2_lo gt 1e98) | (i2_hi gt 1e98) | (vgs1_lo gt 1e98) | (vgs1_hi gt 1e98) | (vgs2_lo gt 1e98) | (vgs2_hi gt 1e98) | (vr1_lo gt 1e98) | (vr1_hi gt 1e98) | (id1_lo gt 1e98) | (id1_hi gt 1e98) | (i3_lo gt 1e98) | (i3_hi gt 1e98) | (i4_lo gt 1e98) | (i4_hi gt 1e98) | (vsg3_lo gt 1e98) | (vsg3_hi gt 1e98) | (vsg4_lo gt 1e98) | (vsg4_hi gt 1e98) | (vr2_lo gt 1e98) | (vr2_hi gt 1e98) | (id2_lo gt 1e98) | (id2_hi gt 1e98) | (vid_lo gt 1e98) | (vid_hi gt 1e98)
if bad
  echo transconductors: a measurement failed
else
  let gm1 = (i1_hi - i1_lo) / (vgs1_hi - vgs1_lo)
  let gm2 = (i2_hi - i2_lo) / (vgs2_hi - vgs2_lo)
  let r1 = (vr1_hi - vr1_lo) / ((id1_hi - id1_lo) / 2)
  let gm3 = (i3_hi - i3_lo) / (vsg3_hi - vsg3_lo)
  let gm4 = (i4_hi - i4_lo) / (vsg4_hi - vsg4_lo)
  let r2 = (vr2_hi - vr2_lo) / ((id2_lo - id2_hi) / 2)
  let gmr_in = (gm1 + gm2) / 2 * r1 / 2
  let gmr_fb = (gm3 + gm4) / 2 * r2 / 2
  let gmr_ratio = gmr_in / gmr_fb
  let gm_in_us = (id1_hi - id1_lo) / (vid_hi - vid_lo) * 1e6
  let gm_fb_us = (id2_lo - id2_hi) / (vid_hi - vid_lo) * 1e6
  let r1_kohm = r1 / 1e3
  let r2_kohm = r2 / 1e3
  let i_in_ua = (i1_lo + i2_lo) / 2 * 1e6
  let i_fb_ua = (i3_lo + i4_lo) / 2 * 1e6
  print gmr_in gmr_fb gmr_ratio gm_in_us gm_fb_us r1_kohm r2_kohm i_in_ua i_fb_ua
  set r1_corner = "&r1"
  set r2_corner = "&r2"
end

* x1, x2 with the tails, at 1.62, 1.8 and 1.98 V (corner common mode)
* The differential current is (2/R)*x/(1+x)*v, so x = a/(1 - a) with a = Gm*R/2
* and R the string alone. The tails' g_t*R/2 is part of a; a 1% change of Gm
* shows as (1 + x)% of x.
set x_ok = 1
set k = 0
foreach supply 1.62 1.8 1.98
  alter @VDD[dc] = $supply
  dc VD -0.5m 0.5m 1m
  let gmx1 = ((i(vip)[1] - i(vin)[1]) - (i(vip)[0] - i(vin)[0])) / ((v(xp)[1] - v(xn)[1]) - (v(xp)[0] - v(xn)[0]))
  let gmx2 = ((i(vfp)[0] - i(vfn)[0]) - (i(vfp)[1] - i(vfn)[1])) / ((v(xp)[1] - v(xn)[1]) - (v(xp)[0] - v(xn)[0]))
  let vdd_seen = v(vdd)[0]
  let r1x = ((v(xgmin.s1)[1] - v(xgmin.s2)[1]) - (v(xgmin.s1)[0] - v(xgmin.s2)[0])) / (i(vrm1)[1] - i(vrm1)[0])
  let r2x = ((v(xgmfb.s1)[1] - v(xgmfb.s2)[1]) - (v(xgmfb.s1)[0] - v(xgmfb.s2)[0])) / (i(vrm2)[1] - i(vrm2)[0])
  let a1 = gmx1 * r1x / 2
  let a2 = gmx2 * r2x / 2
  let ok = (abs(vdd_seen - $supply) lt 1m) & (a1 gt 0) & (a1 lt 1) & (a2 gt 0) & (a2 lt 1)
  if ok
    let x1 = a1 / (1 - a1)
    let x2 = a2 / (1 - a2)
    let xr = x1 / x2
    let ar = a1 / a2
  else
    set x_ok = 0
    let x1 = 0
    let x2 = 0
    let xr = 0
    let ar = 0
  end
  if $k = 0
    set x1_lo = "$&x1"
    set x2_lo = "$&x2"
    set xr_lo = "$&xr"
    set ar_lo = "$&ar"
  end
  if $k = 1
    set x1_mid = "$&x1"
    set x2_mid = "$&x2"
    set xr_mid = "$&xr"
    set ar_mid = "$&ar"
  end
  if $k = 2
    set x1_hi = "$&x1"
    set x2_hi = "$&x2"
    set xr_hi = "$&xr"
    set ar_hi = "$&ar"
  end
  let kk = $k + 1
  set k = "$&kk"
end
alter @VDD[dc] = $vdd_corner
if $x_ok = 1
  echo "x1_1v62 = $x1_lo"
  echo "x2_1v62 = $x2_lo"
  echo "x_ratio_1v62 = $xr_lo"
  echo "x1_1v8 = $x1_mid"
  echo "x2_1v8 = $x2_mid"
  echo "x_ratio_1v8 = $xr_mid"
  echo "x1_1v98 = $x1_hi"
  echo "x2_1v98 = $x2_hi"
  echo "x_ratio_1v98 = $xr_hi"
  let drift_lo = ($xr_lo / $xr_mid - 1) * 100
  let drift_hi = ($xr_hi / $xr_mid - 1) * 100
  echo "x_ratio_drift_1v62_pct = $&drift_lo"
  echo "x_ratio_drift_1v98_pct = $&drift_hi"
  set xr_corner = "$xr_mid"
  set ar_corner = "$ar_mid"
  if abs($vdd_corner - 1.62) lt 1m
    set xr_corner = "$xr_lo"
    set ar_corner = "$ar_lo"
  end
  if abs($vdd_corner - 1.98) lt 1m
    set xr_corner = "$xr_hi"
    set ar_corner = "$ar_hi"
  end
else
  echo "x_ratio_drift_1v62_pct = failed"
  echo "x_ratio_drift_1v98_pct = failed"
end

* gm_in stack at 1.0 V common mode and full scale: XN at the lowest pin, 0.975 V
alter VCM dc=1.0
alter VD dc=25m
op
let cm_seen = (v(xp) + v(xn)) / 2
let i_pair = i(vin)
let i_tail = i(vin) + i(vrm1)
let id_b = @m.xqnb.msky130_fd_pr__nfet_01v8[id]
let id_c = @m.xqnc.msky130_fd_pr__nfet_01v8[id]
let id_p = @m.xqnp.msky130_fd_pr__nfet_01v8[id]
let copies_ok = (abs(id_b / i_tail - 1) lt 0.01) & (abs(id_c / i_tail - 1) lt 0.01) & (abs(id_p / i_pair - 1) lt 0.01)
if (abs(cm_seen - 1.0) lt 1m) & (i_pair gt 1u) & copies_ok
  let gm_in_tail_vds = v(xgmin.s2)
  let gm_in_margin_bottom_mv = (v(xgmin.t2) - @m.xqnb.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let gm_in_margin_cascode_mv = (v(xgmin.s2) - v(xgmin.t2) - @m.xqnc.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  let gm_in_margin_pair_mv = (v(dxn) - v(xgmin.s2) - @m.xqnp.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  print gm_in_tail_vds gm_in_margin_bottom_mv gm_in_margin_cascode_mv gm_in_margin_pair_mv
else
  echo "gm_in_tail_vds = failed"
  echo "gm_in_margin_bottom_mv = failed"
  echo "gm_in_margin_cascode_mv = failed"
  echo "gm_in_margin_pair_mv = failed"
end

* gm_fb stack with FB at full scale (0.35 V, OUT 1.3 V) and at the bottom
* (0.295 V, OUT 0.2 V), VREFS 0.30 V. The source node is given at full scale;
* each margin is the smaller of the two.
alter VCM dc=$vcm_corner
set fb_ok = 1
set k = 0
foreach rs_level 0.325 0.3
  if $k = 0
    alter VD dc=25m
  else
    alter VD dc=-5m
  end
  alter VRS dc=$rs_level
  op
  let fb_want = 0.35
  if $k = 1
    let fb_want = 0.295
  end
  let i_pair = i(vfp)
  let i_tail = i(vfp) + i(vrm2)
  let id_b = @m.xqpb.msky130_fd_pr__pfet_01v8[id]
  let id_c = @m.xqpc.msky130_fd_pr__pfet_01v8[id]
  let id_p = @m.xqpp.msky130_fd_pr__pfet_01v8[id]
  let copies_ok = (abs(id_b / i_tail - 1) lt 0.01) & (abs(id_c / i_tail - 1) lt 0.01) & (abs(id_p / i_pair - 1) lt 0.01)
  let fb_seen_ok = (abs(v(yp) - fb_want) lt 1m) & (i_pair gt 1u) & copies_ok
  if fb_seen_ok
    let mb = (v(vdd) - v(xgmfb.t1) - abs(@m.xqpb.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
    let mc = (v(xgmfb.t1) - v(xgmfb.s1) - abs(@m.xqpc.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
    let mp = (v(xgmfb.s1) - v(dyp) - abs(@m.xqpp.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
    if $k = 0
      let source = v(xgmfb.s1)
      set gm_fb_source = "$&source"
      set mb_min = "$&mb"
      set mc_min = "$&mc"
      set mp_min = "$&mp"
    else
      let mb_min = min(mb, $mb_min)
      let mc_min = min(mc, $mc_min)
      let mp_min = min(mp, $mp_min)
      set mb_min = "$&mb_min"
      set mc_min = "$&mc_min"
      set mp_min = "$&mp_min"
    end
  else
    set fb_ok = 0
  end
  let kk = $k + 1
  set k = "$&kk"
end
if $fb_ok = 1
  echo "gm_fb_source = $gm_fb_source"
  echo "gm_fb_margin_bottom_mv = $mb_min"
  echo "gm_fb_margin_cascode_mv = $mc_min"
  echo "gm_fb_margin_pair_mv = $mp_min"
else
  echo "gm_fb_source = failed"
  echo "gm_fb_margin_bottom_mv = failed"
  echo "gm_fb_margin_cascode_mv = failed"
  echo "gm_fb_margin_pair_mv = failed"
end
alter VRS dc=0.3
alter VD dc=0

* chopped-path lead of each transconductor: Gm(f) = Gm0*(1 + j*2*pi*f*tau) at 1 MHz
ac lin 1 1e6 1e6
let gin = (i(vip) - i(vin)) / (v(xp) - v(xn))
let gfb = -(i(vfp) - i(vfn)) / (v(xp) - v(xn))
let tau_in_ns = imag(gin) / real(gin) / (2*pi*1e6) * 1e9
let tau_fb_ns = imag(gfb) / real(gfb) / (2*pi*1e6) * 1e9
print tau_in_ns tau_fb_ns

* common-mode sensitivity of gm_in over the input range, 1.0 to 1.3 V
* each sweep must show its own common mode, or the figure is not given
alter VCM dc=1.0
dc VD -0.5m 0.5m 1m
let id_cm = i(vip) - i(vin)
let gm_cm = (id_cm[1] - id_cm[0]) / 2m
let cm_seen = 0
let cm_seen = (v(xp)[0] + v(xn)[0])/2
let cm_lo_ok = abs(cm_seen - 1.0) lt 1m
set cm_lo_ok = "$&cm_lo_ok"
set gm_in_low = "$&gm_cm"
alter VCM dc=1.3
dc VD -0.5m 0.5m 1m
let id_cm = i(vip) - i(vin)
let gm_cm = (id_cm[1] - id_cm[0]) / 2m
let cm_seen = 0
let cm_seen = (v(xp)[0] + v(xn)[0])/2
let cm_hi_ok = abs(cm_seen - 1.3) lt 1m
if ($cm_lo_ok = 1) & (cm_hi_ok = 1)
  let gm_in_cm_pct = ($gm_in_low / gm_cm - 1) * 100
  echo "gm_in_cm_pct = $&gm_in_cm_pct"
else
  echo "gm_in_cm_pct = failed"
end
* x1/x2 at the trim point (27 C, 1.8 V, 1.15 V) on this corner's process, and its
* drift to the corner's own temperature, supply and common mode (last: it moves the temperature)
option temp=27
alter VCM dc=1.15
alter @VDD[dc] = 1.8
dc VD -0.5m 0.5m 1m
let gmx1 = ((i(vip)[1] - i(vin)[1]) - (i(vip)[0] - i(vin)[0])) / ((v(xp)[1] - v(xn)[1]) - (v(xp)[0] - v(xn)[0]))
let gmx2 = ((i(vfp)[0] - i(vfn)[0]) - (i(vfp)[1] - i(vfn)[1])) / ((v(xp)[1] - v(xn)[1]) - (v(xp)[0] - v(xn)[0]))
let r1x = ((v(xgmin.s1)[1] - v(xgmin.s2)[1]) - (v(xgmin.s1)[0] - v(xgmin.s2)[0])) / (i(vrm1)[1] - i(vrm1)[0])
let r2x = ((v(xgmfb.s1)[1] - v(xgmfb.s2)[1]) - (v(xgmfb.s1)[0] - v(xgmfb.s2)[0])) / (i(vrm2)[1] - i(vrm2)[0])
let a1 = gmx1 * r1x / 2
let a2 = gmx2 * r2x / 2
let ok = (abs(v(vdd)[0] - 1.8) lt 1m) & (abs((v(xp)[0] + v(xn)[0]) / 2 - 1.15) lt 1m) & (a1 gt 0) & (a1 lt 1) & (a2 gt 0) & (a2 lt 1)
if ok & ($x_ok = 1)
  let x_ratio_trim = a1 / (1 - a1) / (a2 / (1 - a2))
  let x_ratio_drift_trim_pct = ($xr_corner / x_ratio_trim - 1) * 100
  let gain_drift_trim_pct = ($ar_corner / (a1 / a2) - 1) * 100
  let x1_trim = a1 / (1 - a1)
  let x2_trim = a2 / (1 - a2)
  print x1_trim x2_trim x_ratio_trim x_ratio_drift_trim_pct gain_drift_trim_pct
else
  echo "x_ratio_drift_trim_pct = failed"
  echo "gain_drift_trim_pct = failed"
end
.endc
.end
