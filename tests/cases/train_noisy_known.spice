Noisy train on a known channel: 4 fF input with a 300 ns return through 75 MOhm, 20 ns output pole (32.73 uV/e at 1000 e); kT/C of the return resistor gives 985.3 uV rms at vout
.param q=1000 vthv=0.55
.param noise_td=1 noise_sd=0
.include ../../benches/pad.spice
xpad x pad_return popfe_pad q={q} t0=500n per=2u fs=0.1 tion=40n cdet=1f
vnoise pad_return 0 dc 0 trrandom(2 2n {noise_td} {noise_sd} 0)
cx x 0 3f
rx x 0 75meg
bpre a 0 v = 0.48 - v(x)
ra a vout 1k
cvout vout 0 20p
vdvdd dvdd 0 1.8
vvth vth 0 dc {vthv} ac 0
bhit hit 0 v = 0.9*(1 + tanh((v(vout) - v(vth))/0.1m))
.option seed=7
.control
set num_threads=1
save v(vout) v(hit) v(dvdd)
.endc
.include ../../benches/search.inc
.include ../../benches/train_noisy.inc
.end
