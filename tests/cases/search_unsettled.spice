Threshold search on an output that ramps before the pulse: start not settled, so it must fail
.include ../../benches/pad.spice
xpad x 0 popfe_pad q=1000 t0=500n per=10u fs=1 cdet=1f
cx x 0 3f
rx x 0 1e12
bout vout 0 v = 0.5 - v(x) + 10k*time
vvth vth 0 0.6
vdvdd dvdd 0 1.8
bhit hit 0 v = v(vout) > v(vth) ? 1.8 : 0
.control
set num_threads=1
save v(vout) v(hit) v(dvdd)
.endc
.include ../../benches/search.inc
.end
