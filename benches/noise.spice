popfe noise: output noise at vout from .noise, over the gain of a 300 e pad pulse
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=300 fs=0.1 vthv=0.55
.include benches/fixture.spice
.include benches/pad.spice
.include spice/popfe_channel.spice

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
save v(vout) v(xch.vref)

* THRESHOLD NEAR 1000 E
* vth sits 25 mV above the idle vout, as in the peak bench, so the discriminator loads vout as in
* operation.
op
let idle = v(vout)
let vth_run = idle + 25m
alterparam vthv = $&vth_run
reset

* The input source is any independent one: only the output noise is used.
set noise_source = vvth
set noise_points = 50
.endc
.include benches/noise.inc
.control
* each device's share, for benches/noise_top.tcl
print all > noise_devices.txt

* OPERATING POINT OF THE NOISE ANALYSIS
* A let that fails leaves the vector as it was, so each check starts from a failing value.
let noise_offset = 1
let noise_offset = abs($noise_vout - {$noise_op_plot}.v(xch.vref))
if noise_offset gt 20m
  echo "error: vout sits $&noise_offset V from vref in the noise analysis: not the channel's operating point"
  quit 1
end

* GAIN AT 300 E
set peak_charges = ( 300 )
set peak_spikes = ( 0.1 )
set peak_start = 200n
set peak_stop = 800n
set peak_step = 0.5n
.endc
.include benches/peak.inc
.control
let gain_uv_per_e = $peak_gains[1]
let settled_shift = 1
let settled_shift = abs(peak_base - $noise_vout)
if settled_shift gt 0.5m
  echo "error: the noise analysis' vout is $&settled_shift V from the transient's settled baseline"
  quit 1
end
let enc_e = $noise_vnoise_uv/gain_uv_per_e
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "enc_e = $&enc_e"
.endc
.end
