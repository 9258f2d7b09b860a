v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -40 0 0 {name=MR1 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 40 2 1 {name=MR2 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 130 0 0 {name=CF model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 70 0 0 {name=M2 L=0.3 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 70 0 1 {name=M1 L=0.3 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 430 210 0 0 {name=MT L=2 W=1 nf=1 mult=35 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -60 0 1 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -60 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -200 0 1 {name=M5 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -200 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=CC model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -130 0 0 {name=MF L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 40 0 0 {name=MFS L=2 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 680 70 0 0 {name=p1 lab=inn}
C {iopin.sym} -100 -70 0 1 {name=p2 lab=inp}
C {iopin.sym} 1160 -40 0 0 {name=p3 lab=out}
C {iopin.sym} 370 210 0 1 {name=p4 lab=vbn}
C {iopin.sym} 450 -20 0 0 {name=p5 lab=vbc}
C {iopin.sym} 920 40 0 1 {name=p6 lab=vbf}
C {iopin.sym} 1160 -280 0 0 {name=p7 lab=avdd}
C {iopin.sym} 1160 300 0 0 {name=p8 lab=avss}
C {iopin.sym} 1160 360 0 0 {name=p9 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=MRS L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 -170 0 0 {name=MGP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 -110 0 0 {name=MGN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 0 -140 0 1 {name=p10 lab=pd}
C {lab_pin.sym} 100 -200 0 1 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 140 -170 0 1 {name=l21 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 -80 0 1 {name=l22 sig_type=std_logic lab=avss}
C {lab_pin.sym} 140 -110 0 1 {name=l23 sig_type=std_logic lab=avss}
N 90 -70 170 -70 {lab=inp}
N 170 -70 170 -30 {lab=inp}
N 170 30 170 70 {lab=inpf}
N 170 0 210 0 {lab=inpf}
N 210 0 210 70 {lab=inpf}
N 100 -140 130 -140 {lab=pdg}
N 130 -140 130 0 {lab=pdg}
N 0 -140 40 -140 {lab=pd}
N 40 -170 60 -170 {lab=pd}
N 40 -170 40 -140 {lab=pd}
N 40 -140 40 -110 {lab=pd}
N 40 -110 60 -110 {lab=pd}
N 100 -170 140 -170 {lab=inp}
N 100 -110 140 -110 {lab=avss}
C {noconn.sym} 1160 360 0 0 {name=l10}
N -100 -70 -40 -70 {lab=inp}
N -40 -40 -40 -70 {lab=inp}
N -40 -70 0 -70 {lab=inp}
N 0 -70 90 -70 {lab=inp}
N 0 -40 90 -40 {lab=inp}
N 90 -40 90 -70 {lab=inp}
N 0 -10 0 10 {lab=inpm}
N -40 40 -40 70 {lab=inpf}
N -40 70 0 70 {lab=inpf}
N 0 70 90 70 {lab=inpf}
N 0 40 90 40 {lab=inpf}
N 90 40 90 70 {lab=inpf}
N 90 70 170 70 {lab=inpf}
N 170 70 210 70 {lab=inpf}
N 210 70 260 70 {lab=inpf}
N 0 70 0 100 {lab=inpf}
N 0 160 0 300 {lab=avss}
N 640 70 680 70 {lab=inn}
N 300 100 300 140 {lab=tail}
N 300 140 450 140 {lab=tail}
N 450 140 600 140 {lab=tail}
N 600 140 600 100 {lab=tail}
N 450 140 450 180 {lab=tail}
N 410 210 370 210 {lab=vbn}
N 450 240 450 300 {lab=avss}
N 300 70 370 70 {lab=avss}
C {lab_pin.sym} 370 70 0 1 {name=l11 sig_type=std_logic lab=avss}
N 600 70 530 70 {lab=avss}
C {lab_pin.sym} 530 70 0 0 {name=l12 sig_type=std_logic lab=avss}
N 450 210 520 210 {lab=avss}
C {lab_pin.sym} 520 210 0 1 {name=l13 sig_type=std_logic lab=avss}
N 300 -30 300 40 {lab=d2}
N 600 -30 600 40 {lab=d1}
N 340 -60 450 -60 {lab=vbc}
N 450 -60 560 -60 {lab=vbc}
N 450 -60 450 -20 {lab=vbc}
N 300 -60 230 -60 {lab=avss}
C {lab_pin.sym} 230 -60 0 0 {name=l14 sig_type=std_logic lab=avss}
N 600 -60 670 -60 {lab=avss}
C {lab_pin.sym} 670 -60 0 1 {name=l15 sig_type=std_logic lab=avss}
N 300 -170 300 -140 {lab=y}
N 300 -140 300 -90 {lab=y}
N 340 -200 560 -200 {lab=y}
N 340 -200 340 -140 {lab=y}
N 340 -140 300 -140 {lab=y}
N 600 -170 600 -130 {lab=x}
N 600 -130 600 -90 {lab=x}
N 600 -130 800 -130 {lab=x}
N 800 -130 960 -130 {lab=x}
N 800 -70 800 -40 {lab=avss}
C {lab_pin.sym} 800 -40 0 0 {name=l16 sig_type=std_logic lab=avss}
N 300 -200 230 -200 {lab=avdd}
C {lab_pin.sym} 230 -200 0 0 {name=l17 sig_type=std_logic lab=avdd}
N 600 -200 670 -200 {lab=avdd}
C {lab_pin.sym} 670 -200 0 1 {name=l18 sig_type=std_logic lab=avdd}
N 1000 -100 1000 -40 {lab=out}
N 1000 -40 1000 10 {lab=out}
N 1000 -40 1160 -40 {lab=out}
N 960 40 920 40 {lab=vbf}
N 1000 -130 1070 -130 {lab=avss}
C {lab_pin.sym} 1070 -130 0 1 {name=l19 sig_type=std_logic lab=avss}
N 1000 40 1070 40 {lab=avss}
C {lab_pin.sym} 1070 40 0 1 {name=l20 sig_type=std_logic lab=avss}
N 1000 70 1000 300 {lab=avss}
N 300 -230 300 -280 {lab=avdd}
N 600 -230 600 -280 {lab=avdd}
N 1000 -160 1000 -280 {lab=avdd}
N 300 -280 600 -280 {lab=avdd}
N 600 -280 1000 -280 {lab=avdd}
N 1000 -280 1160 -280 {lab=avdd}
N 0 300 450 300 {lab=avss}
N 450 300 1000 300 {lab=avss}
N 1000 300 1160 300 {lab=avss}
T {VCM LOW-PASS} -200 -170 0 0 0.3 0.3 {}
T {pseudo-resistor, each well on its own
source so no junction is forward biased} -300 -15 0 0 0.2 0.2 {}
T {pd shorts the filter, so a wake
or power-up starts it at vcm. Its gate
idles at vcm and its well on the filter,
so off it leaks no more than the
pseudo-resistor; driven from vcm} 220 -40 0 0 0.2 0.2 {}
T {5 x 5 um MIM, about 60 fF:
corner far below 20 kHz} -230 180 0 0 0.2 0.2 {}
T {INPUT PAIR} 130 160 0 0 0.3 0.3 {}
T {W4 L0.3 nf2, near weak inversion: most gm
a uA, 10 fF of gate against the pad} 620 100 0 0 0.2 0.2 {}
T {same as M1, gate
on the filtered vcm} 160 95 0 0 0.2 0.2 {}
T {tail, 35 vbn units:
3.5 uA fast, 1.2 uA slow} 470 235 0 0 0.2 0.2 {}
T {CASCODES AND MIRROR} 330 -350 0 0 0.3 0.3 {}
T {cascode W2 L0.5, replicated
in the bias bank for vbc} 640 -30 0 0 0.2 0.2 {}
T {reference-side cascode,
same as M3} 100 -125 0 0 0.2 0.2 {}
T {low-Vt mirror diode: keeps y
above the cascode at ss_cold} 100 -265 0 0 0.2 0.2 {}
T {mirror output,
same as M5} 640 -265 0 0 0.2 0.2 {}
T {dominant pole at x:
4.5 x 4.5 um MIM, tracks Cf;
sets the loop crossover below the follower pole
over the cap corners} 815 -60 0 0 0.2 0.2 {}
T {FOLLOWER} 940 -350 0 0 0.3 0.3 {}
T {low-Vt: 8000 e above vref
fits under x at ss_cold} 1020 -215 0 0 0.2 0.2 {}
T {sink, 20 vbf units:
2.0 uA fast, 0.74 uA slow: follower pole
above the crossover with the disc on vout} 1020 75 0 0 0.2 0.2 {}
