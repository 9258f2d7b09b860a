# Attempts on unmet rows

Each attempt names the change, the run and its figure. All runs are `signoff sim` of the named bench
on the schematic.

## thr_spread_fast and thr_spread_slow (limit 250 e, sigma of 30 samples at tt)

| attempt | change | run | fast | slow |
|---|---|---|---|---|
| 0 | first threshold bench | threshold, 30 samples, tt | 291 e | 333 e |
| 1 | vref diode W5 L6 and a series-pair master in popfe_bias: vref 3.10 to 1.33 mV rms | threshold, 30 samples, tt | 247 e | 281 e |

The baseline (vout at rest) spreads 5.3 mV rms after attempt 1, most of it the servo sense pair's
offset, which sits on vout directly. The discriminator alone trips 3.6 mV rms from vth in its own
mismatch run (both modes, ideal bias).
