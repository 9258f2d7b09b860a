# popfe

popfe is a charge-sensitive readout channel IP for a gas-pixel tracking chip on SKY130 (1.8 V devices,
1.62 to 1.98 V, 0 to 70 C). A preamplifier with Krummenacher feedback and a slow leakage servo turns
the anode's charge into a voltage step, a continuous-time discriminator turns it into a hit whose
leading edge times the arrival, a test-charge injector puts a known charge on the input, and a bias bank
with two speeds feeds every block from one reference current. Fast mode times hits (peaking 60 ns or
less); slow mode counts them at low power (4.5 uA or less). An occupancy counter in logic follows, and a
real-number model of the channel gives the S-curves and the time walk. doc/datasheet.md lists the
pins, the conditions and every figure with its source.

```
 detector pad (bench model)                 strobe
  i_det(t) + cdet + ileak                     |
          |                            [popfe_inj] Cinj, far plate at vinj, pulled to avss on strobe
          v                                   |
   in ----+-----------------------------------+--(-)[popfe_preamp]-- vout --+--> vout pin
          |                      vcm -RC-(+)  cascoded NMOS pair,            |
          |                  (shorted in pd)  mirror load, follower ---------+
          +--- Cf (cap_mim_m3_1) -------------------------------------------+
          +--- [popfe_krum] pair on a fixed load <--------------- vout       +--(+)[popfe_disc]--> hit
                 servo: storage on avdd, absorbs 0..1 nA          vth -------(-)  PMOS pair, starved inverter
  iref, mode, pd --> [popfe_bias] mirror bank, vcm, vbc, vref, vinj, mode/pd decode --> every block
  hit --> [popfe_occ] toggle flop, synchroniser into clk, 12-bit saturating count with hold-offs
```

## Results

Unless a row says otherwise, every figure below comes from the schematic: the leaf schematics with
the wires files generated from the extracted core (input to vout 1.07 fF, input to the rest of the
core 6 fF, 27.5 fF more on vout), the bias bank and the discriminator in place, run by `signoff run
signoff/popfe.toml` at the five corners tt, ss_hot, ss_cold, ff_cold and ff_hot, both modes.
Mismatch rows use 30 fixed-seed samples at tt. The ENC is an estimate from .noise, integrated at vout
and divided by the charge gain of a 300 e pad pulse in the same run.

| figure | limit | value (worst over the corners unless stated) | bench |
|---|---|---|---|
| peaking time, 0.5 fC delta-like | 60 / 250 ns | 38.8 ns fast, 96.5 ns slow | peak |
| ENC, 10 fF detector, no leakage (.noise estimate) | 150 / 100 e | 92.5 e fast, 93.3 e slow (ss_hot) | noise |
| phase margin, detector 5 to 50 fF | 55 deg | 67.3 deg fast, 69.6 deg slow (ff_hot, 5 fF) | loop |
| phase margin of the leakage servo, 0 and 1 nA | 55 deg | 81.4 deg | servo |
| threshold spread, untrimmed, 30 samples | 250 e | 175 e fast, 199 e slow | threshold |
| supply current at tt, iref included | 10 / 4.5 uA | 7.21 uA fast, 3.12 uA slow | supply |
| output shift from 0 to 1 nA of leakage | 100 e | 19.6 e | leak |
| return to the baseline before each hit of the train | 100 e | 73.7 e (ff_hot, 1 nA) | train |
| hit train, 4000 e every 2 us, threshold at 1000 e: missed plus doubled hits | 0 | 0 at every corner, both modes, 0 and 1 nA | train |
| the same train with seeded series noise at the pad, sized from .noise | project row, 0 | 0 at every corner, both modes | train_noisy |
| 50 mV steps of avdd and dvdd between hits: errors / baseline return | project rows, 0 / 100 e | 0 / 88.7 e | step |
| recovery from a 1 nA leakage step, up or down | project row, 1500 us | 819 to 1187 us (slowest after the step down) | leakstep |
| lowest threshold at which hit still falls after a 4000 e hit | project row, 400 e | 289 e (ss_hot, slow) | floor |
| re-crossing margin after hit falls, in sigmas of vout's noise | project row, 5.4 | 6.3 | floor |
| strobe: hits on assertion / on release / injected charge | project rows | 1 / 0 / 3076 to 4946 e | strobe |
| wake after 0.5 ms of pd, 0 and 1 nA | project row, 100 us | 32.2 us, no hit once awake | wake |
| wake after 1 ms of pd at ff_hot | project row, 100 us | 74.2 us (slow, 1 nA) | wake |
| power-up from 0 V, pd held for 20 us | project row, 20 ms | 3.3 to 7.6 ms | wake |
| mode toggle: baseline within 100 e / move after 20 us | project rows, 10 us / 100 e | 2.3 us / 5.8 e | wake |
| servo device current at 0 nA: corners / every mismatch sample | project rows, 0.1 nA | 0.40 nA / 0.26 nA | servo, threshold |
| discriminator errors, vin 0.45 to 0.95 V | project row, 0 | 0 | disc |
| bias lines (vcm, vbc, vref, vinj, unit currents, settling after pd) | project rows | all met; currents within 9.5 %, settled in 3.7 us | bias |
| ENC, fast mode, 10 fF detector, no leakage, stretch / threshold spread, stretch | 80 e / 120 e | missed: 92.5 e / 175 and 199 e (printed, gate nothing) | noise, threshold |
| model's peaking against a 4000 e pad pulse on transistors, fast / slow | 10% | 6.1 to 10.0% / 5.6 to 11.3% (make check): missed at ff_cold (pending) | model |
| model's double-pulse resolution at 4000 e, fast / slow | project rows, 1.5 us | 0.86 / 0.93 us (ss_hot) | model |
| counter bench around the model: mismatches / unknown outputs after reset | 0 / 0 | 0 / 0 | logic (Icarus) |
| counter through the stock flow: routing violations / worst setup and hold slack, slow and fast, 5% derate | 0 / 0 ns | 0 / 8.96 and 0.24 ns slow, 9.70 and 0.13 ns fast | flow (OpenROAD) |

