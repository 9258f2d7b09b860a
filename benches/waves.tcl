proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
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

# Columns of a wrdata file written with wr_singlescale and wr_vecnames, as one list each: time,
# v(hit) and v(vout) unless others are named.
proc read_waves {path {names {time v(hit) v(vout)}}} {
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
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} { fail "$path has no column $name" }
        lappend columns $index
    }
    if {[llength $rows] < 2} { fail "$path holds fewer than two points" }
    set time_index [lsearch -exact $header time]
    if {$time_index < 0} { fail "$path has no column time" }
    set last -1e99
    foreach index $columns { set values($index) {} }
    foreach row $rows {
        set t [lindex $row $time_index]
        if {$t < $last} { fail "time runs backwards in $path at $t" }
        set last $t
        foreach index $columns { lappend values($index) [lindex $row $index] }
    }
    return [lmap index $columns { set values($index) }]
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

# Time from which vout stays within band of level, searched from the time from on. The baseline must
# then hold for at least as long as it took to get there, or it is not taken as settled.
proc settle_time {path time vout from level band} {
    set entered $from
    set previous_t {}
    set previous_distance {}
    foreach t $time v $vout {
        if {$t < $from} continue
        set distance [expr {abs($v - $level)}]
        if {$distance > $band} {
            set entered {}
        } elseif {$entered eq ""} {
            set entered [expr {$previous_t + ($t - $previous_t) * ($previous_distance - $band) / ($previous_distance - $distance)}]
        }
        set previous_t $t
        set previous_distance $distance
    }
    if {$previous_t eq ""} { fail "$path holds no data after $from s" }
    if {$entered eq ""} { fail "vout in $path ends outside the band" }
    if {[lindex $time end] - $entered < $entered - $from} {
        fail "vout in $path enters the band at $entered s, too late in the run to call it settled"
    }
    return $entered
}
