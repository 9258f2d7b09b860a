proc fail {message} {
    puts stderr "noise_top.tcl: $message"
    exit 1
}

proc read_totals {path} {
    if {![file readable $path]} { fail "no file $path" }
    set totals [dict create]
    set channel [open $path]
    while {[gets $channel line] >= 0} {
        if {![regexp {^\s*onoise_total(\.\S+)?\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value < 0} {
            close $channel
            fail "not a noise voltage in $path: $line"
        }
        dict set totals [string range $name 1 end] $value
    }
    close $channel
    if {![dict exists $totals ""]} { fail "$path has no onoise_total" }
    return $totals
}

set folder [expr {$argc > 0 ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} { fail "usage: tclsh noise_top.tcl FOLDER (or SIGNOFF_DIR set)" }
set totals [read_totals [file join $folder noise_devices.txt]]
set total [dict get $totals ""]
dict unset totals ""
if {$total <= 0} { fail "the total output noise is $total V" }

# DEVICE TOTALS
# ngspice names a device's own sources (id, 1overf, rd, ...) after the device, one level down.
set devices {}
set power 0.0
dict for {name value} $totals {
    set parent [join [lrange [split $name .] 0 end-1] .]
    if {[dict exists $totals $parent]} continue
    lappend devices [list $name $value]
    set power [expr {$power + $value * $value}]
}
if {[llength $devices] == 0} { fail "no device totals" }
if {abs(sqrt($power) / $total - 1) > 0.01} {
    fail [format "the devices add up to %.4g V against a total of %.4g V" [expr {sqrt($power)}] $total]
}

# LARGEST FIVE
set rank 0
foreach device [lrange [lsort -real -decreasing -index 1 $devices] 0 4] {
    lassign $device name value
    incr rank
    puts [format "noise_top%d_uv = %.2f" $rank [expr {$value * 1e6}]]
    puts [format "noise_top%d: %s, %.1f%% of the output noise power" $rank $name \
        [expr {100.0 * $value * $value / ($total * $total)}]]
}
