popfe peak: peaking time of a delta-like 0.5 fC pulse, charge gain at 300 to 8000 e pad pulses
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=3121 fs=1 vthv=0.55
.include benches/fixture.spice
.include benches/pad.spice
.include spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad in 0 popfe_pad q={q} t0=200n per=10u fs={fs} tion=40n cdet={cdet} ileak={ileak}
vvth vth_source 0 {vthv}
rvth vth_source vth 10k
cvth vth 0 100f
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

.control
set num_threads=1
save v(vout)

* THRESHOLD NEAR 1000 E
* vth sits 25 mV above the idle vout, where a threshold at 1000 e puts it, so the larger pulses fire
* the hit and its kick on vout is part of the peak as in operation.
op
let idle = v(vout)
let vth_run = idle + 25m
alterparam vthv = $&vth_run

* RUNS
* 0.5 fC delta-like first, then detector pulses
set peak_charges = ( 3121 300 1000 4000 8000 )
set peak_spikes = ( 1 0.1 0.1 0.1 0.1 )
set peak_start = 200n
set peak_stop = 800n
set peak_step = 0.5n
.endc
.include benches/peak.inc
.control
echo "peak_ns = $peak_times[1]"
echo "gain300_uv_per_e = $peak_gains[2]"
echo "gain1000_uv_per_e = $peak_gains[3]"
echo "gain4000_uv_per_e = $peak_gains[4]"
echo "gain8000_uv_per_e = $peak_gains[5]"
echo "swing8000_mv = $peak_swings[5]"
.endc
.end
