* gm_fb: PMOS feedback transconductor, R2 between the sources, bodies at own sources
.subckt gm_fb VDD YP YN DYP DYN PBS PBT

* input pair, each in its own n-well
XM1 DYP YP S1 S1 sky130_fd_pr__pfet_01v8 W=480 L=0.35 nf=24 ad=69.6 as=75.4 pd=486.96 ps=527.54 $ 0.03 uA/sq: source 1.29 V at full scale, slow_cold
XM2 DYN YN S2 S2 sky130_fd_pr__pfet_01v8 W=480 L=0.35 nf=24 ad=69.6 as=75.4 pd=486.96 ps=527.54 $ matches XM1

* cascoded tail sources, 40 uA each: 8 tail units on PBS under a low-density cascode.
* The L=8 unit's current falls against the fold unit's (gm_in's NBT feed) as it
* warms, which offsets the wide pair's flat gm/I above 27 C.
XMB1 T1 PBS VDD VDD sky130_fd_pr__pfet_01v8 W=312 L=8 nf=8 ad=45.24 as=56.55 pd=314.3 ps=392.9 $ 8 tail units; V_SD set by the PBT replica
XMC1 S1 PBT T1 VDD sky130_fd_pr__pfet_01v8 W=192 L=0.5 nf=8 ad=27.84 as=34.8 pd=194.3 ps=242.9 $ 0.1 uA/sq; short for little drain charge at S
XMB2 T2 PBS VDD VDD sky130_fd_pr__pfet_01v8 W=312 L=8 nf=8 ad=45.24 as=56.55 pd=314.3 ps=392.9 $ as XMB1
XMC2 S2 PBT T2 VDD sky130_fd_pr__pfet_01v8 W=192 L=0.5 nf=8 ad=27.84 as=34.8 pd=194.3 ps=242.9 $ as XMC1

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
* Assumed well 30 x 24 um (720 um2, 108 um edge): 0.09 fF/um2 and 0.58 fF/um at
* zero bias, about 0.65 of that at the 1.2 V across it.
Cj_S1 S1 VDD 83f $ estimate
Cj_S2 S2 VDD 83f $ estimate
.ends gm_fb
