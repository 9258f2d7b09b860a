popfe threshold: pad-pulse charge that just fires the hit at one fixed vth, gain and servo current
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=1000

* Nominal 1000 e threshold of each mode: the train bench's search at tt with no mismatch
* (signoff sim signoff/popfe.toml train --corner tt --at fast=1,0 --at ileak=0; base 0.47797 V).
.param vth_fast=0.500824 vth_slow=0.497505
.param vth_run = {vth_slow + fast*(vth_fast - vth_slow)}

.include benches/fixture.spice
.include benches/pad.spice
.include spice/wires/popfe_preamp_wires.spice
.include spice/wires/popfe_krum_wires.spice
.include spice/wires/popfe_inj_wires.spice
.include spice/wires/popfe_disc_wires.spice
.include spice/wires/popfe_bias_wires.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad in 0 popfe_pad q={q} t0=300n per=10u fs=0.1 tion=40n cdet={cdet} ileak={ileak}
* vth starts 100 mV high so that the discriminator starts low, as after the return of a hit. For a
* baseline within its hysteresis the operating point could pick either state. vth comes down at 10 ns,
* so a sample whose baseline sits above vth has hit high well before the pulse (the slow discriminator
* takes over 100 ns at ss_cold).
vvth vth_source 0 pwl(0 {vth_run + 0.1} 10n {vth_run + 0.1} 11n {vth_run})
rvth vth_source vth 10k
cvth vth 0 100f

* CORE LEAVES, AMMETER IN THE SERVO'S OUTPUT LEG
xpreamp in vcm vout vbn vbc vbf pd avdd 0 0 popfe_preamp
xpreamp_wires in vout 0 popfe_preamp_wires
xpair in vout vref vbk avdd 0 0 popfe_kpair
xservo servo_out vout vref vbs pd avdd 0 0 popfe_servo
vservo in servo_out dc 0
xkrum_wires in vout vref 0 popfe_krum_wires
xinj in strobe vinj avdd 0 0 popfe_inj
xinj_wires in strobe vinj 0 popfe_inj_wires

* DISCRIMINATOR AND BIAS BANK
xdisc vout vth hit vbd pd avdd 0 dvdd 0 0 popfe_disc
xdisc_wires vout vth hit 0 popfe_disc_wires
xbias iref mode pd vbn vbc vbf vbk vbs vbd vcm vref vinj avdd 0 dvdd 0 0 popfe_bias
xbias_wires vbn vbc vbf vbk vbs vbd vcm vref vinj 0 popfe_bias_wires

.control
save v(vout) v(hit) v(dvdd) i(vservo)
.endc
.include benches/threshold.inc
.end
