# SERVO CURRENT
expect_figures servo_known {ngspice -b servo_known.spice} {servo_na 0.4 0.001}
expect_figures servo_reversed {ngspice -b servo_reversed.spice} {servo_na -0.4 0.001}
expect_failure servo_offset {ngspice -b servo_offset.spice} servo_na
