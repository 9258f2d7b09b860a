# NOISY TRAIN: NOISE ESTIMATE, CALIBRATION AND ACHIEVED NOISE
# The deck writes train.dat and train_meta.txt where it runs, so each case runs in a scratch folder.
proc noisy_case {name} {
    global root cases
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return [list sh -c "cd $folder && ngspice -b [file join $cases $name.spice]"]
}

expect_figures train_noisy_known [noisy_case train_noisy_known] {gain_uv_per_e 32.73 0.1 vth_mv 32.6 0.2 vnoise_uv 985.3 5 vnoise_tran_uv 985 150}
expect_figures train_noisy_known_hits [list tclsh [file join $root benches hits.tcl] [file join $root build tests train_noisy_known]] {missed 0 0}
expect_failure train_noisy_no_noise [noisy_case train_noisy_no_noise] vnoise_tran_uv
expect_failure train_noisy_noiseless [noisy_case train_noisy_noiseless] vnoise_uv
expect_failure train_noisy_unsettled [noisy_case train_noisy_unsettled] vnoise_uv
