* stand-in for thasense in the orl_stop bench's own test: known gains and hold and resume delays
* parameters: ga, gb (held gains in phase A and B), el, eh (relative gain errors with the clock
* stopped low and high), hd, rd (hold and resume delays, s), chop_ok, run_ok, hold_ok (0 or 1)
.subckt orl_fake VDD VSS RUN STOPW
* RUNE: RUN, low from hd after the last PH edge before each stop until rd after the first edge after it
Brune rune VSS v = v(STOPW) > 0.5 ? v(RUN)*(1 - hold_ok) : v(RUN)
.ends orl_fake

.subckt thasense VDD VSS INP INN VREF OUT IBIAS CLK RST_N CHOP_EN HOLD_PH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
* RUN from the commit after reset until the commit after CHOP_EN falls; run_ok = 0 drops it in the stops
Brun run VSS v = (time > 4.5u && time < 58.5u && (run_ok > 0.5 || !((time > 25u && time < 35u) || (time > 43u && time < 52u)))) ? v(VDD) : 0
Bph ph VSS v = (v(run) > 0.5*v(VDD) && chop_ok > 0.5) ? v(CLK) : v(HOLD_PH)
* stopped: RUN high and RUNE low
* the two stop windows, from hd after the stop to rd after the restart; a source, so
* that its edges are breakpoints and the bench reads the delays to well under a step
Vstopw stopw VSS pwl(0 0 {24.5u + hd} 0 {24.5u + hd + 1p} 1 {36u + rd} 1 {36u + rd + 1p} 0
+ {42u + hd} 0 {42u + hd + 1p} 1 {53.5u + rd} 1 {53.5u + rd + 1p} 0)
Bst st VSS v = (v(run) > 0.5*v(VDD) && hold_ok > 0.5 && v(stopw) > 0.5) ? 1 : 0
Bout outs VSS v = v(VREF) + 0.01 + (v(ph) > 0.5*v(VDD) ? gb*(1 + eh*v(st)) : ga*(1 + el*v(st)))*(v(INP) - v(INN))
Rout outs OUT 1
xorl VDD VSS run stopw orl_fake
.ends thasense
