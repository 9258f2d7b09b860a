* popfe_inj: test-charge injector, first cut (hand-written SPICE; the xschem schematic is still to be
* drawn). Cinj's far plate p rests at vinj and is pulled to avss while strobe is high, so assertion
* injects electron-like charge Cinj x vinj (2.65 fF x 0.24 V = 4000 e). A local inverter makes strobe_b.

.subckt popfe_inj in strobe vinj avdd avss vsub
* Cinj, 1 x 1 um cap_mim_m3_1: 2.65 fF at tt; top plate (c0) is the input
XCI in p sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
* local strobe inverter, minimum size: drives two small gates
XMIP sb strobe avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* local strobe inverter
XMIN sb strobe avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* connects the far plate to vinj while strobe is low (NMOS passes 0.24 V well)
XMSV vinj sb p avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pulls the far plate to avss while strobe is high
XMSG p strobe avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MOS decoupling of vinj, about 200 fF: filters the bias line noise into Cinj
XMCV avss vinj avss avss sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
.ends
