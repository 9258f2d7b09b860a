.subckt popfe_krum_wires in out vref vsub
* cage coupling, input wire to its output shield
ccage in out 1f
* shield and output wire to substrate
cout out vsub 3f
cin in vsub 0.5f
cvref vref vsub 1f
.ends
