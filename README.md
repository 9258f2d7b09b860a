# popfe

popfe is a charge-sensitive readout channel IP for a gas-pixel tracking chip on SKY130 (1.8 V devices,
1.62 to 1.98 V, 0 to 70 C): a preamplifier with Krummenacher feedback and a slow leakage servo, a
test-charge injector, a continuous-time discriminator, a two-speed bias bank and an occupancy counter.
Fast mode times hits (peaking 60 ns or less); slow mode counts them at low power (4.5 uA or less).

```
 detector pad (bench model)                 strobe
  i_det(t) + cdet + ileak                     |
          |                            [popfe_inj] Cinj, far plate at vinj, pulled to avss on strobe
          v                                   |
   in ----+-----------------------------------+--(-)[popfe_preamp]-- vout --+--> vout pin
          |                          vcm -RC-(+)  cascoded NMOS pair,        |
          +--- Cf (cap_mim_m3_1) -----------------  mirror load, follower ---+
          +--- [popfe_krum] pair on a fixed load <--------------- vout       +--(+)[popfe_disc]--> hit
                 servo: slowly moves the load to absorb 0..1 nA   vth -------(-)  pair, starved inverter
  iref, mode, pd --> [popfe_bias] mirror bank, vcm, vref, vinj, mode/pd decode --> every block
  hit --> [popfe_occ] 12-bit saturating occupancy counter
```

## Results

State: first cuts. No row of the specification is met yet; every row and every part not built is
listed, with its reason, in signoff/pending, which `make check` prints.

| figure | limit | value | source and run |
|---|---|---|---|
| hit train at typical, fast and slow (errors) | 0 | not measured | train bench not built |
| discriminator hysteresis, fast / slow | design target 12 to 20 mV | 13.0 / 13.2 mV | schematic, scratch ngspice run of popfe_disc alone at tt, vin 0.70 V |
| discriminator supply current, fast / slow | budget 1.5 / 0.8 uA | 1.24 / 0.63 uA | schematic, same scratch run |
| core supply current, fast | budget 5.05 uA | 5.1 uA | hand SPICE first cut, scratch .op at tt with ideal bench biases |
| every other row | see signoff/popfe.limits.toml | not measured | benches not built |

Time of the whole CI run (.ci/run on a clean clone, 8 cores): 1 s, since no bench is built yet.

## Tools this project needs

`signoff` is the project's sign-off tool (installed on this machine). The last line of `signoff run`
is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending; it is not a sign-off. Also used: xschem, ngspice, and the SKY130 kit at $PDK_ROOT.

## Commands

    make          # the main job: the hit train at typical in both modes (its bench is not built yet)
    make check    # the whole test: netlists, signoff run on every configuration, signoff/pending

`.ci/run` installs what is missing and calls `make check`.

## Layout of the repository

- xschem/: leaf schematics and symbols (popfe_disc; popfe_bias in progress)
- spice/: hand-written SPICE first cuts of popfe_preamp, popfe_krum, popfe_inj; wires files in spice/wires/
- benches/: pad.spice, the detector pad model (bench only)
- signoff/: popfe.toml, the copy of the locked limits, and pending
- docs/: bias-lines.md (the bias lines every block shares), review.md (design-review table)
- notes/failures.md: each design failure met, with cause and fix
