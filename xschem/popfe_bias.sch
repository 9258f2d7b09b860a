v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {popfe_bias: the bias bank. iref (250 nA in) -> NMOS diode -> PMOS master -> 10 nA PMOS units into each line.
Current lines are diodes of the consumer device; mode switches the fast legs; pd steers iref to a dummy diode,
pulls the PMOS gate line to avdd and every current line to avss. NMOS body avss, PMOS body avdd.} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=iref}
C {iopin.sym} -300 40 0 0 {name=p2 lab=mode}
C {iopin.sym} -300 80 0 0 {name=p3 lab=pd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vbn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vbc}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vbf}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vbk}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vbs}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vbd}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vcm}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vref}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vinj}
C {iopin.sym} -300 480 0 0 {name=p13 lab=avdd}
C {iopin.sym} -300 520 0 0 {name=p14 lab=avss}
C {iopin.sym} -300 560 0 0 {name=p15 lab=dvdd}
C {iopin.sym} -300 600 0 0 {name=p16 lab=dvss}
C {iopin.sym} -300 640 0 0 {name=p17 lab=vsub}
C {noconn.sym} -300 640 0 0 {name=l_nc1}
T {vsub: no device of the bank touches the substrate (NMOS in deep n-well, PMOS in n-well); the port is kept for the wire loads} -260 660 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=x1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 0 0 0 {name=l0_A sig_type=std_logic lab=pd}
C {lab_pin.sym} 240 0 0 0 {name=l0_Y sig_type=std_logic lab=pdb}
T {pd -> pdb: gates the iref switch and the PMOS gate pull-up} 160 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 620 0 0 0 {name=x2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 580 0 0 0 {name=l1_A sig_type=std_logic lab=pdb}
C {lab_pin.sym} 660 0 0 0 {name=l1_Y sig_type=std_logic lab=pdi}
T {pdb -> pdi: buffered pd for the dummy switch and the line pull-downs} 580 50 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 0 0 0 {name=x3 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1000 0 0 0 {name=l2_A sig_type=std_logic lab=mode}
C {lab_pin.sym} 1080 0 0 0 {name=l2_Y sig_type=std_logic lab=modeb}
T {mode -> modeb: low in fast mode, turns the fast PMOS legs on} 1000 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 0 0 0 {name=MSI L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 0 {name=l3_D sig_type=std_logic lab=iref}
C {lab_pin.sym} 1440 0 0 0 {name=l3_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1480 30 0 0 {name=l3_S sig_type=std_logic lab=nref}
C {lab_pin.sym} 1480 0 0 0 {name=l3_B sig_type=std_logic lab=avss}
T {iref steering switch on in run; W1 L0.5: under 10 mV drop at 250 nA} 1420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 0 0 0 {name=MSD L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l4_D sig_type=std_logic lab=iref}
C {lab_pin.sym} 1860 0 0 0 {name=l4_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1900 30 0 0 {name=l4_S sig_type=std_logic lab=ndum}
C {lab_pin.sym} 1900 0 0 0 {name=l4_B sig_type=std_logic lab=avss}
T {steers iref into the dummy diode in pd (pin stays near 0.6 V)} 1840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MREF L=2 W=1 nf=1 mult=27 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l5_D sig_type=std_logic lab=nref}
C {lab_pin.sym} 2280 0 0 0 {name=l5_G sig_type=std_logic lab=nref}
C {lab_pin.sym} 2320 30 0 0 {name=l5_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 2320 0 0 0 {name=l5_B sig_type=std_logic lab=avss}
T {iref diode: 27 units of W1 L2 (9.3 nA each); 27 not 25 trims the +8% the legs gain from drain voltage} 2260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MDUM L=2 W=1 nf=1 mult=27 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l6_D sig_type=std_logic lab=ndum}
C {lab_pin.sym} 180 220 0 0 {name=l6_G sig_type=std_logic lab=ndum}
C {lab_pin.sym} 220 250 0 0 {name=l6_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 220 220 0 0 {name=l6_B sig_type=std_logic lab=avss}
T {dummy diode, same as MREF: pin voltage unchanged in pd} 160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 0 {name=MPDR L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 190 0 0 {name=l7_D sig_type=std_logic lab=nref}
C {lab_pin.sym} 600 220 0 0 {name=l7_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 640 250 0 0 {name=l7_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 640 220 0 0 {name=l7_B sig_type=std_logic lab=avss}
T {holds the iref diode gate at avss in pd} 580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MN1 L=2 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l8_D sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 220 0 0 {name=l8_G sig_type=std_logic lab=nref}
C {lab_pin.sym} 1060 250 0 0 {name=l8_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 1060 220 0 0 {name=l8_B sig_type=std_logic lab=avss}
T {NMOS leg: 2 units -> about 20 nA into the PMOS master} 1000 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 220 0 0 {name=MP0 L=4 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l9_D sig_type=std_logic lab=pg}
C {lab_pin.sym} 1440 220 0 0 {name=l9_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 1480 190 0 0 {name=l9_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1480 220 0 0 {name=l9_B sig_type=std_logic lab=avdd}
T {PMOS master diode: 2 units of W1 L4 at 10 nA each} 1420 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 220 0 0 {name=MPU L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 250 0 0 {name=l10_D sig_type=std_logic lab=pg}
C {lab_pin.sym} 1860 220 0 0 {name=l10_G sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1900 190 0 0 {name=l10_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1900 220 0 0 {name=l10_B sig_type=std_logic lab=avdd}
T {pulls the PMOS gate line to avdd in pd: every leg off} 1840 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 220 0 0 {name=MPvbn1 L=4 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 250 0 0 {name=l11_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2280 220 0 0 {name=l11_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 2320 190 0 0 {name=l11_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2320 220 0 0 {name=l11_B sig_type=std_logic lab=avdd}
T {vbn base leg 2 x 10 nA (20 nA slow)} 2260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=MPvbn2 L=4 W=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l12_D sig_type=std_logic lab=vbn_f}
C {lab_pin.sym} 180 440 0 0 {name=l12_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 410 0 0 {name=l12_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 440 0 0 {name=l12_B sig_type=std_logic lab=avdd}
T {vbn fast leg 3 x 10 nA} 160 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=MSvbn L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 470 0 0 {name=l13_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 440 0 0 {name=l13_G sig_type=std_logic lab=modeb}
C {lab_pin.sym} 640 410 0 0 {name=l13_S sig_type=std_logic lab=vbn_f}
C {lab_pin.sym} 640 440 0 0 {name=l13_B sig_type=std_logic lab=avdd}
T {vbn mode switch, on in fast mode} 580 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MDvbn1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l14_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 440 0 0 {name=l14_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 470 0 0 {name=l14_S sig_type=std_logic lab=MDvbn_s1}
C {lab_pin.sym} 1060 440 0 0 {name=l14_B sig_type=std_logic lab=avss}
T {vbn diode: 4 series W1 L2 = W1 L8, consumer W1 L2 gets 4x: 50/20 nA -> 200/80 nA a unit} 1000 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 440 0 0 {name=MDvbn2 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 410 0 0 {name=l15_D sig_type=std_logic lab=MDvbn_s1}
C {lab_pin.sym} 1440 440 0 0 {name=l15_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 470 0 0 {name=l15_S sig_type=std_logic lab=MDvbn_s2}
C {lab_pin.sym} 1480 440 0 0 {name=l15_B sig_type=std_logic lab=avss}
T {stack 2 of 4} 1420 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 440 0 0 {name=MDvbn3 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 410 0 0 {name=l16_D sig_type=std_logic lab=MDvbn_s2}
C {lab_pin.sym} 1860 440 0 0 {name=l16_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 470 0 0 {name=l16_S sig_type=std_logic lab=MDvbn_s3}
C {lab_pin.sym} 1900 440 0 0 {name=l16_B sig_type=std_logic lab=avss}
T {stack 3 of 4} 1840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 440 0 0 {name=MDvbn4 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 410 0 0 {name=l17_D sig_type=std_logic lab=MDvbn_s3}
C {lab_pin.sym} 2280 440 0 0 {name=l17_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2320 470 0 0 {name=l17_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 2320 440 0 0 {name=l17_B sig_type=std_logic lab=avss}
T {stack 4 of 4} 2260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MZvbn L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l18_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 660 0 0 {name=l18_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 220 690 0 0 {name=l18_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 220 660 0 0 {name=l18_B sig_type=std_logic lab=avss}
T {pulls vbn to avss in pd} 160 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 660 0 0 {name=MPvbf1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=l19_D sig_type=std_logic lab=vbf}
C {lab_pin.sym} 600 660 0 0 {name=l19_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 630 0 0 {name=l19_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 640 660 0 0 {name=l19_B sig_type=std_logic lab=avdd}
T {vbf base leg 1 x 10 nA (10 nA slow)} 580 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=MPvbf2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l20_D sig_type=std_logic lab=vbf_f}
C {lab_pin.sym} 1020 660 0 0 {name=l20_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 630 0 0 {name=l20_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 660 0 0 {name=l20_B sig_type=std_logic lab=avdd}
T {vbf fast leg 1 x 10 nA} 1000 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 660 0 0 {name=MSvbf L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 690 0 0 {name=l21_D sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1440 660 0 0 {name=l21_G sig_type=std_logic lab=modeb}
C {lab_pin.sym} 1480 630 0 0 {name=l21_S sig_type=std_logic lab=vbf_f}
C {lab_pin.sym} 1480 660 0 0 {name=l21_B sig_type=std_logic lab=avdd}
T {vbf mode switch, on in fast mode} 1420 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 660 0 0 {name=MDvbf1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 630 0 0 {name=l22_D sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1860 660 0 0 {name=l22_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1900 690 0 0 {name=l22_S sig_type=std_logic lab=MDvbf_s1}
C {lab_pin.sym} 1900 660 0 0 {name=l22_B sig_type=std_logic lab=avss}
T {vbf diode: 5 series W1 L2 = W1 L10, x5: 20/10 nA -> 100/50 nA a unit} 1840 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 660 0 0 {name=MDvbf2 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=l23_D sig_type=std_logic lab=MDvbf_s1}
C {lab_pin.sym} 2280 660 0 0 {name=l23_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 2320 690 0 0 {name=l23_S sig_type=std_logic lab=MDvbf_s2}
C {lab_pin.sym} 2320 660 0 0 {name=l23_B sig_type=std_logic lab=avss}
T {stack 2 of 5} 2260 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MDvbf3 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l24_D sig_type=std_logic lab=MDvbf_s2}
C {lab_pin.sym} 180 880 0 0 {name=l24_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 220 910 0 0 {name=l24_S sig_type=std_logic lab=MDvbf_s3}
C {lab_pin.sym} 220 880 0 0 {name=l24_B sig_type=std_logic lab=avss}
T {stack 3 of 5} 160 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=MDvbf4 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 850 0 0 {name=l25_D sig_type=std_logic lab=MDvbf_s3}
C {lab_pin.sym} 600 880 0 0 {name=l25_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 640 910 0 0 {name=l25_S sig_type=std_logic lab=MDvbf_s4}
C {lab_pin.sym} 640 880 0 0 {name=l25_B sig_type=std_logic lab=avss}
T {stack 4 of 5} 580 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MDvbf5 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l26_D sig_type=std_logic lab=MDvbf_s4}
C {lab_pin.sym} 1020 880 0 0 {name=l26_G sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1060 910 0 0 {name=l26_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 1060 880 0 0 {name=l26_B sig_type=std_logic lab=avss}
T {stack 5 of 5} 1000 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 880 0 0 {name=MZvbf L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 850 0 0 {name=l27_D sig_type=std_logic lab=vbf}
C {lab_pin.sym} 1440 880 0 0 {name=l27_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1480 910 0 0 {name=l27_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 1480 880 0 0 {name=l27_B sig_type=std_logic lab=avss}
T {pulls vbf to avss in pd} 1420 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 880 0 0 {name=MPvbd1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 910 0 0 {name=l28_D sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1860 880 0 0 {name=l28_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 1900 850 0 0 {name=l28_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1900 880 0 0 {name=l28_B sig_type=std_logic lab=avdd}
T {vbd base leg 1 x 10 nA (10 nA slow)} 1840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 880 0 0 {name=MPvbd2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 910 0 0 {name=l29_D sig_type=std_logic lab=vbd_f}
C {lab_pin.sym} 2280 880 0 0 {name=l29_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 2320 850 0 0 {name=l29_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2320 880 0 0 {name=l29_B sig_type=std_logic lab=avdd}
T {vbd fast leg 1 x 10 nA} 2260 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MSvbd L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l30_D sig_type=std_logic lab=vbd}
C {lab_pin.sym} 180 1100 0 0 {name=l30_G sig_type=std_logic lab=modeb}
C {lab_pin.sym} 220 1070 0 0 {name=l30_S sig_type=std_logic lab=vbd_f}
C {lab_pin.sym} 220 1100 0 0 {name=l30_B sig_type=std_logic lab=avdd}
T {vbd mode switch, on in fast mode} 160 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1100 0 0 {name=MDvbd1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l31_D sig_type=std_logic lab=vbd}
C {lab_pin.sym} 600 1100 0 0 {name=l31_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 640 1130 0 0 {name=l31_S sig_type=std_logic lab=MDvbd_s1}
C {lab_pin.sym} 640 1100 0 0 {name=l31_B sig_type=std_logic lab=avss}
T {vbd diode: 5 series W1 L2 = W1 L10, x5: 20/10 nA -> 100/50 nA a unit} 580 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MDvbd2 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l32_D sig_type=std_logic lab=MDvbd_s1}
C {lab_pin.sym} 1020 1100 0 0 {name=l32_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1060 1130 0 0 {name=l32_S sig_type=std_logic lab=MDvbd_s2}
C {lab_pin.sym} 1060 1100 0 0 {name=l32_B sig_type=std_logic lab=avss}
T {stack 2 of 5} 1000 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1100 0 0 {name=MDvbd3 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 0 {name=l33_D sig_type=std_logic lab=MDvbd_s2}
C {lab_pin.sym} 1440 1100 0 0 {name=l33_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1480 1130 0 0 {name=l33_S sig_type=std_logic lab=MDvbd_s3}
C {lab_pin.sym} 1480 1100 0 0 {name=l33_B sig_type=std_logic lab=avss}
T {stack 3 of 5} 1420 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1100 0 0 {name=MDvbd4 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 0 {name=l34_D sig_type=std_logic lab=MDvbd_s3}
C {lab_pin.sym} 1860 1100 0 0 {name=l34_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1900 1130 0 0 {name=l34_S sig_type=std_logic lab=MDvbd_s4}
C {lab_pin.sym} 1900 1100 0 0 {name=l34_B sig_type=std_logic lab=avss}
T {stack 4 of 5} 1840 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=MDvbd5 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 0 {name=l35_D sig_type=std_logic lab=MDvbd_s4}
C {lab_pin.sym} 2280 1100 0 0 {name=l35_G sig_type=std_logic lab=vbd}
C {lab_pin.sym} 2320 1130 0 0 {name=l35_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 2320 1100 0 0 {name=l35_B sig_type=std_logic lab=avss}
T {stack 5 of 5} 2260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=MZvbd L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l36_D sig_type=std_logic lab=vbd}
C {lab_pin.sym} 180 1320 0 0 {name=l36_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 220 1350 0 0 {name=l36_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 220 1320 0 0 {name=l36_B sig_type=std_logic lab=avss}
T {pulls vbd to avss in pd} 160 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1320 0 0 {name=MPvbk1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1350 0 0 {name=l37_D sig_type=std_logic lab=vbk}
C {lab_pin.sym} 600 1320 0 0 {name=l37_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 1290 0 0 {name=l37_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 640 1320 0 0 {name=l37_B sig_type=std_logic lab=avdd}
T {vbk base leg 1 x 10 nA (10 nA slow)} 580 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=MPvbk2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 0 {name=l38_D sig_type=std_logic lab=vbk_f}
C {lab_pin.sym} 1020 1320 0 0 {name=l38_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 1290 0 0 {name=l38_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 1320 0 0 {name=l38_B sig_type=std_logic lab=avdd}
T {vbk fast leg 1 x 10 nA} 1000 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1320 0 0 {name=MSvbk L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1350 0 0 {name=l39_D sig_type=std_logic lab=vbk}
C {lab_pin.sym} 1440 1320 0 0 {name=l39_G sig_type=std_logic lab=modeb}
C {lab_pin.sym} 1480 1290 0 0 {name=l39_S sig_type=std_logic lab=vbk_f}
C {lab_pin.sym} 1480 1320 0 0 {name=l39_B sig_type=std_logic lab=avdd}
T {vbk mode switch, on in fast mode} 1420 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1320 0 0 {name=MDvbk L=4 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1290 0 0 {name=l40_D sig_type=std_logic lab=vbk}
C {lab_pin.sym} 1860 1320 0 0 {name=l40_G sig_type=std_logic lab=vbk}
C {lab_pin.sym} 1900 1350 0 0 {name=l40_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 1900 1320 0 0 {name=l40_B sig_type=std_logic lab=avss}
T {vbk diode: 5 x W1 L4 (consumer size), 20/10 nA -> 4/2 nA} 1840 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1320 0 0 {name=MZvbk L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1290 0 0 {name=l41_D sig_type=std_logic lab=vbk}
C {lab_pin.sym} 2280 1320 0 0 {name=l41_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 2320 1350 0 0 {name=l41_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 2320 1320 0 0 {name=l41_B sig_type=std_logic lab=avss}
T {pulls vbk to avss in pd; L4: off on an nA node} 2260 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=MPvbs1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l42_D sig_type=std_logic lab=vbs_m}
C {lab_pin.sym} 180 1540 0 0 {name=l42_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 1510 0 0 {name=l42_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 1540 0 0 {name=l42_B sig_type=std_logic lab=avdd}
T {vbs leg: 2 series W1 L4 = W1 L8 -> 5 nA, both modes} 160 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1540 0 0 {name=MPvbs2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1570 0 0 {name=l43_D sig_type=std_logic lab=vbs}
C {lab_pin.sym} 600 1540 0 0 {name=l43_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 1510 0 0 {name=l43_S sig_type=std_logic lab=vbs_m}
C {lab_pin.sym} 640 1540 0 0 {name=l43_B sig_type=std_logic lab=avdd}
T {vbs leg, stack 2 of 2} 580 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1540 0 0 {name=MDvbs L=8 W=0.5 nf=1 mult=60 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l44_D sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1020 1540 0 0 {name=l44_G sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1060 1570 0 0 {name=l44_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 1060 1540 0 0 {name=l44_B sig_type=std_logic lab=avss}
T {vbs diode: 60 x W0.5 L8 (consumer size): the 5 nA leg runs 20% high, 60 not 50 gives 100 pA} 1000 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1540 0 0 {name=MZvbs L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1510 0 0 {name=l45_D sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1440 1540 0 0 {name=l45_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1480 1570 0 0 {name=l45_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 1480 1540 0 0 {name=l45_B sig_type=std_logic lab=avss}
T {pulls vbs to avss in pd; L4: off on a pA-line diode} 1420 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1540 0 0 {name=MPvcm L=4 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1570 0 0 {name=l46_D sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1860 1540 0 0 {name=l46_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 1900 1510 0 0 {name=l46_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1900 1540 0 0 {name=l46_B sig_type=std_logic lab=avdd}
T {vcm feed 10 x 10 nA} 1840 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1540 0 0 {name=MDvcm L=20 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1510 0 0 {name=l47_D sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2280 1540 0 0 {name=l47_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2320 1570 0 0 {name=l47_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 2320 1540 0 0 {name=l47_B sig_type=std_logic lab=avss}
T {vcm diode: long narrow, moderate inversion -> 0.70 V at 100 nA} 2260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=MPvref L=4 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1790 0 0 {name=l48_D sig_type=std_logic lab=vref}
C {lab_pin.sym} 180 1760 0 0 {name=l48_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 1730 0 0 {name=l48_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 1760 0 0 {name=l48_B sig_type=std_logic lab=avdd}
T {vref feed 10 x 10 nA (same as vcm)} 160 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1760 0 0 {name=MDvref L=20 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1730 0 0 {name=l49_D sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 1760 0 0 {name=l49_G sig_type=std_logic lab=vref}
C {lab_pin.sym} 640 1790 0 0 {name=l49_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 640 1760 0 0 {name=l49_B sig_type=std_logic lab=avss}
T {vref diode: same device as vcm, so vcm tracks vref} 580 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1760 0 0 {name=MPvbc L=4 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 0 {name=l50_D sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1020 1760 0 0 {name=l50_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 1060 1730 0 0 {name=l50_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 1760 0 0 {name=l50_B sig_type=std_logic lab=avdd}
T {vbc feed 10 x 10 nA} 1000 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1760 0 0 {name=MDvbc1 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1730 0 0 {name=l51_D sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1440 1760 0 0 {name=l51_G sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1480 1790 0 0 {name=l51_S sig_type=std_logic lab=vbc_m}
C {lab_pin.sym} 1480 1760 0 0 {name=l51_B sig_type=std_logic lab=avss}
T {vbc upper diode (body avss, raised Vt) over the lower: 1.05 V} 1420 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1760 0 0 {name=MDvbc2 L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1730 0 0 {name=l52_D sig_type=std_logic lab=vbc_m}
C {lab_pin.sym} 1860 1760 0 0 {name=l52_G sig_type=std_logic lab=vbc_m}
C {lab_pin.sym} 1900 1790 0 0 {name=l52_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 1900 1760 0 0 {name=l52_B sig_type=std_logic lab=avss}
T {vbc lower diode (same size), about 0.45 V} 1840 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1760 0 0 {name=MPvinj L=4 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1790 0 0 {name=l53_D sig_type=std_logic lab=vinj_g}
C {lab_pin.sym} 2280 1760 0 0 {name=l53_G sig_type=std_logic lab=pg}
C {lab_pin.sym} 2320 1730 0 0 {name=l53_S sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2320 1760 0 0 {name=l53_B sig_type=std_logic lab=avdd}
T {vinj feed 10 x 10 nA} 2260 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1980 0 0 {name=MDvinj1 L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1950 0 0 {name=l54_D sig_type=std_logic lab=vinj_g}
C {lab_pin.sym} 180 1980 0 0 {name=l54_G sig_type=std_logic lab=vinj_g}
C {lab_pin.sym} 220 2010 0 0 {name=l54_S sig_type=std_logic lab=vinj}
C {lab_pin.sym} 220 1980 0 0 {name=l54_B sig_type=std_logic lab=avss}
T {vinj composite: wide upper diode over a long lower device in triode} 160 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1980 0 0 {name=MDvinj2 L=20 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1950 0 0 {name=l55_D sig_type=std_logic lab=vinj}
C {lab_pin.sym} 600 1980 0 0 {name=l55_G sig_type=std_logic lab=vinj_g}
C {lab_pin.sym} 640 2010 0 0 {name=l55_S sig_type=std_logic lab=vinj_s}
C {lab_pin.sym} 640 1980 0 0 {name=l55_B sig_type=std_logic lab=avss}
T {lower device, L20 (1 of 2): its drain is vinj, about 0.24 V} 580 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1980 0 0 {name=MDvinj3 L=20 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1950 0 0 {name=l56_D sig_type=std_logic lab=vinj_s}
C {lab_pin.sym} 1020 1980 0 0 {name=l56_G sig_type=std_logic lab=vinj_g}
C {lab_pin.sym} 1060 2010 0 0 {name=l56_S sig_type=std_logic lab=avss}
C {lab_pin.sym} 1060 1980 0 0 {name=l56_B sig_type=std_logic lab=avss}
T {lower device, L20 (2 of 2)} 1000 2030 0 0 0.2 0.2 {}
