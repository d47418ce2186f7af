* gm_fb: PMOS feedback transconductor, R2 between the sources, bodies at own sources
.subckt gm_fb VDD YP YN DYP DYN PBS PBT
* Input pair, each in its own n-well, body = own source.
XM1 DYP YP S1 S1 sky130_fd_pr__pfet_01v8 W=280 L=0.35 nf=28 ad=40.6 pd=288.12 as=43.5 ps=308.7 $ 0.05 uA/sq, low abs V_GS for tail headroom
XM2 DYN YN S2 S2 sky130_fd_pr__pfet_01v8 W=280 L=0.35 nf=28 ad=40.6 pd=288.12 as=43.5 ps=308.7 $ matched to XM1, drains inner
* Tail sources, 40 uA each: self-cascode composite on PBS (see gm_in).
XM3 S1 PBS T1 VDD sky130_fd_pr__pfet_01v8 W=160 L=1 nf=16 ad=23.2 pd=164.64 as=26.1 ps=185.22 $ cascode part, weak inversion
XM5 T1 PBS VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=2 nf=10 ad=11.6 pd=82.9 as=13.92 ps=99.48 $ 10 units W=8 L=2, 40 uA with XM3
XM4 S2 PBS T2 VDD sky130_fd_pr__pfet_01v8 W=160 L=1 nf=16 ad=23.2 pd=164.64 as=26.1 ps=185.22 $ as XM3
XM6 T2 PBS VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=2 nf=10 ad=11.6 pd=82.9 as=13.92 ps=99.48 $ as XM5
* R2 = 8 units, identical to R1. Drawn over an n-well at VDD (no VSS pin here).
XR1 S1 RA1 VDD sky130_fd_pr__res_high_po_0p69 l=12.7 $ unit: 19 squares + head
XR2 RA1 RA2 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR3 RA2 RA3 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR4 RA3 RM VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR5 RM RB3 VDD sky130_fd_pr__res_high_po_0p69 l=12.7 $ RM: differential virtual ground
XR6 RB3 RB2 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR7 RB2 RB1 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
XR8 RB1 S2 VDD sky130_fd_pr__res_high_po_0p69 l=12.7
.ends gm_fb
