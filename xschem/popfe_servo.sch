v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 1 {name=MSM L=8 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -500 0 0 {name=MSO L=8 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 -300 0 0 {name=MSB L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -300 0 1 {name=MSA L=3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 290 -160 0 0 {name=MST L=8 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 1560 -560 0 0 {name=p1 lab=avdd}
C {lab_pin.sym} 130 -500 0 0 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 490 -500 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {iopin.sym} 60 -300 0 1 {name=p2 lab=vref}
C {lab_pin.sym} 230 -300 0 1 {name=l3 sig_type=std_logic lab=avss}
C {lab_pin.sym} 390 -300 0 0 {name=l4 sig_type=std_logic lab=avss}
C {iopin.sym} 230 -160 0 1 {name=p3 lab=vbs}
C {lab_pin.sym} 360 -160 0 1 {name=l5 sig_type=std_logic lab=avss}
C {iopin.sym} 1560 0 0 0 {name=p4 lab=avss}
C {iopin.sym} 1560 60 0 0 {name=p5 lab=vsub}
C {noconn.sym} 1560 60 0 0 {name=l0}
C {sky130_fd_pr/nfet_01v8.sym} 600 -360 0 0 {name=MGA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -240 0 0 {name=MGR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 700 -400 0 0 {name=p6 lab=out}
C {lab_pin.sym} 540 -360 0 0 {name=l6 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 540 -240 0 0 {name=l7 sig_type=std_logic lab=hold}
C {lab_pin.sym} 670 -360 0 1 {name=l8 sig_type=std_logic lab=avss}
C {lab_pin.sym} 670 -240 0 1 {name=l9 sig_type=std_logic lab=avss}
C {lab_pin.sym} 620 -180 0 1 {name=l10 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} 740 -410 0 0 {name=MFS L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -410 0 0 {name=MW L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -410 0 0 {name=l11 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1040 -410 0 0 {name=l12 sig_type=std_logic lab=hold}
C {lab_pin.sym} 810 -410 0 1 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1170 -410 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -290 0 1 {name=MFM L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 -290 0 0 {name=MFO L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -170 0 0 {name=MFA L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -170 0 1 {name=MFB L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 -70 0 0 {name=MFT L=8 W=0.5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -320 0 0 {name=l15 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 -320 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 740 -290 0 0 {name=l17 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 -290 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 700 -170 0 0 {name=l19 sig_type=std_logic lab=vs}
C {lab_pin.sym} 830 -170 0 1 {name=l20 sig_type=std_logic lab=avss}
C {lab_pin.sym} 930 -170 0 0 {name=l21 sig_type=std_logic lab=avss}
C {lab_pin.sym} 800 -70 0 0 {name=l22 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 930 -70 0 1 {name=l23 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -100 3 0 {name=CS model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 1 {name=l48 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -350 0 0 {name=MPC L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -250 0 0 {name=MPS L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -60 0 1 {name=l24 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1300 -350 0 0 {name=l25 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1430 -350 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1430 -250 0 1 {name=l27 sig_type=std_logic lab=avdd}
C {iopin.sym} 1460 -160 0 0 {name=p7 lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 120 0 0 {name=MDP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 220 0 0 {name=MDN L=8 W=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 230 0 0 {name=MDC L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MH1P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MH1N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 120 0 0 {name=MH2P L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=MH2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 100 160 0 1 {name=p8 lab=pd}
C {lab_pin.sym} 700 160 0 0 {name=l28 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 840 160 0 1 {name=l29 sig_type=std_logic lab=hold}
C {lab_pin.sym} 280 220 0 0 {name=l30 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 500 280 0 1 {name=l31 sig_type=std_logic lab=avss}
C {lab_pin.sym} 220 70 0 1 {name=l32 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 260 120 0 1 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 360 70 0 1 {name=l34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 400 120 0 1 {name=l35 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 620 70 0 1 {name=l36 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 660 120 0 1 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 760 70 0 1 {name=l38 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 800 120 0 1 {name=l39 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 250 0 1 {name=l40 sig_type=std_logic lab=avss}
C {lab_pin.sym} 260 200 0 1 {name=l41 sig_type=std_logic lab=avss}
C {lab_pin.sym} 360 270 0 1 {name=l42 sig_type=std_logic lab=avss}
C {lab_pin.sym} 620 250 0 1 {name=l43 sig_type=std_logic lab=avss}
C {lab_pin.sym} 660 200 0 1 {name=l44 sig_type=std_logic lab=avss}
C {lab_pin.sym} 760 250 0 1 {name=l45 sig_type=std_logic lab=avss}
C {lab_pin.sym} 800 200 0 1 {name=l46 sig_type=std_logic lab=avss}
C {lab_pin.sym} 400 220 0 1 {name=l47 sig_type=std_logic lab=avss}
N 100 -560 180 -560 {lab=avdd}
N 180 -560 440 -560 {lab=avdd}
N 440 -560 1380 -560 {lab=avdd}
N 1380 -560 1560 -560 {lab=avdd}
N 180 -530 180 -560 {lab=avdd}
N 440 -530 440 -560 {lab=avdd}
N 180 -500 130 -500 {lab=avdd}
N 440 -500 490 -500 {lab=avdd}
N 180 -470 180 -440 {lab=sm}
N 180 -440 180 -330 {lab=sm}
N 180 -440 300 -440 {lab=sm}
N 300 -440 300 -500 {lab=sm}
N 220 -500 300 -500 {lab=sm}
N 300 -500 400 -500 {lab=sm}
N 440 -470 440 -440 {lab=so}
N 440 -440 440 -330 {lab=so}
N 140 -300 60 -300 {lab=vref}
N 180 -300 230 -300 {lab=avss}
N 440 -300 390 -300 {lab=avss}
N 180 -270 180 -220 {lab=st}
N 180 -220 310 -220 {lab=st}
N 310 -220 440 -220 {lab=st}
N 440 -220 440 -270 {lab=st}
N 310 -220 310 -190 {lab=st}
N 270 -160 230 -160 {lab=vbs}
N 310 -160 360 -160 {lab=avss}
N 310 -130 310 0 {lab=avss}
N 100 0 310 0 {lab=avss}
N 310 0 1260 0 {lab=avss}
N 1260 0 1560 0 {lab=avss}
N 620 -390 620 -400 {lab=out}
N 620 -400 700 -400 {lab=out}
N 480 -300 620 -300 {lab=ga}
N 620 -330 620 -300 {lab=ga}
N 620 -300 620 -270 {lab=ga}
N 580 -360 540 -360 {lab=holdb}
N 580 -240 540 -240 {lab=hold}
N 620 -360 670 -360 {lab=avss}
N 620 -240 670 -240 {lab=avss}
N 620 -210 620 -180 {lab=vref}
N 440 -440 760 -440 {lab=so}
N 760 -440 1120 -440 {lab=so}
N 760 -440 760 -440 {lab=so}
N 1120 -440 1120 -440 {lab=so}
N 720 -410 680 -410 {lab=holdb}
N 1080 -410 1040 -410 {lab=hold}
N 760 -410 810 -410 {lab=avdd}
N 1120 -410 1170 -410 {lab=avdd}
N 760 -380 760 -360 {lab=fo}
N 760 -360 1040 -360 {lab=fo}
N 1040 -360 1040 -230 {lab=fo}
N 1040 -230 1040 -170 {lab=fo}
N 1040 -170 1020 -170 {lab=fo}
N 980 -260 980 -230 {lab=fo}
N 980 -230 980 -200 {lab=fo}
N 980 -230 1040 -230 {lab=fo}
N 780 -320 740 -320 {lab=avdd}
N 980 -320 1020 -320 {lab=avdd}
N 780 -290 740 -290 {lab=avdd}
N 980 -290 1020 -290 {lab=avdd}
N 780 -260 780 -230 {lab=fm}
N 780 -230 780 -200 {lab=fm}
N 780 -230 880 -230 {lab=fm}
N 880 -230 880 -290 {lab=fm}
N 820 -290 880 -290 {lab=fm}
N 880 -290 940 -290 {lab=fm}
N 740 -170 700 -170 {lab=vs}
N 780 -170 830 -170 {lab=avss}
N 980 -170 930 -170 {lab=avss}
N 780 -140 780 -110 {lab=ft}
N 780 -110 880 -110 {lab=ft}
N 880 -110 980 -110 {lab=ft}
N 980 -110 980 -140 {lab=ft}
N 880 -110 880 -100 {lab=ft}
N 840 -70 800 -70 {lab=vbs}
N 880 -70 930 -70 {lab=avss}
N 880 -40 880 0 {lab=avss}
N 1120 -380 1120 -250 {lab=vs}
N 1120 -250 1120 -100 {lab=vs}
N 1120 -100 1220 -100 {lab=vs}
N 1120 -250 1340 -250 {lab=vs}
N 1120 -100 1120 -60 {lab=vs}
N 1380 -380 1380 -560 {lab=avdd}
N 1340 -350 1300 -350 {lab=pd}
N 1380 -350 1430 -350 {lab=avdd}
N 1380 -250 1430 -250 {lab=avdd}
N 1380 -320 1380 -280 {lab=sv}
N 1380 -220 1380 -160 {lab=in}
N 1380 -160 1460 -160 {lab=in}
N 100 160 160 160 {lab=pd}
N 180 120 160 120 {lab=pd}
N 160 120 160 160 {lab=pd}
N 160 160 160 200 {lab=pd}
N 160 200 180 200 {lab=pd}
N 220 150 220 160 {lab=pdb}
N 220 160 220 170 {lab=pdb}
N 220 160 300 160 {lab=pdb}
N 300 160 300 120 {lab=pdb}
N 300 120 320 120 {lab=pdb}
N 360 150 360 170 {lab=dl}
N 360 170 360 190 {lab=dl}
N 360 170 440 170 {lab=dl}
N 440 170 560 170 {lab=dl}
N 440 170 440 230 {lab=dl}
N 440 230 460 230 {lab=dl}
N 580 120 560 120 {lab=dl}
N 560 120 560 170 {lab=dl}
N 560 170 560 200 {lab=dl}
N 560 200 580 200 {lab=dl}
N 620 150 620 160 {lab=holdb}
N 620 160 620 170 {lab=holdb}
N 620 160 700 160 {lab=holdb}
N 720 120 700 120 {lab=holdb}
N 700 120 700 160 {lab=holdb}
N 700 160 700 200 {lab=holdb}
N 700 200 720 200 {lab=holdb}
N 760 150 760 160 {lab=hold}
N 760 160 760 170 {lab=hold}
N 760 160 840 160 {lab=hold}
N 320 220 280 220 {lab=vbs}
N 500 200 500 230 {lab=avss}
N 500 230 500 260 {lab=avss}
N 500 260 500 280 {lab=avss}
N 220 90 220 70 {lab=avdd}
N 220 120 260 120 {lab=avdd}
N 360 90 360 70 {lab=avdd}
N 360 120 400 120 {lab=avdd}
N 620 90 620 70 {lab=avdd}
N 620 120 660 120 {lab=avdd}
N 760 90 760 70 {lab=avdd}
N 760 120 800 120 {lab=avdd}
N 220 230 220 250 {lab=avss}
N 220 200 260 200 {lab=avss}
N 360 250 360 270 {lab=avss}
N 620 230 620 250 {lab=avss}
N 620 200 660 200 {lab=avss}
N 760 230 760 250 {lab=avss}
N 760 200 800 200 {lab=avss}
N 360 220 400 220 {lab=avss}
T {LEAKAGE SERVO} 560 -700 0 0 0.4 0.4 {}
T {SENSE} 100 -640 0 0 0.3 0.3 {}
T {sense mirror W3 L8:
24 um2 each for offset} 230 -630 0 0 0.2 0.2 {}
T {sense pair W4 L3, standard Vt:
12 um2 each for offset;
its gate on vout costs
about 2 deg of loop margin} 200 -390 0 0 0.2 0.2 {}
T {sense tail, two vbs units:
200 pA into 0.6 pF sets the
0.2 ms loop at 1 nA} 330 -150 0 0 0.2 0.2 {}
T {SENSE INPUT} 560 -520 0 0 0.3 0.3 {}
T {The sense gate sits on vref
through the hold, so that the
mirror stays biased; a starved
mirror pulls vs for 0.3 ms
after the wake.} 660 -330 0 0 0.2 0.2 {}
T {HOLD} 700 -620 0 0 0.3 0.3 {}
T {hold switch: about 0 V
across it in hold} 1140 -500 0 0 0.2 0.2 {}
T {follower onto so in hold,
long: off on a pA node} 560 -470 0 0 0.2 0.2 {}
T {HOLD FOLLOWER} 760 -380 0 0 0.3 0.3 {}
T {pair W0.5 L1: its gate is the only
storage load to avss, so small} 640 -130 0 0 0.2 0.2 {}
T {Five vbs units keep so within about
15 mV of vs in hold, so that closing
the hold shares almost no charge.} 900 -40 0 0 0.2 0.2 {}
T {STORAGE AND SERVO DEVICE} 1180 -640 0 0 0.3 0.3 {}
T {storage MIM to avdd, 17 x 17 um:
about 0.6 pF, so avdd steps
leave the servo current alone} 1320 -120 0 0 0.2 0.2 {}
T {servo device: 0.4 nA at
no leakage, 1.4 nA at 1 nA} 1420 -250 0 0 0.2 0.2 {}
T {cuts the servo leg in power-down,
or it charges the input to avdd} 1420 -400 0 0 0.2 0.2 {}
T {RELEASE DELAY} 100 40 0 0 0.3 0.3 {}
T {Three vbs units discharge dl, so the hold
lasts 45 to 57 us after pd falls, past the
main loop's recovery (27 us at most); a servo
closed during that recovery slews vs by 1 mV.} 100 320 0 0 0.2 0.2 {}
T {delay cap} 520 230 0 0 0.2 0.2 {}
T {long: dl falls slowly} 640 60 0 0 0.2 0.2 {}