The core (preamp, Krummenacher pair with Cf and the servo, injector) is drawn in Magic by
layout/popfe_core.tcl and signed off on its own by signoff/popfe_core.toml: DRC clean in both decks,
LVS matched, area 9991 um2, charge gain of a 1000 e pad pulse on the extraction 23.1 uV/e at worst.

![core layout](doc/popfe_core.png)

The channel's benches still run on the leaves, because on the extracted core four rows that the
schematic meets are missed. A run of `signoff sim` with the core's extraction in place (a scratch copy
of signoff/popfe.toml that lists popfe_core with its layout; every corner, both modes) gave:

| figure | limit | extracted core | schematic with the generated wires |
|---|---|---|---|
| peaking time, fast / slow | 60 / 250 ns | 47.8 / 120.3 ns | 38.8 / 96.5 ns |
| ENC, fast / slow, 10 fF detector, no leakage (.noise estimate) | 150 / 100 e | 90.0 / 91.6 e (ss_hot) | 92.5 / 93.3 e |
| return before each hit, fast / slow | 100 e | 97.3 / 114.7 e (ss_hot, 1 nA): missed | 71.4 / 73.7 e |
| baseline return after a 50 mV supply step | 100 e | 288 e (ss_hot, slow, 1 nA): missed | 88.7 e |
| wake after 0.5 ms / 1 ms of pd | 100 us | 274 / 321 us (ss_hot, slow, 1 nA): missed | 32.2 / 27.9 us |
| power-up | 20 ms | 9.6 ms | 7.8 ms |
| hit train, supply step: errors | 0 | 0 | 0 |

The extra residue comes from wiring on the Krummenacher pair's tail and load-mirror nodes and from
the hold logic's couplings into the vcm filter and the dominant-pole node (notes/failures.md, core
layout); signoff/pending holds the layout open with these figures. The layout has every analog NMOS
in one deep n-well with the PMOS rows beside it, the input pair, the Krummenacher pair and the servo
sense pair each common-centroid between dummies, and the input net under a vout strip into Cf; the
Krummenacher load mirror and the servo's small mirrors are not common-centroid, and the input's stubs
are not caged.

