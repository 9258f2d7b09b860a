source [file join [file dirname [info script]] waves.tcl]

# Time and vout from from to to, less the window after each pulse, as two lists.
proc quiet_points {time vout first period window from to} {
    set quiet_time {}
    set quiet_vout {}
    foreach t $time v $vout {
        if {$t < $from || $t >= $to} continue
        set since [expr {$t - $first - floor(($t - $first) / $period) * $period}]
        if {$t >= $first && $since < $window} continue
        lappend quiet_time $t
        lappend quiet_vout $v
    }
    return [list $quiet_time $quiet_vout]
}

set folder [expr {$argc > 0 ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} { fail "usage: tclsh leakstep.tcl FOLDER (or SIGNOFF_DIR set)" }
set meta [read_meta [file join $folder leakstep_meta.txt] \
    {gain_uv_per_e idle_v hit_threshold_v band_e first_pulse_s period_s window_s step_up_s step_down_s}]
dict with meta {}
if {$gain_uv_per_e <= 0} { fail "gain $gain_uv_per_e uV/e is not positive" }
if {$band_e <= 0} { fail "band $band_e e is not positive" }
if {$window_s <= 0 || $window_s >= $period_s} { fail "window $window_s s does not fit the period $period_s s" }
if {$step_down_s <= $step_up_s} { fail "the leakage falls before it rises" }
set band [expr {$band_e * $gain_uv_per_e * 1e-6}]
lassign [read_waves [file join $folder leakstep.dat]] time hit vout
set end [lindex $time end]
if {$end <= $step_down_s} { fail "leakstep.dat ends before the leakage falls" }

# RECOVERY AFTER EACH STEP
lassign [quiet_points $time $vout $first_pulse_s $period_s $window_s $step_up_s $step_down_s] up_time up_vout
set up [expr {[settle_time "leakstep.dat (step up)" $up_time $up_vout $step_up_s $idle_v $band] - $step_up_s}]
lassign [quiet_points $time $vout $first_pulse_s $period_s $window_s $step_down_s [expr {$end + 1}]] down_time down_vout
set down [expr {[settle_time "leakstep.dat (step down)" $down_time $down_vout $step_down_s $idle_v $band] - $step_down_s}]

# HITS A PULSE
# Pulses whose window closes inside the data each count their rising edges; edges outside every
# window are extra.
set pulses [expr {int(floor(($end - $window_s - $first_pulse_s) / $period_s)) + 1}]
set counts [lrepeat $pulses 0]
set extra 0
set previous {}
foreach t $time h $hit {
    if {$previous ne "" && $previous < $hit_threshold_v && $h >= $hit_threshold_v} {
        set k [expr {int(floor(($t - $first_pulse_s) / $period_s))}]
        set since [expr {$t - $first_pulse_s - $k * $period_s}]
        if {$k >= 0 && $k < $pulses && $since < $window_s} {
            lset counts $k [expr {[lindex $counts $k] + 1}]
        } else {
            incr extra
        }
    }
    set previous $h
}
set lost 0
foreach count $counts {
    if {$count == 0} { incr lost }
    if {$count > 1} { incr extra [expr {$count - 1}] }
}

puts [format "recover_up_us = %.2f" [expr {$up * 1e6}]]
puts [format "recover_down_us = %.2f" [expr {$down * 1e6}]]
puts [format "recover_us = %.2f" [expr {max($up, $down) * 1e6}]]
puts "pulses = $pulses"
puts "lost_hits = $lost"
puts "extra_hits = $extra"
