Design review
=============

The plan was reviewed by reading it (findings R1 to R10 and the second review's cases S1 to S3), the
first circuit was diagnosed in scratch runs (D1 to D5), and the amended plan was read again (D6 to D10).
The table gives each failing case, its severity, the fix, the run that covers it and its state. Runs
named here are benches of signoff/popfe.toml on the schematic (leaf schematics with their wires files),
from the make check run on a clean clone unless the row says otherwise; an open row stands in
signoff/pending with its figure.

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
     - The model takes the pad current.
     - model, not built.
     - Not built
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
     - disc (hysteresis 10.8 to 12.4 mV at every corner); train_noisy (tt, both modes): 0 errors
       with 2.19 / 2.14 mV rms at vout against .noise's 2.26 / 2.21 mV.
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
     - loop and servo (wires files in place); extraction not done (layout not drawn).
     - Schematic covered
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
     - strobe: 2964 to 4993 e over the corners.
     - Met
   * - D10
     - The servo's margin is only three sigma of the pair's offset.
     - Medium
     - Fixed load 0.2 I_K against a share near 0.38 I_K.
     - threshold (30 samples, tt, both modes): servo device current 0.33 to 0.63 nA in every
       sample, row servo_range_samples.
     - Met
