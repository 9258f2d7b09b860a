v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {popfe_disc: open-loop NMOS pair on a PMOS mirror, current-starved inverter, kit NOR with pd and two kit inverters.} -400 -120 0 0 0.2 0.2 {}
T {Hysteresis: a vbd copy (0.12 x tail) is steered into the mirror diode while hit is high (to avdd otherwise), so hit falls about 13 mV below its rising threshold.} -400 -90 0 0 0.2 0.2 {}
T {vsub: no device of this block touches the substrate (analog NMOS in deep n-well, body avss).} -400 420 0 0 0.2 0.2 {}
T {pair half (vin), own instance: W=4 L=1, 4 um2, kit 3.36 mV um/sqrt(WL): 1.7 mV sigma each (2.4 mV for the pair); the kit minimum area for the offset budget, since each um of W adds drain and Miller load on po and d1 (W=8 was 8 ns slower)} 240 240 0 0 0.2 0.2 {}
T {pair half (vth), own instance, same 4x1 as M1} 640 240 0 0 0.2 0.2 {}
T {tail: bias-line consumer W=1 L=2 x10, 1.0 uA fast / 0.5 uA slow} 440 440 0 0 0.2 0.2 {}
T {mirror diode, own instance: W=1 L=1, strong inversion at 0.5 uA: gm about 1/3 of the pair's, so its 5.9 mV sigma is about 2 mV at the input; small gate area keeps the mirror pole near 5 ns (L=4 gave 25 ns delay)} 240 40 0 0 0.2 0.2 {}
T {mirror output, own instance, same as M3} 640 40 0 0 0.2 0.2 {}
T {hysteresis current: W=1.2 L=2 x1, 0.12 of the tail (0.12 / 0.06 uA): about 13 mV, below the 20 mV minimum of vth - vref so hit always falls back at the baseline; tracks the mode; always on, steered, so its drain barely moves and nothing kicks vbd} -10 490 0 0 0.2 0.2 {}
T {steering switch into the mirror diode while hit is high: minimum W=0.42 L=0.15 for the least gate charge on d1} -10 190 0 0 0.2 0.2 {}
T {steering switch to avdd while hit is low (gate n2 = not hit): same minimum size as MH1} -260 390 0 0 0.2 0.2 {}
T {dummy on d1 driven by n2, same size as MH1: cancels most of MH1's gate kick on the mirror diode (a kick there re-fired hit)} -260 190 0 0 0.2 0.2 {}
T {PMOS-side reference: W=1 L=2 x1, 0.1 uA fast / 0.05 uA slow, the least DC for the top source} 940 440 0 0 0.2 0.2 {}
T {PMOS-side diode W=1 L=2, same as MPS} 940 40 0 0 0.2 0.2 {}
T {starved inverter top source W=1 L=2, copies MRP 1:1: 0.1 / 0.05 uA, a fifth of the bottom so x falls once po passes about Vtn (an equal top put the switch point at po 0.93 V, 10 ns later)} 1240 40 0 0 0.2 0.2 {}
T {inverter PMOS switch: minimum size, the least load on po} 1240 190 0 0 0.2 0.2 {}
T {inverter NMOS switch: minimum size, the least load on po and x} 1240 340 0 0 0.2 0.2 {}
T {starved inverter bottom source: bias-line consumer W=1 L=2 x5, 0.5 / 0.25 uA} 1240 490 0 0 0.2 0.2 {}
T {pd pull-up of x (vbd is at avss in power-down, x would float): minimum width, L=1 for low off leakage; x high means hit low} 1540 40 0 0 0.2 0.2 {}
T {kit inverter: pdb for the x pull-up} 1510 390 0 0 0.2 0.2 {}
T {kit NOR: hit low while pd = 1, whatever x; first squaring stage} 1640 240 0 0 0.2 0.2 {}
T {kit inverter: squares the edge} 1860 240 0 0 0.2 0.2 {}
T {kit inverter: hit, drives one flop CLK and the hysteresis switch} 2010 240 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vth}
C {iopin.sym} -400 80 0 0 {name=p3 lab=hit}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vbd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=avdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=avss}
C {iopin.sym} -400 280 0 0 {name=p8 lab=dvdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=dvss}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 300 0 0 {name=l2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 220 330 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l4 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l5 sig_type=std_logic lab=po}
C {lab_pin.sym} 580 300 0 0 {name=l6 sig_type=std_logic lab=vth}
C {lab_pin.sym} 620 330 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=l8 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MT L=2 W=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 500 0 0 {name=l10 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 420 530 0 0 {name=l11 sig_type=std_logic lab=avss}
C {lab_pin.sym} 420 500 0 0 {name=l12 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M3 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 130 0 0 {name=l15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 100 0 0 {name=l16 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M4 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 100 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 130 0 0 {name=l19 sig_type=std_logic lab=po}
C {lab_pin.sym} 620 100 0 0 {name=l20 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} -50 550 0 0 {name=MH2 L=2 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 520 0 0 {name=l21 sig_type=std_logic lab=hs}
C {lab_pin.sym} -70 550 0 0 {name=l22 sig_type=std_logic lab=vbd}
C {lab_pin.sym} -30 580 0 0 {name=l23 sig_type=std_logic lab=avss}
C {lab_pin.sym} -30 550 0 0 {name=l24 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} -50 250 0 0 {name=MH1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -30 220 0 0 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} -70 250 0 0 {name=l26 sig_type=std_logic lab=hit}
C {lab_pin.sym} -30 280 0 0 {name=l27 sig_type=std_logic lab=hs}
C {lab_pin.sym} -30 250 0 0 {name=l28 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} -300 450 0 0 {name=MH3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 420 0 0 {name=l29 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -320 450 0 0 {name=l30 sig_type=std_logic lab=n2}
C {lab_pin.sym} -280 480 0 0 {name=l31 sig_type=std_logic lab=hs}
C {lab_pin.sym} -280 450 0 0 {name=l32 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} -300 250 0 0 {name=MH4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 220 0 0 {name=l33 sig_type=std_logic lab=d1}
C {lab_pin.sym} -320 250 0 0 {name=l34 sig_type=std_logic lab=n2}
C {lab_pin.sym} -280 280 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} -280 250 0 0 {name=l36 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MRN L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 500 0 0 {name=l38 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 920 530 0 0 {name=l39 sig_type=std_logic lab=avss}
C {lab_pin.sym} 920 500 0 0 {name=l40 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MRP L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l41 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 880 100 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 130 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 100 0 0 {name=l44 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MPS L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l45 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1180 100 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 130 0 0 {name=l47 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1220 100 0 0 {name=l48 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MPW L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l49 sig_type=std_logic lab=ps}
C {lab_pin.sym} 1180 250 0 0 {name=l50 sig_type=std_logic lab=po}
C {lab_pin.sym} 1220 280 0 0 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 1220 250 0 0 {name=l52 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNW L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 1180 400 0 0 {name=l54 sig_type=std_logic lab=po}
C {lab_pin.sym} 1220 430 0 0 {name=l55 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1220 400 0 0 {name=l56 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MNS L=2 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 520 0 0 {name=l57 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1180 550 0 0 {name=l58 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1220 580 0 0 {name=l59 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 550 0 0 {name=l60 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MPD L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1480 100 0 0 {name=l62 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 130 0 0 {name=l63 sig_type=std_logic lab=x}
C {lab_pin.sym} 1520 100 0 0 {name=l64 sig_type=std_logic lab=avdd}
C {sky130_stdcells/inv_1.sym} 1550 450 0 0 {name=x1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1510 450 0 0 {name=l65 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1590 450 0 0 {name=l66 sig_type=std_logic lab=pdb}
C {sky130_stdcells/nor2_1.sym} 1700 300 0 0 {name=x2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1640 280 0 0 {name=l67 sig_type=std_logic lab=x}
C {lab_pin.sym} 1640 320 0 0 {name=l68 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1760 300 0 0 {name=l69 sig_type=std_logic lab=n1}
C {sky130_stdcells/inv_1.sym} 1900 300 0 0 {name=x3 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1860 300 0 0 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1940 300 0 0 {name=l71 sig_type=std_logic lab=n2}
C {sky130_stdcells/inv_1.sym} 2050 300 0 0 {name=x4 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2010 300 0 0 {name=l72 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2090 300 0 0 {name=l73 sig_type=std_logic lab=hit}
