v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 100 -50 80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inn dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=inp dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=out dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbn dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbc dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=vbf dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=pd dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=avdd dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=avss dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=vsub dir=inout}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} -60 115 0 0 0.3 0.3 {}
T {inn} -75 -97 0 0 0.15 0.15 {}
T {inp} -75 -77 0 0 0.15 0.15 {}
T {out} 45 -57 0 0 0.15 0.15 {}
T {vbn} -75 -37 0 0 0.15 0.15 {}
T {vbc} -75 -17 0 0 0.15 0.15 {}
T {vbf} -75 3 0 0 0.15 0.15 {}
T {pd} -75 23 0 0 0.15 0.15 {}
T {avdd} -75 43 0 0 0.15 0.15 {}
T {avss} -75 63 0 0 0.15 0.15 {}
T {vsub} -75 83 0 0 0.15 0.15 {}
