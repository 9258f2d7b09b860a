v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 100 -50 80 -50 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=in dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=strobe dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vinj dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=avdd dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=avss dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=vsub dir=inout}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.3 0.3 {}
T {in} 55 -57 0 0 0.15 0.15 {}
T {strobe} -75 -57 0 0 0.15 0.15 {}
T {vinj} -75 -37 0 0 0.15 0.15 {}
T {avdd} -75 3 0 0 0.15 0.15 {}
T {avss} -75 23 0 0 0.15 0.15 {}
T {vsub} -75 43 0 0 0.15 0.15 {}
