popfe loop: Tian's probe at the preamp's follower output, every load in place
.param vdd=1.8 fast=1 cdet=10f ileak=0
.include benches/fixture.spice
.include benches/pad.spice
.include spice/wires/popfe_preamp_wires.spice
.include spice/popfe_krum.spice
.include spice/wires/popfe_krum_wires.spice
.include spice/wires/popfe_inj_wires.spice
.include spice/wires/popfe_disc_wires.spice
.include spice/wires/popfe_bias_wires.spice

xfix avdd dvdd iref mode pd strobe loopb hit popfe_fixture vdd={vdd} fast={fast}
xpad in 0 popfe_pad q=0 cdet={cdet} ileak={ileak}
vvth vth_source 0 0.55
rvth vth_source vth 10k
cvth vth 0 100f

* CORE LEAVES, LOOP BROKEN AT THE FOLLOWER OUTPUT
xpreamp in vcm loopa vbn vbc vbf pd avdd 0 0 popfe_preamp
xpreamp_wires in loopb 0 popfe_preamp_wires
vprobe loopb loopa dc 0 ac 0
iprobe 0 loopb dc 0 ac 0
xkrum in loopb vref vbk vbs pd avdd 0 0 popfe_krum
xkrum_wires in loopb vref 0 popfe_krum_wires
xinj in strobe vinj avdd 0 0 popfe_inj
xinj_wires in strobe vinj 0 popfe_inj_wires

* DISCRIMINATOR AND BIAS BANK
xdisc loopb vth hit vbd pd avdd 0 dvdd 0 0 popfe_disc
xdisc_wires loopb vth hit 0 popfe_disc_wires
xbias iref mode pd vbn vbc vbf vbk vbs vbd vcm vref vinj avdd 0 dvdd 0 0 popfe_bias
xbias_wires vbn vbc vbf vbk vbs vbd vcm vref vinj 0 popfe_bias_wires

.control
save loopb vref i(vprobe)
op
let vout_dc = v(loopb)
let vref_dc = v(vref)
let offset = abs(vout_dc - vref_dc)
if offset gt 20m
  echo "error: vout sits $&offset V from vref: the loop is not in its operating point"
  quit 1
end

* The discriminator's input capacitance peaks with vin near vth, so vth is set where the train's
* search puts it: about 1000 e (14 to 32 mV) above the baseline.
let vth_run = vout_dc + 25m
alter vvth dc = $&vth_run
alias tian_sweep ac dec 40 10 10g
.endc
.include benches/tian.inc
.end
