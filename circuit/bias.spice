* bias: 10 uA input mirror producing the NBT, NBC, PBS, PBT, PBC, PBO and NBR lines
.subckt bias VDD VSS IBIAS NBT NBC PBS PBT PBC PBO NBR
* input diode, pin below 0.8 V
XMNI IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 fingers W=2 L=4, 0.63 uA/sq, low pin voltage
* PBS: diode-connected PBS unit at 5 uA
XMNS PBS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ half the input diode, 5 uA
XMPS PBS PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit as defined
* NBT: cascoded replica of a gm_in tail unit at 5 uA, so the unit runs at the tail's V_DS
XMPN NBT PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit, 5 uA
XMNC1 NBT NBG TN1 VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds TN1 at NBC
XMNB1 TN1 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ NBT unit
* PBO: out_stage unit at 5 uA, copied from PBS so that out_stage's input device
* follows M1's current (fold sources and gm_fb tails are PBS copies) in every
* corner and sample
XMPQ PBQ PBS VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=4 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ one fold unit
XMNQ PBQ PBQ VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for a 0.3% match
XMNO PBO PBQ VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMNQ
XMPO PBO PBO VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=4 nf=1 ad=18.56 as=18.56 pd=129.16 ps=129.16 $ PBO unit: 0.31 uA/sq, load saturates at 0.2 V; area for out_stage's current match
* PBC: fold replica in triode under a dense cascode replica; fold V_SD at V_DSAT + 52 to
* 67 mV over corners, temperature and supply, and the supply change lands on the cascode
XMNC PBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA
XMPC1 YC PBS VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=4 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ two fold units at 5 uA, triode
XMPC2 PBC PBC YC VDD sky130_fd_pr__pfet_01v8 W=1.25 L=0.7 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5.6 uA/sq: V_SG above the cascode's by the fold V_SD
* NBC: level at which the gm_in tail regulators hold the bottom devices' drains.
* A cascode replica over 4 R units: NBC at its source is 0.13 V at tt (V_DSAT +
* 55 mV); its gate NBG biases the cascode of the NBT replica, so that unit runs at NBC.
XMPNC NBG PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit, 5 uA
XMNC2 NBG NBG NBC VSS sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMNC1, body at VSS
XRN1 NBC RN1 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRN2 RN1 RN2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRN3 RN2 RN3 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XRN4 RN3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=12.7
* PBT: a diode at four times the PBS unit's density, whose extra overdrive puts
* the gm_fb tail's fold units at about V_DSAT + 50 mV. A resistor here moved the
* wrong way over corners (high at slow_cold, low at fast_hot).
XMPT PBT PBT VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMNT PBT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA
* NBR: orl sinks of 2.5 uA, each two W=2 L=4 units in series like this diode stack
XMPNR1 NBR PBS YR1 VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two PBS units in series, 2.5 uA
XMPNR2 YR1 PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNNR1 NBR NBR YR2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink units
XMNNR2 YR2 NBR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
