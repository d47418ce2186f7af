* bias: 10 uA input mirror producing the NBT, PBS, PBC and PBO lines
.subckt bias VDD VSS IBIAS NBT NBC PBS PBT PBC PBO NBR
* input diode, pin below 0.8 V
XMNI IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 fingers W=2 L=4, 0.63 uA/sq, low pin voltage
* PBS: diode-connected PBS unit at 5 uA
XMNS PBS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ half the input diode, 5 uA
XMPS PBS PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit as defined
* NBT: diode-connected NBT unit at 5 uA from a PBS unit
XMPN NBT PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit, 5 uA
XMNN NBT NBT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NBT unit as defined
* PBO: out_stage load unit at 5 uA
XMNO PBO IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA
XMPO PBO PBO VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.31 uA/sq, load saturates at 0.2 V
* PBC: fold replica in triode under a dense cascode replica; fold V_SD 0.26 V at tt
XMNC PBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA
XMPC1 YC PBS VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=4 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ two fold units at 5 uA, triode
XMPC2 PBC PBC YC VDD sky130_fd_pr__pfet_01v8 W=1 L=0.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 uA/sq: V_SG above the cascode's by the fold V_SD
* NBC, PBT: plain diode units until their stacks are designed
XMPNC NBC PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit, 5 uA
XMNNC NBC NBC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NBT unit
XMNT PBT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA
XMPT PBT PBT VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit
* NBR: orl sinks of 2.5 uA, each two NBT units in series like this diode stack
XMPNR1 NBR PBS YR1 VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two PBS units in series, 2.5 uA
XMPNR2 YR1 PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNNR1 NBR NBR YR2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NBT units
XMNNR2 YR2 NBR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
