popfe leak: settled output shift from 0 to 1 nA of detector leakage, over the gain of a 1000 e pad pulse
.param vdd=1.8 fast=1 cdet=10f ileak=0
.include benches/fixture.spice
.include benches/pad.spice
.include spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad in 0 popfe_pad q=1000 t0=200n per=10u fs=0.1 tion=40n cdet={cdet} ileak={ileak}
ishift in 0 dc 0
vvth vth_source 0 0.6
rvth vth_source vth 10k
cvth vth 0 100f
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

.control
save v(vout)
.endc
.include benches/leak.inc
.end
