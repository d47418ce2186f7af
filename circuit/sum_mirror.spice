* sum_mirror: self-biased NMOS cascode summing mirror, replica composite, bottom output chopper
* 34 uA in each summing branch, 74 uA in M1 and M2 (28 and 68 uA at slow_cold)
.subckt sum_mirror VDD VSS G GR SO EL ER OA OAB OB OBB

* composite input device; M6 in its own p-well at A (no body effect in V_G), M5 in a p-well at B.
* M5 is held in the linear region: at 0.7 of M6's W/L its V_DS is about
* U_T (23 to 32 mV, 0.6 of its V_DSAT), and V_G - V_B is M5's V_GS in weak
* inversion. M6 and M5 in two halves each (the models have no bin for W=1200).
XM6 G G A A sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ short L: lowest V_GS per fF
XM6B G G A A sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ second half of M6
XM5 A G B B sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=30 ad=87 as=89.9 pd=617.4 ps=638.56 $ with XM5B W/L 2400: linear, V_DS5/V_DSAT5 0.6
XM5B A G B B sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=30 ad=87 as=89.9 pd=617.4 ps=638.56 $ second half of M5

* cascodes, own p-wells at their sources; gm_fb's currents enter the sources.
* With M5 linear, V_X = V_GS1 + V_DS5 - V_GS3 needs M3 at a low density, so
* M3 is wide and a narrow device on G (M3C, in M3's well) stacks over it.
* M3C's drain is the switched node, so C_d stays small; V_Y is V_G less
* M3C's V_GS, about 0.35 V above X.
XM3 Y3 A EL EL sky130_fd_pr__nfet_01v8 W=480 L=0.5 nf=48 ad=69.6 as=72.5 pd=507.84 ps=529 $ 0.03 uA/sq: V_GS3 40 mV below W=120
XM3C D3 G Y3 EL sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ 5.6 uA/sq: drops V_G to V_Y
XM4 Y4 A ER ER sky130_fd_pr__nfet_01v8 W=480 L=0.5 nf=48 ad=69.6 as=72.5 pd=507.84 ps=529 $ matches M3
XM4C D4 G Y4 ER sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ matches M3C

* bottom output chopper at the cascode drains, NMOS only (nodes near 0.65 V)
XSA3 D3 OA B VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ 1 kOhm at slow_cold, 34 mV off M3C's V_DS; W=8 doubled the charge per transition
XSA4 D4 OA SO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSB3 D3 OB SO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSB4 D4 OB B VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* mirror devices, 74 uA each; unit finger W=5 L=1
XM1 EL B VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96 $ 1.5 uA/sq: V_X - V_DSAT1 above 70 mV with M5 linear
XM2 ER B VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96 $ matches M1

* replica composite GR to SO, wells as M6, M5
XM6R GR GR AR AR sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ as M6, GR rests at V_G
XM6RB GR GR AR AR sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ second half of M6R
XM5R AR GR SO SO sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=30 ad=87 as=89.9 pd=617.4 ps=638.56 $ as M5
XM5RB AR GR SO SO sky130_fd_pr__nfet_01v8 W=600 L=0.5 nf=30 ad=87 as=89.9 pd=617.4 ps=638.56 $ second half of M5R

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
