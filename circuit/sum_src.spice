* sum_src: PMOS fold sources, PMOS cascodes, top output chopper at the cascode drains
* 64 uA per fold source: 30 uA to gm_in, 34 uA in each summing branch
.subckt sum_src VDD DL DR G GR PBS PBC OA OAB OB OBB

* fold sources, 13 units each; unit W=18 L=4 carries the W=8 L=2 PBS current at 0.3 V
XMFL DL PBS VDD VDD sky130_fd_pr__pfet_01v8 W=234 L=4 nf=13 ad=36.54 as=36.54 pd=254.3 ps=254.3 $ L=4 for 30% less g_ds than L=2
XMFR DR PBS VDD VDD sky130_fd_pr__pfet_01v8 W=234 L=4 nf=13 ad=36.54 as=36.54 pd=254.3 ps=254.3 $ matches XMFL

* cascodes, body at VDD (g_mb adds to g_s)
XMCL CL PBC DL VDD sky130_fd_pr__pfet_01v8 W=72 L=0.5 nf=6 ad=10.44 as=13.92 pd=74.16 ps=98.88 $ 0.2 uA/sq; W sets most of C_d (127 fF at slow_cold with W=144)
XMCR CR PBC DR VDD sky130_fd_pr__pfet_01v8 W=72 L=0.5 nf=6 ad=10.44 as=13.92 pd=74.16 ps=98.88 $ matches XMCL

* top output chopper, PMOS only: near V_G the NMOS of a gate has no drive.
* Each node meets one switch turning off and a matched one turning on at every
* transition, so their gate charges cancel there.
XSAL CL OAB G VDD sky130_fd_pr__pfet_01v8 W=26 L=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 $ 10 mV at slow_cold (W=30 puts C_d at CL above 100 fF)
XSAR CR OAB GR VDD sky130_fd_pr__pfet_01v8 W=26 L=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 $ as XSAL
XSBL CL OBB GR VDD sky130_fd_pr__pfet_01v8 W=26 L=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 $ as XSAL
XSBR CR OBB G VDD sky130_fd_pr__pfet_01v8 W=26 L=0.15 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16 $ as XSAL

Cw_DL DL VDD 10f $ wire estimate
Cw_DR DR VDD 10f $ wire estimate
Cw_CL CL VDD 5f $ wire estimate
Cw_CR CR VDD 5f $ wire estimate
.ends sum_src
