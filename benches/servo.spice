popfe servo: loop gain of the leakage servo by Tian's probe at its output leg, and its current
.param vdd=1.8 fast=1 cdet=10f ileak=0
.include benches/fixture.spice
.include benches/pad.spice
.include spice/wires/popfe_preamp_wires.spice
.include spice/wires/popfe_krum_wires.spice
.include spice/wires/popfe_inj_wires.spice
.include spice/wires/popfe_disc_wires.spice
.include spice/wires/popfe_bias_wires.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad loopb 0 popfe_pad q=0 cdet={cdet} ileak={ileak}
vvth vth_source 0 0.6
rvth vth_source vth 10k
cvth vth 0 100f

* CORE LEAVES, SERVO LEG BROKEN BETWEEN ITS DEVICE AND THE INPUT
* loopb is the preamp's input node; the servo device drives loopa.
xpreamp loopb vcm vout vbn vbc vbf pd avdd 0 0 popfe_preamp
xpreamp_wires loopb vout 0 popfe_preamp_wires
xpair loopb vout vref vbk avdd 0 0 popfe_kpair
xservo loopa vout vref vbs pd avdd 0 0 popfe_servo
vprobe loopb loopa dc 0 ac 0
iprobe 0 loopb dc 0 ac 0
xkrum_wires loopb vout vref 0 popfe_krum_wires
xinj loopb strobe vinj avdd 0 0 popfe_inj
xinj_wires loopb strobe vinj 0 popfe_inj_wires

* DISCRIMINATOR AND BIAS BANK
xdisc vout vth hit vbd pd avdd 0 dvdd 0 0 popfe_disc
xdisc_wires vout vth hit 0 popfe_disc_wires
xbias iref mode pd vbn vbc vbf vbk vbs vbd vcm vref vinj avdd 0 dvdd 0 0 popfe_bias
xbias_wires vbn vbc vbf vbk vbs vbd vcm vref vinj 0 popfe_bias_wires

.control
save vout vref loopb i(vprobe)
.endc
.include benches/servo.inc

.control
* The servo crosses over near 100 Hz; above 1 MHz the main loop's own poles take over.
alias tian_sweep ac dec 20 1m 1meg
.endc
.include benches/tian.inc
.end
