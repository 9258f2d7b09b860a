* DISCRIMINATOR RUNS FOR THE MODEL
* Included as benches/model_channel.spice is. The bias bank feeds the discriminator; its input is
* driven through 25 kOhm, about the follower's output resistance, into the vout pin's load. After the
* bank settles, vin ramps up and down through both trips at 0.004 mV/ns, then steps (1 ns edges) to
* 8 mV and 60 mV above vth and back below the falling trip.
.param vdd=1.8 fast=1 vthv=0.5
.param s1=2.5u s2=2.6u s3=7.6u s4=8u s5=18u s6=20u
.include fixture.spice
.include ../spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
vvth vth_source 0 {vthv}
rvth vth_source vth 10k
cvth vth 0 100f
vin vin_source 0 pwl(0 {vthv-40m} {s1} {vthv-40m} {s2} {vthv-10m} {s3} {vthv+10m} {s4} {vthv+10m}
+ {s5} {vthv-30m} {s5+0.1u} {vthv-40m} {s6} {vthv-40m} {s6+1n} {vthv+8m} {s6+1u} {vthv+8m}
+ {s6+1u+1n} {vthv-40m} {s6+2u} {vthv-40m} {s6+2u+1n} {vthv+60m} {s6+3u} {vthv+60m}
+ {s6+3u+1n} {vthv-40m} {s6+4u} {vthv-40m})
rvin vin_source vout 25k
xdisc vout vth hit vbd pd avdd 0 dvdd 0 0 popfe_disc
xdisc_wires vout vth hit 0 popfe_disc_wires
xbias iref mode pd vbn vbc vbf vbk vbs vbd vcm vref vinj avdd 0 dvdd 0 0 popfe_bias
xbias_wires vbn vbc vbf vbk vbs vbd vcm vref vinj 0 popfe_bias_wires

* The default reltol read the delay 1.6 ns short in the discriminator's own bench.
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(hit) v(vth) v(dvdd)
tran 0.25n 24u 0 0.5n
wrdata model_disc.dat v(vout) v(hit) v(vth) v(dvdd)
.endc
