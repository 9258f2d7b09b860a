.subckt popfe_disc_wires vin vth hit vsub
* preamp output into the pair gate, about 20 um of met1/met2
Cvin vin vsub 2f
* threshold wire from the channel's vth pin
Cvth vth vsub 2f
* output to the occupancy counter's flop clock pin, about 30 um
Chit hit vsub 3f
.ends popfe_disc_wires
