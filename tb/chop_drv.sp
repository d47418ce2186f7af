* chop_drv bench: non-overlap gap, edge skews, duty match and supply current at 1 MHz
.include circuit/chop_drv.spice

* supply {vdd} is set by signoff (or the run copy)
VDD VDD 0 {vdd}
VSS VSS 0 0
* PH from a kit buffer, as chop_ctrl's mux cell drives it
VCK CKS 0 PULSE(0 {vdd} 0.5u 0.7n 0.7n 499.3n 1u)
RCK CKS CKR 50
XPH CKR VSS VSS VDD VDD PH sky130_fd_sc_hd__buf_1

XDUT VDD VSS PH PA PAB PB PBB OA OAB OB OBB chop_drv
* chopper switch gates as MIM loads: 0.3 pF on PA/PB, 0.6 pF on PAB/PBB
XCPA PA VSS sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCPB PB VSS sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XCPAB PAB VSS sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2
XCPBB PBB VSS sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2
* output-chopper switch gates: 0.04 pF on OA/OB (bottom NMOS), 0.08 pF on OAB/OBB (top PMOS)
XCOA OA VSS sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCOB OB VSS sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCOAB OAB VSS sky130_fd_pr__cap_mim_m3_1 W=6.25 L=6.25
XCOBB OBB VSS sky130_fd_pr__cap_mim_m3_1 W=6.25 L=6.25

.control
set num_threads=1
save v(VDD) v(PH) v(PA) v(PAB) v(PB) v(PBB) v(OA) v(OAB) v(OB) v(OBB) i(VDD)
tran 20p 4.2u 0 50p
let vh = 0.5*v(VDD)[0]
let vlo = 0.1*v(VDD)[0]
let vhi = 0.9*v(VDD)[0]
let fails = 0
* PH rises at 2.5 us (A -> B) and falls at 3.0 us (B -> A); 3rd cycle
let sent = -1e30
let t_pa_f = sent
let t_pab_r = sent
let t_pb_r = sent
let t_pbb_f = sent
let t_pb_f = sent
let t_pbb_r = sent
let t_pa_r = sent
let t_pab_f = sent
let t_pa_f2 = sent
let t_pb_r2 = sent
let t_pab_r2 = sent
let t_pbb_f2 = sent
let tr_pa = sent
let tr_pab = sent
let tf_pa = sent
let tf_pab = sent
let ivdd = sent
let t_oa_f = sent
let t_oab_r = sent
let t_ob_r = sent
let t_obb_f = sent
let t_ob_f = sent
let t_obb_r = sent
let t_oa_r = sent
let t_oab_f = sent
let t_oa_f2 = sent
let t_oab_r2 = sent
meas tran t_pa_f when v(PA)=vh fall=3
meas tran t_pab_r when v(PAB)=vh rise=3
meas tran t_pb_r when v(PB)=vh rise=3
meas tran t_pbb_f when v(PBB)=vh fall=3
meas tran t_pb_f when v(PB)=vh fall=3
meas tran t_pbb_r when v(PBB)=vh rise=3
meas tran t_pa_r when v(PA)=vh rise=3
meas tran t_pab_f when v(PAB)=vh fall=3
meas tran t_pa_f2 when v(PA)=vh fall=4
meas tran t_pb_r2 when v(PB)=vh rise=4
meas tran t_pab_r2 when v(PAB)=vh rise=4
meas tran t_pbb_f2 when v(PBB)=vh fall=4
meas tran tr_pa trig v(PA) val=vlo rise=3 targ v(PA) val=vhi rise=3
meas tran tr_pab trig v(PAB) val=vlo rise=3 targ v(PAB) val=vhi rise=3
meas tran tf_pa trig v(PA) val=vhi fall=3 targ v(PA) val=vlo fall=3
meas tran tf_pab trig v(PAB) val=vhi fall=3 targ v(PAB) val=vlo fall=3
meas tran ivdd avg i(VDD) from=2u to=4u
meas tran t_oa_f when v(OA)=vh fall=3
meas tran t_oab_r when v(OAB)=vh rise=3
meas tran t_ob_r when v(OB)=vh rise=3
meas tran t_obb_f when v(OBB)=vh fall=3
meas tran t_ob_f when v(OB)=vh fall=3
meas tran t_obb_r when v(OBB)=vh rise=3
meas tran t_oa_r when v(OA)=vh rise=3
meas tran t_oab_f when v(OAB)=vh fall=3
meas tran t_oa_f2 when v(OA)=vh fall=4
meas tran t_oab_r2 when v(OAB)=vh rise=4
foreach m t_pa_f t_pab_r t_pb_r t_pbb_f t_pb_f t_pbb_r t_pa_r t_pab_f t_pa_f2 t_pb_r2 t_pab_r2 t_pbb_f2 tr_pa tr_pab tf_pa tf_pab ivdd t_oa_f t_oab_r t_ob_r t_obb_f t_ob_f t_obb_r t_oa_r t_oab_f t_oa_f2 t_oab_r2
  if $m = sent
    echo measure $m failed
    let fails = fails + 1
  end
