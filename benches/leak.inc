.control
* SETTLED START AND GAIN OF A 1000 E PAD PULSE
* The bench puts a 1000 e pad pulse at 200 ns and a 0 A source ishift on the input. On an included
* line a $ after a blank starts a comment, so values are joined without one.
tran 1n 1.2u 0 5n
let base = v(vout)[0]
meas tran idle find v(vout) at=190n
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
set leak_base = "$&base"
set leak_gain = "$&gain_uv_per_e"

* SETTLED LEVEL AT 1 NA
alter ishift dc = 1n
op
let leak_applied = 0
let leak_applied = @ishift[dc]
if leak_applied ne 1n
  echo "error: the 1 nA leakage was not applied"
  quit 1
end
let vout_mv = (v(vout) -$leak_base)*1000
let shift_e = abs(vout_mv)*1000/$leak_gain
echo "gain_uv_per_e = $leak_gain"
echo "vout_mv = $&vout_mv"
echo "shift_e = $&shift_e"
.endc
