v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {popfe_bias} -320 -300 0 0 0.6 0.6 {}
T {iref feeds a master that pd and mode never switch: vbs and the voltage lines hang on it.} -320 -220 0 0 0.3 0.3 {}
T {The current lines are cut and pulled to avss in pd; mode switches leg and diode units.} -320 -180 0 0 0.3 0.3 {}
T {MASTER} -160 -100 0 0 0.4 0.4 {}
T {iref diode} 30 880 0 0 0.2 0.2 {}
T {20 units of 12.5 nA} 30 896 0 0 0.2 0.2 {}
T {voltage master feed} 430 880 0 0 0.2 0.2 {}
T {25 nA, series pairs 4 wide} 430 896 0 0 0.2 0.2 {}
T {voltage master} 430 80 0 0 0.2 0.2 {}
T {series pairs 4 wide} 430 96 0 0 0.2 0.2 {}
T {never switched} 430 112 0 0 0.2 0.2 {}
T {The master, its feed and the vref feed are series pairs of W1 L4 units: they average} 430 -60 0 0 0.2 0.2 {}
T {mismatch over four times the area and still mirror onto single units at 12.5 nA a unit.} 430 -44 0 0 0.2 0.2 {}
T {current master feed} 830 880 0 0 0.2 0.2 {}
T {25 nA} 830 896 0 0 0.2 0.2 {}
T {current master} 830 80 0 0 0.2 0.2 {}
T {its own diode keeps} 830 96 0 0 0.2 0.2 {}
T {leg switching off pgv} 830 112 0 0 0.2 0.2 {}
T {VOLTAGE LINES} 1040 -100 0 0 0.4 0.4 {}
T {vbs feed: 8 master units} 1230 80 0 0 0.2 0.2 {}
T {in series, about 1.6 nA} 1230 96 0 0 0.2 0.2 {}
T {vbs diode: 22 consumer} 1230 990 0 0 0.2 0.2 {}
T {units, 100 pA each} 1230 1006 0 0 0.2 0.2 {}
T {vcm feed: 25 nA} 1630 80 0 0 0.2 0.2 {}
T {vcm diode: 14 x W0.42 L10 in series,} 1630 290 0 0 0.2 0.2 {}
T {one long device near its zero-TC point:} 1630 306 0 0 0.2 0.2 {}
T {0.85 V at tt, 0.89 V at most (ss).} 1630 322 0 0 0.2 0.2 {}
T {L10 pieces keep W0.42 out of the} 1630 338 0 0 0.2 0.2 {}
T {L16-20 bin that aborts ss runs.} 1630 354 0 0 0.2 0.2 {}
T {vref feed: 37.5 nA} 2480 80 0 0 0.2 0.2 {}
T {series pairs 6 wide} 2480 96 0 0 0.2 0.2 {}
T {vinj_ref diode W2 L4} 2480 250 0 0 0.2 0.2 {}
T {stacked on vref} 2480 266 0 0 0.2 0.2 {}
T {vref diode W5 L6} 2480 360 0 0 0.2 0.2 {}
T {0.47 V at tt} 2480 376 0 0 0.2 0.2 {}
T {0.42 to 0.51 V} 2480 392 0 0 0.2 0.2 {}
T {vbc feed: 25 nA} 2880 80 0 0 0.2 0.2 {}
T {cascode replica: 8 x W0.42 L2 in series,} 2880 290 0 0 0.2 0.2 {}
T {diode-connected, on the tail replica.} 2880 306 0 0 0.2 0.2 {}
T {Scaled from the preamp cascode (W2 L0.5)} 2880 322 0 0 0.2 0.2 {}
T {so vbc sits 75 to 110 mV above the} 2880 338 0 0 0.2 0.2 {}
T {input device's saturation edge.} 2880 354 0 0 0.2 0.2 {}
T {input-device copy W1 L0.3,} 3280 980 0 0 0.2 0.2 {}
T {follower from vcm: 12.5 nA} 3280 996 0 0 0.2 0.2 {}
T {tail replica sink} 3680 980 0 0 0.2 0.2 {}
T {37.5 nA} 3680 996 0 0 0.2 0.2 {}
T {vinj followers: lvt W2 L4, W1.4 L2} 4520 190 0 0 0.2 0.2 {}
T {12.5 nA each} 4520 206 0 0 0.2 0.2 {}
T {vinj is vref plus one svt diode less two lvt gate-source voltages, all in weak} 4520 240 0 0 0.2 0.2 {}
T {inversion. The svt pair falls with temperature as fast as the lvt pair, so vinj} 4520 256 0 0 0.2 0.2 {}
T {holds 0.23 to 0.25 V; the lvt pair moves more with process, so vinj sits lowest} 4520 272 0 0 0.2 0.2 {}
T {at the ss corners, where the MIM capacitors are largest.} 4520 288 0 0 0.2 0.2 {}
T {sinks: 12.5 nA each} 4520 600 0 0 0.2 0.2 {}
T {DECODE} -160 1500 0 0 0.4 0.4 {}
T {kit inverters: pdi is pd buffered} -200 1830 0 0 0.2 0.2 {}
T {modeb: low in fast mode} -200 1990 0 0 0.2 0.2 {}
T {vsub touches no device (NMOS in deep n-well)} -300 2290 0 0 0.2 0.2 {}
T {CURRENT LINES} 500 1500 0 0 0.4 0.4 {}
T {vbn leg: 8 units} 690 1680 0 0 0.2 0.2 {}
T {100 nA in both modes} 690 1696 0 0 0.2 0.2 {}
T {pd switch} 690 1880 0 0 0.2 0.2 {}
T {vbn diode: one consumer} 690 2040 0 0 0.2 0.2 {}
T {unit W1 L2, 100 nA fast} 690 2056 0 0 0.2 0.2 {}
T {on in slow mode} 1090 2040 0 0 0.2 0.2 {}
T {L2: off on the line} 1090 2056 0 0 0.2 0.2 {}
T {2 more units in slow} 1090 2160 0 0 0.2 0.2 {}
T {mode: 33 nA a unit} 1090 2176 0 0 0.2 0.2 {}
T {pd pull-down} 1490 2040 0 0 0.2 0.2 {}
T {L4: off on an nA line} 1490 2056 0 0 0.2 0.2 {}
T {vbf leg: 6 units, 75 nA} 2450 1680 0 0 0.2 0.2 {}
T {pd switch} 2450 1880 0 0 0.2 0.2 {}
T {fast leg: 2 units} 2050 1680 0 0 0.2 0.2 {}
T {25 nA} 2050 1696 0 0 0.2 0.2 {}
T {on in fast mode} 2050 1760 0 0 0.2 0.2 {}
T {L2: off on a leg node} 2050 1776 0 0 0.2 0.2 {}
T {vbf diode: one unit} 2450 2040 0 0 0.2 0.2 {}
T {100 nA fast} 2450 2056 0 0 0.2 0.2 {}
T {on in slow mode} 2850 2040 0 0 0.2 0.2 {}
T {L2: off on the line} 2850 2056 0 0 0.2 0.2 {}
T {1 more unit in slow} 2850 2160 0 0 0.2 0.2 {}
T {mode: 37.5 nA a unit} 2850 2176 0 0 0.2 0.2 {}
T {pd pull-down} 3250 2040 0 0 0.2 0.2 {}
T {L4: off on an nA line} 3250 2056 0 0 0.2 0.2 {}
T {vbd leg: 4 units, 50 nA} 4210 1680 0 0 0.2 0.2 {}
T {pd switch} 4210 1880 0 0 0.2 0.2 {}
T {fast leg: 4 units} 3810 1680 0 0 0.2 0.2 {}
T {50 nA} 3810 1696 0 0 0.2 0.2 {}
T {on in fast mode} 3810 1760 0 0 0.2 0.2 {}
T {L2: off on a leg node} 3810 1776 0 0 0.2 0.2 {}
T {vbd diode: one unit} 4210 2040 0 0 0.2 0.2 {}
T {100 / 50 nA} 4210 2056 0 0 0.2 0.2 {}
T {pd pull-down} 4610 2040 0 0 0.2 0.2 {}
T {L4: off on an nA line} 4610 2056 0 0 0.2 0.2 {}
T {vbk leg: 2 units} 5170 1680 0 0 0.2 0.2 {}
T {25 nA in both modes} 5170 1696 0 0 0.2 0.2 {}
T {pd switch} 5170 1880 0 0 0.2 0.2 {}
T {vbk diode: 10 consumer} 5170 2040 0 0 0.2 0.2 {}
T {units W1 L4, 2.5 nA each} 5170 2056 0 0 0.2 0.2 {}
T {pd pull-down} 5570 2040 0 0 0.2 0.2 {}
T {L4: off on an nA line} 5570 2056 0 0 0.2 0.2 {}
C {iopin.sym} -320 0 0 1 {name=p1 lab=avdd}
C {iopin.sym} -320 1160 0 1 {name=p2 lab=avss}
C {sky130_fd_pr/nfet3_01v8.sym} -100 900 0 0 {name=MREF L=4 W=1 body=avss nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} -320 820 0 1 {name=p3 lab=iref}
C {sky130_fd_pr/nfet3_01v8.sym} 300 900 0 0 {name=MFV1 L=4 W=1 body=avss nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 1000 0 0 {name=MFV2 L=4 W=1 body=avss nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 100 0 0 {name=MPV1 L=4 W=1 body=avdd nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 160 0 0 {name=MPV2 L=4 W=1 body=avdd nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 1 {name=l1 sig_type=std_logic lab=pgv}
C {sky130_fd_pr/nfet3_01v8.sym} 700 900 0 0 {name=MFC L=4 W=1 body=avss nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 100 0 0 {name=MPC L=4 W=1 body=avdd nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 200 0 1 {name=l2 sig_type=std_logic lab=pgc}
C {lab_pin.sym} 780 1080 0 1 {name=l3 sig_type=std_logic lab=iref}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 100 0 0 {name=MPS1 L=4 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 200 0 0 {name=MPS2 L=4 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 300 0 0 {name=MPS3 L=4 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 400 0 0 {name=MPS4 L=4 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 500 0 0 {name=MPS5 L=4 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 600 0 0 {name=MPS6 L=4 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 700 0 0 {name=MPS7 L=4 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 800 0 0 {name=MPS8 L=4 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 100 0 0 {name=l4 sig_type=std_logic lab=pgv}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 1010 0 0 {name=MDvbs L=8 W=0.5 body=avss nf=1 mult=22 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 1400 950 0 0 {name=p4 lab=vbs}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 100 0 0 {name=MPvcm L=4 W=1 body=avdd nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 100 0 0 {name=l5 sig_type=std_logic lab=pgv}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 300 0 0 {name=MDvcm1 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 400 0 0 {name=MDvcm2 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 500 0 0 {name=MDvcm3 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 600 0 0 {name=MDvcm4 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 700 0 0 {name=MDvcm5 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 800 0 0 {name=MDvcm6 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 900 0 0 {name=MDvcm7 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 300 0 0 {name=MDvcm8 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 400 0 0 {name=MDvcm9 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 500 0 0 {name=MDvcm10 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 600 0 0 {name=MDvcm11 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 700 0 0 {name=MDvcm12 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 800 0 0 {name=MDvcm13 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 900 0 0 {name=MDvcm14 L=10 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 2200 200 0 0 {name=p5 lab=vcm}
C {sky130_fd_pr/pfet3_01v8.sym} 2350 100 0 0 {name=MPvref1 L=4 W=1 body=avdd nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2350 160 0 0 {name=MPvref2 L=4 W=1 body=avdd nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2350 260 0 0 {name=MDinj L=4 W=2 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2450 210 0 1 {name=l36 sig_type=std_logic lab=vinj_ref}
C {lab_pin.sym} 2310 100 0 0 {name=l6 sig_type=std_logic lab=pgv}
C {sky130_fd_pr/nfet3_01v8.sym} 2350 370 0 0 {name=MDvref L=6 W=5 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 2650 320 0 0 {name=p6 lab=vref}
C {sky130_fd_pr/pfet3_01v8.sym} 2750 100 0 0 {name=MPvbc L=4 W=1 body=avdd nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2710 100 0 0 {name=l7 sig_type=std_logic lab=pgv}
C {sky130_fd_pr/nfet3_01v8.sym} 2750 300 0 0 {name=MCvbc1 L=2 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2750 400 0 0 {name=MCvbc2 L=2 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2750 500 0 0 {name=MCvbc3 L=2 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2750 600 0 0 {name=MCvbc4 L=2 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2750 700 0 0 {name=MCvbc5 L=2 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2750 800 0 0 {name=MCvbc6 L=2 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2750 900 0 0 {name=MCvbc7 L=2 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2750 1000 0 0 {name=MCvbc8 L=2 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3150 1000 0 0 {name=MAvbc L=0.3 W=1 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3110 1000 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {sky130_fd_pr/nfet3_01v8.sym} 3550 1000 0 0 {name=MTvbc L=4 W=1 body=avss nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3510 1000 0 0 {name=l9 sig_type=std_logic lab=iref}
C {iopin.sym} 3850 200 0 0 {name=p7 lab=vbc}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4250 200 0 0 {name=MJ1 L=4 W=2 body=avss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 4450 300 0 0 {name=MJ2 L=2 W=1.4 body=avss nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4210 200 0 0 {name=l10 sig_type=std_logic lab=vinj_ref}
C {sky130_fd_pr/nfet3_01v8.sym} 4250 620 0 0 {name=MTinj1 L=4 W=1 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4450 620 0 0 {name=MTinj2 L=4 W=1 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4410 620 0 0 {name=l37 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4210 620 0 0 {name=l11 sig_type=std_logic lab=iref}
C {iopin.sym} 4650 520 0 0 {name=p8 lab=vinj}
C {lab_pin.sym} -320 1600 0 1 {name=l12 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -320 2360 0 1 {name=l13 sig_type=std_logic lab=avss}
C {iopin.sym} -320 1800 0 1 {name=p9 lab=pd}
C {sky130_stdcells/inv_1.sym} -160 1800 0 0 {name=Xpd1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 0 1800 0 0 {name=Xpd2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 80 1800 0 1 {name=l14 sig_type=std_logic lab=pdi}
C {iopin.sym} -320 1960 0 1 {name=p10 lab=mode}
C {sky130_stdcells/inv_1.sym} -160 1960 0 0 {name=Xmd1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1960 0 1 {name=l15 sig_type=std_logic lab=modeb}
C {iopin.sym} -320 2100 0 1 {name=p11 lab=dvdd}
C {iopin.sym} -320 2160 0 1 {name=p12 lab=dvss}
C {lab_pin.sym} -260 2100 0 1 {name=l16 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -260 2160 0 1 {name=l17 sig_type=std_logic lab=dvss}
C {iopin.sym} -320 2260 0 1 {name=p13 lab=vsub}
C {sky130_fd_pr/pfet3_01v8.sym} 560 1700 0 0 {name=MPvbn L=4 W=1 body=avdd nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1700 0 0 {name=l18 sig_type=std_logic lab=pgc}
C {sky130_fd_pr/pfet3_01v8.sym} 560 1900 0 0 {name=MSvbn L=0.5 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1900 0 0 {name=l19 sig_type=std_logic lab=pdi}
C {sky130_fd_pr/nfet3_01v8.sym} 560 2060 0 0 {name=MDvbn L=2 W=1 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 2060 0 0 {name=MSSvbn L=2 W=1 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 960 2180 0 0 {name=MDSvbn L=2 W=1 body=avss nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2060 0 0 {name=l20 sig_type=std_logic lab=modeb}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 2060 0 0 {name=MZvbn L=4 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2060 0 0 {name=l21 sig_type=std_logic lab=pdi}
C {iopin.sym} 1660 1980 0 0 {name=p14 lab=vbn}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 1700 0 0 {name=MPvbf L=4 W=1 body=avdd nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1700 0 0 {name=l22 sig_type=std_logic lab=pgc}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 1900 0 0 {name=MSvbf L=0.5 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 1900 0 0 {name=l23 sig_type=std_logic lab=pdi}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 1700 0 0 {name=MFvbf L=4 W=1 body=avdd nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 1700 0 0 {name=l24 sig_type=std_logic lab=pgc}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 1780 0 0 {name=MSFvbf L=2 W=0.42 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 1780 0 0 {name=l25 sig_type=std_logic lab=modeb}
C {sky130_fd_pr/nfet3_01v8.sym} 2320 2060 0 0 {name=MDvbf L=2 W=1 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2720 2060 0 0 {name=MSSvbf L=2 W=1 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2720 2180 0 0 {name=MDSvbf L=2 W=1 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 2060 0 0 {name=l26 sig_type=std_logic lab=modeb}
C {sky130_fd_pr/nfet3_01v8.sym} 3120 2060 0 0 {name=MZvbf L=4 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 2060 0 0 {name=l27 sig_type=std_logic lab=pdi}
C {iopin.sym} 3420 1980 0 0 {name=p15 lab=vbf}
C {sky130_fd_pr/pfet3_01v8.sym} 4080 1700 0 0 {name=MPvbd L=4 W=1 body=avdd nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4040 1700 0 0 {name=l28 sig_type=std_logic lab=pgc}
C {sky130_fd_pr/pfet3_01v8.sym} 4080 1900 0 0 {name=MSvbd L=0.5 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4040 1900 0 0 {name=l29 sig_type=std_logic lab=pdi}
C {sky130_fd_pr/pfet3_01v8.sym} 3680 1700 0 0 {name=MFvbd L=4 W=1 body=avdd nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 1700 0 0 {name=l30 sig_type=std_logic lab=pgc}
C {sky130_fd_pr/pfet3_01v8.sym} 3680 1780 0 0 {name=MSFvbd L=2 W=0.42 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 1780 0 0 {name=l31 sig_type=std_logic lab=modeb}
C {sky130_fd_pr/nfet3_01v8.sym} 4080 2060 0 0 {name=MDvbd L=2 W=1 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 4480 2060 0 0 {name=MZvbd L=4 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4440 2060 0 0 {name=l32 sig_type=std_logic lab=pdi}
C {iopin.sym} 4780 1980 0 0 {name=p16 lab=vbd}
C {sky130_fd_pr/pfet3_01v8.sym} 5040 1700 0 0 {name=MPvbk L=4 W=1 body=avdd nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5000 1700 0 0 {name=l33 sig_type=std_logic lab=pgc}
C {sky130_fd_pr/pfet3_01v8.sym} 5040 1900 0 0 {name=MSvbk L=0.5 W=1 body=avdd nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5000 1900 0 0 {name=l34 sig_type=std_logic lab=pdi}
C {sky130_fd_pr/nfet3_01v8.sym} 5040 2060 0 0 {name=MDvbk L=4 W=1 body=avss nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 5440 2060 0 0 {name=MZvbk L=4 W=0.42 body=avss nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5400 2060 0 0 {name=l35 sig_type=std_logic lab=pdi}
C {iopin.sym} 5740 1980 0 0 {name=p17 lab=vbk}
N -320 820 -140 820 {}
N -80 820 -80 870 {}
N -120 900 -140 900 {}
N -140 900 -140 820 {}
N -140 820 -80 820 {}
N -80 930 -80 1160 {}
N -140 900 -140 1080 {}
N 280 900 260 900 {}
N 320 930 320 970 {}
N 320 1030 320 1160 {}
N 260 900 260 1000 {}
N 260 1000 260 1080 {}
N 280 1000 260 1000 {}
N 320 70 320 0 {}
N 320 200 320 870 {}
N 280 100 260 100 {}
N 320 190 320 200 {}
N 260 100 260 160 {}
N 260 160 260 200 {}
N 280 160 260 160 {}
N 260 200 320 200 {}
N 320 200 380 200 {}
N 680 900 660 900 {}
N 660 900 660 1080 {}
N 720 930 720 1160 {}
N 720 70 720 0 {}
N 720 130 720 200 {}
N 720 200 720 870 {}
N 680 100 660 100 {}
N 660 100 660 200 {}
N 660 200 720 200 {}
N 720 200 780 200 {}
N -140 1080 260 1080 {}
N 260 1080 660 1080 {}
N 660 1080 780 1080 {}
N 1120 70 1120 0 {}
N 1120 130 1120 170 {}
N 1080 100 1080 200 {}
N 1120 230 1120 270 {}
N 1080 200 1080 300 {}
N 1120 330 1120 370 {}
N 1080 300 1080 400 {}
N 1120 430 1120 470 {}
N 1080 400 1080 500 {}
N 1120 530 1120 570 {}
N 1080 500 1080 600 {}
N 1120 630 1120 670 {}
N 1080 600 1080 700 {}
N 1120 730 1120 770 {}
N 1080 700 1080 800 {}
N 1080 100 1060 100 {}
N 1120 830 1120 950 {}
N 1120 950 1120 980 {}
N 1080 1010 1060 1010 {}
N 1060 1010 1060 950 {}
N 1060 950 1120 950 {}
N 1120 1040 1120 1160 {}
N 1120 950 1400 950 {}
N 1520 70 1520 0 {}
N 1480 100 1460 100 {}
N 1520 330 1520 370 {}
N 1480 300 1480 400 {}
N 1520 430 1520 470 {}
N 1480 400 1480 500 {}
N 1520 530 1520 570 {}
N 1480 500 1480 600 {}
N 1520 630 1520 670 {}
N 1480 600 1480 700 {}
N 1520 730 1520 770 {}
N 1480 700 1480 800 {}
N 1520 830 1520 870 {}
N 1480 800 1480 900 {}
N 1920 330 1920 370 {}
N 1880 300 1880 400 {}
N 1920 430 1920 470 {}
N 1880 400 1880 500 {}
N 1920 530 1920 570 {}
N 1880 500 1880 600 {}
N 1920 630 1920 670 {}
N 1880 600 1880 700 {}
N 1920 730 1920 770 {}
N 1880 700 1880 800 {}
N 1920 830 1920 870 {}
N 1880 800 1880 900 {}
N 1520 130 1520 200 {}
N 1520 200 1520 270 {}
N 1480 300 1460 300 {}
N 1460 300 1460 200 {}
N 1460 200 1520 200 {}
N 1520 930 1520 1060 {}
N 1520 1060 1820 1060 {}
N 1820 1060 1820 240 {}
N 1820 240 1920 240 {}
N 1920 240 1920 270 {}
N 1480 900 1480 1030 {}
N 1480 1030 1840 1030 {}
N 1840 1030 1840 300 {}
N 1840 300 1880 300 {}
N 1920 930 1920 1160 {}
N 1520 200 2200 200 {}
N 2370 70 2370 0 {}
N 2330 100 2310 100 {}
N 2330 160 2310 160 {}
N 2310 100 2310 160 {}
N 2370 190 2370 210 {}
N 2370 210 2370 230 {}
N 2330 260 2310 260 {}
N 2310 260 2310 210 {}
N 2310 210 2370 210 {}
N 2370 210 2450 210 {}
N 2370 290 2370 320 {}
N 2370 320 2370 340 {}
N 2330 370 2310 370 {}
N 2310 370 2310 320 {}
N 2310 320 2370 320 {}
N 2370 320 2650 320 {}
N 2370 400 2370 1160 {}
N 2770 70 2770 0 {}
N 2730 100 2710 100 {}
N 2770 330 2770 370 {}
N 2730 300 2730 400 {}
N 2770 430 2770 470 {}
N 2730 400 2730 500 {}
N 2770 530 2770 570 {}
N 2730 500 2730 600 {}
N 2770 630 2770 670 {}
N 2730 600 2730 700 {}
N 2770 730 2770 770 {}
N 2730 700 2730 800 {}
N 2770 830 2770 870 {}
N 2730 800 2730 900 {}
N 2770 930 2770 970 {}
N 2730 900 2730 1000 {}
N 2770 130 2770 200 {}
N 2770 200 2770 270 {}
N 2730 300 2710 300 {}
N 2710 300 2710 200 {}
N 2710 200 2770 200 {}
N 3170 970 3170 940 {}
N 3170 940 3170 0 {}
N 3130 1000 3110 1000 {}
N 2770 1030 2770 1080 {}
N 3170 1030 3170 1080 {}
N 3170 1080 2770 1080 {}
N 3570 970 3570 940 {}
N 3570 940 3450 940 {}
N 3450 940 3450 1080 {}
N 3450 1080 3170 1080 {}
N 3530 1000 3510 1000 {}
N 3570 1030 3570 1160 {}
N 2770 200 3850 200 {}
N 4270 170 4270 0 {}
N 4230 200 4210 200 {}
N 4230 620 4210 620 {}
N 4270 230 4270 300 {}
N 4270 300 4270 590 {}
N 4270 300 4430 300 {}
N 4470 270 4470 0 {}
N 4270 0 4470 0 {}
N 4470 330 4470 520 {}
N 4470 520 4470 590 {}
N 4430 620 4410 620 {}
N 4470 650 4470 1160 {}
N 4270 1160 4470 1160 {}
N 4470 520 4650 520 {}
N 4270 650 4270 1160 {}
N -320 0 320 0 {}
N 320 0 720 0 {}
N 720 0 1120 0 {}
N 1120 0 1520 0 {}
N 1520 0 2370 0 {}
N 2370 0 2770 0 {}
N 2770 0 3170 0 {}
N 3170 0 4270 0 {}
N -320 1160 -80 1160 {}
N -80 1160 320 1160 {}
N 320 1160 720 1160 {}
N 720 1160 1120 1160 {}
N 1120 1160 1920 1160 {}
N 1920 1160 2370 1160 {}
N 2370 1160 3570 1160 {}
N 3570 1160 4270 1160 {}
N -320 1800 -200 1800 {}
N -120 1800 -40 1800 {}
N 40 1800 80 1800 {}
N -320 1960 -200 1960 {}
N -120 1960 -60 1960 {}
N -320 2100 -260 2100 {}
N -320 2160 -260 2160 {}
N 580 1670 580 1600 {}
N 540 1700 520 1700 {}
N 580 1730 580 1840 {}
N 580 1840 580 1870 {}
N 540 1900 520 1900 {}
N 580 1930 580 1980 {}
N 580 1980 580 2030 {}
N 540 2060 520 2060 {}
N 520 2060 520 1980 {}
N 520 1980 580 1980 {}
N 580 2090 580 2360 {}
N 980 1980 980 2030 {}
N 940 2060 920 2060 {}
N 980 2090 980 2150 {}
N 940 2180 920 2180 {}
N 920 2180 920 2120 {}
N 920 2120 860 2120 {}
N 860 2120 860 1980 {}
N 980 2210 980 2360 {}
N 580 1980 860 1980 {}
N 860 1980 980 1980 {}
N 980 1980 1380 1980 {}
N 1380 1980 1660 1980 {}
N 1380 1980 1380 2030 {}
N 1340 2060 1320 2060 {}
N 1380 2090 1380 2360 {}
N 2340 1670 2340 1600 {}
N 2300 1700 2280 1700 {}
N 2340 1730 2340 1840 {}
N 2340 1840 2340 1870 {}
N 2300 1900 2280 1900 {}
N 1940 1670 1940 1600 {}
N 1900 1700 1880 1700 {}
N 1940 1730 1940 1750 {}
N 1900 1780 1880 1780 {}
N 1940 1810 1940 1840 {}
N 1940 1840 2340 1840 {}
N 2340 1930 2340 1980 {}
N 2340 1980 2340 2030 {}
N 2300 2060 2280 2060 {}
N 2280 2060 2280 1980 {}
N 2280 1980 2340 1980 {}
N 2340 2090 2340 2360 {}
N 2740 1980 2740 2030 {}
N 2700 2060 2680 2060 {}
N 2740 2090 2740 2150 {}
N 2700 2180 2680 2180 {}
N 2680 2180 2680 2120 {}
N 2680 2120 2620 2120 {}
N 2620 2120 2620 1980 {}
N 2740 2210 2740 2360 {}
N 2340 1980 2620 1980 {}
N 2620 1980 2740 1980 {}
N 2740 1980 3140 1980 {}
N 3140 1980 3420 1980 {}
N 3140 1980 3140 2030 {}
N 3100 2060 3080 2060 {}
N 3140 2090 3140 2360 {}
N 4100 1670 4100 1600 {}
N 4060 1700 4040 1700 {}
N 4100 1730 4100 1840 {}
N 4100 1840 4100 1870 {}
N 4060 1900 4040 1900 {}
N 3700 1670 3700 1600 {}
N 3660 1700 3640 1700 {}
N 3700 1730 3700 1750 {}
N 3660 1780 3640 1780 {}
N 3700 1810 3700 1840 {}
N 3700 1840 4100 1840 {}
N 4100 1930 4100 1980 {}
N 4100 1980 4100 2030 {}
N 4060 2060 4040 2060 {}
N 4040 2060 4040 1980 {}
N 4040 1980 4100 1980 {}
N 4100 2090 4100 2360 {}
N 4100 1980 4500 1980 {}
N 4500 1980 4780 1980 {}
N 4500 1980 4500 2030 {}
N 4460 2060 4440 2060 {}
N 4500 2090 4500 2360 {}
N 5060 1670 5060 1600 {}
N 5020 1700 5000 1700 {}
N 5060 1730 5060 1840 {}
N 5060 1840 5060 1870 {}
N 5020 1900 5000 1900 {}
N 5060 1930 5060 1980 {}
N 5060 1980 5060 2030 {}
N 5020 2060 5000 2060 {}
N 5000 2060 5000 1980 {}
N 5000 1980 5060 1980 {}
N 5060 2090 5060 2360 {}
N 5060 1980 5460 1980 {}
N 5460 1980 5740 1980 {}
N 5460 1980 5460 2030 {}
N 5420 2060 5400 2060 {}
N 5460 2090 5460 2360 {}
N -320 1600 580 1600 {}
N 580 1600 1940 1600 {}
N 1940 1600 2340 1600 {}
N 2340 1600 3700 1600 {}
N 3700 1600 4100 1600 {}
N 4100 1600 5060 1600 {}
N -320 2360 580 2360 {}
N 580 2360 980 2360 {}
N 980 2360 1380 2360 {}
N 1380 2360 2340 2360 {}
N 2340 2360 2740 2360 {}
N 2740 2360 3140 2360 {}
N 3140 2360 4100 2360 {}
N 4100 2360 4500 2360 {}
N 4500 2360 5060 2360 {}
N 5060 2360 5460 2360 {}
