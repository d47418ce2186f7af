* gm_in: NMOS input transconductor, R1 between the sources, bodies at own sources
.subckt gm_in VDD VSS XP XN DXP DXN NBT NBC
* Input pair, each in its own isolated p-well (deep n-well), body = own source.
XM1 DXP XP S1 S1 sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74 $ 0.94 uA/sq, gm/I set so x1 matches x2
XM2 DXN XN S2 S2 sky130_fd_pr__nfet_01v8 W=32 L=1 nf=4 ad=4.64 pd=33.16 as=6.96 ps=49.74 $ matched to XM1, drains inner
* Tail sinks, 30 uA each: self-cascode composite on NBT.
* The bottom device (8 NBT units) runs in the linear region, the top one in weak
* inversion; output resistance is 3 to 4 times that of a plain W=16 L=4 at the
* 0.35 to 0.5 V left at the sources, and the tails' r_o sits in parallel with R1/2.
XM3 S1 NBT T1 VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=5 ad=6.96 pd=49.74 as=6.96 ps=49.74 $ cascode part, weak inversion
XM5 T1 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=8 ad=2.32 pd=18.32 as=2.9 ps=22.9 $ 8 units W=2 L=4, 30 uA with XM3
XM4 S2 NBT T2 VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=5 ad=6.96 pd=49.74 as=6.96 ps=49.74 $ as XM3
XM6 T2 NBT VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=8 ad=2.32 pd=18.32 as=2.9 ps=22.9 $ as XM5
* R1 = 8 identical units of 6.5 kOhm (same unit and count as R2 in gm_fb).
XR1 S1 RA1 VSS sky130_fd_pr__res_high_po_0p69 l=12.7 $ unit: 19 squares + head
XR2 RA1 RA2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR3 RA2 RA3 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR4 RA3 RM VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR5 RM RB3 VSS sky130_fd_pr__res_high_po_0p69 l=12.7 $ RM: differential virtual ground
XR6 RB3 RB2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR7 RB2 RB1 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
XR8 RB1 S2 VSS sky130_fd_pr__res_high_po_0p69 l=12.7
.ends gm_in
