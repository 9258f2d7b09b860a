proc fail {message} {
    puts stderr "hits.tcl: $message"
    exit 1
}

proc read_meta {path} {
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
    foreach key {gain_uv_per_e first_pulse_s period_s pulses hit_threshold_v} {
        if {![dict exists $meta $key]} { fail "$path has no $key" }
    }
    return $meta
}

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
    set n [llength $time]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} { fail "no data at $t s" }
    for {set i 1} {$i < $n} {incr i} {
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

set folder [expr {$argc > 0 ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} { fail "usage: tclsh hits.tcl FOLDER (or SIGNOFF_DIR set)" }
set meta [read_meta [file join $folder train_meta.txt]]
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
