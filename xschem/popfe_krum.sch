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
C {iopin.sym} -300 -400 0 1 {name=p1 lab=in}
C {iopin.sym} 640 -400 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -100 0 1 {name=p3 lab=vref}
C {iopin.sym} 0 60 0 0 {name=p4 lab=vbk}
C {iopin.sym} 800 20 0 1 {name=p5 lab=vbs}
C {iopin.sym} 1350 -300 0 0 {name=p6 lab=pd}
C {iopin.sym} 1700 -340 0 0 {name=p7 lab=avdd}
C {iopin.sym} 1700 100 0 0 {name=p8 lab=avss}
C {iopin.sym} 1700 160 0 0 {name=p9 lab=vsub}
C {noconn.sym} 1700 160 0 0 {name=l10}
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
C {lab_pin.sym} -300 -320 0 0 {name=l15 sig_type=std_logic lab=avdd}
N -200 -320 100 -320 {lab=avdd}
N -200 -290 -200 -320 {lab=avdd}
N 100 -290 100 -320 {lab=avdd}
N -200 -260 -270 -260 {lab=avdd}
C {lab_pin.sym} -270 -260 0 0 {name=l16 sig_type=std_logic lab=avdd}
N 100 -260 170 -260 {lab=avdd}
C {lab_pin.sym} 170 -260 0 1 {name=l17 sig_type=std_logic lab=avdd}
N -200 20 -270 20 {lab=avss}
C {lab_pin.sym} -270 20 0 0 {name=l18 sig_type=std_logic lab=avss}
N 760 -70 760 -30 {lab=ss}
N 760 -30 890 -30 {lab=ss}
N 890 -30 1020 -30 {lab=ss}
N 1020 -30 1020 -70 {lab=ss}
N 890 -30 890 -10 {lab=ss}
N 850 20 800 20 {lab=vbs}
N 720 -100 680 -100 {lab=vref}
C {lab_pin.sym} 680 -100 0 0 {name=l19 sig_type=std_logic lab=vref}
N 1060 -100 1100 -100 {lab=out}
C {lab_pin.sym} 1100 -100 0 1 {name=l20 sig_type=std_logic lab=out}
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
C {lab_pin.sym} 1600 -110 0 0 {name=l28 sig_type=std_logic lab=in}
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
N -200 50 -200 100 {lab=avss}
N 300 50 300 100 {lab=avss}
N 890 50 890 100 {lab=avss}
N -200 100 300 100 {lab=avss}
N 300 100 890 100 {lab=avss}
N 890 100 1490 100 {lab=avss}
N 1490 100 1700 100 {lab=avss}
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
