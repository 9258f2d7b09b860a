.control
* SETTLED START AND GAIN OF A 1000 E PAD PULSE
* The deck puts a 1000 e pad pulse at 500 ns, drives vth through the source vvth and saves v(vout),
* v(hit) and v(dvdd). An included line takes a $ after a blank as a comment, so no blank stands
* before one. Vectors live in the plot of their run, so results are carried in variables: vbase,
* vgain, vhalf (hit's logic threshold) and vlo (the highest vth that still fires).
tran 1n 1.3u 0 5n
let base = v(vout)[0]
meas tran idle find v(vout) at=450n
let drift = abs(idle - base)
if drift gt 0.5m
  echo "error: vout moves $&drift V before the first pulse: start not settled"
  quit 1
end
let gain_uv_per_e = (vecmax(v(vout)) - base)/1000*1e6
if gain_uv_per_e le 1
  echo "error: the 1000 e pulse gives $&gain_uv_per_e uV/e: no gain measured"
  quit 1
end
echo "gain_uv_per_e = $&gain_uv_per_e"
set vgain = "$&gain_uv_per_e"

* THRESHOLD SEARCH AT 1000 E
* Nine halvings of 100 mV above the baseline, 0.2 mV apart.
let top = base + 0.1
set vbase = "$&base"
set vtop = "$&top"
set vlo = "$&base"
set vhi = "$&top"
let logic_half = 0.5*v(dvdd)[0]
set vhalf = "$&logic_half"
repeat 9
  let mid = ($vlo+$vhi)/2
  set vmid = "$&mid"
  alter vvth dc=$&mid
  tran 1n 1.3u 0 5n
  let fired = vecmax(v(hit)) gt ($vhalf)
  if fired
    set vlo = "$vmid"
  else
    set vhi = "$vmid"
  end
end
let lo = ($vlo)
let hi = ($vhi)
if (lo eq ($vbase))
  echo "error: the 1000 e pulse fires at no threshold above the baseline"
  quit 1
end
if (hi eq ($vtop))
  echo "error: the 1000 e pulse fires at every threshold searched"
  quit 1
end
let vth_mv = (lo-$vbase)*1000
echo "vth_mv = $&vth_mv"
.endc
