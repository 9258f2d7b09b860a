popfe noisy train: threshold at a 1000 e pad pulse, then ten 4000 e hits 2 us apart with series noise at the pad
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=1000 vthv=0.55
.param noise_td=1 noise_sd=0
.include benches/fixture.spice
.include benches/pad.spice
.include spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad in pad_return popfe_pad q={q} t0=500n per=2u fs=0.1 tion=40n cdet={cdet} ileak={ileak}
vvth vth_source 0 dc {vthv} ac 0
rvth vth_source vth 10k
cvth vth 0 100f
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

* SERIES NOISE
* The pad's return, and with it cdet, rides on a seeded gaussian source held for 2 ns, flat to far
* beyond the preamp's bandwidth at half the time points of 1 ns (each step of the source is a
* breakpoint). It stays at 0 until noise_td, which the deck moves from 1 s to 0 for its noisy runs.
vnoise pad_return 0 dc 0 trrandom(2 2n {noise_td} {noise_sd} 0)

.control
save v(vout) v(hit) v(dvdd)
.endc
.include benches/search.inc
.include benches/train_noisy.inc
.end
