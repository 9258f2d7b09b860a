.subckt popfe_preamp_wires inn out vsub
* input gate wire inside the cage
cinn inn vsub 0.5f
* output to Cf, krum, disc
cout out vsub 4f
.ends
