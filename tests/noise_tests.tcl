# INTEGRATED OUTPUT NOISE THROUGH benches/noise.inc
expect_figures noise_ktc {ngspice -b noise_ktc.spice} {vnoise_uv 64.371 0.05 vout_v 0.5 1e-6}
expect_figures noise_ktc_hot {ngspice -b noise_ktc_hot.spice} {vnoise_uv 34.413 0.03 vout_v 0.5 1e-6}
expect_failure noise_wideband {ngspice -b noise_wideband.spice} vnoise_uv
expect_failure noise_no_vout {ngspice -b noise_no_vout.spice} vnoise_uv
expect_failure noise_no_source {ngspice -b noise_no_source.spice} vnoise_uv
