popfe wake: power-down released after 0.5 ms, a mode toggle, and power-up from 0 V
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=1000 vthv=0.55
* pd, the mode toggle and the strobe default to times after the longest run
.param pd_start=10 pd_stop=11 toggle=10
* pd_length: the power-down before the wake
.param pd_length=0.5m
.csparam pd_length_s = {pd_length}
.include benches/fixture.spice
.include benches/pad.spice
.include spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast} pd_from={pd_start} pd_to={pd_stop}
+ mode_at={toggle} strobe_from=10 strobe_to=11
xpad in 0 popfe_pad q={q} t0=500n fs=0.1 tion=40n cdet={cdet} ileak={ileak}
vvth vth_source 0 {vthv}
rvth vth_source vth 10k
cvth vth 0 100f
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

* Steps of microseconds between edges make the trapezoidal rule ring from point to point.
* ngspice's default gmin of 1 pS across the hold switch's junction leaks 0.6 pA into the servo's
* 0.6 pF storage in a long pd, ten times what the kit's junction models give at ff_hot, so it is
* lowered to 1 fS.
.option method=gear gmin=1e-15

.control
set num_threads=1
save v(vout) v(hit) v(dvdd)
.endc
.include benches/search.inc

.control
set wr_singlescale
set wr_vecnames

* POWER-DOWN FOR PD_LENGTH, THEN 10 MS AWAKE
* Vectors die with their plot, so the times are carried in variables.
let pd_to = 10u + pd_length_s
let wake_stop = pd_to + 10m
set pd_to = "$&pd_to"
set wake_stop = "$&wake_stop"
alterparam q = 0
alterparam pd_start = 10u
alterparam pd_stop = $pd_to
reset
alter vvth dc = $vlo
tran 100n $wake_stop 0 5u
let start = v(vout)[0]
meas tran before find v(vout) at=9u
let drift = abs(before - start)
if drift gt 0.5m
  echo "error: vout moves $&drift V before pd rises: start not settled"
  quit 1
end
wrdata wake_pd.dat v(hit) v(vout)

* MODE TOGGLE, THEN 5 MS
alterparam pd_start = 10
alterparam pd_stop = 11
alterparam toggle = 10u
reset
alter vvth dc = $vlo
tran 100n 5.01m 0 5u
let start = v(vout)[0]
meas tran before find v(vout) at=9u
let drift = abs(before - start)
if drift gt 0.5m
  echo "error: vout moves $&drift V before the mode toggles: start not settled"
  quit 1
end
wrdata wake_mode.dat v(hit) v(vout)

* POWER-UP FROM 0 V
* Supplies and the mode pin ramp in 1 us; uic starts every node, the servo's storage node too, at 0 V.
* pd rises with the supply and falls at 20 us, as a chip holds its channels in power-down while
* its supply comes up; pd starts the vcm filter at vcm.
alterparam toggle = 10
reset
alter vvth dc = $vlo
let supply = @v.xfix.vavdd[dc]
let mode_level = @v.xfix.vmode[dc]
alter @v.xfix.vavdd[pwl] = [ 0 0 1u $&supply ]
alter @v.xfix.vdvdd[pwl] = [ 0 0 1u $&supply ]
alter @v.xfix.vmode[pwl] = [ 0 0 1u $&mode_level ]
alter @v.xfix.vpd[pwl] = [ 0 0 1u $&supply 20u $&supply 20.001u 0 ]
tran 1u 2 0 1m uic
wrdata wake_power.dat v(hit) v(vout)

echo "gain_uv_per_e $vgain" > wake_meta.txt
echo "idle_v $vbase" >> wake_meta.txt
echo "hit_threshold_v $vhalf" >> wake_meta.txt
echo "band_e 100" >> wake_meta.txt
echo "pd_from_s 10e-6" >> wake_meta.txt
echo "pd_to_s $pd_to" >> wake_meta.txt
echo "toggle_s 10e-6" >> wake_meta.txt
echo "toggle_quiet_s 20e-6" >> wake_meta.txt
.endc
.end
