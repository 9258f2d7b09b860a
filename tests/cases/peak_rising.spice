peak_rising: no differentiator and a 1 us low-pass, so vout still rises at the run's end: must fail
.param q=1000 fs=1
.include ../../benches/pad.spice
.include peak_shaper.inc
xpad in 0 popfe_pad q={q} t0=200n per=10u fs={fs} tion=40n cdet=10f ileak=0
vbase base 0 0.5
xshaper in vout base peak_shaper tau_highpass=1 tau_lowpass=1u

.control
set num_threads=1
set peak_charges = ( 3121 8000 300 )
set peak_spikes = ( 1 0.1 0.1 )
set peak_start = 200n
set peak_stop = 800n
set peak_step = 0.5n
.endc
.include ../../benches/peak.inc
.control
echo "peak_ns = $peak_times[1]"
echo "gain_uv_per_e = $peak_gains[1]"
echo "swing_mv = $peak_swings[1]"
echo "pad_peak_ns = $peak_times[2]"
echo "gain8000_uv_per_e = $peak_gains[2]"
echo "gain300_uv_per_e = $peak_gains[3]"
.endc
.end
