# PAD MODEL
expect_figures pad_train {ngspice -b pad_train.spice} {q1_e 4000 5 q10_e 4000 5}
