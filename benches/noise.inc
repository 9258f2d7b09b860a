* OUTPUT NOISE, 1 HZ TO 10 GHZ
* .control must not open the file: ngspice reads " $" in an included file as a comment when
* the block starts on its first line.
.control
* The deck sets noise_source (any independent source) and noise_points (a decade). The analysis
* keeps its own operating point as a plot, named in noise_op_plot, with its vout in noise_vout, and
* leaves each device's integrated output noise in the plot of totals, which is left current.
* Older plots are destroyed, so the plot before the spectrum can only be the analysis' own operating
* point. keepopinfo stays set: unsetting it crashes ngspice 45.
save all
destroy all
set keepopinfo
noise v(vout) $noise_source dec $noise_points 1 10g 1
set noise_total_plot = "$curplot"
setplot previous
set noise_spectrum_plot = "$curplot"
setplot previous
set noise_op_plot = "$curplot"

* OPERATING POINT OF THE ANALYSIS
let noise_count = 0
let noise_count = length(v(vout))
if noise_count ne 1
  echo "error: no operating point of the noise analysis before $noise_spectrum_plot"
  quit 1
end
let noise_vout = v(vout)
set noise_vout = "$&noise_vout"
setplot $noise_spectrum_plot

* INTEGRATED SPECTRUM
let noise_count = 0
let noise_count = length(onoise_spectrum)
let noise_least = $noise_points*10
if noise_count lt noise_least
  echo "error: $&noise_count points of output noise, $&noise_least expected"
  quit 1
end
let noise_power = integ(onoise_spectrum^2)
let noise_total = noise_power[noise_count - 1]
if noise_total le 0
  echo "error: no output noise"
  quit 1
end
* The top decade must hold little of the power, or the band misses noise above 10 GHz.
let noise_below_ghz = vecmax(noise_power*(frequency le 1.001e9))
let noise_top_share = 1 - noise_below_ghz/noise_total
if noise_top_share gt 0.01
  echo "error: $&noise_top_share of the output noise lies above 1 GHz: the spectrum has not rolled off"
  quit 1
end
let vnoise_uv = sqrt(noise_total)*1e6
echo "vnoise_uv = $&vnoise_uv"
set noise_vnoise_uv = "$&vnoise_uv"
setplot $noise_total_plot
.endc
