* CHANNEL RUNS FOR THE MODEL
* Included by the decks that benches/model.tcl writes after the corner's models and netlist, which
* then set fast and vdd. vth sits 250 mV above the idle vout, inside the discriminator's input range
* and above every pulse but the 50 000 e one: the model leaves out the discriminator's loading and
* kick on vout around a hit, so the runs that shape it and the one it is compared with keep hit low.
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=300 fs=1 vthv=1.7
.include fixture.spice
.include pad.spice
.include ../spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast}
xpad in 0 popfe_pad q={q} t0=200n per=100u fs={fs} tion=40n cdet={cdet} ileak={ileak}
vvth vth_source 0 {vthv}
rvth vth_source vth 10k
cvth vth 0 100f
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idle = v(vout)
let vth_run = idle + 250m
alterparam vthv = $&vth_run
echo "idle_v $&idle" > model_idle.txt

* 300 E DELTA-LIKE PULSE: gain and rise
alterparam q = 300
alterparam fs = 1
reset
save v(vout)
tran 0.25n 2.6u 0 0.25n
wrdata model_delta300.dat v(vout)

* 50 000 E PAD PULSE: the return's slope and the ceiling
alterparam q = 50000
alterparam fs = 0.1
reset
save v(vout) v(hit)
tran 2n 24u 0 4n
wrdata model_pulse50k.dat v(vout)

* 4000 E PAD PULSE: the run that the model is compared with
alterparam q = 4000
alterparam fs = 0.1
reset
save v(vout)
tran 0.25n 1.4u 0 0.25n
wrdata model_pulse4000.dat v(vout)
.endc
