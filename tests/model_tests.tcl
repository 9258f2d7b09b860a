# CHANNEL MODEL: MEASUREMENTS OF THE TRANSISTOR RUNS
set model [list tclsh [file join $root benches model.tcl]]
expect_figures model_delta_known [list {*}$model delta model_delta_known.dat 200e-9] \
    {amp300_mv 9.0 0.01 peak300_ns 30.0 0.3 rise50_300_ns 6.959 0.1 fall90_300_ns 45.954 0.1 fall50_300_ns 80.350 0.1 fall10_300_ns 146.69 0.2}
expect_failure model_delta_inverted [list {*}$model delta model_delta_inverted.dat 200e-9] amp300_mv
expect_failure model_delta_unsettled [list {*}$model delta model_delta_unsettled.dat 200e-9] amp300_mv
expect_failure model_delta_garbled [list {*}$model delta model_delta_garbled.dat 200e-9] amp300_mv
expect_failure model_delta_missing [list {*}$model delta no_such_file.dat 200e-9] amp300_mv
expect_figures model_return_known [list {*}$model return model_return_known.dat 200e-9] {clip_mv 600 0.5 slope_mv_per_ns 0.2 0.002}
expect_failure model_return_low [list {*}$model return model_return_low.dat 200e-9] slope_mv_per_ns
expect_figures model_peak_known [list {*}$model peak model_delta_known.dat 200e-9] {peak_ns 30.0 0.3 height_mv 9.0 0.01}
set disc_windows {2.6e-6 8e-6 {20e-6 22e-6 23e-6} 4e3}
expect_figures model_disc_known [list {*}$model disc model_disc_known.dat {*}$disc_windows] \
    {trip_rise_mv 1.0 0.2 trip_fall_mv -5.0 0.2 delay_ns 20 1.0 delay_area_mv_ns 500 20 fall_delay_ns 50 1.0}
expect_failure model_disc_stuck [list {*}$model disc model_disc_stuck.dat {*}$disc_windows] trip_rise_mv

# CHANNEL MODEL: FIT OF ITS SHAPE
file mkdir [file join $root build tests]
set fit_binary [file join $root build tests fit.vvp]
if {[catch {exec iverilog -g2012 -o $fit_binary [file join $root model popfe_model.sv] [file join $root model popfe_fit.sv] 2>@1} message]} {
    report model_fit_compile 0 $message
} else {
    set fitted [file join $root build tests fitted.params]
    expect_figures model_fit_known [list vvp -n $fit_binary +figures=model_fit_known.txt +params=$fitted] \
        {gain_mv_per_e_fast 0.03 0.0003 rise_ns_fast 8 0.1 damping_fast 0.7 0.01 lag_ns_fast 60 1 return_ns_fast 300 3
         gain_mv_per_e_slow 0.029 0.0003 rise_ns_slow 18 0.2 damping_slow 0.9 0.01 lag_ns_slow 100 1.5 return_ns_slow 250 3}
    expect_failure model_fit_garbled [list vvp -n $fit_binary +figures=model_fit_garbled.txt +params=$fitted] gain_mv_per_e_fast
    expect_failure model_fit_missing [list vvp -n $fit_binary +figures=no_such_file.txt +params=$fitted] gain_mv_per_e_fast
}
