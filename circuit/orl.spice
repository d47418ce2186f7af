* orl: offset-reduction loop
.subckt orl VDD VSS OUT DL DR PA PAB PB PBB RUN RST_N NBR

* local bias: PMOS line and Gm5 replica
* VCM is the integrators' reference, so both Gm5 halves carry the replica current while the
* integrators sit at VCM (in reset), and the correction is the difference of their outputs.
XMB1 PR NBR BT1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two NBR units in series, 2.5 uA
XMB2 BT1 NBR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB PR PR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ local PMOS diode
XMPR VCM PR VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica feed, 2.5 uA
XMR VCM VCM SR VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64 $ as the Gm5 devices, VCM 0.85 to 0.98 V
XRR SR VSS VSS sky130_fd_pr__res_high_po_0p35 l=130 $ as the Gm5 resistors
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 $ holds VCM against the sense-node kicks

* integrator 1 (phase A): NMOS-input OTA, C_int from V1 to VG1
XMI1A M1 VCM T1 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64 $ 0.3 uA/sq; offsets set only the residual ripple
XMI1B V1 VG1 T1 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
XML1A M1 M1 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=37.16 ps=55.74 $ low V_SG keeps XMI1A saturated at 1.62 V
XML1B V1 M1 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=37.16 ps=55.74
XMT1A T1 NBR TT1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, two NBR units in series
XMT1B TT1 NBR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI1 V1 VG1 sky130_fd_pr__cap_mim_m3_1 W=23 L=23 $ C_int, bottom plate on the OTA output

* integrator 2 (phase B), as integrator 1
XMI2A M2 VCM T2 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
XMI2B V2 VG2 T2 VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
XML2A M2 M2 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=37.16 ps=55.74
XML2B V2 M2 VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=37.16 ps=55.74
XMT2A T2 NBR TT2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2B TT2 NBR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI2 V2 VG2 sky130_fd_pr__cap_mim_m3_1 W=23 L=23

* sense capacitor
XCS OUT S sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ C_s, bottom plate on OUT

* switch enables: EA = PA.RUN, EB = PB.RUN, HOLD = !RUN, RST = !RST_N
XMNA1 EAB PA NA1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNA2 NA1 RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA1 EAB PA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA2 EAB RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNA3 EA EAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA3 EA EAB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XMNB1 EBB PB NB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB2 NB1 RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB1 EBB PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB2 EBB RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB3 EB EBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB3 EB EBB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XMNH HOLD RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPH HOLD RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XMNR RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPR2 RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42

* demodulator: S to VG1 in phase A, to VG2 in phase B, to VCM while RUN is low
XSA1 S EA VG1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA2 S EAB VG1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1 S EB VG2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB2 S EBB VG2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH1 S HOLD VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH2 S RUN VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* integrator reset: C_int shorted, OTA as follower
XSR1A V1 RST VG1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSR1B V1 RST_N VG1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSR2A V2 RST VG2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSR2B V2 RST_N VG2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Gm5: source-degenerated pair into the fold nodes
XM5A DR V1 S5A VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64 $ 0.16 uA/sq, low V_GS
XM5B DL V2 S5B VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
XR5A S5A VSS VSS sky130_fd_pr__res_high_po_0p35 l=130 $ about 125 kOhm, Gm5 near 7 uS
XR5B S5B VSS VSS sky130_fd_pr__res_high_po_0p35 l=130

Cw_S S VSS 5f $ wire estimate
Cw_VG1 VG1 VSS 5f $ wire estimate
Cw_VG2 VG2 VSS 5f $ wire estimate
.ends orl