The model (model/popfe_model.sv) integrates the pad's current through a charge gain, a two-pole rise,
a Krummenacher return that is exponential for small pulses and the constant current of the pair's
input half for large ones, a discriminator with its trips and its delay against overdrive, and seeded
noise with the rms and spectrum of the .noise run. The model bench fits its constants at each corner
from transistor runs (a 300 e delta-like pulse, a 50 000 e pad pulse, .noise, the discriminator with
the bias bank) and compares its peaking time with a 4000 e pad pulse on the transistors; the model
peaks 5.6 to 11.3% early, because it carries no large-signal slowing of the preamplifier's settling
(notes/attempts.md). From the model alone at typical: the time over threshold is 0.73 us (fast) and
0.84 us (slow) at 4000 e and 7.3 us at 50 000 e, the leading edge walks by 78 ns (fast) and 121 ns
(slow) from 1200 to 8000 e, and the S-curves' fitted sigma is 63 to 76 e against a .noise ENC of 77
to 80 e at that corner (doc/scurves.png, doc/timewalk.png, doc/tot.png).

The crossings of the corners (ss cold at 1.98 V, ff hot at 1.62 V, and each process with the other
passive corner) are run by `make crossings` outside CI; notes/crossings.md has every case.
In the last run every one of its 120 cases met its rows; the closest is the strobe's injected charge,
2778 to 5475 e against 2700 to 5500 e, after vinj was lowered by 11 mV for it. Under a sustained 500 kHz train of 4000 e hits the servo takes the train's mean current
for leakage and the baseline settles about 810 e low (notes/leakstep-train.md, `make leakstep-train`).

## Tools this project needs

`signoff` is the project's sign-off tool (installed on this machine). The last line of `signoff run`
is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending; it is not a sign-off. Also used: xschem, ngspice, Tcl with tcllib, Magic, netgen,
KLayout and its Python module ($PYTHON_EXE), Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts ($FLOW_HOME), the SKY130 kit at $PDK_ROOT, and gnuplot (Debian's gnuplot-nox)
for the model's plots.

## Commands

    make          # the main job: the hit train at typical, fast and slow mode, figures printed
    make check    # the whole test: netlists, layout, measurement tests, signoff run of every configuration

Outside CI: `make crossings` (the corners' crossings into notes/crossings.md), `make
leakstep-train` (the leakage step under the whole train), `make wires` (the wires files from the
extracted core), `make doc/popfe_core.png`, `make model-params` (the model's constants at typical
into model/popfe_tt.params, which is committed), `make scurves` and `make timewalk` (the model's
curves into doc/), and `make logic` and `make flow` (the counter's benches alone).

`.ci/run` installs what is missing, calls `make check` and prints signoff/pending.

## Layout of the repository

- xschem/: the six leaf schematics and their symbols (popfe_preamp, popfe_kpair, popfe_servo,
  popfe_inj, popfe_disc, popfe_bias), netlisted by make into build/netlist/
- spice/: popfe_krum (the Krummenacher pair and its servo), popfe_core and popfe_channel, the SPICE
  levels above the leaves; spice/wires/ holds each block's wire loads, generated from the extracted
  core for the preamp, Krummenacher block and injector, estimated for the others
- layout/: popfe_core.tcl (the core in Magic), wires.tcl (wires files from the extraction), png.py
  (the layout picture)
- benches/: plain ngspice decks (train, train_noisy, step, leakstep, peak, noise, loop, servo,
  threshold, leak, supply, strobe, wake, floor, disc, bias, core_gain), the model bench (model.tcl
  with its decks), the counter's benches (popfe_occ_tb.sv, popfe_occ_reset.sv, logic.tcl), the pad
  model, the bench fixture, and the measurements they include or run afterwards
- model/: popfe_model.sv (the channel model: pad, equations, discriminator), popfe_fit.sv (its
  shape fitted to the 300 e pulse), popfe_runs.sv (runs of the model alone),
  curves.tcl (S-curves and time walk into doc/), popfe_tt.params (constants at typical, generated)
- rtl/: popfe_occ.sv, the occupancy counter; flow/popfe_occ.tcl, the counter through the stock
  ORFS flow
- tests/: known-answer and bad-input tests of the project's own measurements (`make test`), and
  tests/faults/ with the planted faults (two bias-bank mirrors, one of which halves the return
  current; Cf's plates swapped in the layout; the counter's edge detector)
- crossings/: the crossings configuration and its tabulator
- signoff/: popfe.toml (the channel), popfe_core.toml (the drawn core), the copy of the locked
  limits, and pending
- doc/: datasheet.md, bias-lines.md (the line table every block is built to), design_review.rst,
  popfe_core.png, and the model's curves with their tables
- notes/: failures.md (each design failure met, with cause and fix), attempts.md, crossings.md,
  leakstep-train.md
