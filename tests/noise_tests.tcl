# INTEGRATED OUTPUT NOISE THROUGH benches/noise.inc
expect_figures noise_ktc {ngspice -b noise_ktc.spice} {vnoise_uv 64.371 0.05 vout_v 0.5 1e-6}
expect_figures noise_ktc_hot {ngspice -b noise_ktc_hot.spice} {vnoise_uv 34.413 0.03 vout_v 0.5 1e-6}
expect_failure noise_wideband {ngspice -b noise_wideband.spice} vnoise_uv
expect_failure noise_no_vout {ngspice -b noise_no_vout.spice} vnoise_uv
expect_failure noise_no_source {ngspice -b noise_no_source.spice} vnoise_uv

# LARGEST CONTRIBUTORS
set top [list tclsh [file join $root benches noise_top.tcl]]
set largest {noise_top1_uv 1200 0.01 noise_top2_uv 400 0.01 noise_top3_uv 300 0.01 noise_top4_uv 100 0.01 noise_top5_uv 50 0.01}
expect_figures noise_top_descending [list {*}$top $cases/noise_top_descending] $largest
expect_figures noise_top_ascending [list {*}$top $cases/noise_top_ascending] $largest
expect_failure noise_top_nan [list {*}$top $cases/noise_top_nan] noise_top1_uv
expect_failure noise_top_no_total [list {*}$top $cases/noise_top_no_total] noise_top1_uv
expect_failure noise_top_partial [list {*}$top $cases/noise_top_partial] noise_top1_uv
expect_failure noise_top_missing_folder [list {*}$top $cases/no_such_case] noise_top1_uv
