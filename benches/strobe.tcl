proc fail {message} {
    puts stderr "strobe.tcl: $message"
    exit 1
}

proc read_meta {path keys} {
    if {![file readable $path]} { fail "no file $path" }
    set meta [dict create]
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            fail "garbled line in $path: $line"
        }
        dict set meta [lindex $line 0] [lindex $line 1]
    }
    close $channel
    foreach key $keys {
        if {![dict exists $meta $key]} { fail "$path has no $key" }
    }
    return $meta
}

# Columns time, v(hit) and v(vout) of a wrdata file, as three lists.
proc read_waves {path} {
    if {![file readable $path]} { fail "no file $path" }
    set channel [open $path]
    set header {}
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$header eq ""} {
            set header [string tolower $line]
            continue
        }
        if {[llength $line] != [llength $header]} {
            close $channel
            fail "line $number of $path has [llength $line] fields, the header [llength $header]"
        }
        foreach field $line {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                close $channel
                fail "line $number of $path is not numeric: $line"
            }
        }
        lappend rows $line
    }
    close $channel
    set columns [dict create]
    foreach name {time v(hit) v(vout)} {
        set index [lsearch -exact $header $name]
        if {$index < 0} { fail "$path has no column $name" }
        dict set columns $name $index
    }
    if {[llength $rows] < 2} { fail "$path holds fewer than two points" }
    set time {}
    set hit {}
    set vout {}
    set last -1e99
    foreach row $rows {
        set t [lindex $row [dict get $columns time]]
        if {$t < $last} { fail "time runs backwards in $path at $t" }
        set last $t
        lappend time $t
        lappend hit [lindex $row [dict get $columns v(hit)]]
        lappend vout [lindex $row [dict get $columns v(vout)]]
    }
    return [list $time $hit $vout]
}

proc value_at {time values t} {
    if {$t < [lindex $time 0] || $t > [lindex $time end]} { fail "no data at $t s" }
    for {set i 1} {$i < [llength $time]} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 >= $t} {
            set t0 [lindex $time [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
}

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
