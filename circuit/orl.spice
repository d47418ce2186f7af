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

* clock-loss hold: each phase's drive clears a timing capacitor that the other phase
* charges. With PH stopped for about 1.5 us one of them crosses its inverter's threshold
* and RUNE falls, so S returns to VCM and both integrators hold until PH toggles again.
* The timing sources hang on a PMOS line of their own (PT): their drains swing rail to
* rail, and on PR each swing moved VCM by 4 mV.
XMBT1 PT NBR BT2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four NBR units in series, 1.25 uA
XMBT2 BT2 NBR BT3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBT3 BT3 NBR BT4 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBT4 BT4 NBR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT PT PT VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ timing line diode
XMTA1 TA1 PT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series: about 1/24 of the PT diode
XMTA2 TA PT TA1 VDD sky130_fd_pr__pfet_01v8 W=1 L=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTA TA VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ 128 fF: threshold reached in about 3 half periods
XMRA TA PA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cleared in phase A
XMIAN TAB TA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIAP TAB TA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XMTB1 TB1 PT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as phase A
XMTB2 TB PT TB1 VDD sky130_fd_pr__pfet_01v8 W=1 L=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTB TB VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XMRB TB PB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ cleared in phase B
XMIBN TBB TB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMIBP TBB TB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
* RUNE = RUN.TAB.TBB, HOLD = !RUNE
XMNE1 HOLD RUN NE1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNE2 NE1 TAB NE2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNE3 NE2 TBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPE1 HOLD RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPE2 HOLD TAB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPE3 HOLD TBB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNE4 RUNE HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPE4 RUNE HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42

* switch enables: EA = PA.RUNE, EB = PB.RUNE, RST = !RST_N
XMNA1 EAB PA NA1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNA2 NA1 RUNE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA1 EAB PA VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA2 EAB RUNE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNA3 EA EAB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA3 EA EAB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XMNB1 EBB PB NB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB2 NB1 RUNE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB1 EBB PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB2 EBB RUNE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB3 EB EBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB3 EB EBB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42
XMNR RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPR2 RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.42 ps=2.42

* demodulator: S to VG1 in phase A, to VG2 in phase B, to VCM while RUNE is low
XSA1 S EA VG1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSA2 S EAB VG1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1 S EB VG2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB2 S EBB VG2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH1 S HOLD VCM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH2 S RUNE VCM VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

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

* Gm5 common-mode sense: SC = R5.(I5A + I5B)/2 whatever the split, so holding SC at SR holds
* the Gm5 pair's total current at twice the replica's and the integrators' common mode near VCM
XRCA1 S5A RCA1 VSS sky130_fd_pr__res_high_po_0p35 l=130 $ four R5 units a side: differential degeneration R5 || 4 R5
XRCA2 RCA1 RCA2 VSS sky130_fd_pr__res_high_po_0p35 l=130
XRCA3 RCA2 RCA3 VSS sky130_fd_pr__res_high_po_0p35 l=130
XRCA4 RCA3 SC VSS sky130_fd_pr__res_high_po_0p35 l=130
XRCB1 S5B RCB1 VSS sky130_fd_pr__res_high_po_0p35 l=130
XRCB2 RCB1 RCB2 VSS sky130_fd_pr__res_high_po_0p35 l=130
XRCB3 RCB2 RCB3 VSS sky130_fd_pr__res_high_po_0p35 l=130
XRCB4 RCB3 SC VSS sky130_fd_pr__res_high_po_0p35 l=130

* common-mode feedback: PMOS pair SC against SR, equal currents into VG1 and VG2,
* net (I_C2 - I_C1)/18 into each, at most about 5.5 nA; loop time constant about 15 us.
* Every mirror is built from one unit, W=2 L=20: a diode is six in parallel, an output
* three in series, so the 1/18 holds in weak inversion and the sink and source idle
* currents (2.8 nA) cancel; the output area sets the VG1-VG2 match.
XMCT1 CT1 PR VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series: about 1/32 of the PR diode, 100 nA
XMCT2 CT PR CT1 VDD sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 CN1 SC CT CT sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ body at the common source; inputs near 0.3 V
XMC2 CN2 SR CT CT sky130_fd_pr__pfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sinks: I_C1/18 out of VG1 and VG2
XMCN1A CN1 CN1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, six units in parallel
XMCN1B CN1 CN1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1C CN1 CN1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1D CN1 CN1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1E CN1 CN1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1F CN1 CN1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS1A VG1 CN1 CS1A VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three units in series
XMCS1B CS1A CN1 CS1B VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS1C CS1B CN1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS2A VG2 CN1 CS2A VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS2B CS2A CN1 CS2B VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS2C CS2B CN1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sources: I_C2/18 into VG1 and VG2, through an NMOS and a PMOS diode of six units each
XMCN2A CN2 CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
XMCN2B CN2 CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2C CN2 CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2D CN2 CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2E CN2 CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2F CN2 CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN3A CP CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy
XMCN3B CP CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN3C CP CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN3D CP CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN3E CP CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN3F CP CN2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPDA CP CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
XMCPDB CP CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPDC CP CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPDD CP CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPDE CP CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPDF CP CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP1A VG1 CP CQ1A VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the sinks
XMCP1B CQ1A CP CQ1B VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP1C CQ1B CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP2A VG2 CP CQ2A VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP2B CQ2A CP CQ2B VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP2C CQ2B CP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw_S S VSS 5f $ wire estimate
Cw_VG1 VG1 VSS 5f $ wire estimate
Cw_VG2 VG2 VSS 5f $ wire estimate
Cw_TA TA VSS 2f $ wire estimate
Cw_TB TB VSS 2f $ wire estimate
.ends orl
