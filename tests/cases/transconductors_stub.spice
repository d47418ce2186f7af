* Stand-ins with known answers for the transconductors bench: ideal pairs whose
* gm moves by k per volt of VDD and kt per kelvin from 27 C, kit resistor strings,
* ideal tails with an optional conductance, bias lines from ideal sources.
.param gin=600u kin=0.1 ktin=-1m gfb=500u kfb=0 ktfb=0 gtail=0 gx=0

.subckt gm_in VDD VSS XP XN DXP DXN NBT NBC
B1 DXP S1 I = gin*(1 + kin*(V(VDD) - 1.8))*(1 + ktin*(temper - 27))*V(XP,S1)
B2 DXN S2 I = gin*(1 + kin*(V(VDD) - 1.8))*(1 + ktin*(temper - 27))*V(XN,S2)
B3 DXP DXN I = gx*V(XP,XN)
I1 S1 VSS 30u
I2 S2 VSS 30u
G1 S1 VSS S1 VSS gtail
G2 S2 VSS S2 VSS gtail
XR1 S1 RA1 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR2 RA1 RA2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR3 RA2 RA3 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR4 RA3 RM VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR5 RM RB3 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR6 RB3 RB2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR7 RB2 RB1 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR8 RB1 S2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
RT1 T1 VSS 1meg
RT2 T2 VSS 1meg
RG1 GC1 VSS 1meg
RG2 GC2 VSS 1meg
.ends gm_in

.subckt gm_fb VDD YP YN DYP DYN PBS PBT
B1 S1 DYP I = gfb*(1 + kfb*(V(VDD) - 1.8))*(1 + ktfb*(temper - 27))*V(S1,YP)
B2 S2 DYN I = gfb*(1 + kfb*(V(VDD) - 1.8))*(1 + ktfb*(temper - 27))*V(S2,YN)
I1 VDD S1 40u
I2 VDD S2 40u
XR1 S1 RA1 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR2 RA1 RA2 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR3 RA2 RA3 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR4 RA3 RM VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR5 RM RB3 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR6 RB3 RB2 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR7 RB2 RB1 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR8 RB1 S2 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
RT1 T1 VDD 1meg
RT2 T2 VDD 1meg
.ends gm_fb

.subckt bias VDD VSS IBIAS NBT NBC PBS PBT PBC PBO NBR
RIB IBIAS VSS 70k
VNBT NBT VSS 0.6
VNBC NBC VSS 0.8
VPBS VDD PBS 1.1
VPBT PBT VSS 0.3
RPBC PBC VSS 1meg
RPBO PBO VSS 1meg
RNBR NBR VSS 1meg
.ends bias
