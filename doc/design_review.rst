Design review
=============

The plan was reviewed by reading it (findings R1 to R10 and the second review's cases S1 to S3), the
first circuit was diagnosed in scratch runs (D1 to D5), and the amended plan was read again (D6 to D10).
The table gives each failing case, its severity, the fix, the run that covers it and its state. Runs
named here are benches of signoff/popfe.toml on the schematic (leaf schematics with their wires files);
"not built" means the covering bench does not exist yet and the part stands in signoff/pending.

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
     - Cf 1.3 x 1.3 um with 1 fF of cage coupling in popfe_krum's wires file; offsets from pairs of
       4 um2 or more.
     - train (gain of the 1000 e pad pulse at every corner): 23.9 to 37.2 uV/e. threshold bench not
       built.
     - Gain measured; offset open
   * - R2
     - Electrons taken at an unstated charge: a threshold set from a 4000 e gain fires only above
       1400 e.
     - Medium
     - Thresholds are the pad charge that just fires, searched in the same run.
     - train (vth searched with a 1000 e pad pulse, 9 halvings); noise, leak and threshold benches not
       built.
     - Train covered; rest not built
   * - R3
     - vcm's noise on the (+) input adds about 50 e.
     - Medium
     - Pseudo-resistor and 5 x 5 um MIM low-pass at the (+) gate inside popfe_preamp.
     - noise bench, not built.
     - Not built
   * - R4
     - Phase margin falls at 50 fF in slow mode and at ss_cold 5 fF in fast mode.
     - High
     - Loop measured at 5, 10, 20 and 50 fF, both modes, every corner.
     - loop (Tian's probe, all leaves and their wires): at least 66.5 deg fast (ff_hot, 5 fF) and
       69.6 deg slow, with vth 25 mV above the baseline.
     - Met
   * - R5
     - The strobe injects the wrong polarity on assertion.
     - High
     - Cinj's far plate rests at vinj and is pulled to avss while strobe is high.
     - strobe bench, not built.
     - Fix in; run not built
   * - R6
     - Power-down cannot reach hit; the starved inverter floats; the servo state is lost.
     - High
     - popfe_disc takes pd and forces hit low; the servo's storage node is held and its leg cut.
     - disc (pd pulses, every corner, both modes: no hit); supply (pd on the channel for 3.5 us, hit
       below 2 mV at every corner). wake bench not built.
     - Hit held low; wake not built
   * - R7
     - Off-leakage on nA nodes is worst at ff and 70 C, which no corner had.
     - Medium
     - Corner ff_hot; hold switches stacked and L 2 um; bias pd switches L 2 um or longer.
     - Every bench runs at ff_hot (train, loop, supply, disc, bias met there). Servo current against
       off-current: servo bench not built.
     - Partly covered
   * - R8
     - The leakage servo is a second loop with no stability row.
     - High
     - Row pm_servo.
     - servo bench, not built.
     - Not built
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
     - CI run on a clean clone (time in the README); train about 25 s a run at tt.
     - Met
   * - S1
     - Noise on the slow return crosses vth twice, and the train has no noise.
     - High
     - Falling-side hysteresis in popfe_disc; a train run with seeded noise.
     - disc (hysteresis 14.0 to 16.1 mV at every corner, row disc_hyst); noisy train not built.
     - Hysteresis met; noisy train not built
   * - S2
     - No bench asserts the strobe, so a dead or reversed injector meets every row.
     - High
     - Strobe bench with a project row: one hit on assertion, none on release, 2700 to 5500 e.
     - strobe bench, not built.
     - Not built
   * - S3
     - Once the core is drawn, the loop bench loses the cage's coupling into Cf.
     - Medium
     - The loop bench instantiates the leaves with their wires files, to be updated from the
       extraction.
     - loop (wires files in place); extraction not done (layout not drawn).
     - Schematic covered
   * - D1
     - The Krummenacher pair's own capacitance cancels Cf and the loop oscillates (pm -71 to +3 deg).
     - High
     - W2 L1 low-Vt pair, W4 L1 servo sense pair, Cf 1.3 um, 4.5 x 4.5 um MIM at x, 20 follower units.
     - loop: at least 66.5 deg at every corner, 5 to 50 fF, both modes.
     - Met
   * - D2
     - The servo parks at zero current and has no range.
     - High
     - Fixed load 0.2 I_K, below the input half's share.
     - Scratch operating points with ideal bias lines put the servo device at 0.36 to 0.48 nA at every
       corner. servo and leak benches, which print it, not built.
     - Fix in; run not built
   * - D3
     - 8000 e clips at ss_cold.
     - Medium
     - vref near 0.50 V and a low-Vt follower.
     - peak bench (8000 e gain at every corner), not built.
     - Not built
   * - D4
     - The discriminator fails at the core's output level (vin 0.55 V at ss_cold).
     - High
     - Low-Vt PMOS pair on an NMOS mirror with a PMOS tail.
     - disc (vin 0.45 to 0.95 V, every corner, both modes: 0 errors); train at every corner: 0 errors.
     - Met
   * - D5
     - The bias bank aborts ss runs, leaves vcm, vref and vbc wrong and floats in power-down.
     - High
     - No W 0.42 um nfet of L 16 to 20 um; vcm, vref, vbc made separately; voltage lines from a
       master that pd never switches.
     - bias (rows bias_*, every corner, both modes; settled 3.0 to 3.7 us after pd falls).
     - Met
   * - D6
     - A mode toggle shifts the baseline for milliseconds.
     - Medium
     - I_K is 2.5 nA in both modes.
     - bias (vref moves about 1 uV at a toggle); wake bench not built.
     - Partly covered
   * - D7
     - Slow-mode ENC passes at tt but not at ss_hot.
     - Medium
     - Budget at ss_hot, margin from the slow input pair.
     - noise bench, not built.
     - Not built
   * - D8
     - The held servo charges the input in power-down.
     - High
     - The servo leg is cut by a PMOS at its source in power-down.
     - wake bench (pd of 0.5 ms), not built.
     - Fix in; run not built
   * - D9
     - The strobe window ignored the MIM corners.
     - Low
     - Window 2700 to 5500 e.
     - strobe bench, not built.
     - Not built
   * - D10
     - The servo's margin is only three sigma of the pair's offset.
     - Medium
     - Fixed load 0.2 I_K against a share near 0.38 I_K.
     - threshold bench (servo current in each mismatch sample), not built.
     - Not built
