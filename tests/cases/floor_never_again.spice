Re-crossing margin on a comparator that never fires again once hit has fallen: no step fires a second hit, so it must fail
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
bhd 0 hd i = v(hit) > 0.9 ? 1m*(1 - v(hd)) : 0
chd hd 0 1p
rhd hd 0 1e12
bcmp cmp 0 v = 0.9*(1 + tanh((v(vout) - v(vth) + 4m*v(hit)/1.8)/0.1m))*(v(hit) > 0.9 ? 1 : (v(hd) > 0.05 ? 0 : 1))
rcmp cmp hit 1k
chit hit 0 1f
.control
set num_threads=1
save v(vout) v(hit) v(dvdd)
.endc
.include ../../benches/search.inc
.include ../../benches/floor.inc
.end
