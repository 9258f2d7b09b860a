Hysteresis floor on a known channel: 1000 e on 4 fF peaks 40.05 mV and returns with 300 ns. The comparator falls 3.73 mV under vth and rises 0.27 mV under it, so hit falls from 3.94 mV up (4.07 in 0.31 mV steps), where 95 to 99 e fire. Forced to fall where vout returns through vth, it has no blanking and keeps under 1 mV of margin (the few ns of the kick and step at 0.13 mV/ns less 0.27 mV); kT/C gives 1018 uV
.param q=1000 vthv=0.55 kick_at=1 kick_end=1.1 kick_v=0 step_at=1.2 step_v=0
.include ../../benches/pad.spice
xpad x 0 popfe_pad q={q} t0=500n per=10u fs=1 cdet=1f
cx x 0 3f
rx x 0 75meg
bout vout 0 v = 0.5 - v(x)
vdvdd dvdd 0 1.8
vvth vth_source 0 dc {vthv} ac 0
vstep vth_step vth_source dc 0 pwl(0 0 {kick_at} 0 {kick_at+1n} {kick_v} {kick_end} {kick_v} {kick_end+1n} 0
+ {step_at} 0 {step_at+1n} {-step_v})
rvth vth_step vth 10k
cvth vth 0 100f
bcmp cmp 0 v = 0.9*(1 + tanh((v(vout) - v(vth) + 4m*v(hit)/1.8)/0.1m))
rcmp cmp hit 1k
chit hit 0 1f
.control
set num_threads=1
save v(vout) v(hit) v(dvdd)
.endc
.include ../../benches/search.inc
.include ../../benches/floor.inc
.end
