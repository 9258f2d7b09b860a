Design review
=============

The plan was reviewed by reading it (findings R1 to R10 and the second review's cases S1 to S3), the
first circuit was diagnosed in scratch runs (D1 to D5), the amended plan was read again (D6 to D10),
and the channel on the schematic was run against cases of its own (C1 to C6) and read once more (C7
to C10). Cases C11 to C24, from the review of the drawn core and its amendment, stand open at the
end of the table.
Figures of the model, the counter and its flow (R9, C5, C8 and C10) come from the make check run of
this revision: the model bench at every corner, the logic and flow benches.
The table gives each failing case, its severity, the fix, the run that covers it and its state. Runs
named here are benches of signoff/popfe.toml on the schematic (leaf schematics with their wires files).
The figures of rows R1 to D10 (S1 and S3 aside) come from the clean-clone make check run made before
the changes of C1 to C4 (servo storage on avdd, vinj decoupling, vcm filter switch, discriminator
falling trip); the figures of S1, S3 and C1 to C10 come from the signoff run after them, with the
wires files generated from the extracted core. An open row stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - R1
     - A 1 x 1 um Cf is 2.65 fF at tt, so the gain is below the planned 70 uV/e and offsets grow in
       electrons.
     - Medium
     - Cf 1.3 x 1.3 um with 1 fF of cage coupling in the Krummenacher block's wires file; offsets
       from pairs of 4 um2 or more, and a vref diode and servo sense pair sized for matching.
     - peak (gain at every corner): 24.0 to 38.2 uV/e. threshold (30 samples, tt): 180 e fast, 199
       e slow.
     - Met
   * - R2
     - Electrons taken at an unstated charge: a threshold set from a 4000 e gain fires only above
       1400 e.
     - Medium
     - Thresholds are the pad charge that just fires, searched in the same run; each bench states
       the charge of its gain.
     - train and strobe (vth searched with a 1000 e pad pulse), threshold (charge searched from
       -3000 to 4000 e), noise (300 e gain), leak (1000 e gain), peak (gain at 300, 1000, 4000 and
       8000 e).
     - Covered
   * - R3
     - vcm's noise on the (+) input adds about 50 e.
     - Medium
     - Pseudo-resistor and 5 x 5 um MIM low-pass at the (+) gate inside popfe_preamp.
     - noise (.noise with vcm from popfe_bias, every corner): at most 88.4 e fast and 88.6 e slow,
       both at ss_hot.
     - Met
   * - R4
     - Phase margin falls at 50 fF in slow mode and at ss_cold 5 fF in fast mode.
     - High
     - Loop measured at 5, 10, 20 and 50 fF, both modes, every corner.
     - loop (Tian's probe, all leaves and their wires): at least 64.9 deg fast and 67.4 deg slow
       (ff_hot, 5 fF).
     - Met
   * - R5
     - The strobe injects the wrong polarity on assertion.
     - High
     - Cinj's far plate rests at vinj and is pulled to avss while strobe is high.
     - strobe (every corner, both modes): one hit on assertion, none on release.
     - Met
   * - R6
     - Power-down cannot reach hit; the starved inverter floats; the servo state is lost.
     - High
     - popfe_disc takes pd and forces hit low; the servo's storage node is held by a follower that
       keeps the sense output at its level, and the hold lasts about 50 us past pd's release.
     - supply (hit at most 1.5 mV in pd); wake (0.5 ms pd, 0 and 1 nA, every corner, both modes):
       baseline within 100 e 29.6 us after release at worst, no hit once awake. Power-up from 0 V
       takes 14 to 68 ms (no row; the counter's enable stays low).
     - Met
   * - R7
     - Off-leakage on nA nodes is worst at ff and 70 C, which no corner had.
     - Medium
     - Corner ff_hot; the hold switch has almost no voltage across it; bias pd switches L 2 um or
       longer.
     - Every bench runs at ff_hot. servo at ff_hot: the servo device carries 0.4 nA or more at 0
       nA; wake at ff_hot met.
     - Covered
   * - R8
     - The leakage servo is a second loop with no stability row.
     - High
     - Row pm_servo; the servo is a leaf of its own so that its output leg can be broken.
     - servo (Tian's probe at the servo's output leg, both modes, 0 and 1 nA, every corner): 86.9
       to 90.4 deg.
     - Met
   * - R9
     - The model's scalar charge input cannot see the ion tail.
     - Medium
     - The model takes the pad current: popfe_pad draws the spike and the ion tail, popfe_model
       integrates it.
     - model (every corner): the model is compared with a 4000 e pad pulse with its ion tail on the
       transistors, 6.1 to 10.0% fast and 5.6 to 11.3% slow (notes/attempts.md).
     - Covered; model_fast and model_slow pending at ff_cold
   * - R10
     - The landing's runs exceed CI's time.
     - Medium
     - Decks of about a minute from a checked operating point, only needed nodes saved.
     - make check on a clean clone: 11 minutes on 8 cores.
     - Met
   * - S1
     - Noise on the slow return crosses vth twice, and the train has no noise.
     - High
     - Falling-side hysteresis in popfe_disc, kept below the lowest 1000 e threshold height; a
       train run with seeded series noise at the pad, sized to the .noise estimate.
     - floor (re-crossing margin 6.3 to 9.7 sigma of vout's noise, row disc_hyst, every corner);
       train_noisy (every corner, both modes): 0 errors, with vout's rms noise sized from .noise
       (1.84 to 2.79 mV).
     - Met
   * - S2
     - No bench asserts the strobe, so a dead or reversed injector meets every row.
     - High
     - Strobe bench with project rows: one hit on assertion, none on release, 2700 to 5500 e.
     - strobe (every corner, both modes): one hit on assertion, none on release, 2964 to 4993 e. A
       reversed and a dead injector were simulated outside CI: 0 hits on assertion.
     - Met
   * - S3
     - Once the core is drawn, the loop bench loses the cage's coupling into Cf.
     - Medium
     - The loop and servo benches instantiate the leaves with their wires files, to be updated from
       the extraction.
     - loop and servo with the wires files generated from the extracted core: pm_fast 67.3 deg,
       pm_slow 69.6 deg at worst.
     - Met
   * - D1
     - The Krummenacher pair's own capacitance cancels Cf and the loop oscillates (pm -71 to +3
       deg).
     - High
     - W2 L1 low-Vt pair, Cf 1.3 um, 4.5 x 4.5 um MIM at x, 20 follower units.
     - loop: at least 64.9 deg at every corner, 5 to 50 fF, both modes.
     - Met
   * - D2
     - The servo parks at zero current and has no range.
     - High
     - Fixed load 0.2 I_K, below the input half's share.
     - servo (every corner, both modes): 0.38 to 0.51 nA at 0 nA and 1.37 to 1.50 nA at 1 nA, row
       servo_range; leak: output shift at most 24.7 e.
     - Met
   * - D3
     - 8000 e clips at ss_cold.
     - Medium
     - vref near 0.50 V and a low-Vt follower.
     - peak: the 8000 e gain is within 3% of the 300 e gain at every corner; vout swings 196 mV at
       ss_cold.
     - Met
   * - D4
     - The discriminator fails at the core's output level (vin 0.55 V at ss_cold).
     - High
     - Low-Vt PMOS pair on an NMOS mirror with a PMOS tail.
     - disc (vin 0.45 to 0.95 V, every corner, both modes: 0 errors); train at every corner: 0
       errors.
     - Met
   * - D5
     - The bias bank aborts ss runs, leaves vcm, vref and vbc wrong and floats in power-down.
     - High
     - No W 0.42 um nfet of L 16 to 20 um; vcm, vref, vbc made separately; voltage lines from a
       master that pd never switches.
     - bias (rows bias_*, every corner, both modes; settled 3.0 to 3.7 us after pd falls); wake
       met.
     - Met
   * - D6
     - A mode toggle shifts the baseline for milliseconds.
     - Medium
     - I_K is 2.5 nA in both modes.
     - wake (toggle at 0 and 1 nA, every corner, both modes, 5 ms): from 20 us after the toggle the
       baseline stays within 4.5 e; it is back within 100 e 2.1 us after the toggle at worst, with
       no hit.
     - Met
   * - D7
     - Slow-mode ENC passes at tt but not at ss_hot.
     - Medium
     - Budget at ss_hot, margin from the slow input pair.
     - noise: slow mode 88.6 e at ss_hot (75.1 e at tt).
     - Met
   * - D8
     - The held servo charges the input in power-down.
     - High
     - The servo leg is cut by a PMOS at its source in power-down.
     - wake (0.5 ms pd, every corner, 0 and 1 nA): the baseline is within 100 e 29.6 us after
       release at worst; the storage node moves at most 0.6 mV through a pd cycle (scratch run).
     - Met
   * - D9
     - The strobe window ignored the MIM corners.
     - Low
     - Window 2700 to 5500 e; vinj made flat over temperature and lowest at the ss corners, where
       Cinj is largest.
     - strobe: 3076 to 4946 e over the corners after vinj was lowered by 11 mV for the crossings
       (2778 to 5475 e there).
     - Met
   * - D10
     - The servo's margin is only three sigma of the pair's offset.
     - Medium
     - Fixed load 0.2 I_K against a share near 0.38 I_K.
     - threshold (30 samples, tt, both modes): servo device current 0.33 to 0.63 nA in every
       sample, row servo_range_samples.
     - Met
   * - C1
     - avdd and dvdd stepped down 50 mV in 10 ns: the baseline rises 590 e for milliseconds and 8 of
       10 hits are missed, because the servo's storage was referenced to avss.
     - High
     - Storage a 17 x 17 um MIM to avdd (0.6 pF) with a two-unit sense tail; the hold follower's
       pair cut to W0.5 L1 so that vs follows avdd to within 2%. The step bench also found vinj's
       decoupling on avdd injecting about 900 e through Cinj: it is now a 10 x 10 um MIM to avss.
     - step (50 mV steps midway between hits of the train and back, every corner, both modes, 0 and
       1 nA): rows supply_step (0 errors) and supply_step_return (88.7 e at worst, ss_hot slow 1 nA).
     - Met on the schematic
   * - C2
     - The falling trip (vth less 10.8 to 12.4 mV) sits 1.5 mV above the baseline at ss in slow
       mode, so any baseline rise of about 60 e leaves hit stuck high.
     - High
     - Hysteresis cut to one unit (5.2 to 10.5 mV), blanking of the starved inverter for 0.9 to
       1.8 us after pd falls. The disc_hyst row now holds the re-crossing margin after hit falls in
       noise sigmas, with the limit set at the least reading of the former design (5.4 sigma). A
       blanking after each fall was tried and removed, because its capacitor kicked vout at hit's
       rising edge.
     - floor (every corner, both modes): disc_floor 117 to 289 e against 400 e; disc_hyst 6.3 to
       9.7 sigma. train_noisy now runs at every corner in both modes: 0 errors.
     - Met on the schematic
   * - C3
     - A 0 to 1 nA leakage step is absorbed over milliseconds, and hits are lost meanwhile.
     - Medium
     - The servo's crossover at 1 nA raised from about 200 Hz to about 1 kHz (storage 1.6 to 0.6 pF,
       sense tail doubled); faster is barred by C7.
     - leakstep (1 nA in at 20 us and out at 1.62 ms, a 4000 e hit every 100 us, every corner, both
       modes): row leak_step_recover at most 1500 us; 819 to 1187 us, the slower of the two steps
       (the step down) in every run; 2 to 4 hits lost after the step up. `make leakstep-train` runs it under the whole train
       (notes/leakstep-train.md).
     - Met on the schematic (the recovery is bounded, not well under a millisecond)
   * - C4
     - Power-up from 0 V takes 14 to 68 ms with no row; with ngspice's gmin lowered it did not settle
       in 2 s, because the vcm filter's pseudo-resistor starts from 0 V.
     - Medium
     - pd shorts the vcm filter through a PMOS switch whose well sits on the filter and whose gate
       idles at vcm; the power-up bench holds pd for 20 us as the supply comes up.
     - wake (every corner, both modes, 0 and 1 nA): row powerup_time at most 20 ms; 3.3 to 7.8 ms.
     - Met on the schematic
   * - C5
     - Hit length grows with charge (0.85 to 0.95 us at 4000 e, 11 us at 50 000 e): the dead time.
     - Low
     - None: a property of the constant-current return, stated in the datasheet.
     - make timewalk (model, tt): time over threshold 0.73 / 0.84 us at 4000 e and 7.27 / 7.24 us at
       50 000 e, fast / slow; model bench: double-pulse resolution at 4000 e 0.86 / 0.93 us at worst
       (ss_hot), rows model_dpr_fast and model_dpr_slow (at most 1.5 us).
     - Met
   * - C6
     - Leakage flowing into the input is absorbed only to about 0.45 nA.
     - Low
     - None: outside the specified leakage, stated in the datasheet.
     - servo and threshold: the servo carries 0.40 nA or more at 0 nA at every corner and 0.26 nA or
       more in every mismatch sample, which bounds leakage of that sign (doc/datasheet.md).
     - Stated
   * - C7
     - A faster servo takes the train's mean current (0.32 nA) for leakage and pulls the baseline
       low.
     - Medium
     - The servo's speed-up stops with its time constant above 150 us at 1 nA.
     - train (every corner): return_fast 71.4 e, return_slow 73.7 e at worst (ff_hot, 1 nA). Under
       the whole train the baseline settles about 810 e low (notes/leakstep-train.md).
     - Met on the schematic
   * - C8
     - The held storage drifts in a long pd, and the counter cannot see a wake.
     - Medium
     - Storage held by a follower in pd; wake rows at 0.5 ms and, at ff_hot, 1 ms of pd.
     - wake: wake_time 12 to 32 us (0.5 ms pd); wake_long_time 14 to 74 us (1 ms pd, ff_hot). A
       2 ms pd reads 114 to 173 us at 1 nA, mostly ngspice's gmin on the hold switch (a scratch run
       with gmin at 1 fS woke in 26 us after 10 ms). popfe_occ takes pd and mode and holds counting
       off for 20 ms after reset, 400 us after pd's release and 10 us after a toggle; logic (the
       bench around the model, with pd and toggles inside trains): 0 mismatches. The datasheet
       states 1 ms as the longest pd that keeps a fast wake, and a reset after a longer one.
     - Met on the schematic
   * - C9
     - The vout cage adds the input wire to Cf, and enc_slow has about 2 fF to spare.
     - Medium
     - Input net short and on the bottom of its channel between empty tracks, off the PMOS well.
     - Extraction of the drawn core (signoff/popfe_core.toml, DRC and LVS clean): input to vout
       1.07 fF, input to the rest of the core 6 fF; with the extracted core in the channel (scratch
       run) enc_slow reads 91.6 e at ss_hot, but return_slow, supply_step_return, wake_time and
       wake_long_time are missed (README). The channel's rows run on the leaves with the wires files
       generated from the extraction: enc_slow 93.3 e.
     - Open (layout-core pending)
   * - C10
     - The model row cannot catch a circuit fault.
     - Medium
     - The model's shape comes from small- and large-signal runs only (a 300 e delta-like pulse,
       .noise, a 50 000 e pad pulse) and is compared on a 4000 e pad pulse; project rows hold the
       model's double-pulse resolution at 4000 e to 1.5 us, and a planted fault halves I_K.
     - model: model_dpr_fast and model_dpr_slow met at every corner (0.86 / 0.93 us at worst); the
       fault bias_vbk_leg_half (the vbk leg drawn with one master unit) is caught by model_dpr_slow.
     - Met
   * - C11
     - The servo integrates the hits: the baseline falls 2.4 to 3.1 e a hit at 0 nA and 6.4 to 8.2
       e at 1 nA, and about 810 e under a sustained 500 kHz train.
     - High
     - A hold of the servo's sense while a hit passes, bounded in length (with C17 to C20).
     - train (return_fast, return_slow) and `make leakstep-train` show the droop; no row on the
       move a hit yet.
     - Open
   * - C12
     - The hold after pd is timed by wiring (55 us on the schematic, 150 us extracted).
     - Medium
     - A timer capacitor of five times its wiring or more.
     - wake on the schematic met; not run on the extraction in CI.
     - Open
   * - C13
     - One-way edges couple into the vcm filter node (a 101 to 160 e dip on the extraction).
     - High
     - Each full-swing net moves vout by 10 e or less through its extracted coupling.
     - Extracted scratch run only (README); no coupling table yet.
     - Open
   * - C14
     - The layout script is a router: long parallel nets, half the area empty, mirrors not
       common-centroid, input stubs not caged.
     - Medium
     - The core redrawn by hand, about 300 lines, about 5000 um2.
     - signoff/popfe_core.toml passes DRC and LVS at 9991 um2 with today's script.
     - Open
   * - C15
     - The channel's rows run on the leaves, not on the extraction.
     - High
     - popfe_core listed with its layout in signoff/popfe.toml.
     - layout-core pending with the extracted figures; the model bench reads whatever netlist
       signoff/popfe.toml lists, so it moves to the extraction with the rest.
     - Open
   * - C16
     - The crossings tabulator re-judges signoff's rows.
     - Low
     - `make crossings` through `signoff run` on the crossings configuration.
     - Not done.
     - Open
   * - C17
     - A held sense still moves the storage (a switch on the sense output or the storage leaves 6
       to 8 e a hit).
     - High
     - The running sense's current steered between the storage and a dummy held at its voltage.
     - Not built.
     - Open
   * - C18
     - The supply step's 288 e on the extraction is not the hits.
     - High
     - The storage on the MIM's top plate over its avdd bottom plate; the step run without hits.
     - step on the schematic met (88.7 e); 288 e on the extraction (layout-core pending).
     - Open
   * - C19
     - The hold covers the strobe's assertion but not its release.
     - Medium
     - The strobe's falling edge starts the same hold; a strobe train in the strobe bench.
     - Not built.
     - Open
   * - C20
     - One electron a hit does not give 100 e sustained.
     - Medium
     - 0.5 e a hit; the hold extended past hit's fall; a short lag before the servo.
     - Not built.
     - Open
   * - C21
     - The extraction hides the nodes that loop, servo and threshold probe.
     - Medium
     - Those three keep the leaves with wires files from the extraction, or the core brings the
       probe's nodes out.
     - Today every bench runs on the leaves with the generated wires files.
     - Open
   * - C22
     - A 50 000 e hit leaves the baseline 117 to 181 e low for tens of microseconds.
     - Medium
     - The hold lasts while hit is high, its bound above 11 us.
     - Not built.
     - Open
   * - C23
     - The extracted core undershoots by 117 to 167 e after a 4000 e hit.
     - Medium
     - A short Krummenacher tail node in the redrawn core; the peak bench prints the undershoot.
     - Not built.
     - Open
   * - C24
     - A slow-to-fast toggle lifts vout 36 mV for 20 to 40 ns against a 21 mV threshold.
     - Medium
     - Blanking through a toggle, or softer line switching; the wake bench prints the kick.
     - wake_false_hits met at every corner (no hit fires); the kick is not printed.
     - Open
