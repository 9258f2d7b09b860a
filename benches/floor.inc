.control
* The deck drives vth through vvth, and through vstep kicks it up by kick_v from kick_at to
* kick_end and steps it down by step_v at step_at; it puts a pad pulse of charge q at 500 ns and saves
* v(vout), v(hit) and v(dvdd). benches/search.inc has run first. An included line takes a $ after a blank as a comment, so no blank stands before one.

* NOISE AT VOUT, THRESHOLD AT 1000 E
* KLU breaks .noise, so the deck leaves the solver alone. A save list leaves .noise nothing to keep,
* so it is cleared for this run and set again after.
alter vvth dc=$vlo
delete all
noise v(vout) vvth dec 20 1 10g
let vnoise_uv = 0
let vnoise_uv = onoise_total*1e6
if vnoise_uv le 0
  echo "error: .noise gives no noise at vout"
  quit 1
end
set vsigma = "$&vnoise_uv"
save v(vout) v(hit) v(dvdd)

* A 4000 E HIT AT THE 1000 E THRESHOLD
* Hit must fall within 2 us of the pulse, the train's spacing. tfall is the first falling edge after
* the pulse, interpolated between time points, or 1 s where there is none.
alterparam q=4000
reset
alter vvth dc=$vlo
tran 1n 2.5u 0 5n
let n = length(time)
let high = v(hit) gt ($vhalf)
let early = vecmax(high*(time lt 450n))
let fired = vecmax(high*(time gt 500n))
let fall = high[0,n-2]*(1 - high[1,n-1])*(time[1,n-1] gt 500n)
let before = v(hit)[0,n-2]
let after = v(hit)[1,n-1]
let share = (before - ($vhalf))/((before - after)*fall + (1 - fall))
let tcross = time[0,n-2] + (time[1,n-1] - time[0,n-2])*share
let tfall = -1
let tfall = vecmin(tcross*fall + (1 - fall))
if tfall le 500n
  echo "error: no fall time of the 4000 e hit"
  quit 1
end
if early gt 0
  echo "error: hit is high before the pulse at the 1000 e threshold"
  quit 1
end
if fired lt 1
  echo "error: the 4000 e pulse fires no hit at the 1000 e threshold"
  quit 1
end
if high[n-1] gt 0
  echo "error: hit does not fall within 2 us at the 1000 e threshold"
  quit 1
end
let above = v(vout) gt ($vlo)
let down = above[0,n-2]*(1 - above[1,n-1])*(time[1,n-1] gt 500n)
let tcross = -1
let tcross = vecmin(time[1,n-1]*down + (1 - down))
if tcross le 500n
  echo "error: vout does not come back through the 1000 e threshold"
  quit 1
end
if tcross gt tfall
  echo "error: hit falls before vout comes back through the 1000 e threshold"
  quit 1
end
set vtcross = "$&tcross"

* LOWEST THRESHOLD AT WHICH HIT STILL FALLS
* Seven halvings between the baseline and the 1000 e threshold. A threshold counts only where hit
* is low before the pulse, fires on it and is low again 2 us after it.
set flo = "$vbase"
set fhi = "$vlo"
repeat 7
  let mid = ($flo+$fhi)/2
  set vmid = "$&mid"
  alter vvth dc=$&mid
  tran 1n 2.5u 0 5n
  let n = length(time)
  let high = v(hit) gt ($vhalf)
  let early = vecmax(high*(time lt 450n))
  let fired = vecmax(high*(time gt 500n))
  let fell = -1
  let fell = (early lt 1)*(fired gt 0)*(high[n-1] lt 1)
  if fell lt 0
    echo "error: no floor decision in the run at vth $vmid"
    quit 1
  end
  if fell
    set fhi = "$vmid"
  else
    set flo = "$vmid"
  end
end
let floor_mv = (($fhi)-($vbase))*1000
echo "floor_mv = $&floor_mv"

