# PAD MODEL
expect_figures pad_train {ngspice -b pad_train.spice} {q1_e 4000 5 q10_e 4000 5}
expect_figures pad_long {ngspice -b pad_long.spice} {q1_e 4000 5 q_last_e 4000 5 pulses 42 0.01}
