* sum_mirror: self-biased NMOS cascode summing mirror, replica composite, bottom output chopper
* 48 uA in each summing branch, 88 uA in M1 and M2
.subckt sum_mirror VDD VSS G GR SO EL ER OA OAB OB OBB
* composite input device; M6 in its own p-well at A (no body effect in V_G), M5 in a p-well at B
XM6 G G A A sky130_fd_pr__nfet_01v8 W=300 L=0.35 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64 $ 0.06 uA/sq, short L: lowest V_GS per fF
XM5 A G B B sky130_fd_pr__nfet_01v8 W=17 L=0.35 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ A6/A5 = 17.6, V_DS5 0.15 V sets V_X
* cascodes, own p-wells at their sources
XM3 B A S3 S3 sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64 $ 0.08 uA/sq: low V_GS, g_s 1.3 mS
XM4 SO A S4 S4 sky130_fd_pr__nfet_01v8 W=300 L=0.5 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64 $ matches M3; L=0.5 for r_ds, A pole
* bottom output chopper, NMOS only (nodes near 0.25 V)
XSA1 EL OA S3 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 50 Ohm, small against 1/g_s of M3
XSA2 ER OA S4 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSB1 EL OB S4 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSB2 ER OB S3 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* mirror devices, 88 uA each; unit finger W=5 L=1 at 4.9 uA
XM1 EL B VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ 1 uA/sq; L=1: longer L gains no g_ds, costs B pole
XM2 ER B VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ matches M1
* replica composite GR to SO, wells as M6, M5
XM6R GR GR AR AR sky130_fd_pr__nfet_01v8 W=300 L=0.35 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64 $ as M6, GR rests at V_G
XM5R AR GR SO SO sky130_fd_pr__nfet_01v8 W=17 L=0.35 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ as M5
Cw_B B VSS 20f $ wire estimate
Cw_A A VSS 10f $ wire estimate
.ends sum_mirror
