* out_stage: class A, NMOS input compared with B, nested Miller compensation
.subckt out_stage VDD VSS SO OUT PBO B
XC VDD VSS SO OUT PBO N N B out_stage_core
.ends out_stage

* the stage with MO's gate (NG) apart from the node that drives it (N), so that
* a bench can break the inner loop there; out_stage ties the two
.subckt out_stage_core VDD VSS SO OUT PBO N NG B

* input device MA at SO against its 3/7 copy MB at B, both at one V_DS. N balances
* when MA carries 7/3 of MB's current, i.e. at V_SO = V_B whatever M1's current.
* L=2 for area: at W/L 35 it carries M1's current at V_B.
XMA SA SO VSS VSS sky130_fd_pr__nfet_01v8 W=70 L=2 nf=14 ad=10.15 as=11.6 pd=78.12 ps=89.28 $ 140 um2: 0.28 mV V_T sigma
XMAC SD NB SA SA sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=20 ad=29 as=31.9 pd=209.8 ps=230.76 $ low V_GS: MA at L=2 needs 73 mV of margin (43 mV at W=100)
XMPD SD SD VDD VDD sky130_fd_pr__pfet_01v8 W=112 L=2 nf=7 ad=18.56 as=18.56 pd=132.64 ps=132.64 $ 7 fingers: 7 N-sink currents in MA
XMPM N SD VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ an MPD finger's W/L at 4x area, for the match; MPF repeats it

* reference side: MB at V_B, its PMOS diode at MPD's density, one finger into the N sink
XMB SB B VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=2 nf=6 ad=4.35 as=5.8 pd=34.8 ps=46.4 $ six MA fingers, 3/7 of MA
XMBC SE NB SB SB sky130_fd_pr__nfet_01v8 W=84 L=0.5 nf=6 ad=16.24 as=18.27 pd=120.9 ps=135.3 $ MAC's density: MB's V_DS is MA's
XMPE SE SE VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=2 nf=3 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ three MPD fingers: V_SG as MPD's
XMPF NE SE VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as MPM
XMNE NE NE VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ W/L 8: V_NE near V_N, so MPF's V_SD is MPM's
XMNS N NE VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as XMNE

* cascode bias from two PBO units
XMPB NB PBO VDD VDD sky130_fd_pr__pfet_01v8 W=128 L=4 nf=2 ad=18.56 as=37.12 pd=129.16 ps=258.32 $ two PBO units, 10 uA
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets NB, MAC and MBC gates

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
