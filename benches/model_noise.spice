* NOISE AT VOUT FOR THE MODEL
* Included as benches/model_channel.spice is, with the noise bench's analysis. The model's noise is a
* first-order process, half of whose power lies below its corner, so the corner is taken as the
* frequency below which half of vout's noise power lies.
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=300 fs=0.1 vthv=0.55
.include fixture.spice
.include pad.spice
.include ../spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad in 0 popfe_pad q={q} t0=200n per=10u fs={fs} tion=40n cdet={cdet} ileak={ileak}
vvth vth_source 0 dc {vthv} ac 0
rvth vth_source vth 10k
cvth vth 0 100f
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

* ngspice runs no .noise under KLU
.option sparse

.control
set num_threads=1
op
let idle = v(vout)
let vth_run = idle + 25m
alterparam vthv = $&vth_run
reset
set noise_source = vvth
set noise_points = 50
.endc
.include noise.inc
.control
setplot $noise_spectrum_plot
let noise_cumulative = integ(onoise_spectrum^2)
let noise_half = noise_cumulative[length(noise_cumulative) - 1]/2
let noise_below = (noise_cumulative lt noise_half)*vector(length(noise_cumulative))
let noise_median_hz = frequency[vecmax(noise_below) + 1]
echo "vnoise_uv $noise_vnoise_uv" > model_noise.txt
echo "median_hz $&noise_median_hz" >> model_noise.txt
.endc
