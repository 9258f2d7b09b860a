popfe step: supply steps between hits of the 4000 e train, threshold at a 1000 e pad pulse
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=1000 vthv=0.55
.include benches/fixture.spice
.include benches/pad.spice
.include spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad in 0 popfe_pad q={q} t0=500n per=2u fs=0.1 tion=40n cdet={cdet} ileak={ileak}
vvth vth_source 0 {vthv}
rvth vth_source vth 10k
cvth vth 0 100f
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

.control
save v(vout) v(hit) v(dvdd)
.endc
.include benches/search.inc

.control
* SUPPLY STEPS UNDER THE TRAIN
* reset drops every alter, so the steps are set after it.
alterparam q = 4000
reset
alter vvth dc = $vlo
* avdd and dvdd step by 50 mV in 10 ns at 3.5 us, midway between the second and third hits, and back at
* 11.5 us. The first step goes up from the low end of the supply range and down from typical or the
* high end, so neither leaves the range by more than the step.
let supply = @v.xfix.vavdd[dc]
let step = -0.05
if supply lt 1.75
  let step = 0.05
end
let stepped = supply + step
alter @v.xfix.vavdd[pwl] = [ 0 $&supply 3.5u $&supply 3.51u $&stepped 11.5u $&stepped 11.51u $&supply ]
alter @v.xfix.vdvdd[pwl] = [ 0 $&supply 3.5u $&supply 3.51u $&stepped 11.5u $&stepped 11.51u $&supply ]
let step_mv = step*1000
echo "step_mv = $&step_mv"

tran 1n 20.3u 0 5n
set wr_singlescale
set wr_vecnames
wrdata train.dat v(hit) v(vout)
echo "gain_uv_per_e $vgain" > train_meta.txt
echo "hit_threshold_v $vhalf" >> train_meta.txt
echo "first_pulse_s 500e-9" >> train_meta.txt
echo "period_s 2e-6" >> train_meta.txt
echo "pulses 10" >> train_meta.txt
.endc
.end
