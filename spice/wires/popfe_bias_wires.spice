* popfe_bias_wires: estimated wire loads of the bias lines to the substrate (estimates, not
* extracted: a metal-2/3 line of about 100 to 200 um across the pixel at about 0.1 fF/um;
* lines that stay inside the bank get the smaller figure). A drawn block drops this file.
.subckt popfe_bias_wires vbn vbc vbf vbk vbs vbd vcm vref vinj vsub
* preamp lines run across the pixel to the preamp's tail, cascodes and follower
cvbn vbn vsub 15f
cvbc vbc vsub 15f
cvbf vbf vsub 10f
* Krummenacher and servo lines: to popfe_krum beside the input
cvbk vbk vsub 10f
cvbs vbs vsub 10f
* discriminator tail and starved inverter
cvbd vbd vsub 15f
* references: vcm to the preamp's (+) filter, vref to the krum pair, vinj to Cinj's far plate
cvcm vcm vsub 10f
cvref vref vsub 15f
cvinj vinj vsub 5f
.ends popfe_bias_wires
