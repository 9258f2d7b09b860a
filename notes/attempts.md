# Attempts on unmet rows

Each attempt names the change, the run and its figure. All runs are signoff runs of the named bench
on the schematic.

## thr_spread_fast and thr_spread_slow (limit 250 e, sigma of 30 samples at tt)

| attempt | change | run | fast | slow |
|---|---|---|---|---|
| 0 | first threshold bench | threshold, 30 samples, tt | 291 e | 333 e |
| 1 | vref diode W5 L6 and a series-pair master in popfe_bias: vref 3.10 to 1.33 mV rms | threshold, 30 samples, tt | 247 e | 281 e |
| 2 | servo sense pair standard-Vt W4 L3 and mirror W3 L8 in popfe_servo: sense offset 5.17 to 1.88 mV rms | threshold, 30 samples, tt (make check) | 179 e | 200 e |

After attempt 1 the baseline (vout at rest) spread 5.3 mV rms, most of it the servo sense pair's
offset, which sits on vout directly. Attempt 2 met both rows. The discriminator alone trips 3.6 mV rms
from vth in its own mismatch run (both modes, ideal bias), and is now the largest term; the stretch
rows (120 e) would need it about halved.

## model_fast and model_slow (limit 10%, model against a 4000 e pad pulse on the transistors)

The model takes its shape from a 300 e delta-like pulse, its return slope and ceiling from a 50 000 e
pad pulse, its noise from .noise and its discriminator from the discriminator fed by the bias bank;
it is compared with a 4000 e pad pulse with its ion tail. Attempts 1 and 3 were scratch runs in a
Python copy of the model's equations on transistor waveforms at tt (leaf schematics, vth far above
the pulse); attempt 2 and the last row are `signoff sim signoff/popfe.toml model` at every corner.

| attempt | change | run | fast | slow |
|---|---|---|---|---|
| 1 | one-pole rise, tail lag, tanh return; fitted on the 300 e peak and its 50% and 10% return | scratch, tt | -11.1% | -9.1% |
| 2 | two-pole rise (natural time, damping) fitted on five times of the 300 e pulse; compared with a run at the 25 mV threshold | model bench, tt, ss_hot, ss_cold | 4.8 to 10.6% | 8.9 to 13.5% |
| 3 | the Krummenacher pair as a source-coupled pair with its tail capacitance and the unbalanced rest currents that the transistors show (1.01 and 1.38 nA) | scratch, tt | -5.3% | +1.0% |
| 4 | attempt 2 compared with a run whose hit stays low (vth 250 mV above the idle vout), as the model leaves the discriminator's loading out | model bench, five corners | 6.1 to 10.0% | 6.0 to 11.3% |
| 5 | attempt 4 with a slow part in the forward path (a share k settling with its own time constant), fitted on eight times of the 300 e pulse: k 2.4% at 124 ns fast, 17.8% at 117 ns slow | scratch, tt | -6.3% | -6.9% |

The model peaks early in every case. Small pulses agree: a 300 e pad pulse peaks at 53.4 ns in the
model against 52.8 ns on the transistors (tt, fast), but the transistors' peak moves later with
charge (52.8, 53.3, 54.3, 57.0 and 58.3 ns at 300, 1000, 2000, 4000 and 8000 e) while the model's
moves by 0.1 ns. The return is not the cause: the same model with no return at all peaks at 55.6 ns
for 4000 e, still before the transistors. The rise itself stays linear up to 40 ns (the same
normalised vout at 10 to 40 ns from 300 to 8000 e), and the input node settles further from its rest
for larger pulses (-0.075, -1.3 and -3.4 mV at 300, 4000 and 8000 e, 55 ns in, ss_cold), so the
missing delay lies in the preamplifier's large-signal settling near the top, which a shape taken
from small-signal runs cannot carry. Probing the Krummenacher pair on the transistors (tt, fast) bears
this out: by 60 ns the pair has returned 7.2% of a 300 e pulse but only 5.0% of a 4000 e one and 3.2%
of an 8000 e one, while vout per charge left on Cf still creeps up by about 7% from 60 to 200 ns at
every charge. Attempt 5 gave the creep a place in the model but the 300 e pulse cannot tell it from
the return's lag, so the prediction did not move. Attempt 4 is the model as built. In the make check run that carries it (with the 300 e run made
2.6 us long) the errors are 6.1 to 10.0% fast and 5.6 to 11.3% slow, and the rows stand pending where
a corner misses (ff_cold: 10.0% fast, 11.3% slow).
