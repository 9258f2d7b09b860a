# popfe design review table

Each finding of the plan's design review (popfe design review of the plan, R1 to R10) and of the second
review of the plan (cases S1 to S3), with the run that covers it and its state. "Not built" means no
run covers it yet; the part is on signoff/pending.

| finding | what it asks | run that covers it | state |
|---|---|---|---|
| R1 gain 35 to 50 uV/e, cage in the wire loads | Cf from the kit, cage coupling in wires files, offsets from pairs of 4 um2 or more | none yet (scratch run of the core at tt: 90 uV/e with a ringing loop, not a valid figure) | open: core wires files and benches not built |
| R2 electrons at a stated charge and pulse | pad-pulse gains: 300 e (noise), 1000 e (leak, return), searched thresholds | benches/pad.spice is written (charge checked by integration at 1000 and 2000 e); no bench uses it yet | open |
| R3 vcm noise | vcm low-passed at the preamp's (+) gate | spice/popfe_preamp.spice has the pseudo-resistor and 50 fF MIM; no noise bench yet | open |
| R4 phase margin at ss_cold 5 fF and slow 50 fF | loop bench at every cdet, both modes | loop bench not built; scratch AC run at tt shows a closed-loop peak near 6 MHz | open: failing |
| R5 strobe polarity | far plate rests at vinj, pulled to avss on assertion | spice/popfe_inj.spice is built that way; strobe bench not built | open |
| R6 power-down and release | pd forces hit low; servo node held; wake bench | popfe_disc: pd holds hit low (helper scratch run at tt, ss, ff); popfe_krum holds vs through stacked PMOS switches; wake bench not built | open |
| R7 ff_hot leakage on nA nodes | long or stacked off devices; servo bias 100x the off-current | hold switch stacked, L=2; not simulated at ff_hot yet | open |
| R8 servo stability | pm_servo row | servo bench not built | open |
| R9 model sees the ion tail | model input is the pad current | covered later by the model; not built | not built |
| R10 time budget | decks about a minute, checked operating point | not built | open |
| S1 double firing on a noisy slow return | disc rejects re-crossings; train run with noise | popfe_disc has 13 mV falling-side hysteresis (scratch runs at tt, ss, ff); train-noise run not built | open |
| S2 no bench asserts the strobe | strobe bench with a project row | not built | not built |
| S3 phase margin without wiring once drawn | wires files kept on leaves in the loop bench | not built | not built |
