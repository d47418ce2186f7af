* sum_mirror: self-biased NMOS cascode summing mirror, replica composite, bottom output chopper
* 34 uA in each summing branch, 74 uA in M1 and M2
.subckt sum_mirror VDD VSS G GR SO EL ER OA OAB OB OBB

* composite input device; M6 in its own p-well at A (no body effect in V_G), M5 in a p-well at B
* M6 in two halves (the models have no bin for W=1200); 0.01 uA/sq, so M5
* takes more of V_G - V_B and V_X rises 50 mV at the same V_G
XM6 G G A A sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ short L: lowest V_GS per fF
XM6B G G A A sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ second half of M6
XM5 A G B B sky130_fd_pr__nfet_01v8 W=34 L=1.05 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 $ 6x the first area: its V_T moves V_G - V_B

* cascodes, own p-wells at their sources; gm_fb's currents enter the sources
XM3 D3 A EL EL sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=12 ad=17.4 as=20.3 pd=126.96 ps=148.12 $ 0.14 uA/sq; W sets most of C_d
XM4 D4 A ER ER sky130_fd_pr__nfet_01v8 W=120 L=0.5 nf=12 ad=17.4 as=20.3 pd=126.96 ps=148.12 $ matches M3

* bottom output chopper at the cascode drains, NMOS only (nodes near 0.65 V)
XSA3 D3 OA B VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ 1 kOhm at slow_cold, 34 mV off M3's V_DS; W=8 doubled the charge per transition
XSA4 D4 OA SO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSB3 D3 OB SO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSB4 D4 OB B VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* mirror devices, 74 uA each; unit finger W=5 L=1
XM1 EL B VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ 0.8 uA/sq; L=1: longer L gains no g_ds, costs B pole
XM2 ER B VSS VSS sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ matches M1

* replica composite GR to SO, wells as M6, M5
XM6R GR GR AR AR sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ as M6, GR rests at V_G
XM6RB GR GR AR AR sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ second half of M6R
XM5R AR GR SO SO sky130_fd_pr__nfet_01v8 W=34 L=1.05 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 $ as M5

* G and GR hold still while the top switches trade channel charge; the
* composites' exponential V-I otherwise rectifies the swing into about 1 fC
* per transition at SO
XCG G VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF
XCGR GR VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ matches XCG

Cw_B B VSS 20f $ wire estimate
Cw_A A VSS 10f $ wire estimate
Cw_D3 D3 VSS 5f $ wire estimate
Cw_D4 D4 VSS 5f $ wire estimate
.ends sum_mirror
