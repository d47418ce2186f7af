* gm_in: NMOS input transconductor, R1 between the sources, bodies at own sources
.subckt gm_in VDD VSS XP XN DXP DXN NBT NBC

* input pair, each in its own isolated p-well (deep n-well at VDD)
XM1 DXP XP S1 S1 sky130_fd_pr__nfet_01v8 W=48 L=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 0.63 uA/sq: x1 tracks x2 over temperature; source 0.32 V at slow_cold
XM2 DXN XN S2 S2 sky130_fd_pr__nfet_01v8 W=48 L=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ matches XM1

* cascoded tail sinks, 30 uA each: 6 NBT units under a regulated cascode.
* At 1.0 V common mode a plain cascode has about 0.2 V, where its output
* conductance and channel capacitance at S change with the common mode and
* moved the chopped gain by -0.32% from 1.0 to 1.3 V. An amplifier holds each
* bottom drain at NBC.
XMC1 S1 GC1 T1 VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ short: little channel capacitance at S
XMB1 T1 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=4 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ 0.5 uA/sq, V_DSAT 75 mV; V_DS held at NBC
XMC2 S2 GC2 T2 VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ as XMC1
XMB2 T2 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=4 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06 $ as XMB1

* cascode regulators, 20 uA each: PMOS pair at the tail's low level, mirror load
XQP1 GC1 T1 Q1 Q1 sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ own n-well at its source
XQR1 QD1 NBC Q1 Q1 sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
XQN1 QD1 QD1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode on the reference side
XQO1 GC1 QD1 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQT1 Q1 PQ VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four PQ units
XQP2 GC2 T2 Q2 Q2 sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ as XQP1
XQR2 QD2 NBC Q2 Q2 sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9
XQN2 QD2 QD2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQO2 GC2 QD2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQT2 Q2 PQ VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=2 nf=4 ad=4.64 as=5.8 pd=34.32 ps=42.9

* regulator compensation: unity gain near 35 MHz, below the mirror pole
XCC1 GC1 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF
XCC2 GC2 VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF

* regulator bias: one NBT unit, 5 uA, into the PQ unit
XQS PQ NBT VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ NBT unit
XQD PQ PQ VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PQ unit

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
