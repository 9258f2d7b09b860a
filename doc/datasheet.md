# popfe datasheet

popfe is one pixel's readout channel for a gas-pixel tracking chip on SKY130 (sky130A, 1.8 V devices
only). A charge-sensitive preamplifier with Krummenacher feedback and a slow leakage servo turns the
charge of an avalanche at the pixel pad into a voltage step on vout, and a continuous-time
discriminator turns that step into a digital hit whose leading edge times the arrival and whose width
grows with the charge. A test-charge injector puts a known charge on the input on the strobe, a bias
bank with two speeds feeds every block from one reference current, and a 12-bit occupancy counter in
logic counts the hits. Fast mode times hits; slow mode counts them at less than half the power.

The README shows the block diagram and the main results; this page adds the pins, the conditions
and every figure with its source.

## Sources of the figures

Every figure below names its source and the run that made it:

- **schematic**: the leaf schematics with their wires files (the core's generated from its
  extraction), simulated by `signoff run signoff/popfe.toml` in `make check` at the five corners
  (tt; ss at 1.62 V, 0 and 70 C, high R and C; ff at 1.98 V, 0 and 70 C, low R and C), both modes.
  Mismatch figures use 30 fixed-seed samples at tt. The figures are those of the make check run of
  this revision.
- **extracted**: the drawn core (preamplifier, Krummenacher feedback, injector) from its Magic
  extraction (C only), with the other blocks as schematics; `signoff run signoff/popfe_core.toml`,
  and one recorded scratch run of the channel benches with the extraction in place (README, section
  on the layout).
- **model**: the real-number model model/popfe_model.sv with the constants that the model bench
  fitted at the same corner (`make model-params` for the committed tt file, `make scurves`,
  `make timewalk`).

The ENC figures are estimates from .noise, integrated at vout from 1 Hz to 10 GHz and divided by the
charge gain of a 300 e pad pulse in the same run: ngspice has no periodic noise analysis and its
devices are silent in transient. A detector's leakage adds its own shot noise, which no ENC figure
here includes.

Substrate isolation is not simulated: the deep n-well junctions are plain capacitors in the
extraction and no substrate network couples the digital supply into the input.

## Pins of the channel (popfe_channel)

