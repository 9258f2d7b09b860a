v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd: vbp to avdd,} -180 -430 0 0 0.2 0.2 {}
T {every PMOS source off} -180 -414 0 0 0.2 0.2 {}
T {MRN: one vbd unit, 100 / 50 nA,} -180 -200 0 0 0.2 0.2 {}
T {into MRP (2 PMOS units W1 L2,} -180 -184 0 0 0.2 0.2 {}
T {50 / 25 nA each)} -180 -168 0 0 0.2 0.2 {}
T {vbd: 6 units (MRN, MNS); in pd the bias bank pulls it to avss} -120 700 0 0 0.2 0.2 {}
T {vsub touches no device (NMOS in deep n-well, body avss)} -120 720 0 0 0.2 0.2 {}
T {tail: 16 PMOS units, 0.8 / 0.4 uA} 370 -600 0 0 0.2 0.2 {}
T {M1, M2: pair halves, own instances,} 250 -130 0 0 0.2 0.2 {}
T {low-Vt W30 L1 nf2, wells on the tail.} 250 -114 0 0 0.2 0.2 {}
T {Kit 10.89 mV um: 1.99 mV sigma each;} 250 -98 0 0 0.2 0.2 {}
T {with the mirror 3.3 mV at the input.} 250 -82 0 0 0.2 0.2 {}
T {Low Vt keeps the tail source saturated} 250 -66 0 0 0.2 0.2 {}
T {from vin 0.41 V (ff_hot) to 0.95 V} 250 -50 0 0 0.2 0.2 {}
T {(ss_cold at 1.62 V).} 250 -34 0 0 0.2 0.2 {}
T {pd: tail, hs and po} 250 60 0 0 0.2 0.2 {}
T {to avss (W0.42 L1,} 250 76 0 0 0.2 0.2 {}
T {leakage near 1 pA)} 250 92 0 0 0.2 0.2 {}
T {M3, M4: mirror, own instances,} 250 330 0 0 0.2 0.2 {}
T {W6 L2 nf2: 0.97 mV sigma each,} 250 346 0 0 0.2 0.2 {}
T {1.2 mV at the input. Wide, so d1 stays} 250 362 0 0 0.2 0.2 {}
T {0.1 V under the tail at vin 0.41 V} 250 378 0 0 0.2 0.2 {}
T {(ff_hot); longer loads left the pair} 250 394 0 0 0.2 0.2 {}
T {in triode there.} 250 410 0 0 0.2 0.2 {}
T {MH: hysteresis current, 1 unit at L4,} 1230 -610 0 0 0.2 0.2 {}
T {about half a unit: hit falls a few mV} 1230 -594 0 0 0.2 0.2 {}
T {under its rising trip, so it still falls} 1230 -578 0 0 0.2 0.2 {}
T {when the baseline has risen most of the} 1230 -562 0 0 0.2 0.2 {}
T {way to a low threshold} 1230 -546 0 0 0.2 0.2 {}
T {MST, MSP: steer MH into the tail while hit is low and} 1000 400 0 0 0.2 0.2 {}
T {into po while it is high. hs idles at the tail level and} 1000 416 0 0 0.2 0.2 {}
T {meets po from above as po rises, pushing it the way it} 1000 432 0 0 0.2 0.2 {}
T {goes. L0.5: off leakage 1 pA (0.7 nA at L0.15, ff_hot).} 1000 448 0 0 0.2 0.2 {}
T {MXA: blanking, x held at avdd while hb is low after hit} 1800 -500 0 0 0.2 0.2 {}
T {falls, so noise that makes hit fall early cannot fire it} 1800 -484 0 0 0.2 0.2 {}
T {again while the return is still near vth. W0.42} 1800 -468 0 0 0.2 0.2 {}
T {L0.5 sources tens of uA against MNS's 0.5 uA. Nothing} 1800 -452 0 0 0.2 0.2 {}
T {on x switches with hit, or its gate would kick x back} 1800 -436 0 0 0.2 0.2 {}
T {up while a slow ramp has just tripped it.} 1800 -420 0 0 0.2 0.2 {}
T {MBS: hb to avdd while hit is high} 1960 240 0 0 0.2 0.2 {}
T {CC: hit's fall takes hb down by about 1.3 V (9 fF on 11 fF);} 1960 256 0 0 0.2 0.2 {}
T {MBP, one PMOS unit (50 / 25 nA), brings it back up to MXA's} 1960 272 0 0 0.2 0.2 {}
T {release near 1.2 V in about 0.15 / 0.35 us at tt, while the return} 1960 288 0 0 0.2 0.2 {}
T {falls well under vth. MBU: hb to avdd in pd, W0.42 L1} 1960 304 0 0 0.2 0.2 {}
T {MXW: the same as MXA from hw, through the wake} 1960 -200 0 0 0.2 0.2 {}
T {CX: n2 kicks x the way it is going at both edges (2.65 fF} 1560 190 0 0 0.2 0.2 {}
T {on about 5 fF). In slow mode x crosses the NOR's threshold} 1560 206 0 0 0.2 0.2 {}
T {in tens of ns, and without the kick hb's fall coupled through} 1560 222 0 0 0.2 0.2 {}
T {MXA's gate bounced hit back up as it fell.} 1560 238 0 0 0.2 0.2 {}
T {MWD, MWP, CW: hw to avss in pd, then one PMOS unit into} 2460 560 0 0 0.2 0.2 {}
T {CW (34 fF) once vbp comes down: about 0.9 / 1.8 us. After} 2460 576 0 0 0.2 0.2 {}
T {pd the tail's 0.3 pF charges first and d1's mirror gates} 2460 592 0 0 0.2 0.2 {}
T {lag po, so po rose and fired hit for 0.2 us at tt without it.} 2460 608 0 0 0.2 0.2 {}
T {MPS: starved top, 1 PMOS unit,} 1530 -500 0 0 0.2 0.2 {}
T {50 / 25 nA, a tenth of the bottom,} 1530 -484 0 0 0.2 0.2 {}
T {so x falls once po passes about Vtn} 1530 -468 0 0 0.2 0.2 {}
T {MPW, MNW: minimum,} 1530 250 0 0 0.2 0.2 {}
T {the least load on po} 1530 266 0 0 0.2 0.2 {}
T {MNS: starved bottom,} 1530 580 0 0 0.2 0.2 {}
T {5 vbd units, 0.5 / 0.25 uA} 1530 596 0 0 0.2 0.2 {}
T {MPX: in pd x to avdd, so nothing} 1780 -130 0 0 0.2 0.2 {}
T {floats; L1 for low leakage} 1780 -114 0 0 0.2 0.2 {}
T {kit NOR: hit low} 1800 -20 0 0 0.2 0.2 {}
T {while pd = 1} 1800 -4 0 0 0.2 0.2 {}
T {x3 squares the edge; x4 drives hit:} 1990 170 0 0 0.2 0.2 {}
T {one flop clock pin, MST and CC} 1990 186 0 0 0.2 0.2 {}
T {pdb for MPU, MPX and MBU} 1840 340 0 0 0.2 0.2 {}
N -160 -640 0 -640 {lab=avdd}
N 0 -640 140 -640 {lab=avdd}
N 140 -640 340 -640 {lab=avdd}
N 340 -640 1200 -640 {lab=avdd}
N 1200 -640 1500 -640 {lab=avdd}
N 1500 -640 1660 -640 {lab=avdd}
N 1660 -640 2360 -640 {lab=avdd}
N -160 640 620 640 {lab=avss}
N 620 640 880 640 {lab=avss}
N 880 640 1500 640 {lab=avss}
N 1500 640 2360 640 {lab=avss}
N 0 -640 0 -570 {lab=avdd}
N 0 -510 0 -460 {lab=vbp}
N 140 -640 140 -570 {lab=avdd}
N 80 -540 100 -540 {lab=vbp}
N 80 -540 80 -460 {lab=vbp}
N 140 -510 140 -460 {lab=vbp}
N 140 -460 140 -330 {lab=vbp}
N 140 -270 140 -240 {lab=avss}
N 0 -460 80 -460 {lab=vbp}
N 80 -460 140 -460 {lab=vbp}
N 140 -460 300 -460 {lab=vbp}
N 300 -460 1000 -460 {lab=vbp}
N 1000 -460 1160 -460 {lab=vbp}
N 1160 -460 1460 -460 {lab=vbp}
N 340 -640 340 -570 {lab=avdd}
N 300 -540 300 -460 {lab=vbp}
N 340 -510 340 -400 {lab=tail}
N 340 -400 400 -400 {lab=tail}
N 400 -400 620 -400 {lab=tail}
N 620 -400 660 -400 {lab=tail}
N 660 -400 840 -400 {lab=tail}
N 840 -400 880 -400 {lab=tail}
N 880 -400 1000 -400 {lab=tail}
N 1000 -400 1120 -400 {lab=tail}
N 620 -400 620 -330 {lab=tail}
N 620 -300 660 -300 {lab=tail}
N 660 -400 660 -300 {lab=tail}
N 520 -300 580 -300 {lab=vin}
N 880 -400 880 -330 {lab=tail}
N 840 -300 880 -300 {lab=tail}
N 840 -400 840 -300 {lab=tail}
N 920 -300 980 -300 {lab=vth}
N 400 -400 400 -330 {lab=tail}
N 400 -270 400 -240 {lab=avss}
N 620 -270 620 200 {lab=d1}
N 620 200 620 360 {lab=d1}
N 620 360 620 410 {lab=d1}
N 660 440 750 440 {lab=d1}
N 750 440 840 440 {lab=d1}
N 750 360 750 440 {lab=d1}
N 620 360 750 360 {lab=d1}
N 620 470 620 640 {lab=avss}
N 880 470 880 640 {lab=avss}
N 880 -270 880 100 {lab=po}
N 880 100 880 200 {lab=po}
N 880 200 880 410 {lab=po}
N 1200 -640 1200 -570 {lab=avdd}
N 1160 -540 1160 -460 {lab=vbp}
N 1120 -400 1120 -330 {lab=tail}
N 1120 -270 1120 -200 {lab=hs}
N 1120 -200 1200 -200 {lab=hs}
N 1200 -510 1200 -300 {lab=hs}
N 1200 -300 1200 -200 {lab=hs}
N 1200 -200 1200 -130 {lab=hs}
N 880 100 1000 100 {lab=po}
N 1000 100 1200 100 {lab=po}
N 1200 100 1420 100 {lab=po}
N 1200 -70 1200 100 {lab=po}
N 1200 -200 1300 -200 {lab=hs}
N 1300 -140 1300 -110 {lab=avss}
N 1000 100 1000 170 {lab=po}
N 1000 230 1000 260 {lab=avss}
N 1500 -640 1500 -570 {lab=avdd}
N 1460 -540 1460 -460 {lab=vbp}
N 1500 -510 1500 -300 {lab=ps}
N 1500 -300 1500 -130 {lab=ps}
N 1420 -100 1460 -100 {lab=po}
N 1420 -100 1420 100 {lab=po}
N 1420 100 1420 200 {lab=po}
N 1420 200 1460 200 {lab=po}
N 1500 -70 1500 50 {lab=x}
N 1500 50 1500 170 {lab=x}
N 1500 230 1500 360 {lab=ns}
N 1500 360 1500 510 {lab=ns}
N 1500 570 1500 640 {lab=avss}
N 1660 -640 1660 -250 {lab=avdd}
N 1500 50 1660 50 {lab=x}
N 1660 50 1720 50 {lab=x}
N 1720 50 1760 50 {lab=x}
N 1760 50 1800 50 {lab=x}
N 1760 -190 1760 -170 {lab=x}
N 1720 50 1720 80 {lab=x}
N 1720 140 1720 160 {lab=n2}
N 1760 -170 1760 50 {lab=x}
N 1920 -190 1920 -170 {lab=x}
N 1760 -170 1920 -170 {lab=x}
N 1660 -190 1660 50 {lab=x}
N 1780 90 1800 90 {lab=pd}
N 1920 70 1940 70 {lab=n1}
N 1940 70 1980 70 {lab=n1}
N 2060 70 2090 70 {lab=n2}
N 2090 70 2120 70 {lab=n2}
N 2090 70 2090 140 {lab=n2}
N 2200 70 2280 70 {lab=hit}
N 1800 300 1840 300 {lab=pd}
N 2500 410 2500 450 {lab=hw}
N 2500 450 2600 450 {lab=hw}
N 2600 450 2720 450 {lab=hw}
N 2720 510 2720 540 {lab=avss}
N 2600 510 2600 540 {lab=avss}
N 2200 410 2200 450 {lab=hb}
N 2100 410 2100 450 {lab=hb}
N 2100 450 2200 450 {lab=hb}
N 2200 450 2300 450 {lab=hb}
N 2300 450 2420 450 {lab=hb}
N 2420 410 2420 450 {lab=hb}
N 2300 510 2300 540 {lab=hit}
N 1920 300 1960 300 {lab=pdb}
C {iopin.sym} -160 -640 0 1 {name=p_avdd lab=avdd}
C {iopin.sym} -160 640 0 1 {name=p_avss lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} -20 -540 0 0 {name=MPU L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 -540 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 0 -540 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 -540 0 0 {name=MRP L=2 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -540 0 1 {name=l3 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 -300 0 0 {name=MRN L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -300 0 0 {name=l4 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 140 -300 0 1 {name=l5 sig_type=std_logic lab=avss}
C {lab_pin.sym} 140 -240 0 0 {name=l6 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 320 -540 0 0 {name=MT L=2 W=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -540 0 1 {name=l7 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M1 L=1 W=30 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {iopin.sym} 520 -300 0 1 {name=p_vin lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 1 {name=M2 L=1 W=30 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {iopin.sym} 980 -300 0 0 {name=p_vth lab=vth}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 0 {name=MTD L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -300 0 0 {name=l8 sig_type=std_logic lab=pd}
C {lab_pin.sym} 400 -300 0 1 {name=l9 sig_type=std_logic lab=avss}
C {lab_pin.sym} 400 -240 0 0 {name=l10 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 1 {name=M3 L=2 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 440 0 0 {name=M4 L=2 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 440 0 0 {name=l11 sig_type=std_logic lab=avss}
C {lab_pin.sym} 880 440 0 1 {name=l12 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -540 0 0 {name=MH L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 -540 0 1 {name=l13 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MST L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l14 sig_type=std_logic lab=hit}
C {lab_pin.sym} 1120 -300 0 1 {name=l15 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -100 0 0 {name=MSP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -100 0 0 {name=l16 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1200 -100 0 1 {name=l17 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -170 0 1 {name=MHD L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -170 0 1 {name=l18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1300 -170 0 0 {name=l19 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1300 -110 0 1 {name=l20 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MPO L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 200 0 0 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1000 200 0 1 {name=l22 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1000 260 0 0 {name=l23 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -540 0 0 {name=MPS L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -540 0 1 {name=l24 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -100 0 0 {name=MPW L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -100 0 1 {name=l25 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_01v8.sym} 1480 200 0 0 {name=MNW L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 200 0 1 {name=l26 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 1480 540 0 0 {name=MNS L=2 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 540 0 0 {name=l27 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1500 540 0 1 {name=l28 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -220 0 0 {name=MPX L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -220 0 0 {name=l29 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1660 -220 0 1 {name=l30 sig_type=std_logic lab=avdd}
C {sky130_stdcells/nor2_1.sym} 1860 70 0 0 {name=x2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1780 90 0 0 {name=l31 sig_type=std_logic lab=pd}
C {sky130_stdcells/inv_1.sym} 2020 70 0 0 {name=x3 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 2160 70 0 0 {name=x4 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2090 140 0 1 {name=l32 sig_type=std_logic lab=n2}
C {iopin.sym} 2280 70 0 0 {name=p_hit lab=hit}
C {sky130_stdcells/inv_1.sym} 1880 300 0 0 {name=x1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__}
C {iopin.sym} 1800 300 0 1 {name=p_pd lab=pd}
C {lab_pin.sym} 1960 300 0 1 {name=l33 sig_type=std_logic lab=pdb}
C {iopin.sym} -160 -560 0 1 {name=p_vbd lab=vbd}
C {iopin.sym} -160 560 0 1 {name=p_dvdd lab=dvdd}
C {iopin.sym} -160 520 0 1 {name=p_dvss lab=dvss}
C {iopin.sym} -160 480 0 1 {name=p_vsub lab=vsub}
C {lab_wire.sym} 1000 -460 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1000 -400 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_wire.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=d1}
C {lab_wire.sym} 880 200 0 0 {name=l37 sig_type=std_logic lab=po}
C {lab_wire.sym} 1200 -300 0 0 {name=l38 sig_type=std_logic lab=hs}
C {lab_wire.sym} 1500 -300 0 0 {name=l39 sig_type=std_logic lab=ps}
C {lab_wire.sym} 1500 360 0 0 {name=l40 sig_type=std_logic lab=ns}
C {lab_wire.sym} 1720 50 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_wire.sym} 1940 70 0 0 {name=l42 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 2180 380 0 0 {name=MBP L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 380 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2200 380 0 1 {name=l50 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2200 350 0 0 {name=l51 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 380 0 0 {name=MBS L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 380 0 0 {name=l52 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 380 0 1 {name=l53 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2100 350 0 0 {name=l54 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 480 0 0 {name=CC model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 540 0 0 {name=l55 sig_type=std_logic lab=hit}
C {sky130_fd_pr/pfet_01v8.sym} 2400 380 0 0 {name=MBU L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 380 0 0 {name=l56 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2420 380 0 1 {name=l57 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2420 350 0 0 {name=l58 sig_type=std_logic lab=avdd}
C {lab_wire.sym} 2250 450 0 0 {name=l59 sig_type=std_logic lab=hb}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -220 0 0 {name=MXA L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -220 0 0 {name=l46 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1760 -250 0 0 {name=l43 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1760 -220 0 1 {name=l47 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -220 0 0 {name=MXW L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -220 0 0 {name=l60 sig_type=std_logic lab=hw}
C {lab_pin.sym} 1920 -220 0 1 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1920 -250 0 0 {name=l44 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_01v8.sym} 2480 380 0 0 {name=MWP L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 380 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2500 380 0 1 {name=l64 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2500 350 0 0 {name=l65 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 480 0 0 {name=CW model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 540 0 0 {name=l66 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 480 0 0 {name=MWD L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 480 0 0 {name=l67 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2720 480 0 1 {name=l68 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2720 540 0 0 {name=l69 sig_type=std_logic lab=avss}
C {lab_wire.sym} 2550 450 0 0 {name=l70 sig_type=std_logic lab=hw}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 110 0 0 {name=CX model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 160 0 0 {name=l71 sig_type=std_logic lab=n2}
