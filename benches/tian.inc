.control
* TIAN'S PROBE
* vprobe runs from the driving node to loopb, iprobe injects into loopb; the bench sets both to 0 V
* and 0 A in DC and to ac 0, saves what it needs and defines the sweep as the alias tian_sweep
* (a $ on a line of an included file starts a comment, so the sweep can't come in a variable).
alter vprobe acmag=1
alter iprobe acmag=0
tian_sweep
set tian_voltage_plot = "$curplot"
alter vprobe acmag=0
alter iprobe acmag=1
tian_sweep
let tian_va = {$tian_voltage_plot}.v(loopb)
let tian_ia = {$tian_voltage_plot}.i(vprobe)
let tian_vb = v(loopb)
let tian_ib = i(vprobe)
let loop_gain = -1/(1 - 1/(2*(tian_ia*tian_vb - tian_va*tian_ib) + tian_va + tian_ib))
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
let loop_dc = loop_mag[0]
let loop_least = vecmin(loop_mag)
let phase_dc = abs(loop_phase[0])
if loop_dc lt 1
  echo "error: loop gain $&loop_dc at the lowest frequency is below 1"
  quit 1
end
if loop_least gt 1
  echo "error: loop gain stays above 1 (least $&loop_least) up to the highest frequency"
  quit 1
end
if phase_dc gt 90
  echo "error: loop phase $&phase_dc deg at the lowest frequency: not a negative feedback loop"
  quit 1
end
meas ac ugf_hz when loop_mag=1 fall=last
meas ac phase_at_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at_ugf
echo "pm_deg = $&pm_deg"
.endc
