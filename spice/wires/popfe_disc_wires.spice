* popfe_disc_wires: estimated wire capacitances of the unrouted discriminator block (estimates, not
* extraction): each port wire to the substrate. A drawn block replaces these with its extracted loads.
.subckt popfe_disc_wires vin vth hit vsub
* vin: the preamp output wire into the pair gate, about 20 um of met1/met2
Cvin vin vsub 2f
* vth: the threshold wire from the channel's vth pin to the pair gate
Cvth vth vsub 2f
* hit: the output wire to the occupancy counter's flop clock pin, about 30 um
Chit hit vsub 3f
.ends popfe_disc_wires
