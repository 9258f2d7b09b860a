popfe_disc bench
.param vdd=1.8 fast=1
.param ibias={100n*fast + 50n*(1-fast)}

* SEGMENTS
* One shape repeats at each baseline: idle, a 160 mV hit returning at the preamp's slope, a 30 mV
* pulse, then ramps through both trips. The ramps run at 0.004 mV/ns, where the slow swing of po
* still adds about 1.5 mV to the hysteresis; at 0.05 mV/ns it added 10 mV. The sixth segment
* asserts pd on the hit's top and releases it before the ramps.
.param sret=0.15e6 sslow=4e3
.param ta=1u tb=1.2u tc=2.6u td=3.4u
.param tr1={td + 0.1u} tr2={tr1 + 0.024/sslow}
.param tf1={tr2 + 0.2u} tf2={tf1 + 0.025/sslow}
.param tseg={tf2 + 0.6u}
.param b1=0.45 b2=0.55 b3=0.70 b4=0.85 b5=0.95
.param tpd1={5*tseg + tb - 0.1u} tpd2={5*tseg + td - 0.1u}
.param tstop={6*tseg}
.csparam tseg={tseg} td={td} tr1={tr1} tf1={tf1} tpd1={tpd1} tpd2={tpd2}
.csparam b1={b1} b2={b2} b3={b3} b4={b4} b5={b5}

* SUPPLIES
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
cavdd avdd 0 100p
vdvdd dvdd_s 0 {vdd}
rdvdd dvdd_s dvdd 1
cdvdd dvdd 0 100p
* the load flop's own supply, outside idd
vload vload 0 {vdd}

* BIAS LINE
* Pulled to avss in power-down, as the bias bank does.
ibd 0 vbd {ibias}
xdiode vbd vbd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
spd vbd 0 pd 0 bankpd
.model bankpd sw vt={vdd/2} vh=0.1 ron=1k roff=1e13

* INPUTS
vbase base 0 pwl(0 {b1} {tseg} {b1} {tseg+0.2u} {b2} {2*tseg} {b2} {2*tseg+0.2u} {b3}
+ {3*tseg} {b3} {3*tseg+0.2u} {b4} {4*tseg} {b4} {4*tseg+0.2u} {b5} {5*tseg} {b5} {5*tseg+0.2u} {b3})
vshape vin_s base pwl(0 0 {ta} 0 {ta+2n} 0.16 {tb} 0.16 {tb+0.16/sret} 0
+ {tc} 0 {tc+2n} 0.03 {tc+0.3u} 0.03 {tc+0.3u+0.03/sret} 0
+ {td} 0 {tr1} 0.028 {tr2} 0.052 {tf1} 0.035 {tf2} 0.010 {tf2+0.1u} 0 {tseg} 0) r=0
rvin vin_s vin 25k
evth vth_s 0 base 0 1
vthoff vth_o vth_s 0.04
rvth vth_o vth 10k
cvth vth 0 100f
vpd pd_s 0 pwl(0 0 {tpd1} 0 {tpd1+1n} {vdd} {tpd2} {vdd} {tpd2+1n} 0)
rpd pd_s pd 1k

* DEVICE UNDER TEST
xdut vin vth hit vbd pd avdd 0 dvdd 0 0 popfe_disc
xwires vin vth hit 0 popfe_disc_wires
xload hit 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1
.include spice/wires/popfe_disc_wires.spice

* The default reltol read the delay 1.6 ns short.
.options reltol=1e-4
.tran 0.5n {tstop} 0 2n

.control
set num_threads=1
save v(vin) v(vin_s) v(vth_o) v(hit) i(vavdd) i(vdvdd)
run

* HIT EDGES
let n = length(time)
let high = v(hit) gt 0.9
let rising = high[1,n-1] gt high[0,n-2]
let tedge = time[1,n-1]

