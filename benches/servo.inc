.control
* OPERATING POINT AND SERVO CURRENT
* The bench breaks the servo leg with vprobe from loopb (the input) to loopa (the servo device).
op
let offset = abs(v(vout) - v(vref))
if offset gt 20m
  echo "error: vout sits $&offset V from vref: the servo has not taken the leakage"
  quit 1
end

* The servo device sources into loopa, so its current runs backwards through vprobe.
let servo_na = -i(vprobe)*1e9
echo "servo_na = $&servo_na"
.endc