| pin | direction | function |
|---|---|---|
| in | analog in | pixel pad; electrons drawn from it give a rising vout; detector leakage of 0 to 1 nA drawn from the input (the signal's direction) is absorbed; leakage into the input only up to 0.26 nA (see below) |
| vout | analog out | preamplifier output, about 0.47 V at rest; drives Cf, the discriminator and the pin (50 fF load in the benches) |
| hit | digital out | high while vout is above vth, low in power-down; drives one sky130_fd_sc_hd flip-flop clock pin |
| strobe | digital in | test charge: assertion injects about 4000 e (electron polarity); keep it high 1 us or more |
| vth | analog in | threshold voltage, vout's rest level plus the threshold's height (about 20 mV for 1000 e at tt) |
| iref | analog in | reference current, 250 nA into the pin |
| mode | digital in | 1 fast, 0 slow |
| pd | digital in | 1 powers down: current legs cut, hit low, the servo's state held |
| avdd, avss | supply | analog supply and ground (avss is the deep n-well p-well of every analog NMOS) |
| dvdd, dvss | supply | discriminator output stage and flip-flop load |
| vsub | supply | substrate |

## Pins of the occupancy counter (popfe_occ)

| pin | direction | function |
|---|---|---|
| clk | in | 40 MHz counting clock |
| rst_n | in | asynchronous reset, active low |
| hit | in | the channel's hit; each leading edge counts, whatever its width |
| en | in | counting enable, synchronous to clk |
| clr | in | synchronous clear of count |
| pd, mode | in | the channel's pins, synchronised; their release or toggle holds counting off |
| count[11:0] | out | hits counted, saturating at 4095 |

Counting holds off for 20 ms after reset (the power-up bound), 400 us after pd's release and 10 us
after a mode toggle, each longer than the worst figure measured for it below.

## Operating conditions

| condition | range |
|---|---|
| supply avdd, dvdd | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| detector capacitance | 5 to 50 fF (figures at 10 fF unless stated) |
| detector leakage | 0 to 1 nA |
| reference current | 250 nA |
| threshold | 1000 e in the benches; the floor is given below |

## Both modes side by side

Worst over the five corners unless a figure says otherwise; schematic unless marked.

| figure | fast | slow | limit fast / slow | source and run |
|---|---|---|---|---|
| peaking time, 0.5 fC delta-like, 10 fF | 38.8 ns | 96.5 ns | 60 / 250 ns | schematic, peak bench |
| peaking time on the extracted core | 47.8 ns | 120.3 ns | 60 / 250 ns | extracted, scratch run of the peak bench |
| charge gain, 300 e pad pulse | 24.0 to 38.2 uV/e | | | schematic, peak bench |
| charge gain of the extracted core, 1000 e | 23.1 uV/e or more | | 20 to 60 uV/e | extracted, core_gain bench |
| ENC, 10 fF detector, no leakage (.noise estimate) | 92.5 e | 93.3 e | 150 / 100 e | schematic, noise bench (ss_hot) |
| ENC on the extracted core, 10 fF detector, no leakage (.noise estimate) | 90.0 e | 91.6 e | 150 / 100 e | extracted, scratch run (ss_hot) |
| phase margin, detector 5 to 50 fF | 67.3 deg | 69.6 deg | 55 deg | schematic, loop bench (ff_hot, 5 fF) |
| phase margin of the leakage servo, 0 and 1 nA | 81.4 deg | | 55 deg | schematic, servo bench |
| threshold spread, untrimmed, 30 samples at tt | 175 e | 199 e | 250 e | schematic, threshold bench |
| supply current at tt, iref included | 7.21 uA | 3.12 uA | 10 / 4.5 uA | schematic, supply bench |
| time over threshold, 4000 e at 1000 e (tt) | 0.73 us | 0.84 us | | model, make timewalk |
| double-pulse resolution, 4000 e (worst corner) | 0.86 us | 0.93 us | 1.5 us | model, model bench (ss_hot) |
| time walk, 1200 to 8000 e (tt) | 78.5 ns | 120.7 ns | | model, make timewalk |

## Leakage and baseline

- The output returns to its DC reference for leakage of 0 to 1 nA drawn from the input (the
  signal's sign): the shift from 0 to 1 nA is 19.6 e at worst (schematic, leak bench). The servo
  can only add current to the Krummenacher pair's fixed load, so leakage of the other sign, flowing
  into the input, is absorbed only while it stays below the servo's own current at 0 nA: 0.40 nA at
  the worst corner and 0.26 nA in the worst of the 30 mismatch samples (schematic, servo and
  threshold benches). Such leakage lies outside the specified range.
- Before each hit of the 4000 e train, 2 us apart, the baseline is within 73.7 e of its level before
  the first (schematic, train bench, ff_hot at 1 nA).
- A 1 nA leakage step, up or down, is absorbed in 819 to 1187 us, slowest after the step down
  (schematic, leakstep bench, a 4000 e hit every 100 us).
- The servo cannot tell the mean signal current from leakage. Under a sustained 4000 e train at
  500 kHz the baseline settles about 810 e low (schematic, `make leakstep-train` at tt), so the
  threshold's effective height rises from 1000 e to about 1800 e. The shift is proportional to the
  mean signal current: about 16 e at 10 kHz by the same figure (an estimate, not a run).

## Supply, power-down, wake and mode toggle

| figure | value | limit | source and run |
|---|---|---|---|
| 50 mV steps of avdd and dvdd between hits: errors | 0 | 0 | schematic, step bench |
| baseline return after the step | 88.7 e | 100 e | schematic, step bench |
| the same on the extracted core | 288 e (missed) | 100 e | extracted, scratch run (ss_hot, slow, 1 nA) |
| wake after 0.5 ms of pd, 0 and 1 nA | 32.2 us | 100 us | schematic, wake bench |
| wake after 1 ms of pd at ff_hot | 74.2 us (slow, 1 nA) | 100 us | schematic, wake bench |
| mode toggle: baseline within 100 e | 2.3 us | 10 us | schematic, wake bench |
| baseline move from 20 us after a toggle | 5.8 e | 100 e | schematic, wake bench |
| power-up from 0 V with pd held 20 us | 3.3 to 7.6 ms | 20 ms | schematic, wake bench |
| hits once awake, and from a toggle on | 0 | 0 | schematic, wake bench |

The held servo state drifts in power-down, fastest at ff_hot. A 1 ms power-down still wakes in
74.2 us at worst (slow mode, 1 nA); a 2 ms one took 114 to 173 us in a recorded scratch run with
ngspice's default gmin, which sets most of that drift, so 1 ms is the longest power-down that keeps
a fast wake as simulated.

## Discriminator and threshold

- The discriminator switches cleanly for vin from 0.45 to 0.95 V at every corner (schematic, disc
  bench).
- Its falling trip lies a little below the rising one. The lowest threshold at which hit still falls
  after a 4000 e hit is 289 e at worst (ss_hot, slow), against a project row of 400 e, and the
  re-crossing margin after the fall is 6.3 sigma of vout's noise at worst (schematic, floor bench).
- The train with seeded noise at the pad, sized from .noise, gives no missed or doubled hit at any
  corner in either mode (schematic, train_noisy bench).

## Test charge

The strobe injects 3076 to 4946 e on assertion over the corners (by the gain of a delta-like 4000 e
pad pulse), one hit on assertion and none on release (schematic, strobe bench). Over the crossings of
the corners (`make crossings`) the charge spans 2778 to 5475 e against 2700 to 5500 e.

## Time over threshold, double-pulse resolution and time walk (model)

The Krummenacher pair returns a small pulse exponentially and a large one at the constant current
of the pair's input half, so the time over threshold grows nearly linearly with charge: at tt it is
0.73 us (fast) and 0.84 us (slow) at 4000 e and 7.27 us and 7.24 us at 50 000 e. This is the
channel's dead time. Two 4000 e pulses give two hits when they are 0.70 us (fast) or 0.75 us (slow)
apart at tt, and 0.86 us or 0.93 us at ss_hot (model bench). The leading edge walks from 125 ns at
1200 e to 47 ns at 8000 e in fast mode, and from 204 ns to 84 ns in slow mode, timed from the pad
pulse's start with the threshold at 1000 e (model, `make timewalk`, doc/timewalk.txt).

![time walk](timewalk.png) ![time over threshold](tot.png)

## S-curves (model)

Hit probability against charge, 20 seeded trials a charge, at the 600, 1000 and 2000 e thresholds
(model, `make scurves`, doc/scurves.txt). The fitted sigma sits a little under the .noise ENC of
the same corner (76.7 e fast, 79.5 e slow at tt), since the discriminator sees the noise's largest
excursion over each pulse's top rather than one sample:

| mode | threshold | 50% point | sigma |
|---|---|---|---|
| fast | 600 e | 600 e | 69 e |
| fast | 1000 e | 982 e | 67 e |
| fast | 2000 e | 2028 e | 75 e |
| slow | 600 e | 594 e | 63 e |
| slow | 1000 e | 1005 e | 66 e |
| slow | 2000 e | 2002 e | 76 e |

![S-curves](scurves.png)

## The model against the transistors

The model's peaking time for a 4000 e pad pulse with its ion tail is compared at every corner with a
transistor run from which no constant was taken (model bench; rows model_fast and model_slow, at
most 10%). The model peaks 5.6 to 11.3% early: it carries no large-signal slowing of the preamplifier's
settling, which moves the transistors' peak from 52.8 ns at 300 e to 57.0 ns at 4000 e (tt, fast)
while the model's moves by 0.1 ns. The comparison holds vth 250 mV above the idle vout, since the
model leaves out the discriminator's input loading and kick around a hit; the peak bench keeps
both. notes/attempts.md has the attempts and the figure at each corner.

## Layout

The core (preamplifier, Krummenacher pair with Cf and the servo, injector) is drawn in Magic by
layout/popfe_core.tcl: DRC clean in KLayout's and Magic's decks, LVS matched, 9991 um2
(`signoff run signoff/popfe_core.toml`). Every analog NMOS sits in one deep n-well, the input pair,
the Krummenacher pair and the servo sense pair are common-centroid between dummies, and the input
runs under a vout strip into Cf. The discriminator, bias bank and counter are not drawn.

![core layout](popfe_core.png)

## Occupancy counter

popfe_occ counts through a toggle flop clocked by hit, a two-flop synchroniser and an edge detector,
so a hit of any width counts once; hits closer than the double-pulse resolution give one hit and
count once. Counting holds off for 800 000 cycles after reset (20 ms at 40 MHz, above the worst
power-up of 7.6 ms on the schematic and 9.6 ms with the extracted core), 16 000 cycles after pd's
release (400 us, above the worst wake of 32 us on the schematic and 321 us with the extracted core)
and 400 cycles after a mode toggle (10 us, above the 2.3 us measured). The wake hold-off covers a
power-down of up to 1 ms, the longest that keeps a fast wake; after a longer one, rst_n should be
pulsed so that the power-up hold-off applies.

| figure | value | limit | source and run |
|---|---|---|---|
| mismatches of the self-checking bench around the model | 0 | 0 | logic bench, Icarus, model constants at tt |
| outputs unknown after reset | 0 | 0 | logic bench, Icarus reset test |
| routing violations | 0 | 0 | flow bench, stock ORFS flow on sky130hd |
| worst setup / hold slack, slow corner (ss, 100 C, 1.60 V), 5% derate | 8.96 / 0.24 ns | 0 ns or more | flow bench |
| worst setup / hold slack, fast corner (ff, -40 C, 1.95 V), 5% derate | 9.70 / 0.13 ns | 0 ns or more | flow bench |

The bench drives the model with seeded charges below, near and above the 1000 e threshold, pile-up,
en and clr changed mid-train, mode toggles and pd, and predicts the count from the model's own hit
edges; its reset hold-off is shortened to 2000 cycles, and a second lane runs the counter with its
own hold-offs on directed pulses from 0.1 ns to 2 us wide, through saturation at 4095.
