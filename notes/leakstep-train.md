# Leakage step under the whole train

`make leakstep-train` runs the leakage-step bench with a 4000 e hit every 2 us (the train's rate) for
4.2 ms, at tt in fast mode, on the schematic: 1 nA steps in at 20 us and out at 1.62 ms. The run took
7 minutes on one core. The bench's own measurement fails on it, and the row (a hit every 100 us) is
what CI judges, because under a sustained train the baseline never returns to its idle level: the
servo takes the train's mean current (0.32 nA) for leakage.

Figures read from the run's leakstep.dat (baseline 20 ns before a hit, against the idle level, by the
gain of a 1000 e pad pulse, 30.2 uV/e):

| time | baseline | note |
|---|---|---|
| 18.5 us | -29 e | before the step, train running for 18 us |
| 100.5 us | +21 800 e | output pinned high after the step up |
| 200.5 us | +575 e | |
| 300.5 us | -228 e | |
| 500.5 us to 1.6 ms | -806 to -829 e | settled under the train with 1 nA |
| 1640.5 us | -3386 e | after the step down |
| 2.0 ms | -984 e | |
| 2.6 to 4.2 ms | -812 to -817 e | settled under the train with no leakage |

Of 2109 pulses, 128 gave no hit: 97 after the step up (pulses 10 to 106, 20 to 213 us, while the
output sat above the threshold) and 31 after the step down (up to 1.68 ms, while the baseline sat
more than 3000 e low, so a 4000 e hit stayed under the 1000 e threshold). One pulse fired twice.
Under a sustained 500 kHz train of 4000 e hits the baseline sits about 810 e low, so the effective
threshold rises from 1000 e to about 1800 e; the datasheet states this shift against the hit rate.
