* bias: 10 uA input mirror producing the NBT, NBC, PBS, PBT, PBC, PBO and NBR lines
.subckt bias VDD VSS IBIAS NBT NBC PBS PBT PBC PBO NBR
* input diode, pin below 0.8 V
XMNI IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 fingers W=2 L=4, 0.63 uA/sq, low pin voltage
* PBS: diode-connected PBS unit at 5 uA
XMNS PBS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ half the input diode, 5 uA
XMPS PBS PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit as defined
* NBT: cascoded replica of a gm_in tail unit at 5 uA, so the unit runs at the tail's V_DS
XMPN NBT PBS VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=4 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ fold unit, 5 uA: gm_in follows the fold sources
XMNC1 NBT NBG TN1 VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ NBT unit: holds TN1 at NBC
XMNB1 TN1 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ NBT unit
* PBO: out_stage unit at 5 uA, copied from PBS so that out_stage's input device
* follows M1's current (fold sources and gm_fb tails are PBS copies) in every
* corner and sample
XMPQ PBQ PBS VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=4 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ one fold unit
XMNQ PBQ PBQ VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for a 0.3% match
XMNO PBO PBQ VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMNQ
XMPO PBO PBO VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=4 nf=1 ad=18.56 as=18.56 pd=129.16 ps=129.16 $ PBO unit: 0.31 uA/sq, load saturates at 0.2 V; area for out_stage's current match
* PBC: fold replica in triode under a dense cascode replica. The fold V_SD sits at its
* V_DSAT + 53 to 72 mV over corners, temperature and supply, and the supply change lands
* on the cascode.
XMNC PBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA
XMPC1 YC PBS VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=4 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ two fold units at 5 uA, triode
* PBC diode, 36 units of W=1.5 L=0.7, six in series by six in parallel. The array keeps
* sigma(V_T) near 1 mV, and as a stack it needs a wider unit than a single device would.
XMPC2_1 PC1 PBC YC VDD sky130_fd_pr__pfet_01v8 W=9 L=0.7 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ unit W=1.5: fold and cascode margins alike at slow_cold
XMPC2_2 PC2 PBC PC1 VDD sky130_fd_pr__pfet_01v8 W=9 L=0.7 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ as XMPC2_1
XMPC2_3 PC3 PBC PC2 VDD sky130_fd_pr__pfet_01v8 W=9 L=0.7 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ as XMPC2_1
XMPC2_4 PC4 PBC PC3 VDD sky130_fd_pr__pfet_01v8 W=9 L=0.7 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ as XMPC2_1
XMPC2_5 PC5 PBC PC4 VDD sky130_fd_pr__pfet_01v8 W=9 L=0.7 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ as XMPC2_1
XMPC2_6 PBC PBC PC5 VDD sky130_fd_pr__pfet_01v8 W=9 L=0.7 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32 $ as XMPC2_1
* NBC: level at which the gm_in tail regulators hold the bottom devices' drains.
* An NBT unit follows a diode at 11 times its density, so NBC is the NBT unit's
* V_DSAT + 70 mV whatever the corner; R only sets the follower's current. NBG
* also biases the cascode of the NBT replica, so that unit runs at NBC.
XMPNC NBG PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit, 5 uA
XMND NBG NBG VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=4 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ NBT unit at 11x density, 5 uA
XMNC2 VDD NBG NBC VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ NBT unit, body at VSS as XMNC1; 5 uA into R
XRN1 NBC RN1 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRN2 RN1 RN2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRN3 RN2 RN3 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRN4 RN3 RN4 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRN5 RN4 VSS VSS sky130_fd_pr__res_high_po_0p69 l=12.7
* PBT: replica of gm_fb's tail at its own density. The dense diode sets the
* tail unit's V_SD to its V_DSAT + 60 to 100 mV through a unit follower, and the
* cascode unit below it gives the gate level.
XMPTS YT PBS VDD VDD sky130_fd_pr__pfet_01v8 W=78 L=8 nf=2 ad=11.31 as=22.62 pd=78.58 ps=157.2 $ two tail units, 10 uA
XMPTD PTA PTA VDD VDD sky130_fd_pr__pfet_01v8 W=7.3 L=8 nf=1 ad=2.117 as=2.117 pd=15.18 ps=15.18 $ 5.3x the tail unit's density
XMNTD PTA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA
XMPTF VSS PTA YT YT sky130_fd_pr__pfet_01v8 W=39 L=8 nf=1 ad=11.31 as=11.31 pd=78.58 ps=78.58 $ tail unit, about 5 uA, own n-well
XMPTC PBT PBT YT VDD sky130_fd_pr__pfet_01v8 W=24 L=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode unit, 5 uA
XMNT PBT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA
* NBR: orl sinks of 2.5 uA, each two W=2 L=4 units in series like this diode stack
XMPNR1 NBR PBS YR1 VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two PBS units in series, 2.5 uA
XMPNR2 YR1 PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNNR1 NBR NBR YR2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink units
XMNNR2 YR2 NBR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
