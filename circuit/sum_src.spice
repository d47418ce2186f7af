* sum_src: PMOS fold sources, top output chopper and PMOS cascodes of the summing path
* 79 uA per fold source: 31 uA to gm_in, 48 uA in each summing branch
.subckt sum_src VDD DL DR G GR PBS PBC OA OAB OB OBB
* fold sources, 16 units each; unit W=18 L=4 carries the W=8 L=2 PBS current at 0.3 V
XMFL DL PBS VDD VDD sky130_fd_pr__pfet_01v8 W=288 L=4 nf=16 ad=41.76 as=46.98 pd=292.64 ps=329.22 $ L=4 for 30% less g_ds than L=2
XMFR DR PBS VDD VDD sky130_fd_pr__pfet_01v8 W=288 L=4 nf=16 ad=41.76 as=46.98 pd=292.64 ps=329.22 $ matches XMFL
* top output chopper, PMOS only (NMOS has no drive near VDD)
XSAL DL OAB CSL VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 250 Ohm, 12 mV drop
XSAR DR OAB CSR VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSBL DL OBB CSR VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSBR DR OBB CSL VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascodes, 48 uA each, body at VDD (g_mb adds to g_s)
XMCL G PBC CSL VDD sky130_fd_pr__pfet_01v8 W=256 L=0.5 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22 $ 0.09 uA/sq, low V_DSAT, high g_s
XMCR GR PBC CSR VDD sky130_fd_pr__pfet_01v8 W=256 L=0.5 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22 $ matches XMCL
Cw_DL DL VDD 10f $ wire estimate
Cw_DR DR VDD 10f $ wire estimate
.ends sum_src
