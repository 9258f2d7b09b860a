source [file join [file dirname [info script]] waves.tcl]

# Rising crossings of threshold from the time from on; a hit already high at from counts as one.
proc rising_edges {time hit threshold from} {
    set count 0
    set previous {}
    foreach t $time h $hit {
        if {$t < $from} continue
        if {($previous eq "" || $previous < $threshold) && $h >= $threshold} { incr count }
        set previous $h
    }
    return $count
}

set folder [expr {$argc > 0 ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} { fail "usage: tclsh wake.tcl FOLDER (or SIGNOFF_DIR set)" }
set meta [read_meta [file join $folder wake_meta.txt] {gain_uv_per_e idle_v hit_threshold_v band_e pd_from_s pd_to_s toggle_s toggle_quiet_s}]
dict with meta {}
if {$gain_uv_per_e <= 0} { fail "gain $gain_uv_per_e uV/e is not positive" }
if {$band_e <= 0} { fail "band $band_e e is not positive" }
if {$pd_to_s <= $pd_from_s} { fail "pd falls before it rises" }
if {$toggle_quiet_s < 0} { fail "toggle_quiet_s $toggle_quiet_s is negative" }
set volts_per_e [expr {$gain_uv_per_e * 1e-6}]
set band [expr {$band_e * $volts_per_e}]
lassign [read_waves [file join $folder wake_pd.dat]] pd_time pd_hit pd_vout
lassign [read_waves [file join $folder wake_mode.dat]] mode_time mode_hit mode_vout
lassign [read_waves [file join $folder wake_power.dat]] power_time power_hit power_vout
if {[lindex $pd_time end] <= $pd_to_s} { fail "wake_pd.dat ends before pd falls" }
if {[lindex $mode_time end] <= $toggle_s} { fail "wake_mode.dat ends before the mode toggles" }

# RELEASE OF POWER-DOWN
set wake [expr {[settle_time wake_pd.dat $pd_time $pd_vout $pd_to_s $idle_v $band] - $pd_to_s}]

# MODE TOGGLE
# The move in the first toggle_quiet_s is the lines' own settling, timed by toggle_us; toggle_e is the
# servo's later shift.
set toggle_back [expr {[settle_time wake_mode.dat $mode_time $mode_vout $toggle_s $idle_v $band] - $toggle_s}]
set quiet_end [expr {$toggle_s + $toggle_quiet_s}]
if {[lindex $mode_time end] <= $quiet_end} { fail [format "wake_mode.dat ends before %.1f us" [expr {$quiet_end * 1e6}]] }
set toggle 0.0
foreach t $mode_time v $mode_vout {
    if {$t >= $quiet_end && abs($v - $idle_v) > $toggle} { set toggle [expr {abs($v - $idle_v)}] }
}

# POWER-UP
set powerup [settle_time wake_power.dat $power_time $power_vout 0.0 $idle_v $band]

puts [format "wake_us = %.2f" [expr {$wake * 1e6}]]
puts [format "toggle_e = %.1f" [expr {$toggle / $volts_per_e}]]
puts [format "toggle_us = %.2f" [expr {$toggle_back * 1e6}]]
# The counter is enabled once the baseline is in the band for good; a toggle leaves it enabled.
set pd_hits [rising_edges $pd_time $pd_hit $hit_threshold_v [expr {$pd_to_s + $wake}]]
set mode_hits [rising_edges $mode_time $mode_hit $hit_threshold_v $toggle_s]
puts "false_hits = [expr {$pd_hits + $mode_hits}]"
puts [format "powerup_us = %.2f" [expr {$powerup * 1e6}]]
puts "powerup_hits = [rising_edges $power_time $power_hit $hit_threshold_v 0.0]"
