* thasense top level
.subckt thasense VDD VSS INP INN VREF OUT IBIAS CLK RST_N CHOP_EN HOLD_PH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* chopper control and drive
xctrl VDD VSS CLK RST_N CHOP_EN HOLD_PH PH RUN chop_ctrl
xdrv VDD VSS PH PA PAB PB PBB OA OAB OB OBB chop_drv

* bias
xbias VDD VSS IBIAS NBT NBC PBS PBT PBC PBO NBR bias

* input chopper and transconductor
xchin VDD VSS INP INN XP XN PA PAB PB PBB chop_in
xgmin VDD VSS XP XN DR DL NBT NBC gm_in

* feedback divider, chopper and transconductor
xdiv VDD VSS OUT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 FB VREFS fb_div
xchfb VDD VSS FB VREFS YP YN PA PAB PB PBB chop_fb
xgmfb VDD YP YN EL ER PBS PBT gm_fb

* summing stage
xsrc VDD DL DR G GR PBS PBC OA OAB OB OBB sum_src
xmir VDD VSS G GR SO EL ER OA OAB OB OBB sum_mirror

* output stage
xout VDD VSS SO OUT PBO out_stage

* offset-reduction loop
xorl VDD VSS OUT DL DR PA PAB PB PBB RUN RST_N NBR orl
.ends thasense
