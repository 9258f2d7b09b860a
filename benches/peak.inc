* PEAK OF EACH PAD PULSE
* .control must not open the file: ngspice reads " $" in an included file as a comment when
* the block starts on its first line.
.control
* One run a charge, each from its own operating point. The deck sets the lists peak_charges (e) and
* peak_spikes (the pad's spike share) and the times peak_start, peak_stop and peak_step (s); results
* come back in the lists peak_times (ns), peak_gains (uV/e) and peak_swings (mV).
if $#peak_charges eq 0
  echo "error: no charges to run"
  quit 1
end
if $#peak_spikes ne $#peak_charges
  echo "error: $#peak_charges charges but $#peak_spikes spike shares"
  quit 1
end
set peak_times = ( )
set peak_gains = ( )
set peak_swings = ( )
* An index variable with an underscore in its name indexes nothing, hence pulse.
set pulse = 1
foreach peak_charge $peak_charges
  alterparam q = $peak_charge
  alterparam fs = $peak_spikes[$pulse]
  reset
  * reset clears the save list
  save v(vout)
  tran $peak_step $peak_stop 0 $peak_step

  * SETTLED START
  * A failed meas keeps the vector it finds, so each one is primed with a value no run gives.
  let peak_base = 1e9
  meas tran peak_base find v(vout) at=$peak_start
  if peak_base gt 1e8
    echo "error: no vout at the pulse start $peak_start s"
    quit 1
  end
  let peak_drift = abs(v(vout)[0] - peak_base)
  if peak_drift gt 0.1m
    echo "error: vout moves $&peak_drift V before the $peak_charge e pulse: start not settled"
    quit 1
  end

  * HIGHEST POINT AFTER THE PULSE START
  let peak_after = time ge $peak_start
  let peak_trace = peak_after*v(vout) + (1 - peak_after)*peak_base
  let peak_top = vecmax(peak_trace)
  let peak_dip = peak_base - vecmin(peak_trace)
  let peak_swing = peak_top - peak_base
  if peak_swing le peak_dip
    echo "error: vout falls $&peak_dip V and rises $&peak_swing V after the $peak_charge e pulse: wrong polarity"
    quit 1
  end
  let peak_index = vecmax(vector(length(time))*(peak_trace ge peak_top))
  let peak_last = length(time) - 1
  if peak_index ge peak_last
    echo "error: vout still rises at the end of the $peak_charge e run"
    quit 1
  end

  let peak_ns = (time[peak_index] - $peak_start)*1e9
  let peak_gain = peak_swing/$peak_charge*1e6
  let peak_mv = peak_swing*1e3
  set peak_times = ( $peak_times "$&peak_ns" )
  set peak_gains = ( $peak_gains "$&peak_gain" )
  set peak_swings = ( $peak_swings "$&peak_mv" )
  let peak_next = $pulse + 1
  set pulse = "$&peak_next"
end
.endc