* FLOOR IN ELECTRONS
* The charge of the pad pulse that just fires at that threshold: eight halvings from 0 to 1000 e,
* which fires there since the floor lies below the 1000 e threshold.
set qlo = "0"
set qhi = "1000"
repeat 8
  let mid = ($qlo+$qhi)/2
  set vmid = "$&mid"
  alterparam q=$vmid
  reset
  alter vvth dc=$fhi
  tran 1n 1.3u 0 5n
  let fired = -1
  let fired = vecmax(v(hit)) gt ($vhalf)
  if fired lt 0
    echo "error: no firing decision in the run at $vmid e"
    quit 1
  end
  if fired
    set qhi = "$vmid"
  else
    set qlo = "$vmid"
  end
end
let floor_e = ($qhi)
echo "floor_e = $&floor_e"

* RE-CROSSING MARGIN
* Noise on the return can make hit fall early and then carry vout back over the trip. So hit is
* made to fall where the clean return comes back through vth: vth is kicked up by two threshold
* heights from that moment until 1 ns after hit falls (kick_at, kick_end). 1 ns after the kick, vth
* steps down by step_v and stays there, as a lasting excursion of vout would: a second hit fires
* once step_v passes the least distance from vout to the trip at any time from then on. A step that
* raced the fall would keep hit high instead. The distance cannot exceed the threshold's height and
* the comparator's own overdrive, so a step of two heights must fire (at ss_cold in slow mode 1.2
* heights left 2.5 mV of overdrive and the slow inverter had not switched 2 us later); eight halvings
* find the largest step that does not.
let height = ($vlo)-($vbase)
let top = 2*height
let kick_long = ($vtcross) + 200n
set vtop = "$&top"
set vkickend = "$&kick_long"
alterparam q=4000
alterparam kick_at=$vtcross
alterparam kick_end=$vkickend
alterparam kick_v=$vtop
reset
alter vvth dc=$vlo
tran 1n 2.5u 0 5n
let n = length(time)
let high = v(hit) gt ($vhalf)
let fall = high[0,n-2]*(1 - high[1,n-1])*(time[1,n-1] gt 500n)
let before = v(hit)[0,n-2]
let after = v(hit)[1,n-1]
let share = (before - ($vhalf))/((before - after)*fall + (1 - fall))
let tforced = time[0,n-2] + (time[1,n-1] - time[0,n-2])*share
let tkicked = -1
let tkicked = vecmin(tforced*fall + (1 - fall))
if tkicked lt ($vtcross)
  echo "error: no fall time in the run with the kick"
  quit 1
end
if tkicked gt ($vkickend)
  echo "error: the kick of two threshold heights does not make hit fall"
  quit 1
end
let kick_stop = tkicked + 1n
let step_start = tkicked + 3n
set vkickend = "$&kick_stop"
set vstepat = "$&step_start"
set vtkicked = "$&tkicked"
set alo = "0"
set ahi = "$vtop"
alterparam kick_end=$vkickend
alterparam step_at=$vstepat
alterparam step_v=$ahi
reset
alter vvth dc=$vlo
tran 1n 4u 0 5n
let n = length(time)
let high = v(hit) gt ($vhalf)
let rise = -1
let rise = (1 - high[0,n-2])*high[1,n-1]*(time[1,n-1] gt ($vtkicked))
if vecmin(rise) lt 0
  echo "error: no second-hit decision in the run with the full step"
  quit 1
end
if vecmax(rise) lt 1
  echo "error: a step of two threshold heights fires no second hit"
  quit 1
end
repeat 8
  let mid = ($alo+$ahi)/2
  set vmid = "$&mid"
  alterparam step_v=$vmid
  reset
  alter vvth dc=$vlo
  tran 1n 4u 0 5n
  let n = length(time)
  let high = v(hit) gt ($vhalf)
  let rise = -1
  let rise = (1 - high[0,n-2])*high[1,n-1]*(time[1,n-1] gt ($vtkicked))
  if vecmin(rise) lt 0
    echo "error: no second-hit decision in the run with a step of $vmid V"
    quit 1
  end
  if vecmax(rise) gt 0
    set ahi = "$vmid"
  else
    set alo = "$vmid"
  end
end
let margin_mv = ($alo)*1000
let margin_sigma = ($alo)*1e6/($vsigma)
echo "vnoise_uv = $vsigma"
echo "margin_mv = $&margin_mv"
echo "margin_sigma = $&margin_sigma"
.endc
