# popfe

popfe is a charge-sensitive readout channel IP for a gas-pixel tracking chip on SKY130 (1.8 V devices,
1.62 to 1.98 V, 0 to 70 C). A preamplifier with Krummenacher feedback and a slow leakage servo turns
the anode's charge into a voltage step, a continuous-time discriminator turns it into a hit whose
leading edge times the arrival, a test-charge injector puts a known charge on the input, and a bias bank
with two speeds feeds every block from one reference current. Fast mode times hits (peaking 60 ns or
less); slow mode counts them at low power (4.5 uA or less). An occupancy counter in logic follows.

```
 detector pad (bench model)                 strobe
  i_det(t) + cdet + ileak                     |
          |                            [popfe_inj] Cinj, far plate at vinj, pulled to avss on strobe
          v                                   |
   in ----+-----------------------------------+--(-)[popfe_preamp]-- vout --+--> vout pin
          |                          vcm -RC-(+)  cascoded NMOS pair,        |
          +--- Cf (cap_mim_m3_1) -----------------  mirror load, follower ---+
          +--- [popfe_krum] pair on a fixed load <--------------- vout       +--(+)[popfe_disc]--> hit
                 servo: slowly moves the load to absorb 0..1 nA   vth -------(-)  PMOS pair, starved inverter
  iref, mode, pd --> [popfe_bias] mirror bank, vcm, vbc, vref, vinj, mode/pd decode --> every block
  hit --> [popfe_occ] 12-bit saturating occupancy counter (not built yet)
```

## Results

Every figure below comes from the schematic: the leaf schematics with their estimated wire loads, the
bias bank and the discriminator in place, run by `make check` (`signoff run signoff/popfe.toml`) on a
clean clone at the five corners tt, ss_hot, ss_cold, ff_cold and ff_hot, both modes. Mismatch rows use
30 fixed-seed samples at tt. No layout is drawn yet, so nothing is extracted. The ENC is an estimate
from .noise, integrated at vout and divided by the charge gain of a 300 e pad pulse in the same run.

| figure | limit | value (worst over the corners unless stated) | bench |
|---|---|---|---|
| peaking time, 0.5 fC delta-like | 60 / 250 ns | 34.6 ns fast, 88.0 ns slow | peak |
| ENC, 10 fF detector (.noise estimate) | 150 / 100 e | 88.4 e fast, 88.6 e slow (ss_hot); 74.9 / 75.1 e at tt | noise |
| phase margin, detector 5 to 50 fF | 55 deg | 64.9 deg fast, 67.4 deg slow (ff_hot, 5 fF) | loop |
| phase margin of the leakage servo, 0 and 1 nA | 55 deg | 86.9 deg | servo |
| threshold spread, untrimmed, 30 samples | 250 e | 180 e fast, 199 e slow | threshold |
| supply current at tt, iref included | 10 / 4.5 uA | 7.26 uA fast, 3.15 uA slow | supply |
| output shift from 0 to 1 nA of leakage | 100 e | 24.7 e | leak |
| return to the baseline before each hit of the train | 100 e | 18.2 e | train |
| hit train, 4000 e every 2 us, threshold at 1000 e: missed plus doubled hits | 0 | 0 at every corner, both modes, 0 and 1 nA | train |
| the same train with seeded series noise at the pad (2.19 / 2.14 mV rms at vout against .noise's 2.26 / 2.21 mV) | project row, 0 at tt | 0 in both modes | train_noisy |
| strobe: hits on assertion / on release | project rows, 1 / 0 | 1 / 0 at every corner, both modes | strobe |
| strobe: injected charge | project row, 2700 to 5500 e | 2964 to 4993 e | strobe |
| wake after a 0.5 ms power-down, 0 and 1 nA: baseline within 100 e | project row, 100 us | 29.6 us, no hit once awake | wake |
| mode toggle: baseline within 100 e / move after 20 us | project rows, 10 us / 100 e | 2.1 us / 4.5 e, no hit | wake |
| power-up from 0 V: baseline within 100 e | none | 14 to 68 ms; one hit during it in 4 of 20 runs | wake |
| servo device current at 0 nA: corners / every mismatch sample | project rows, 0.1 nA | 0.38 nA / 0.33 nA (1.37 to 1.50 nA at 1 nA) | servo, threshold |
| charge gain, 300 to 8000 e pad pulses | none | 24.0 to 38.2 uV/e; 8000 e swings vout 196 mV at ss_cold | peak |
| discriminator errors, vin 0.45 to 0.95 V / falling-side hysteresis | project rows, 0 / 10 mV | 0 / 10.8 to 12.4 mV | disc |
| hit in power-down and 1 us after release | project row, 0.1 V | 1.5 mV at most | supply |
| bias lines (vcm, vbc, vref, vinj, unit currents, settling after pd) | project rows | all met; currents within 9.6 %, settled in 3.7 us | bias |
| ENC, fast mode, stretch / threshold spread, stretch | 80 e / 120 e | missed: 88.4 e / 180 and 199 e (printed, gate nothing) | noise, threshold |
| model, occupancy counter, flow | see signoff/popfe.limits.toml | not measured | not built |

Power-up is slow because the servo's storage node charges from 0 V at the sense tail's 100 pA; the
counter's enable is meant to stay low until the baseline settles. The make check run took 11 minutes
on 8 cores.

## Tools this project needs

`signoff` is the project's sign-off tool (installed on this machine). The last line of `signoff run`
is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending; it is not a sign-off. Also used: xschem, ngspice, Tcl and the SKY130 kit at
$PDK_ROOT.

## Commands

    make          # the main job: the hit train at typical, fast and slow mode, figures printed
    make check    # the whole test: netlists, measurement tests, signoff run, then signoff/pending

`.ci/run` installs what is missing, calls `make check` and prints signoff/pending.

## Layout of the repository

- xschem/: the six leaf schematics and their symbols (popfe_preamp, popfe_kpair, popfe_servo,
  popfe_inj, popfe_disc, popfe_bias), netlisted by make into build/netlist/
- spice/: popfe_krum (the Krummenacher pair and its servo), popfe_core and popfe_channel, the SPICE
  levels above the leaves; spice/wires/ holds each block's estimated wire loads, the cage's coupling
  into Cf among them
- benches/: plain ngspice decks (train, train_noisy, peak, noise, loop, servo, threshold, leak,
  supply, strobe, wake, disc, bias), the pad model, the bench fixture, and the measurements they
  include or run afterwards (Tian's probe in tian.inc, the hit count in hits.tcl, and others)
- tests/: known-answer and bad-input tests of the project's own measurements (`make test`)
- signoff/: popfe.toml, the copy of the locked limits, and pending
- doc/: bias-lines.md (the line table every block is built to), design_review.rst
- notes/failures.md: each design failure met, with cause and fix
