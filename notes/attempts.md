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
