.include popfe_core.spice
.include wires/popfe_disc_wires.spice
.include wires/popfe_bias_wires.spice

.subckt popfe_channel in vout hit strobe vth iref mode pd avdd avss dvdd dvss vsub
xcore in vout strobe pd vcm vref vinj vbn vbc vbf vbk vbs avdd avss vsub popfe_core
xdisc vout vth hit vbd pd avdd avss dvdd dvss vsub popfe_disc
xdisc_wires vout vth hit vsub popfe_disc_wires
xbias iref mode pd vbn vbc vbf vbk vbs vbd vcm vref vinj avdd avss dvdd dvss vsub popfe_bias
xbias_wires vbn vbc vbf vbk vbs vbd vcm vref vinj vsub popfe_bias_wires
.ends
