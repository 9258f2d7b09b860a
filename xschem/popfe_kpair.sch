v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -400 3 0 {name=CF model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -100 0 0 {name=MA L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -100 0 1 {name=MB L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 20 0 0 {name=MT L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 20 0 1 {name=MR L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -180 -260 0 1 {name=MPD L=4 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 -260 0 0 {name=MPL L=4 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {iopin.sym} -300 -400 0 1 {name=p1 lab=in}
C {iopin.sym} 640 -400 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -100 0 1 {name=p3 lab=vref}
C {iopin.sym} 0 60 0 0 {name=p4 lab=vbk}
N -300 -400 300 -400 {lab=in}
N 300 -400 350 -400 {lab=in}
N 410 -400 540 -400 {lab=out}
N 540 -400 640 -400 {lab=out}
N 540 -400 540 -100 {lab=out}
N 100 -70 100 -30 {lab=ks}
N 100 -30 300 -30 {lab=ks}
N 300 -30 500 -30 {lab=ks}
N 500 -30 500 -70 {lab=ks}
N 300 -30 300 -10 {lab=ks}
N 60 -100 0 -100 {lab=vref}
N 500 -130 500 -170 {lab=avdd}
C {lab_pin.sym} 500 -170 0 0 {name=l11 sig_type=std_logic lab=avdd}
N -160 20 0 20 {lab=vbk}
N 0 20 260 20 {lab=vbk}
N 0 20 0 60 {lab=vbk}
N 100 -100 170 -100 {lab=avss}
C {lab_pin.sym} 170 -100 0 1 {name=l12 sig_type=std_logic lab=avss}
N 500 -100 430 -100 {lab=avss}
C {lab_pin.sym} 430 -100 0 0 {name=l13 sig_type=std_logic lab=avss}
N 300 20 370 20 {lab=avss}
C {lab_pin.sym} 370 20 0 1 {name=l14 sig_type=std_logic lab=avss}
N -160 -260 60 -260 {lab=pg}
N -160 -260 -160 -200 {lab=pg}
N -160 -200 -200 -200 {lab=pg}
N -200 -230 -200 -200 {lab=pg}
N -200 -200 -200 -10 {lab=pg}
N 100 -230 100 -180 {lab=in}
N 100 -180 100 -130 {lab=in}
N 100 -180 300 -180 {lab=in}
N 300 -180 300 -400 {lab=in}
N -300 -320 -200 -320 {lab=avdd}
C {iopin.sym} -300 -320 0 1 {name=p5 lab=avdd}
N -200 -320 100 -320 {lab=avdd}
N -200 -290 -200 -320 {lab=avdd}
N 100 -290 100 -320 {lab=avdd}
N -200 -260 -270 -260 {lab=avdd}
C {lab_pin.sym} -270 -260 0 0 {name=l16 sig_type=std_logic lab=avdd}
N 100 -260 170 -260 {lab=avdd}
C {lab_pin.sym} 170 -260 0 1 {name=l17 sig_type=std_logic lab=avdd}
N -200 20 -270 20 {lab=avss}
C {lab_pin.sym} -270 20 0 0 {name=l18 sig_type=std_logic lab=avss}
N -200 50 -200 100 {lab=avss}
N 300 50 300 100 {lab=avss}
N -200 100 300 100 {lab=avss}
N 300 100 400 100 {lab=avss}
T {FEEDBACK CAPACITOR} 240 -520 0 0 0.3 0.3 {}
T {1.3 x 1.3 um: about 4.2 fF at tt} 300 -480 0 0 0.2 0.2 {}
T {KRUMMENACHER PAIR} 40 130 0 0 0.3 0.3 {}
T {W2 L1 low-Vt: its own out-to-in capacitance
adds to Cf instead of cancelling it} -170 -70 0 0 0.2 0.2 {}
T {same as MA,
drain at avdd} 560 -80 0 0 0.2 0.2 {}
T {tail I_K, one vbk unit: 2.5 nA} 320 55 0 0 0.2 0.2 {}
T {FIXED LOAD} -280 -470 0 0 0.3 0.3 {}
T {tail replica} -330 40 0 0 0.2 0.2 {}
T {10-unit diode} -380 -240 0 0 0.2 0.2 {}
T {2 of 10 units, 0.2 I_K: well below
the input half's share (0.38 I_K),
so the servo keeps its range} -150 -245 0 0 0.2 0.2 {}
C {iopin.sym} 400 100 0 0 {name=p6 lab=avss}
C {iopin.sym} 400 160 0 0 {name=p7 lab=vsub}
C {noconn.sym} 400 160 0 0 {name=l10}
