* transconductors: degeneration x = gm*R/2 of gm_in and gm_fb at their operating points
.include circuit/gm_in.spice
.include circuit/gm_fb.spice

* supply, common mode, references
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
VRS rs 0 0.3
* bias units as in the bias block, fed from ideal bench sources
IBN vdd nbt 5u
XBN nbt nbt 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 pd=4.58 as=0.58 ps=4.58
IBP pbs 0 5u
XBP pbs pbs vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 pd=16.58 as=2.32 ps=16.58

* differential input: v(xp,xn) = 2*VD, swept by +/-1 mV
VD xp cm 0
EXN xn cm xp cm -1
EYP yp rs xp cm 1
EYN yn rs xp cm -1

* gm_in, drains held at the fold-node level through ammeters
VFD fd 0 {vdd-0.15}
VIP fd dxp 0
VIN fd dxn 0
Xgmin vdd 0 xp xn dxp dxn nbt nbc gm_in

* gm_fb, drains held at the summing-mirror fold-node level
VFS fs 0 0.2
VFP dyp fs 0
VFN dyn fs 0
Xgmfb vdd yp yn dyp dyn pbs pbt gm_fb

.control
set num_threads=1
save xp xn xgmin.s1 xgmin.s2 xgmfb.s1 xgmfb.s2 yp yn vip#branch vin#branch vfp#branch vfn#branch
dc VD -1m 1m 0.5m
* gm_in: drain currents, gate-source voltages, voltage across R1
let i1 = i(vip)
let i2 = i(vin)
let vgs1 = v(xp) - v(xgmin.s1)
let vgs2 = v(xn) - v(xgmin.s2)
let vr1 = v(xgmin.s1) - v(xgmin.s2)
let id1 = i1 - i2
* gm_fb: currents out of the PMOS drains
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
  print gmr_in gmr_fb gmr_ratio gm_in_us gm_fb_us r1_kohm r2_kohm
end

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
.endc
.end
