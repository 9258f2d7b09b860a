.control
* SETTLED START, GAIN AND SERVO CURRENT
* The deck brings vth down to its level by 11 ns, puts a pad pulse of charge q at 300 ns and reads
* the servo leg through vservo.
tran 1n 900n 0 5n
let base = v(vout)[0]
meas tran idle find v(vout) at=290n
let drift = abs(idle - base)
if drift gt 0.5m
  echo "error: vout moves $&drift V before the pulse: start not settled"
  quit 1
end
let gain_uv_per_e = (vecmax(v(vout)) - base)/1000*1e6
if gain_uv_per_e le 1
  echo "error: the 1000 e pulse gives $&gain_uv_per_e uV/e: no gain measured"
  quit 1
end

* The servo device sources into servo_out, so its current runs backwards through vservo.
let servo_na = -i(vservo)[0]*1e9
set thr_gain = "$&gain_uv_per_e"
set thr_servo = "$&servo_na"
let hit_points = 0
let hit_points = length(v(hit))
if hit_points lt 2
  echo "error: no hit waveform"
  quit 1
end
let logic_half = 0.5*v(dvdd)[0]
set thr_half = "$&logic_half"

* SEARCH FOR THE CHARGE THAT JUST FIRES
* A pulse fires when it leaves the hit high at the extreme of its excursion: a positive pulse fires if
* hit is high at any time from the pulse on, a negative one if hit stays high throughout. A sample whose
* baseline sits above vth then has a negative threshold (the negative pulse that just fails to pull hit
* low), and the outcome rises with charge. Vectors live in the plot of their run, so the bracket is kept
* in variables.
* An included line takes a $ after a blank as a comment, so no blank stands before one.
set thr_lo = -3000
set thr_hi = 4000
repeat 10
  let mid = ($thr_lo+$thr_hi)/2
  set thr_mid = "$&mid"
  alterparam q=$thr_mid
  reset
  tran 1n 900n 0 5n
  let hit_max = -100
  let hit_min = -100
  meas tran hit_max max v(hit) from=300n to=900n
  meas tran hit_min min v(hit) from=300n to=900n
  if (hit_min lt -50)
    echo "error: no hit level measured after the pulse"
    quit 1
  end
  if ($thr_mid ge 0)
    let fired = hit_max gt ($thr_half)
  else
    let fired = hit_min gt ($thr_half)
  end
  if fired
    set thr_hi = "$thr_mid"
  else
    set thr_lo = "$thr_mid"
  end
end
if ($thr_lo eq -3000)
  echo "error: every charge searched fires, down to -3000 e"
  quit 1
end
if ($thr_hi eq 4000)
  echo "error: no charge searched fires, up to 4000 e"
  quit 1
end
echo "thr_e = $thr_hi"
echo "gain_uv_per_e = $thr_gain"
echo "servo_na = $thr_servo"
.endc
