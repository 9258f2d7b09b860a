popfe hysteresis floor: lowest threshold at which hit still falls after a 4000 e hit, and the re-crossing margin
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=1000 vthv=0.55 kick_at=1 kick_end=1.1 kick_v=0 step_at=1.2 step_v=0
.include benches/fixture.spice
.include benches/pad.spice
.include spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad in 0 popfe_pad q={q} t0=500n per=10u fs=0.1 tion=40n cdet={cdet} ileak={ileak}
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

* THRESHOLD
* vstep kicks vth up by kick_v from kick_at to kick_end and takes it down by step_v at step_at,
* for the re-crossing margin.
vvth vth_source 0 dc {vthv} ac 0
vstep vth_step vth_source dc 0 pwl(0 0 {kick_at} 0 {kick_at+1n} {kick_v} {kick_end} {kick_v} {kick_end+1n} 0
+ {step_at} 0 {step_at+1n} {-step_v})
rvth vth_step vth 10k
cvth vth 0 100f

.control
save v(vout) v(hit) v(dvdd)
.endc
.include benches/search.inc
.include benches/floor.inc
.end
