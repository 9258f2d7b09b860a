popfe strobe: threshold at a 1000 e pad pulse, then the test charge asserted and released
.param vdd=1.8 fast=1 cdet=10f ileak=0
.param q=1000 fs=0.1 vthv=0.55
.include benches/fixture.spice
.include benches/pad.spice
.include spice/popfe_channel.spice

* The strobe stays low through the short search runs and rises at 3 us in the last one.
xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast} strobe_from=3u strobe_to=5u
xpad in 0 popfe_pad q={q} t0=500n fs={fs} tion=40n cdet={cdet} ileak={ileak}
vvth vth_source 0 {vthv}
rvth vth_source vth 10k
cvth vth 0 100f
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

.control
set num_threads=1
save v(vout) v(hit) v(dvdd)
.endc
.include benches/search.inc

.control
* DELTA-LIKE 4000 E, THEN THE STROBE
alterparam q = 4000
alterparam fs = 1
reset
alter vvth dc = $vlo
tran 1n 8u 0 5n
let start = v(vout)[0]
meas tran before find v(vout) at=450n
let drift = abs(before - start)
if drift gt 0.5m
  echo "error: vout moves $&drift V before the 4000 e pulse: start not settled"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata strobe.dat v(hit) v(vout)
echo "pad_charge_e 4000" > strobe_meta.txt
echo "pad_s 500e-9" >> strobe_meta.txt
echo "assert_s 3e-6" >> strobe_meta.txt
echo "release_s 5e-6" >> strobe_meta.txt
echo "end_s 8e-6" >> strobe_meta.txt
echo "hit_threshold_v $vhalf" >> strobe_meta.txt
.endc
.end
