.subckt popfe_inj in strobe vinj avdd avss vsub
* Cinj, 1 x 1 um: 2.65 fF x 0.24 V is 4000 e
XCI in p sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1

* STROBE INVERTER
* minimum size, two small gates
XMIP sb strobe avdd avdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN sb strobe avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FAR-PLATE SWITCHES
* far plate rests at vinj while strobe is low
XMSV vinj sb p avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pulled to avss while strobe is high: assertion injects electrons
XMSG p strobe avss avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vinj decoupling, about 200 fF of MOS
XMCV avss vinj avss avss sky130_fd_pr__nfet_01v8 L=5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
