.subckt popfe_preamp inn inp out vbn vbc vbf avdd avss vsub
* INPUT PAIR
* W4 L0.3 nf2, near weak inversion: most gm a uA, 10 fF of gate against the pad
XM1 d1 inn tail avss sky130_fd_pr__nfet_01v8 L=0.3 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* same as XM1, gate on the filtered vcm
XM2 d2 inpf tail avss sky130_fd_pr__nfet_01v8 L=0.3 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* tail, 35 vbn units: 3.5 uA fast, 1.2 uA slow
XMT tail vbn avss avss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=35 m=35

* CASCODES AND MIRROR
* cascode W2 L0.5, replicated in the bias bank for vbc
XM3 x vbc d1 avss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference-side cascode, same as XM3
XM4 y vbc d2 avss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-Vt mirror diode: keeps y above the cascode at ss_cold
XM5 y y avdd avdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror output, same as XM5
XM6 x y avdd avdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole at x: 4 x 4 um MIM, tracks Cf over the cap corners
XCC x avss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

* FOLLOWER
* low-Vt: 8000 e above vref fits under x at ss_cold
XMF avdd x out avss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink, 15 vbf units: 1.5 uA fast, 0.55 uA slow
XMFS out vbf avss avss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=15 m=15

* VCM LOW-PASS
* pseudo-resistor, each well on its own source so no junction is forward biased
XMR1 inpm inp inp inp sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 inpm inpf inpf inpf sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5 x 5 um MIM, about 60 fF: corner far below 20 kHz
XCF inpf avss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
