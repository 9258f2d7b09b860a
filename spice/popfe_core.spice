.include popfe_krum.spice
.include wires/popfe_preamp_wires.spice
.include wires/popfe_krum_wires.spice
.include wires/popfe_inj_wires.spice

.subckt popfe_core in vout strobe pd vcm vref vinj vbn vbc vbf vbk vbs avdd avss vsub
xpreamp in vcm vout vbn vbc vbf pd avdd avss vsub popfe_preamp
xpreamp_wires in vout vsub popfe_preamp_wires
xkrum in vout vref vbk vbs pd avdd avss vsub popfe_krum
xkrum_wires in vout vref vsub popfe_krum_wires
xinj in strobe vinj avdd avss vsub popfe_inj
xinj_wires in strobe vinj vsub popfe_inj_wires
.ends
