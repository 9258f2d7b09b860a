v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 200 -100 200 -100 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 205 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=inout}
L 4 -120 0 -100 0 {}
T {iref} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=mode dir=inout}
L 4 -120 20 -100 20 {}
T {mode} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=pd dir=inout}
L 4 -120 40 -100 40 {}
T {pd} -95 34 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=vbn dir=inout}
L 4 120 0 100 0 {}
T {vbn} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=vbc dir=inout}
L 4 120 20 100 20 {}
T {vbc} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vbf dir=inout}
L 4 120 40 100 40 {}
T {vbf} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=vbk dir=inout}
L 4 120 60 100 60 {}
T {vbk} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=vbs dir=inout}
L 4 120 80 100 80 {}
T {vbs} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=vbd dir=inout}
L 4 120 100 100 100 {}
T {vbd} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=vcm dir=inout}
L 4 120 120 100 120 {}
T {vcm} 95 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=vref dir=inout}
L 4 120 140 100 140 {}
T {vref} 95 134 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=vinj dir=inout}
L 4 120 160 100 160 {}
T {vinj} 95 154 0 1 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=avdd dir=inout}
L 4 -120 60 -100 60 {}
T {avdd} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=avss dir=inout}
L 4 -120 80 -100 80 {}
T {avss} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=dvdd dir=inout}
L 4 -120 100 -100 100 {}
T {dvdd} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=dvss dir=inout}
L 4 -120 120 -100 120 {}
T {dvss} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vsub dir=inout}
L 4 -120 140 -100 140 {}
T {vsub} -95 134 0 0 0.15 0.15 {}
