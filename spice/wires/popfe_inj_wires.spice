.subckt popfe_inj_wires in strobe vinj vsub
* strobe routed away from the input
cstr strobe in 0.02f
cstrobe strobe vsub 5f
cvinj vinj vsub 2f
.ends
