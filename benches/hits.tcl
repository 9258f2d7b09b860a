source [file join [file dirname [info script]] waves.tcl]

set folder [expr {$argc > 0 ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} { fail "usage: tclsh hits.tcl FOLDER (or SIGNOFF_DIR set)" }
set meta [read_meta [file join $folder train_meta.txt] {gain_uv_per_e first_pulse_s period_s pulses hit_threshold_v}]
lassign [read_waves [file join $folder train.dat]] time hit vout

set first [dict get $meta first_pulse_s]
set period [dict get $meta period_s]
set pulses [expr {int([dict get $meta pulses])}]
set threshold [dict get $meta hit_threshold_v]
set gain [dict get $meta gain_uv_per_e]
if {$gain <= 0} { fail "gain $gain uV/e is not positive" }
if {$pulses < 1 || $period <= 0} { fail "no pulses in the meta file" }
set end [expr {$first + ($pulses - 1) * $period + 0.5 * $period}]
if {[lindex $time end] < $end} { fail "data end at [lindex $time end] s, before the last window closes at $end s" }

# RISING EDGES A WINDOW
set counts [lrepeat $pulses 0]
set outside 0
for {set i 1} {$i < [llength $time]} {incr i} {
    if {[lindex $hit [expr {$i - 1}]] < $threshold && [lindex $hit $i] >= $threshold} {
        set window [expr {int(floor(([lindex $time $i] - $first) / $period))}]
        if {$window < 0 || $window >= $pulses} {
            incr outside
        } else {
            lset counts $window [expr {[lindex $counts $window] + 1}]
        }
    }
}
set missed 0
set extra $outside
foreach count $counts {
    if {$count == 0} { incr missed }
    if {$count > 1} { incr extra [expr {$count - 1}] }
}

# BASELINE JUST BEFORE EACH HIT
set lead 20e-9
set base [value_at $time $vout [expr {$first - $lead}]]
set worst 0.0
for {set k 1} {$k < $pulses} {incr k} {
    set distance [expr {abs([value_at $time $vout [expr {$first + $k * $period - $lead}]] - $base)}]
    if {$distance > $worst} { set worst $distance }
}

puts "errors = [expr {$missed + $extra}]"
puts "missed = $missed"
puts "extra = $extra"
puts [format "return_e = %.2f" [expr {$worst / ($gain * 1e-6)}]]
