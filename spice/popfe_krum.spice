* popfe_krum: Cf and the Krummenacher pair on a fixed load, with the slow leakage servo, first cut
* (hand-written SPICE; the xschem schematic is still to be drawn).
* Pair MA (gate vref, drain in) / MB (gate out): when vout rises MB takes the tail and the load pushes
* current into in, discharging Cf at up to I_K/2. The fixed load is 0.4 I_K (replica of the tail into a
* 5-unit PMOS diode, copied by 2 units); the servo device MPS adds 0.1 I_K plus the leakage, its gate vs
* set by a 100 pA transconductor (out against vref) on a 1.6 pF MOS capacitor: time constant near 1 ms.
* pd = 1 opens the stacked PMOS switch, so vs is held through power-down.

.subckt popfe_krum in out vref vbk vbs pd avdd avss vsub
* Cf, 1 x 1 um cap_mim_m3_1: 2.65 fF at tt; top plate (c0) is the input
XCF in out sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
* pair half on vref, drain at in; lvt keeps the tail in saturation at vref 0.55 V; 8 um2 for offset
XMA in vref ks avss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair half on out, drain to avdd
XMB avdd out ks avss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail I_K from vbk: 4 nA fast, 2 nA slow
XMT ks vbk avss avss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica of the tail for the fixed load
XMR pg vbk avss avss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS diode of 5 units
XMPD pg pg avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
* fixed load: 2 of 5 units, 0.4 I_K into in
XMPL in pg avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
* servo device: 0.1 I_K plus the leakage
XMPS in vs avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* servo transconductor half on out (lvt, 8 um2)
XMSA so out ss avss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* servo transconductor half on vref
XMSB sm vref ss avss sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* servo tail 100 pA from vbs: gm about 1.5 nS
XMST ss vbs avss avss sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* servo mirror diode
XMSM sm sm avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* servo mirror output, sinks from so when out is above vref
XMSO so sm avdd avdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold switch, long and stacked: off on a pA node in power-down
XMW1 so pd sw avdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second stacked half of the hold switch
XMW2 sw pd vs avdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* storage capacitor, MOS 4 x 49 um2: about 1.6 pF
XMCS avss vs avss avss sky130_fd_pr__nfet_01v8 L=7 W=7 nf=1 ad=2 as=2 pd=15 ps=15 mult=4 m=4
.ends
