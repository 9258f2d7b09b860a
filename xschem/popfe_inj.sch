v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -60 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=MSV L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 40 0 0 {name=MSG L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -10 1 0 {name=CI model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 510 -210 3 0 {name=CV model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {iopin.sym} 820 -10 0 0 {name=p1 lab=in}
C {iopin.sym} 0 -10 0 1 {name=p2 lab=strobe}
C {iopin.sym} 280 -150 0 1 {name=p3 lab=vinj}
C {iopin.sym} 820 200 0 0 {name=p4 lab=avdd}
C {iopin.sym} 820 240 0 0 {name=p5 lab=avss}
C {iopin.sym} 820 280 0 0 {name=p6 lab=vsub}
C {noconn.sym} 820 280 0 0 {name=l7}
N 0 -10 60 -10 {lab=strobe}
N 60 -10 100 -10 {lab=strobe}
N 100 -60 100 -10 {lab=strobe}
N 100 -10 100 40 {lab=strobe}
N 140 -30 140 -10 {lab=sb}
N 140 -10 140 10 {lab=sb}
N 140 -90 140 -110 {lab=avdd}
C {lab_pin.sym} 140 -110 0 0 {name=l8 sig_type=std_logic lab=avdd}
N 140 70 140 90 {lab=avss}
C {lab_pin.sym} 140 90 0 0 {name=l9 sig_type=std_logic lab=avss}
N 140 -60 210 -60 {lab=avdd}
C {lab_pin.sym} 210 -60 0 1 {name=l10 sig_type=std_logic lab=avdd}
N 140 40 210 40 {lab=avss}
C {lab_pin.sym} 210 40 0 1 {name=l11 sig_type=std_logic lab=avss}
N 140 -10 300 -10 {lab=sb}
N 300 -10 300 -60 {lab=sb}
N 300 -60 360 -60 {lab=sb}
N 60 -10 60 130 {lab=strobe}
N 60 130 320 130 {lab=strobe}
N 320 130 320 40 {lab=strobe}
N 320 40 360 40 {lab=strobe}
N 400 -30 400 -10 {lab=p}
N 400 -10 400 10 {lab=p}
N 400 -10 670 -10 {lab=p}
N 730 -10 820 -10 {lab=in}
N 400 70 400 90 {lab=avss}
C {lab_pin.sym} 400 90 0 0 {name=l12 sig_type=std_logic lab=avss}
N 400 -60 470 -60 {lab=avss}
C {lab_pin.sym} 470 -60 0 1 {name=l13 sig_type=std_logic lab=avss}
N 400 40 470 40 {lab=avss}
C {lab_pin.sym} 470 40 0 1 {name=l14 sig_type=std_logic lab=avss}
N 280 -150 400 -150 {lab=vinj}
N 400 -90 400 -150 {lab=vinj}
N 400 -150 400 -210 {lab=vinj}
N 400 -210 480 -210 {lab=vinj}
C {lab_pin.sym} 540 -210 0 1 {name=l15 sig_type=std_logic lab=avss}
T {Cinj, 1 x 1 um: 2.65 fF x 0.24 V is 4000 e} 580 -50 0 0 0.2 0.2 {}
T {STROBE INVERTER} 20 -200 0 0 0.3 0.3 {}
T {minimum size,
two small gates} 20 60 0 0 0.2 0.2 {}
T {FAR-PLATE SWITCHES} 380 170 0 0 0.3 0.3 {}
T {far plate rests at vinj
while strobe is low} 420 -120 0 0 0.2 0.2 {}
T {pulled to avss while strobe is high:
assertion injects electrons} 420 100 0 0 0.2 0.2 {}
T {vinj decoupling, 10 x 10 um MIM, about 200 fF:
to avss, since avdd steps through it
would inject into Cinj} 420 -300 0 0 0.2 0.2 {}
