* gm_in: NMOS input transconductor, R1 between the sources, bodies at own sources
.subckt gm_in VDD VSS XP XN DXP DXN NBT NBC

* input pair, each in its own isolated p-well (deep n-well at VDD)
XM1 DXP XP S1 S1 sky130_fd_pr__nfet_01v8 W=48 L=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 0.63 uA/sq: x1 tracks x2 over temperature; source 0.32 V at slow_cold
XM2 DXN XN S2 S2 sky130_fd_pr__nfet_01v8 W=48 L=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ matches XM1

* cascoded tail sinks, 30 uA each: 6 NBT units under 6 NBC units
XMC1 S1 NBC T1 VSS sky130_fd_pr__nfet_01v8 W=60 L=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ small drain: its capacitance at S leads the chopped Gm
XMB1 T1 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=4 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ 0.5 uA/sq, V_DSAT 75 mV; V_DS 0.16 V at tt from the NBC replica
XMC2 S2 NBC T2 VSS sky130_fd_pr__nfet_01v8 W=60 L=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ as XMC1
XMB2 T2 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=4 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ as XMB1

* R1 = 8 identical units of 6.5 kOhm (same unit and count as R2 in gm_fb)
XR1 S1 RA1 VSS sky130_fd_pr__res_high_po_0p69 l=12.7 $ unit: 19 squares + head
XR2 RA1 RA2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR3 RA2 RA3 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR4 RA3 RM VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR5 RM RB3 VSS sky130_fd_pr__res_high_po_0p69 l=12.7 $ RM: differential virtual ground
XR6 RB3 RB2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR7 RB2 RB1 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR8 RB1 S2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7

* p-well to deep n-well junction of each isolated well, until drawn
* Assumed well 15 x 11 um (165 um2, 52 um edge): 0.38 fF/um2 and 0.37 fF/um at
* zero bias, about 0.7 of that at the 1.2 V left across it.
Cj_S1 S1 VDD 55f $ estimate
Cj_S2 S2 VDD 55f $ estimate
.ends gm_in
