* gm_fb: PMOS feedback transconductor, R2 between the sources, bodies at own sources
.subckt gm_fb VDD YP YN DYP DYN PBS PBT

* input pair, each in its own n-well
XM1 DYP YP S1 S1 sky130_fd_pr__pfet_01v8 W=240 L=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ 0.06 uA/sq; a shorter or wider pair drifts 3 to 8% from x1 over temperature
XM2 DYN YN S2 S2 sky130_fd_pr__pfet_01v8 W=240 L=0.35 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ matches XM1

* cascoded tail sources, 40 uA each: 8 fold units on PBS under 8 PBT units
XMB1 T1 PBS VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=4 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9 $ 8 fold units; V_SD tracks their V_DSAT through the PBT diode
XMC1 S1 PBT T1 VDD sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 ad=13.92 as=17.4 pd=100.64 ps=125.8 $ small drain: its capacitance at S leads the chopped Gm
XMB2 T2 PBS VDD VDD sky130_fd_pr__pfet_01v8 W=144 L=4 nf=8 ad=20.88 as=26.1 pd=146.32 ps=182.9 $ as XMB1
XMC2 S2 PBT T2 VDD sky130_fd_pr__pfet_01v8 W=96 L=1 nf=8 ad=13.92 as=17.4 pd=100.64 ps=125.8 $ as XMC1

* R2 = 8 units, identical to R1. Drawn over an n-well at VDD (no VSS pin here).
XR1 S1 RA1 VDD sky130_fd_pr__res_high_po_0p69 l=12.7 $ unit: 19 squares + head
XR2 RA1 RA2 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR3 RA2 RA3 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR4 RA3 RM VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR5 RM RB3 VDD sky130_fd_pr__res_high_po_0p69 l=12.7 $ RM: differential virtual ground
XR6 RB3 RB2 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR7 RB2 RB1 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR8 RB1 S2 VDD sky130_fd_pr__res_high_po_0p69 l=12.7

* n-well to substrate junction of each pair well, until drawn. It returns to
* VDD because the block has no VSS pin; both are AC ground.
* Assumed well 36 x 13 um (470 um2, 98 um edge): 0.09 fF/um2 and 0.58 fF/um at
* zero bias, about 0.65 of that at the 1.2 V across it.
Cj_S1 S1 VDD 65f $ estimate
Cj_S2 S2 VDD 65f $ estimate
.ends gm_fb