end
if fails = 0
  * non-overlap, NMOS side (PA/PB) and PMOS side (PAB/PBB), both edges
  let gap_ab_ns = (t_pb_r - t_pa_f)*1e9
  let gap_ba_ns = (t_pa_r - t_pb_f)*1e9
  let gapp_ab_ns = (t_pbb_f - t_pab_r)*1e9
  let gapp_ba_ns = (t_pab_f - t_pbb_r)*1e9
  * true/complement skew of each pair, both edges
  let skew_a_off_ns = (t_pab_r - t_pa_f)*1e9
  let skew_a_on_ns = (t_pab_f - t_pa_r)*1e9
  let skew_b_on_ns = (t_pbb_f - t_pb_r)*1e9
  let skew_b_off_ns = (t_pbb_r - t_pb_f)*1e9
  * conduction times of phase A and B, NMOS and PMOS gates
  let t_a_ns = (t_pa_f2 - t_pa_r)*1e9
  let t_b_ns = (t_pb_f - t_pb_r)*1e9
  let t_ap_ns = (t_pab_r2 - t_pab_f)*1e9
  let t_bp_ns = (t_pbb_r - t_pbb_f)*1e9
  * duty error of the chopper: (tA - tB)/(2T), T = 1 us
  let duty_err_pct = (t_a_ns - t_b_ns)/2000*100
  let duty_err_p_pct = (t_ap_ns - t_bp_ns)/2000*100
  let tr_pa_ns = tr_pa*1e9
  let tf_pa_ns = tf_pa*1e9
  let tr_pab_ns = tr_pab*1e9
  let tf_pab_ns = tf_pab*1e9
  let idd_ua = -ivdd*1e6
  print gap_ab_ns gap_ba_ns gapp_ab_ns gapp_ba_ns
  print skew_a_off_ns skew_a_on_ns skew_b_on_ns skew_b_off_ns
  print t_a_ns t_b_ns duty_err_pct t_ap_ns t_bp_ns duty_err_p_pct
  print tr_pa_ns tf_pa_ns tr_pab_ns tf_pab_ns idd_ua
  * output-chopper drives: gap of each half (NMOS gates OA/OB, PMOS gates OAB/OBB)
  let ogap_ab_ns = (t_ob_r - t_oa_f)*1e9
  let ogap_ba_ns = (t_oa_r - t_ob_f)*1e9
  let ogapp_ab_ns = (t_obb_f - t_oab_r)*1e9
  let ogapp_ba_ns = (t_oab_f - t_obb_r)*1e9
  * centre of each output transition against the centre of the PA/PB gap
  let ocentre_ab_ns = ((t_oa_f + t_ob_r) - (t_pa_f + t_pb_r))/2*1e9
  let ocentre_ba_ns = ((t_ob_f + t_oa_r) - (t_pb_f + t_pa_r))/2*1e9
  let ocentrep_ab_ns = ((t_oab_r + t_obb_f) - (t_pa_f + t_pb_r))/2*1e9
  let ocentrep_ba_ns = ((t_obb_r + t_oab_f) - (t_pb_f + t_pa_r))/2*1e9
  * duty error of the output chopper, both gate sets
  let oduty_err_pct = ((t_oa_f2 - t_oa_r) - (t_ob_f - t_ob_r))/2000*1e9*100
  let oduty_err_p_pct = ((t_obb_r - t_obb_f) - (t_oab_r2 - t_oab_f))/2000*1e9*100
  print ogap_ab_ns ogap_ba_ns ogapp_ab_ns ogapp_ba_ns
  print ocentre_ab_ns ocentre_ba_ns ocentrep_ab_ns ocentrep_ba_ns
  print oduty_err_pct oduty_err_p_pct
else
  echo chop_drv bench: $&fails measures failed
end
.endc
.end
