* stand-in for thasense in the orl_cm and orl_noreset benches' own tests: known common mode,
* integrator difference and residual
* parameters: cm0, cmc, cmh (V), sh (V/s), vd0, vdc (V), sd (V/s), tc (s, 0: steps), trun, t0, t1,
* t2 (s: RUN rises, the leakage step or the end of the ramp, the hold, the end of the hold),
* resid (V), gain, chop_ok, run_ok
.subckt orl_fake VDD VSS
* common mode: cm0 until t0, then cmc (an exponential of tc from cm0 if tc > 0), and from t1 a
* ramp of sh through cmh at the middle of the hold; the difference likewise
Bvcm vcm VSS v = 0.93
Bcm cm VSS v = time < t0 ? cm0 : (time < t1 ? (tc > 0 ? cmc + (cm0 - cmc)*exp(-(time - t0)/max(tc, 1p)) : cmc) : cmh + sh*(time - (t1 + t2)/2))
Bvd vd VSS v = time < t0 ? vd0 : (time < t1 ? vdc : vdc + sd*(time - t1))
Bv1 v1 VSS v = v(vcm) + v(cm) + 0.5*v(vd)
Bv2 v2 VSS v = v(vcm) + v(cm) - 0.5*v(vd)
.ends orl_fake

.subckt thasense VDD VSS INP INN VREF OUT IBIAS CLK RST_N CHOP_EN HOLD_PH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* RUN from trun (after the release or the ramp) until the hold at t1
Brun run VSS v = (time > trun && time < t1 && run_ok > 0.5) ? v(VDD) : 0
Bph ph VSS v = (v(run) > 0.5*v(VDD) && chop_ok > 0.5) ? v(CLK) : v(HOLD_PH)
Bb hb VSS v = v(HOLD_PH) > 0.5*v(VDD) ? -1 : 1
Bout outs VSS v = v(VREF) + gain*(v(INP) - v(INN) + (time < t1 ? 0 : resid*v(hb)))
Rout outs OUT 1
xorl VDD VSS orl_fake
.ends thasense
