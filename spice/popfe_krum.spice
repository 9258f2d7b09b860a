.subckt popfe_krum in out vref vbk vbs pd avdd avss vsub
* FEEDBACK CAPACITOR
* 1.3 x 1.3 um: about 4.2 fF at tt
XCF in out sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1

* KRUMMENACHER PAIR
* W2 L1 low-Vt: its own out-to-in capacitance adds to Cf instead of cancelling it
XMA in vref ks avss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as XMA, drain at avdd
XMB avdd out ks avss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail I_K, one vbk unit: 2.5 nA
XMT ks vbk avss avss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIXED LOAD
* tail replica
XMR pg vbk avss avss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10-unit diode
XMPD pg pg avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
* 2 of 10 units, 0.2 I_K: well below the input half's share (0.38 I_K), so the servo keeps its range
XMPL in pg avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2

* LEAKAGE SERVO
* servo device: 0.4 nA at no leakage, 1.4 nA at 1 nA
XMPS in vs sv avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cuts the servo leg in power-down, or it charges the input to avdd
XMPC sv pd avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sense pair W4 L1 low-Vt: 4 um2 for offset, vout is a low-impedance node
XMSA so out ss avss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB sm vref ss avss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense tail, one vbs unit: 100 pA sets the 1 ms loop
XMST ss vbs avss avss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* sense mirror
XMSM sm sm avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSO so sm avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold switch, stacked and long: off on a pA node in power-down
XMW1 so pd sw avdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMW2 sw pd vs avdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* storage, 4 x 49 um2 MOS: about 1.6 pF
XMCS avss vs avss avss sky130_fd_pr__nfet_01v8 L=7 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 mult=4 m=4
.ends
