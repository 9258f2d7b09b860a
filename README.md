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
bias bank and the discriminator in place, run by `signoff run signoff/popfe.toml` (the `make check`
run) at the five corners tt, ss_hot, ss_cold, ff_cold and ff_hot. No layout is drawn yet, so nothing is
extracted. Rows that are not measured stand in signoff/pending with their reason.

| figure | limit | value | bench |
|---|---|---|---|
| hit train, 4000 e every 2 us, threshold at 1000 e: missed plus doubled hits | 0 | 0 at every corner, both modes, 0 and 1 nA | train |
| return to the baseline before each hit | 100 e | 39.7 e fast, 50.6 e slow (worst) | train |
| phase margin, detector 5 to 50 fF | 55 deg | 66.5 deg fast, 69.6 deg slow (worst, ff_hot 5 fF) | loop |
| supply current at tt, iref included | 10 / 4.5 uA | 7.30 uA fast, 3.17 uA slow | supply |
| hit in power-down and 1 us after release | project row, 0.1 V | 1.8 mV at most | supply |
| charge gain, 1000 e pad pulse | none | 23.9 to 37.2 uV/e over the corners | train |
| discriminator errors, vin 0.45 to 0.95 V | project row, 0 | 0 at every corner, both modes | disc |
| discriminator falling-side hysteresis | project row, 10 mV | 14.0 to 16.0 mV | disc |
| bias lines (vcm, vbc, vref, vinj, unit currents, settling after pd) | project rows | all met; currents within 9.5 %, settled in 3.7 us | bias |
| peaking time, ENC, servo margin, threshold spread, leakage shift | see signoff/popfe.limits.toml | not measured | benches not built |
| model, occupancy counter, flow | see signoff/popfe.limits.toml | not measured | not built |

The whole CI run (.ci/run on a clean clone with an empty HOME, 8 cores) took 130 s.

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
- benches/: plain ngspice decks (train, loop, supply, disc, bias), the pad model, the bench fixture,
  Tian's probe (tian.inc) and the train's hit count (hits.tcl)
- tests/: known-answer and bad-input tests of the project's own measurements (`make test`)
- signoff/: popfe.toml, the copy of the locked limits, and pending
- doc/: bias-lines.md (the line table every block is built to), design_review.rst
- notes/failures.md: each design failure met, with cause and fix
