.subckt popfe_bias_wires vbn vbc vbf vbk vbs vbd vcm vref vinj vsub
* Estimates, not extraction: 100 to 200 um of metal 2 or 3 across the pixel at about 0.1 fF/um.

* preamp tail, cascodes and follower
cvbn vbn vsub 15f
cvbc vbc vsub 15f
cvbf vbf vsub 10f

* Krummenacher pair and servo
cvbk vbk vsub 10f
cvbs vbs vsub 10f

* discriminator
cvbd vbd vsub 15f

* references
cvcm vcm vsub 10f
cvref vref vsub 15f
cvinj vinj vsub 5f
.ends popfe_bias_wires
