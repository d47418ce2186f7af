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
XSA3 D3 OA B VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ 1 kOhm, 34 mV off M3's V_DS; W=8 doubled the charge per transition
XSA4 D4 OA SO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSB3 D3 OB SO VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSB4 D4 OB B VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* mirror devices, 74 uA each; unit finger W=5 L=1. Both in one isolated p-well
* at W, which the level servo below drives a few tens of mV above VSS
XM1 EL B VSS W sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ 0.8 uA/sq; L=1: longer L gains no g_ds, costs B pole
XM2 ER B VSS W sky130_fd_pr__nfet_01v8 W=90 L=1 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 $ matches M1

* replica composite GR to SO, wells as M6, M5
XM6R GR GR AR AR sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ as M6, GR rests at V_G
XM6RB GR GR AR AR sky130_fd_pr__nfet_01v8 W=600 L=0.35 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28 $ second half of M6R
XM5R AR GR SO SO sky130_fd_pr__nfet_01v8 W=34 L=1.05 nf=2 ad=4.93 as=9.86 pd=34.58 ps=69.16 $ as M5

* G and GR hold still while the top switches trade channel charge; the
* composites' exponential V-I otherwise rectifies the swing into about 1 fC
* per transition at SO
XCG G VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF
XCGR GR VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ matches XCG

* level servo: holds V_B at V_SO through M1 and M2's body, so that the
* current error between out_stage's input device and M1 (bias lines, out_stage
* mirror, device thresholds) leaves no V_SO - V_B. out_stage sets V_SO
* about 10 mV below the unservoed V_B, so W rests at 60 to 80 mV of forward
* bias.
* Slow (unity near 0.2 MHz: 10 uS pair, 0.25 body ratio, 1.7 pF) and fed
* through RC filters, so B and SO see only two resistors at the loop's
* frequencies. Settles 7 to 15 us after a supply ramp.
XRF1 SO SOF VSS sky130_fd_pr__res_high_po_0p69 l=100 $ 48 kOhm filter
XRF2 B BF VSS sky130_fd_pr__res_high_po_0p69 l=100 $ matches XRF1
XMS1 ZC SOF CS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ area: 0.17 mV of V_T each
XMS2 PC BF CS VSS sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMS1
XMC1 Z A ZC VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal V_DS on the pair: no DIBL offset
XMC2 PZ A PC VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMC1
XMST CS B VSS VSS sky130_fd_pr__nfet_01v8 W=15 L=20 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ tail, long device at V_B; 0.9 uA at tt (W=5: 0.3 uA, 20 us to settle)
XMSP1 PZ PZ VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L=0.2: room for MC2, MS2 at slow_cold (W=2 L=40 left none)
XMSP2 Z PZ VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMSP1
XCZ Z VSS sky130_fd_pr__cap_mim_m3_1 W=29 L=29 $ 1.7 pF integrator
XMF VDD Z W VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower into the well
XMW W B VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pull-down, as the tail
* floor on Z a little below where MF starts to conduct, so that an undershoot
* at power-up leaves Z near its working level (MF alone leaves 0.4 to 0.6 V of
* dead travel at a small error). K: MF's V_GS at about a third of MW's current;
* XMK, at a sixteenth of XMKR's density, stays below 4 nA when W is live.
XMKB K2 PZ VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the pair's half current
XMKR K2 K2 K VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamp replica
XMFR K K VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMF
XMK VDD K2 Z VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

* p-well to deep n-well junction of each isolated well, until drawn. Wells
* assumed 6 um longer and 3 um wider than their devices: 0.38 fF/um2 and
* 0.37 fF/um at zero bias, about 0.7 of that at the reverse bias left.
Cj_A A VDD 390f $ M6, M6B: 57 x 23 um
Cj_B B VDD 63f $ M5: 9 x 20 um
Cj_EL EL VDD 78f $ M3: 18 x 13 um
Cj_ER ER VDD 78f $ M4: 18 x 13 um
Cj_AR AR VDD 390f $ M6R, M6RB: 57 x 23 um
Cj_SO SO VDD 63f $ M5R: 9 x 20 um
Cj_W W VDD 138f $ M1, M2: 33 x 13 um

Cw_B B VSS 20f $ wire estimate
Cw_A A VSS 10f $ wire estimate
Cw_D3 D3 VSS 5f $ wire estimate
Cw_D4 D4 VSS 5f $ wire estimate
.ends sum_mirror
