* stand-in for thasense in the orl bench's own test: sources with a known residual, correction and settling
* parameters: resid (V), raw (V), unchopped (V), gain, tau (s), chop_ok (0 or 1), run_ok (0 or 1),
* reset_max (V, the highest output in reset)
.subckt orl_fake VDD VSS
* integrator difference: exponential from 0 while RUN is high, frozen after
Bv1 v1 VSS v = 0.9 + 0.5*vd_of_t(min(time, 29.5u))
Bv2 v2 VSS v = 0.9 - 0.5*vd_of_t(min(time, 29.5u))
.ends orl_fake
.func vd_of_t(t) = t < 7.5u ? 0 : -10*(raw - resid)*(1 - exp(-(t - 7.5u)/tau))/(1 - exp(-22u/tau))

.subckt thasense VDD VSS INP INN VREF OUT IBIAS CLK RST_N CHOP_EN HOLD_PH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Brun run VSS v = (time > 7.5u && time < 29.5u) ? run_ok*v(VDD) : v(VDD)*(1 - run_ok)
Bph ph VSS v = (time > 7.5u && time < 29.5u && chop_ok > 0.5) ? v(CLK) : v(HOLD_PH)
* held outputs: loop cleared before 6 us, held in phase A or phase B after 29.5 us, clipped as the output stage
Bb hb VSS v = v(HOLD_PH) > 0.5*v(VDD) ? -1 : 1
Bout outs VSS v = max(0.08, min(time < 6u ? reset_max : 1.75, v(VREF) + gain*(v(INP) - v(INN) + unchopped + (time < 6u ? raw*v(hb) : (time < 29.5u ? 0 : resid*v(hb))))))
Rout outs OUT 1
xorl VDD VSS orl_fake
.ends thasense
