Threshold search on an output that ramps before the pulse: start not settled, so it must fail
.param q=1000
.include ../../benches/pad.spice
xpad x 0 popfe_pad q={q} t0=300n per=10u fs=0.1 tion=40n cdet=1f
cx x 0 3f
rx x 0 1e12
bout vout 0 v = 0.5 - v(x) + 10k*time
vdvdd dvdd 0 1.8
vvth vth 0 0.524
bhit hit 0 v = 0.9*(1 + tanh((v(vout) - v(vth))/0.1m))
iserv 0 servo_out dc 0.3n
vservo in servo_out dc 0
rin in 0 1meg
.control
set num_threads=1
save v(vout) v(hit) v(dvdd) i(vservo)
.endc
.include ../../benches/threshold.inc
.end