let errors = 0
let hyst_mv_min = 1e3
let hyst_mv_max = -1e3
let trip_mv_min = 1e3
let trip_mv_max = -1e3
let delay_ns = 0
let idd_ua = 0
let nstep = 0
let nramp = 0
let baseline = vector(6)
let baseline[0] = b1
let baseline[1] = b2
let baseline[2] = b3
let baseline[3] = b4
let baseline[4] = b5
let baseline[5] = b3
let k = 0
while k < 6
  let s = k*tseg
  let t0 = s + 0.8u
  let t1 = s + 0.9u
  let t2 = s + 2.5u
  if k = 5
    let t2 = tpd1 + 30n
  end
  let t3 = s + td - 50n
  let t4 = s + tseg - 20n

  * edges in each window, and hit low when idle and at each window's end. The first window
  * holds the baseline's move. In the last segment the second window opens 30 ns after pd rises
  * and holds the small pulse, so it counts the hits that pd let by.
  let count1 = floor(0.5 + mean(rising*(tedge ge s)*(tedge lt t2))*length(rising))
  let count2 = floor(0.5 + mean(rising*(tedge ge t2)*(tedge lt t3))*length(rising))
  let count3 = floor(0.5 + mean(rising*(tedge ge t3)*(tedge lt t4))*length(rising))
  meas tran hitidle find v(hit) at=$&t0
  meas tran hitend1 find v(hit) at=$&t2
  meas tran hitend3 find v(hit) at=$&t4
  let stuck = (hitidle gt 0.9) + (hitend1 gt 0.9) + (hitend3 gt 0.9)
  let errors = errors + abs(count1 - 1) + count2 + abs(count3 - 1) + stuck
  echo "segment $&k: hits $&count1 $&count2 $&count3, stuck $&stuck"

  if k < 5
    * idle supply current
    let ti1 = s + 0.6u
    let ti2 = s + 1.0u
    meas tran iavdd avg i(vavdd) from=$&ti1 to=$&ti2
    meas tran idvdd avg i(vdvdd) from=$&ti1 to=$&ti2
    let idd = -1e6*(iavdd + idvdd)
    let idd_ua = idd_ua*(idd_ua ge idd) + idd*(idd gt idd_ua)

    * delay, 50% of the step to hit at 0.9 V
    let stepped = (count1 eq 1)*(hitend1 lt 0.9)
    if stepped = 1
      let vhalf = baseline[k] + 0.08
      meas tran tstep when v(vin)=$&vhalf rise=1 from=$&t1
      meas tran thit when v(hit)=0.9 rise=1 from=$&t1
      let delay = 1e9*(thit - tstep)
      echo "segment $&k: delay $&delay ns"
      let delay_ns = delay_ns*(delay_ns ge delay) + delay*(delay gt delay_ns)
      let nstep = nstep + 1
    end

    * trips on the slow ramps, read at the sources: the pins jump as hit switches
    let ramped = (count3 eq 1)*(hitend3 lt 0.9)
    if ramped = 1
      let tr = s + tr1
      let tf = s + tf1
      meas tran trise when v(hit)=0.9 rise=1 from=$&tr
      meas tran tfall when v(hit)=0.9 fall=1 from=$&tf
      meas tran vinrise find v(vin_s) at=$&trise
      meas tran vthrise find v(vth_o) at=$&trise
      meas tran vinfall find v(vin_s) at=$&tfall
      meas tran vthfall find v(vth_o) at=$&tfall
      let trip = 1e3*(vinrise - vthrise)
      let hyst = trip - 1e3*(vinfall - vthfall)
      echo "segment $&k: rising trip $&trip mV, hysteresis $&hyst mV"
      let hyst_mv_min = hyst_mv_min*(hyst_mv_min le hyst) + hyst*(hyst lt hyst_mv_min)
      let hyst_mv_max = hyst_mv_max*(hyst_mv_max ge hyst) + hyst*(hyst gt hyst_mv_max)
      let trip_mv_min = trip_mv_min*(trip_mv_min le trip) + trip*(trip lt trip_mv_min)
      let trip_mv_max = trip_mv_max*(trip_mv_max ge trip) + trip*(trip gt trip_mv_max)
      let nramp = nramp + 1
    end
  end
  let k = k + 1
end

echo "errors = $&errors"
if nramp = 5
  echo "hyst_mv_min = $&hyst_mv_min"
  echo "hyst_mv_max = $&hyst_mv_max"
  echo "trip_mv_min = $&trip_mv_min"
  echo "trip_mv_max = $&trip_mv_max"
end
if nstep = 5
  echo "delay_ns = $&delay_ns"
end
echo "idd_ua = $&idd_ua"
.endc
.end
