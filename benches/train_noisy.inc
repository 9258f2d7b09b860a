.control
* The deck holds the noise source vnoise at 0 until it sets noise_td to 0. An included line takes
* a $ after a blank as a comment, so no blank stands before one.

* NOISE ESTIMATE AT THE THRESHOLD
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
set vtarget = "$&vnoise_uv"
save v(vout) v(hit) v(dvdd)

* CLEAN TRAIN OF 4000 E HITS
* the reference for the noise that the noisy train carries
alterparam q=4000
reset
alter vvth dc=$vlo
tran 1n 20.3u 0 5n
linearize v(vout)
set clean_plot = "$curplot"

* NOISE CALIBRATION
* A noise-only run at a trial amplitude sets the source, since vout's rms about its mean scales
* linearly with it. The source draws the same sequence after every reset, so the train starts on the
* calibrated record.
alterparam q=0
alterparam noise_td=0
alterparam noise_sd=10m
reset
alter vvth dc=$vlo
tran 1n 4.2u 0 5n
linearize v(vout)
let record = v(vout)[200,4200]
let deviation = record - mean(record)
let trial_uv = sqrt(mean(deviation*deviation))*1e6
if trial_uv lt 1
  echo "error: the noise-only run shows $&trial_uv uV rms at vout: no noise reaches it"
  quit 1
end
let noise_sd = 10m*$vtarget/trial_uv
set vsd = "$&noise_sd"

* NOISY TRAIN OF 4000 E HITS
alterparam q=4000
alterparam noise_sd=$vsd
reset
alter vvth dc=$vlo
tran 1n 20.3u 0 5n
set wr_singlescale
set wr_vecnames
wrdata train.dat v(hit) v(vout)
echo "gain_uv_per_e $vgain" > train_meta.txt
echo "hit_threshold_v $vhalf" >> train_meta.txt
echo "first_pulse_s 500e-9" >> train_meta.txt
echo "period_s 2e-6" >> train_meta.txt
echo "pulses 10" >> train_meta.txt

* ACHIEVED NOISE
* vout of the noisy train less that of the clean one, rms about its mean over the 580 ns before each
* hit (from 200 ns on before the first). Hits are left out: after its first period the pad's 1 ns spike
* is integrated on each run's own time steps, so the two trains' pulses differ by up to 10% in charge.
linearize v(vout)
let noise_wave = v(vout) - {$clean_plot}.v(vout)
let window_sum = 0
let window_square = 0
let window_points = 0
let k = 0
dowhile k lt 10
  let window_end = 480 + 2000*k
  let window_start = window_end - 580
  if window_start lt 200
    let window_start = 200
  end
  let record = noise_wave[window_start,window_end]
  let window_sum = window_sum + mean(record)*length(record)
  let window_square = window_square + mean(record*record)*length(record)
  let window_points = window_points + length(record)
  let k = k + 1
end
let window_mean = window_sum/window_points
let vnoise_tran_uv = sqrt(window_square/window_points - window_mean*window_mean)*1e6
let noise_sd_mv = ($vsd)*1000
echo "vnoise_uv = $vtarget"
echo "noise_sd_mv = $&noise_sd_mv"
echo "vnoise_tran_uv = $&vnoise_tran_uv"
.endc
