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
* PBO: out_stage unit at 5 uA, copied from PBS so that out_stage's input device
* follows M1's current (fold sources and gm_fb tails are PBS copies) in every
* corner and sample
XMPQ PBQ PBS VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=4 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ one fold unit
XMNQ PBQ PBQ VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ area for a 0.3% match
XMNO PBO PBQ VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMNQ
XMPO PBO PBO VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=4 nf=1 ad=18.56 as=18.56 pd=129.16 ps=129.16 $ PBO unit: 0.31 uA/sq, load saturates at 0.2 V; area for out_stage's current match
* PBC: fold replica in triode under a dense cascode replica; fold V_SD 0.26 V at tt
XMNC PBC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA
XMPC1 YC PBS VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=4 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16 $ two fold units at 5 uA, triode
XMPC2 PBC PBC YC VDD sky130_fd_pr__pfet_01v8 W=1 L=0.7 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 uA/sq: V_SG above the cascode's by the fold V_SD
* NBC, PBT, NBR: plain diode units until their stacks are designed
XMPNC NBC PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit, 5 uA
XMNNC NBC NBC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NBT unit
XMNT PBT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 5 uA
XMPT PBT PBT VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit
XMPNR NBR PBS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PBS unit, 5 uA
XMNNR NBR NBR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NBT unit
.ends bias
