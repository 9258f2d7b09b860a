* popfe_preamp: charge-sensitive preamplifier, first cut (hand-written SPICE; the xschem schematic is
* still to be drawn). Cascoded NMOS pair with a PMOS mirror load, dominant pole at the cascode node x
* (a MIM), NMOS source follower. vcm reaches the (+) gate through a pseudo-resistor and a MIM low-pass.
* Known state (tt, scratch run with ideal bench biases): the closed loop peaks near 6 MHz, so the
* loop's phase margin is too low; see notes/failures.md.

.subckt popfe_preamp inn inp out vbn vbc vbf avdd avss vsub
* input pair half, W/L 13 at 2 uA: near weak inversion for gm/I; Cgs about 7 fF against a 10 fF pad
XM1 d1 inn tail avss sky130_fd_pr__nfet_01v8 L=0.3 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
* input pair half, equal to XM1
XM2 d2 inpf tail avss sky130_fd_pr__nfet_01v8 L=0.3 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
* cascode on the input side, raises the gain at node x
XM3 x vbc d1 avss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode on the reference side
XM4 y vbc d2 avss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror diode, L=1 for matching at 2 uA
XM5 y y avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror output: x is the high-impedance node
XM6 x y avdd avdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, 20 units of the vbn line: 4.0 uA fast, 1.6 uA slow
XMT tail vbn avss avss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20
* dominant-pole MIM at x, so the pole tracks Cf over the cap corners
XCC x avss sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 MF=1 m=1
* source follower driving Cf, the discriminator and the pin
XMF avdd x out avss sky130_fd_pr__nfet_01v8 L=0.3 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74
* follower sink, 10 units of vbf: 1.0 / 0.5 uA
XMFS out vbf avss avss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=10 m=10
* pseudo-resistor half (gate, source and well tied): >100 GOhm, no junction bias
XMR1 inp1 inp inp inp sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second half, so the pair is symmetric about the reverse-biased side
XMR2 inp1 inpf inpf inpf sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* filter MIM: corner far below 20 kHz with the pseudo-resistor
XCF inpf avss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
