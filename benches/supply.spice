popfe supply: idle current of the channel from a transient, reference current included; then power-down
.param vdd=1.8 fast=1 cdet=10f ileak=0
.include benches/fixture.spice
.include benches/pad.spice
.include spice/popfe_channel.spice

xfix avdd dvdd iref mode pd strobe vout hit popfe_fixture vdd={vdd} fast={fast} pd_from=5.5u pd_to=9u
xpad in 0 popfe_pad q=0 cdet={cdet} ileak={ileak}
vvth vth_source 0 0.6
rvth vth_source vth 10k
cvth vth 0 100f
xch in vout hit strobe vth iref mode pd avdd 0 dvdd 0 0 popfe_channel

.control
save v(vout) v(hit) v(pd) i(v.xfix.vavdd) i(v.xfix.vdvdd)
tran 2n 10u 0 10n
let start = v(vout)[0]
meas tran late find v(vout) at=4.9u
let drift = abs(late - start)
if drift gt 0.5m
  echo "error: vout moves $&drift V in the idle run: start not settled"
  quit 1
end
meas tran hits max v(hit) from=0 to=5.4u
if hits gt 0.9
  echo "error: hit fired in the idle run"
  quit 1
end
meas tran iavdd avg i(v.xfix.vavdd) from=3u to=5u
meas tran idvdd avg i(v.xfix.vdvdd) from=3u to=5u
let idd_ua = (-iavdd - idvdd + 250n)*1e6
echo "idd_ua = $&idd_ua"

* POWER-DOWN
meas tran pd_hit_v max v(hit) from=5.5u to=10u
meas tran vout_pd find v(vout) at=8.9u

.endc
.end
