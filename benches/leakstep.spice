popfe leakstep: detector leakage stepped from 0 to 1 nA and back under sparse 4000 e hits
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=1000 vthv=0.55 period=100u
.csparam period_s = {period}
.csparam window_s = {min(5u, 0.95*period)}
.include benches/fixture.spice
.include benches/pad.spice
.include spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad in 0 popfe_pad q={q} t0=500n per={period} fs=0.1 tion=40n cdet={cdet} ileak={ileak} top=50p
istep in 0 dc 0
vvth vth_source 0 {vthv}
rvth vth_source vth 10k
cvth vth 0 100f
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

* Steps of microseconds between hits make the trapezoidal rule ring from point to point.
.option method=gear

.control
save v(vout) v(hit) v(dvdd)
.endc
.include benches/search.inc

.control
* LEAKAGE STEPS UNDER THE HITS
* istep rises to 1 nA in 10 ns at 20 us and falls back at 1.62 ms; a 4000 e hit comes every period
* from 0.5 us on. reset drops every alter, so the step is set after it.
alterparam q = 4000
reset
alter vvth dc = $vlo
alter @istep[pwl] = [ 0 0 20u 0 20.01u 1n 1.62m 1n 1.62001m 0 ]
tran 10n 4.22m 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata leakstep.dat v(hit) v(vout)
echo "gain_uv_per_e $vgain" > leakstep_meta.txt
echo "idle_v $vbase" >> leakstep_meta.txt
echo "hit_threshold_v $vhalf" >> leakstep_meta.txt
echo "band_e 100" >> leakstep_meta.txt
echo "first_pulse_s 500e-9" >> leakstep_meta.txt
echo "period_s $&period_s" >> leakstep_meta.txt
echo "step_up_s 20e-6" >> leakstep_meta.txt
echo "step_down_s 1.62e-3" >> leakstep_meta.txt
echo "window_s $&window_s" >> leakstep_meta.txt
.endc
.end
