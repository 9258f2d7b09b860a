popfe core_gain: charge gain of the drawn core at a 1000 e pad pulse, bias bank and discriminator as its loads
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=1000 fs=0.1 vthv=0.55
.include benches/fixture.spice
.include benches/pad.spice
.include build/netlist/popfe_bias.spice
.include build/netlist/popfe_disc.spice
.include spice/wires/popfe_disc_wires.spice
.include spice/wires/popfe_bias_wires.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad in 0 popfe_pad q={q} t0=200n per=10u fs={fs} tion=40n cdet={cdet} ileak={ileak}
vvth vth_source 0 {vthv}
rvth vth_source vth 10k
cvth vth 0 100f
xcore in vout strobe pd vcm vref vinj vbn vbc vbf vbk vbs avdd 0 0 popfe_core
xdisc vout vth hit vbd pd avdd 0 dvdd 0 0 popfe_disc
xdisc_wires vout vth hit 0 popfe_disc_wires
xbias iref mode pd vbn vbc vbf vbk vbs vbd vcm vref vinj avdd 0 dvdd 0 0 popfe_bias
xbias_wires vbn vbc vbf vbk vbs vbd vcm vref vinj 0 popfe_bias_wires

.control
set num_threads=1
save v(vout)

* THRESHOLD ABOVE THE PULSE
* vth stands 100 mV above the idle vout, so the discriminator loads vout without firing.
op
let vth_run = v(vout) + 100m
alterparam vthv = $&vth_run

set peak_charges = ( 1000 )
set peak_spikes = ( 0.1 )
set peak_start = 200n
set peak_stop = 800n
set peak_step = 0.5n
.endc
.include benches/peak.inc
.control
echo "gain_uv_per_e = $peak_gains[1]"
echo "peak_ns = $peak_times[1]"
.endc
.end
