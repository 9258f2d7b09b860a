popfe train: threshold at a 1000 e pad pulse, then ten 4000 e hits 2 us apart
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
* TRAIN OF 4000 E HITS
alterparam q = 4000
reset
alter vvth dc = $vlo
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
