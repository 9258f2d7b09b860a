v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -180 0 0 {name=MPS L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -280 0 0 {name=MPC L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -100 0 1 {name=MSA L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -100 0 0 {name=MSB L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 870 20 0 0 {name=MST L=8 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -260 0 1 {name=MSM L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 0 {name=MSO L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -150 2 1 {name=MW1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -50 2 1 {name=MW2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1470 40 0 0 {name=MCS L=7 W=7 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 800 20 0 1 {name=p4 lab=vbs}
C {iopin.sym} 1350 -300 0 0 {name=p5 lab=pd}
C {iopin.sym} 1700 -340 0 0 {name=p6 lab=avdd}
C {iopin.sym} 1700 100 0 0 {name=p7 lab=avss}
C {iopin.sym} 1700 160 0 0 {name=p8 lab=vsub}
C {noconn.sym} 1700 160 0 0 {name=l10}
N 760 -70 760 -30 {lab=ss}
N 760 -30 890 -30 {lab=ss}
N 890 -30 1020 -30 {lab=ss}
N 1020 -30 1020 -70 {lab=ss}
N 890 -30 890 -10 {lab=ss}
N 850 20 800 20 {lab=vbs}
N 720 -100 680 -100 {lab=vref}
C {iopin.sym} 680 -100 0 1 {name=p3 lab=vref}
N 1060 -100 1100 -100 {lab=out}
C {iopin.sym} 1100 -100 0 0 {name=p2 lab=out}
N 760 -100 830 -100 {lab=avss}
C {lab_pin.sym} 830 -100 0 1 {name=l21 sig_type=std_logic lab=avss}
N 1020 -100 950 -100 {lab=avss}
C {lab_pin.sym} 950 -100 0 0 {name=l22 sig_type=std_logic lab=avss}
N 890 20 960 20 {lab=avss}
C {lab_pin.sym} 960 20 0 1 {name=l23 sig_type=std_logic lab=avss}
N 800 -260 980 -260 {lab=sm}
N 800 -260 800 -200 {lab=sm}
N 800 -200 760 -200 {lab=sm}
N 760 -230 760 -200 {lab=sm}
N 760 -200 760 -130 {lab=sm}
N 1020 -230 1020 -180 {lab=so}
N 1020 -180 1020 -130 {lab=so}
N 760 -260 690 -260 {lab=avdd}
C {lab_pin.sym} 690 -260 0 0 {name=l24 sig_type=std_logic lab=avdd}
N 1020 -260 1090 -260 {lab=avdd}
C {lab_pin.sym} 1090 -260 0 1 {name=l25 sig_type=std_logic lab=avdd}
N 1020 -180 1260 -180 {lab=so}
N 1260 -120 1260 -80 {lab=sw}
N 1220 -150 1190 -150 {lab=pd}
N 1190 -150 1190 -50 {lab=pd}
N 1190 -50 1220 -50 {lab=pd}
N 1190 -150 1190 -250 {lab=pd}
N 1190 -250 1350 -250 {lab=pd}
N 1350 -250 1350 -300 {lab=pd}
N 1260 -150 1330 -150 {lab=avdd}
C {lab_pin.sym} 1330 -150 0 1 {name=l26 sig_type=std_logic lab=avdd}
N 1260 -50 1330 -50 {lab=avdd}
C {lab_pin.sym} 1330 -50 0 1 {name=l27 sig_type=std_logic lab=avdd}
N 1260 -20 1260 40 {lab=vs}
N 1260 40 1400 40 {lab=vs}
N 1400 40 1450 40 {lab=vs}
N 1490 10 1570 10 {lab=avss}
N 1570 10 1570 40 {lab=avss}
N 1490 40 1570 40 {lab=avss}
N 1570 40 1570 70 {lab=avss}
N 1570 70 1490 70 {lab=avss}
N 1490 70 1490 100 {lab=avss}
N 1400 40 1400 -180 {lab=vs}
N 1400 -180 1560 -180 {lab=vs}
N 1600 -250 1600 -210 {lab=sv}
N 1350 -250 1520 -250 {lab=pd}
N 1520 -250 1520 -280 {lab=pd}
N 1520 -280 1560 -280 {lab=pd}
N 1600 -150 1600 -110 {lab=in}
C {iopin.sym} 1600 -110 0 0 {name=p1 lab=in}
N 1600 -180 1670 -180 {lab=avdd}
C {lab_pin.sym} 1670 -180 0 1 {name=l29 sig_type=std_logic lab=avdd}
N 1600 -280 1670 -280 {lab=avdd}
C {lab_pin.sym} 1670 -280 0 1 {name=l30 sig_type=std_logic lab=avdd}
N 760 -290 760 -340 {lab=avdd}
N 1020 -290 1020 -340 {lab=avdd}
N 1600 -310 1600 -340 {lab=avdd}
N 760 -340 1020 -340 {lab=avdd}
N 1020 -340 1600 -340 {lab=avdd}
N 1600 -340 1700 -340 {lab=avdd}
N 890 50 890 100 {lab=avss}
N 890 100 1490 100 {lab=avss}
N 1490 100 1700 100 {lab=avss}
T {LEAKAGE SERVO} 1060 -470 0 0 0.3 0.3 {}
T {sense pair W4 L1 low-Vt:
4 um2 for offset, vout is
a low-impedance node} 805 -195 0 0 0.2 0.2 {}
T {sense tail, one vbs unit:
100 pA sets the 1 ms loop} 910 55 0 0 0.2 0.2 {}
T {sense mirror} 840 -320 0 0 0.2 0.2 {}
T {hold switch, stacked and long:
off on a pA node in power-down} 1280 -240 0 0 0.2 0.2 {}
T {storage, 4 x 49 um2 MOS:
about 1.6 pF} 1420 -50 0 0 0.2 0.2 {}
T {servo device: 0.4 nA at
no leakage, 1.4 nA at 1 nA} 1615 -105 0 0 0.2 0.2 {}
T {cuts the servo leg in power-down,
or it charges the input to avdd} 1480 -420 0 0 0.2 0.2 {}
