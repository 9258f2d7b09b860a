# Run from the project's root: tclsh tests/cases/curves_make_cases.tcl
# Writes the S-curve tables tests/cases/curves_*.txt for model/curves.tcl fit.

set cases [file dirname [info script]]

proc write_case {name comment rows} {
    global cases
    set channel [open [file join $cases curves_$name.txt] w]
    puts $channel "# made by curves_make_cases.tcl: $comment"
    puts $channel "# mode threshold_e vth_mv charge_e trials hits doubles"
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

# Gaussian integral by Simpson's rule, independent of the erfc that the fit uses.
proc normal {z} {
    set steps 2000
    set h [expr {$z / $steps}]
    set sum 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set weight [expr {$i == 0 || $i == $steps ? 1 : ($i % 2 ? 4 : 2)}]
        set t [expr {$i * $h}]
        set sum [expr {$sum + $weight * exp(-0.5 * $t * $t)}]
    }
    return [expr {0.5 + $sum * $h / 3.0 / sqrt(2 * acos(-1))}]
}

# Rows of an S-curve with its 50% point and sigma, points charges from first in steps of step.
proc curve {mode threshold middle sigma first step points trials} {
    set rows {}
    for {set i 0} {$i < $points} {incr i} {
        set charge [expr {$first + $i * $step}]
        set hits [expr {round($trials * [normal [expr {($charge - $middle) / double($sigma)}]])}]
        lappend rows [list $mode $threshold 29.0 $charge $trials $hits 0]
    }
    return $rows
}

# KNOWN CASES
# Two curves with unequal widths, each 50% point away from its threshold label; the same rows in
# both orders.
set fast [curve fast 1000 1000 90 640 45 17 10000]
set slow [curve slow 600 620 60 380 30 17 10000]
set known "fast 1000 e at 1000 e, sigma 90 e; slow 600 e at 620 e, sigma 60 e; 10000 trials"
write_case known $known [concat $fast $slow]
write_case known_reversed "$known; rows in reverse order" [lreverse [concat $fast $slow]]

# BAD TABLES
write_case falling "fast 1000 e at 1000 e, sigma 90 e, probability falling with charge" \
    [lmap row $fast {lreplace $row 5 5 [expr {10000 - [lindex $row 5]}]}]
write_case step "fast 1000 e, every row at 0 or 1" [curve fast 1000 1000 1 640 45 17 20]
write_case no_crossing "fast 1000 e at 1500 e, under 50% at every charge" [curve fast 1000 1500 90 640 45 17 10000]
write_case no_rows "header only" {}
set garbled $fast
lset garbled 8 5 many
write_case garbled "fast 1000 e, one hit count not a number" $garbled
set short $fast
lset short 8 [lrange [lindex $short 8] 0 5]
write_case short_row "fast 1000 e, one row without its doubles" $short
set over $fast
lset over 8 5 10001
write_case hits_over_trials "fast 1000 e, one row with more hits than trials" $over
set nan $fast
lset nan 8 3 nan
write_case nan "fast 1000 e, one charge not a number" $nan
