* out_stage: class A, NMOS input at M1's density, nested Miller compensation
.subckt out_stage VDD VSS SO OUT PBO
XC VDD VSS SO OUT PBO N N out_stage_core
.ends out_stage

* the stage with MO's gate (NG) apart from the node that drives it (N), so that
* a bench can break the inner loop there; out_stage ties the two
.subckt out_stage_core VDD VSS SO OUT PBO N NG

* input device: a copy of M1 at its current, so SO rests at V_B. Its current
* is set by the bias (7 N-sink currents), not by the load, so V_GS stays put over
* the output range.
XMA SA SO VSS VSS sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96 $ a copy of M1 at M1's current
XMAC SD NB SA SA sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=104.9 ps=125.8 $ holds MA's V_DS near V_X
XMPD SD SD VDD VDD sky130_fd_pr__pfet_01v8 W=112 L=2 nf=7 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ 7 fingers: MA carries 7 N-sink currents, M1's 70 uA
XMPM N SD VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one MPD finger

* N sink from two PBO units; its diode also biases the input cascode
XMPB NB PBO VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=4 nf=2 ad=18.56 as=37.12 pd=129.16 ps=258.32 $ two PBO units, 10 uA; area for a 0.5% match
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 uA/sq, area for a 0.3% match
XMNS N NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMNB

* output device and load
XMO OUT NG VSS VSS sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=104.9 ps=125.8 $ 0.3 uA/sq: V_DSAT below 0.1 V; gm/C_L above 20 MHz
XMPL OUT PBO VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=1 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 $ PBO density at L=1 (short for its gate area), about 60 uA

* outer Miller capacitor with zero resistor, inner one to N
XCM SO CZ sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF sets f_u; bottom plate on the low-impedance side
XRZ OUT CZ VSS sky130_fd_pr__res_high_po_0p69 L=6 $ about 3 kOhm
XCM2 N OUT sky130_fd_pr__cap_mim_m3_1 W=31 L=31 $ 2 pF: inner loop margin above 55 deg at 1.3 V (0.5 pF: 28 deg)

Cw_SO SO VSS 10f $ wire estimate
Cw_N N VSS 5f $ wire estimate
.ends out_stage_core
