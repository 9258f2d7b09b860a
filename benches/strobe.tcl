source [file join [file dirname [info script]] waves.tcl]

# Largest move of values from base in [from, to), with its sign.
proc excursion {time values from to base} {
    set worst 0.0
    foreach t $time v $values {
        if {$t < $from || $t >= $to} continue
        if {abs($v - $base) > abs($worst)} { set worst [expr {$v - $base}] }
    }
    return $worst
}

# Rising crossings of threshold with their time in [from, to).
proc rising_edges {time hit threshold from to} {
    set count 0
    for {set i 1} {$i < [llength $time]} {incr i} {
        set t [lindex $time $i]
        if {$t < $from || $t >= $to} continue
        if {[lindex $hit [expr {$i - 1}]] < $threshold && [lindex $hit $i] >= $threshold} { incr count }
    }
    return $count
}

set folder [expr {$argc > 0 ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} { fail "usage: tclsh strobe.tcl FOLDER (or SIGNOFF_DIR set)" }
set meta [read_meta [file join $folder strobe_meta.txt] {pad_charge_e pad_s assert_s release_s end_s hit_threshold_v}]
lassign [read_waves [file join $folder strobe.dat]] time hit vout
dict with meta {}
if {!($pad_s < $assert_s && $assert_s < $release_s && $release_s < $end_s)} {
    fail "pad pulse, assertion, release and end are not in order"
}
if {$pad_charge_e <= 0} { fail "pad charge $pad_charge_e e is not positive" }
if {[lindex $time end] < $end_s} { fail "data end at [lindex $time end] s, before $end_s s" }

# GAIN OF THE PAD PULSE
set lead 20e-9
set pad_base [value_at $time $vout [expr {$pad_s - $lead}]]
set pad_peak [excursion $time $vout $pad_s $assert_s $pad_base]
if {$pad_peak <= 0} { fail "the pad pulse moves vout by $pad_peak V" }

# STEP ON ASSERTION
# The step keeps its sign, so charge of the wrong polarity reads negative.
set strobe_base [value_at $time $vout [expr {$assert_s - $lead}]]
set step [excursion $time $vout $assert_s $release_s $strobe_base]

# HITS
set after_end [expr {[lindex $time end] + 1.0}]
puts "hits_assert = [rising_edges $time $hit $hit_threshold_v $assert_s $release_s]"
puts "hits_release = [rising_edges $time $hit $hit_threshold_v $release_s $after_end]"
puts [format "charge_e = %.1f" [expr {$pad_charge_e * $step / $pad_peak}]]
