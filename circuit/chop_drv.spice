* chop_drv: non-overlapping complementary chopper drives with matched edges
* PH low = phase A (PA high, PAB low); PH high = phase B (PB high, PBB low).
* The two sides are identical. Each side's input and each output pair's
* true/complement split take one inverter on one branch and an always-on
* transmission gate of equal delay on the other, so no branch has an extra
* stage: a one-inverter skew between the sides would move the duty of each
* chopper by two inverter delays.
* Break before make: each NOR waits for the other side's PA/PB output
* (the loaded node) through a two-inverter delay that sets the gap (2 ns).
.subckt chop_drv VDD VSS PH PA PAB PB PBB OA OAB OB OBB

* input buffer
XMI_N PHN PH VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one light input load
XMI_P PHN PH VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ balanced edges

* phase splitter
XMSA_N PHA PHN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ A side, inverting
XMSA_P PHA PHN VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ A side, inverting
XMSB_N PHN VDD PHB VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ B side, always-on TG
XMSB_P PHN VSS PHB VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ TG delay = inverter delay

* side A: NA = NOR(PHA, DB)
XMNA_P1 NAP PHA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 2x
XMNA_P2 NA DB NAP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up, 2x
XMNA_N1 NA PHA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XMNA_N2 NA DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parallel pull-down
XMBA1_N MA NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ buffer
XMBA1_P MA NA VDD VDD sky130_fd_pr__pfet_01v8 W=1.7 L=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ buffer
XMBA2_N NA2 MA VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ fan-out 2
XMBA2_P NA2 MA VDD VDD sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fan-out 2
* side A output split
XMXA_N XA NA2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ PA predriver
XMXA_P XA NA2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PA predriver
XMYA_N NA2 VDD YA VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ PAB predriver TG, 2x load
XMYA_P NA2 VSS YA VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PAB predriver TG, 2x load
XMDA_N PA XA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 ns into 0.3 pF
XMDA_P PA XA VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 ns into 0.3 pF
XMDAB_N PAB YA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ns into 0.6 pF
XMDAB_P PAB YA VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 ns into 0.6 pF
* side A feedback delay to side B
XMFA1_N DA1 PA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets gap
XMFA1_P DA1 PA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L sets gap
XMFA2_N DA DA1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets gap
XMFA2_P DA DA1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L sets gap

* side B: NB = NOR(PHB, DA), same sizes as side A
XMNB_P1 NBP PHB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as side A
XMNB_P2 NB DA NBP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as side A
XMNB_N1 NB PHB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as side A
XMNB_N2 NB DA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as side A
XMBB1_N MB NB VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as side A
XMBB1_P MB NB VDD VDD sky130_fd_pr__pfet_01v8 W=1.7 L=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ as side A
XMBB2_N NB2 MB VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as side A
XMBB2_P NB2 MB VDD VDD sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ as side A
XMXB_N XB NB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as side A
XMXB_P XB NB2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as side A
XMYB_N NB2 VDD YB VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as side A
XMYB_P NB2 VSS YB VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as side A
XMDB_N PB XB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as side A
XMDB_P PB XB VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as side A
XMDBB_N PBB YB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as side A
XMDBB_P PBB YB VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as side A
XMFB1_N DB1 PB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as side A
XMFB1_P DB1 PB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as side A
XMFB2_N DB DB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as side A
XMFB2_P DB DB1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as side A

* output-chopper drives: a second break-before-make pair with a short gap,
* delayed so that its transitions sit in the middle of the PA/PB gap. The gap is
* one NOR and two inverters: the cascode currents have no path while it lasts.
* delay to the centre of the PA/PB gap
XMQA1_N QA1 PHA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L sets the centring delay
XMQA1_P QA1 PHA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQA2_N OPHA QA1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQA2_P OPHA QA1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQB1_N QB1 PHB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as side A
XMQB1_P QB1 PHB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQB2_N OPHB QB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQB2_P OPHB QB1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side A: ONA = NOR(OPHA, ONB2)
XMONA_P1 ONAP OPHA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONA_P2 ONA ONB2 ONAP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONA_N1 ONA OPHA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMONA_N2 ONA ONB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOBA1_N OMA ONA VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMOBA1_P OMA ONA VDD VDD sky130_fd_pr__pfet_01v8 W=1.7 L=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMOBA2_N ONA2 OMA VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMOBA2_P ONA2 OMA VDD VDD sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
* side A output split: OA through an inverter, OAB through an always-on TG of equal delay
XMOXA_N OXA ONA2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMOXA_P OXA ONA2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOYA_N ONA2 VDD OYA VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMOYA_P ONA2 VSS OYA VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMODA_N OA OXA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom switch gates, 0.05 pF
XMODA_P OA OXA VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMODAB_N OAB OYA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top switch gates, 0.1 pF
XMODAB_P OAB OYA VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* side B: ONB = NOR(OPHB, ONA2), same sizes as side A
XMONB_P1 ONBP OPHB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONB_P2 ONB ONA2 ONBP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMONB_N1 ONB OPHB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMONB_N2 ONB ONA2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOBB1_N OMB ONB VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMOBB1_P OMB ONB VDD VDD sky130_fd_pr__pfet_01v8 W=1.7 L=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMOBB2_N ONB2 OMB VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMOBB2_P ONB2 OMB VDD VDD sky130_fd_pr__pfet_01v8 W=3.4 L=0.15 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMOXB_N OXB ONB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMOXB_P OXB ONB2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOYB_N ONB2 VDD OYB VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMOYB_P ONB2 VSS OYB VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMODB_N OB OXB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMODB_P OB OXB VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMODBB_N OBB OYB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMODBB_P OBB OYB VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

Cw_PA PA VSS 20f $ wire estimate
Cw_PAB PAB VSS 20f $ wire estimate
Cw_PB PB VSS 20f $ wire estimate
Cw_PBB PBB VSS 20f $ wire estimate
Cw_OA OA VSS 20f $ wire estimate
Cw_OAB OAB VSS 20f $ wire estimate
Cw_OB OB VSS 20f $ wire estimate
Cw_OBB OBB VSS 20f $ wire estimate
.ends chop_drv
