source [file join [file dirname [info script]] waves.tcl]

# Time (s) at which values cross level between indices from and to, interpolated; -1 if never.
proc crossing {time values level from to} {
    set step [expr {$to >= $from ? 1 : -1}]
    for {set i $from} {$i != $to} {incr i $step} {
        set j [expr {$i + $step}]
        set va [lindex $values $i]
        set vb [lindex $values $j]
        if {($va - $level) * ($vb - $level) <= 0 && $va != $vb} {
            set ta [lindex $time $i]
            return [expr {$ta + ($level - $va) / ($vb - $va) * ([lindex $time $j] - $ta)}]
        }
    }
    return -1
}

proc index_at {time t} {
    set i 0
    foreach ti $time { if {$ti >= $t} { return $i }; incr i }
    return [expr {[llength $time] - 1}]
}

# PULSE ON VOUT
# Baseline at the pulse's start t0 (s), which must have settled; the peak's index; height in mV and
# peak time in ns from t0.
proc pulse_peak {time vout t0} {
    set base [value_at $time $vout $t0]
    if {abs([lindex $vout 0] - $base) > 1e-4} {
        fail [format "vout moves %.3g V before the pulse: start not settled" [expr {[lindex $vout 0] - $base}]]
    }
    set top -1
    set highest -1e9
    set lowest 1e9
    set i 0
    foreach t $time v $vout {
        if {$t >= $t0} {
            if {$v > $highest} { set highest $v; set top $i }
            if {$v < $lowest} { set lowest $v }
        }
        incr i
    }
    if {$highest - $base <= $base - $lowest} { fail "vout falls further than it rises after the pulse: wrong polarity" }
    if {$top >= [llength $time] - 1} { fail "vout still rises at the end of the run" }
    return [list $base $top [expr {($highest - $base) * 1e3}] [expr {([lindex $time $top] - $t0) * 1e9}]]
}

# 300 e delta-like pulse: height, peak time, 50% on the rise, 90%, 50% and 10% on the return.
proc delta_figures {time vout t0} {
    lassign [pulse_peak $time $vout $t0] base top height peak_ns
    set rise50 [crossing $time $vout [expr {$base + $height / 2e3}] [index_at $time $t0] $top]
    if {$rise50 < 0} { fail "no 50% point on the rise" }
    set figures [list amp300_mv $height peak300_ns $peak_ns rise50_300_ns [expr {($rise50 - $t0) * 1e9}]]
    set last [expr {[llength $time] - 1}]
    foreach share {0.9 0.5 0.1} name {fall90_300_ns fall50_300_ns fall10_300_ns} {
        set at [crossing $time $vout [expr {$base + $share * $height / 1e3}] $top $last]
        if {$at < 0} { fail "vout does not return to [expr {$share * 100}]% of its peak" }
        lappend figures $name [expr {($at - $t0) * 1e9}]
    }
    return $figures
}

# 50 000 e pad pulse: the ceiling, and the return's slope from 250 to 125 mV above the baseline.
proc return_figures {time vout t0} {
    lassign [pulse_peak $time $vout $t0] base top height peak_ns
    if {$height < 300} { fail [format "the 50000 e pulse reaches only %.1f mV" $height] }
    set last [expr {[llength $time] - 1}]
    set upper [crossing $time $vout [expr {$base + 0.25}] $top $last]
    set lower [crossing $time $vout [expr {$base + 0.125}] $top $last]
    if {$upper < 0 || $lower < 0} { fail "the 50000 e pulse does not return through 250 and 125 mV" }
    return [list clip_mv $height slope_mv_per_ns [expr {125.0 / (($lower - $upper) * 1e9)}]]
}

# DISCRIMINATOR
# Trips from the slow ramps (slope, V/s) between ramp_up and ramp_down and before the steps; the
# delay's constant part and overdrive area from the two rising steps, the fall delay from the step
# down. The trips and the delays depend on each other, so three passes.
proc disc_figures {time vin hit vth dvdd ramp_up ramp_down steps slope} {
    set last [expr {[llength $time] - 1}]
    set half [expr {[lindex $dvdd 0] / 2.0}]
    lassign $steps step1 step2 step_down
    set up [index_at $time $ramp_up]
    set down [index_at $time $ramp_down]
    set first_step [index_at $time $step1]
    set second_step [index_at $time $step2]
    set falling_step [index_at $time $step_down]
    if {[lindex $hit $up] > $half} { fail "hit is high before the ramp up" }
    set rise_at [crossing $time $hit $half $up $down]
    set fall_at [crossing $time $hit $half $down $first_step]
    if {$rise_at < 0 || $fall_at < 0} { fail "hit does not switch on the slow ramps" }
    set threshold [value_at $time $vth $rise_at]
    set rise_v [value_at $time $vin $rise_at]
    set fall_v [value_at $time $vin $fall_at]
    set hits {}
    foreach from [list $first_step $second_step] to [list $second_step $falling_step] {
        set at [crossing $time $hit $half $from $to]
        if {$at < 0} { fail "hit does not rise on a step" }
        lappend hits $at
    }
    set drop [crossing $time $hit $half $falling_step $last]
    if {$drop < 0} { fail "hit does not fall after the step down" }

    set delay 0.0
    set area 0.0
    set fall_delay 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set trip_rise [expr {$rise_v - $threshold - sqrt(2.0 * $area * $slope) - $slope * $delay}]
        set trip_fall [expr {$fall_v - $threshold + $slope * $fall_delay}]
        set trip [expr {$threshold + $trip_rise}]
        # overdrive area of each step up to a time, in V s
        set areas {}
        foreach from [list $first_step $second_step] at $hits {
            set times [list [lindex $time $from]]
            set sums {0.0}
            set sum 0.0
            for {set i $from} {[lindex $time $i] <= $at && $i < $last} {incr i} {
                set next [expr {$i + 1}]
                set over [expr {max([lindex $vin $i] - $trip, 0.0)}]
                set over_next [expr {max([lindex $vin $next] - $trip, 0.0)}]
                set sum [expr {$sum + ($over + $over_next) / 2 * ([lindex $time $next] - [lindex $time $i])}]
                lappend times [lindex $time $next]
                lappend sums $sum
            }
            lappend areas [list $times $sums]
        }
        # the constant delay d at which both steps had built the same area by hit - d
        set low 0.0
        set high [expr {min([lindex $hits 0] - $step1, [lindex $hits 1] - $step2)}]
        for {set i 0} {$i < 40} {incr i} {
            set middle [expr {($low + $high) / 2}]
            set a1 [value_at {*}[lindex $areas 0] [expr {[lindex $hits 0] - $middle}]]
            set a2 [value_at {*}[lindex $areas 1] [expr {[lindex $hits 1] - $middle}]]
            if {$a1 < $a2} { set low $middle } else { set high $middle }
        }
        set delay $middle
        set area [value_at {*}[lindex $areas 1] [expr {[lindex $hits 1] - $delay}]]
        set fall_cross [crossing $time $vin [expr {$threshold + $trip_fall}] $falling_step $last]
        if {$fall_cross < 0} { fail "vin does not cross the falling trip on the step down" }
        set fall_delay [expr {$drop - $fall_cross}]
    }
    if {$area <= 0 || $fall_delay < 0} { fail "no discriminator delay measured" }
    return [list trip_rise_mv [expr {$trip_rise * 1e3}] trip_fall_mv [expr {$trip_fall * 1e3}] \
        delay_ns [expr {$delay * 1e9}] delay_area_mv_ns [expr {$area * 1e12}] fall_delay_ns [expr {$fall_delay * 1e9}]]
}

# RUNS
proc ngspice {folder name include fast extra} {
    global env root
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "popfe model runs: $name"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root benches $include]"
    puts $channel ".param fast=$fast vdd=$env(SIGNOFF_VDD) $extra"
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >$name.log 2>@1} message]
    cd $here
    set log [file join $folder $name.log]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status || [regexp -nocase {(^|\n)\s*error|simulation interrupted|quit 1|doAnalyses} $text]} {
        fail "ngspice failed in $deck (see $log)"
    }
}

proc run_model {folder} {
    global root
    set figures {}
    foreach fast {1 0} mode {fast slow} {
        set here [file join $folder $mode]
        ngspice $here channel model_channel.spice $fast ""
        set idle [dict get [read_meta [file join $here model_idle.txt] idle_v] idle_v]
        foreach {name value} [delta_figures {*}[read_waves [file join $here model_delta300.dat] {time v(vout)}] 200e-9] {
            lappend figures ${name}_$mode $value
        }
        foreach {name value} [return_figures {*}[read_waves [file join $here model_pulse50k.dat] {time v(vout)}] 200e-9] {
            lappend figures ${name}_$mode $value
        }
        lassign [pulse_peak {*}[read_waves [file join $here model_pulse4000.dat] {time v(vout)}] 200e-9] base top height peak_ns
        dict set transistor $mode $peak_ns
        lappend figures base_v_$mode $idle

        ngspice $here noise model_noise.spice $fast ""
        set noise [read_meta [file join $here model_noise.txt] {vnoise_uv median_hz}]
        set vnoise [dict get $noise vnoise_uv]
        lappend figures noise_mv_$mode [expr {$vnoise / 1e3}]
        set median [dict get $noise median_hz]
        lappend figures noise_ns_$mode [expr {1e9 / (2 * 3.14159265358979 * $median)}]
        dict set enc $mode [expr {$vnoise / 1e3 / ([dict get $figures amp300_mv_$mode] / 300.0)}]

        ngspice $here disc model_disc.spice $fast "vthv=[expr {$idle + 0.027}]"
        set waves [read_waves [file join $here model_disc.dat] {time v(vout) v(hit) v(vth) v(dvdd)}]
        foreach {name value} [disc_figures {*}$waves 2.6e-6 8e-6 {20e-6 22e-6 23e-6} 4e3] {
            lappend figures ${name}_$mode $value
        }
    }
    return [list $figures $transistor $enc]
}

proc compile {folder name sources} {
    global root
    set binary [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}[lmap source $sources {file join $root model $source}] 2>@1} message]} {
        fail "iverilog: $message"
    }
    return $binary
}

proc simulate {binary arguments} {
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} output]} { fail "vvp [file tail $binary]: $output" }
    if {[regexp {FATAL|ERROR} $output]} { fail "vvp [file tail $binary]: $output" }
    return $output
}

proc figures_of {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} { dict set result $name $value }
    }
    return $result
}

# MAIN
set root [pwd]
if {$argc > 0} {
    # one measurement on a file, for the tests
    lassign $argv what path
    switch -- $what {
        delta { set result [delta_figures {*}[read_waves $path {time v(vout)}] [lindex $argv 2]] }
        return { set result [return_figures {*}[read_waves $path {time v(vout)}] [lindex $argv 2]] }
        peak {
            lassign [pulse_peak {*}[read_waves $path {time v(vout)}] [lindex $argv 2]] base top height peak_ns
            set result [list peak_ns $peak_ns height_mv $height]
        }
        disc {
            set waves [read_waves $path {time v(vout) v(hit) v(vth) v(dvdd)}]
            set result [disc_figures {*}$waves {*}[lrange $argv 2 end]]
        }
        default { fail "usage: tclsh benches/model.tcl \[delta|return|peak|disc FILE ...\]" }
    }
    foreach {name value} $result { puts "$name = $value" }
    exit 0
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
lassign [run_model $folder] figures transistor enc

set path [file join $folder model_figures.txt]
set channel [open $path w]
foreach {name value} $figures { puts $channel "$name $value" }
close $channel
set params [file join $folder popfe.params]
puts [simulate [compile $folder fit {popfe_model.sv popfe_fit.sv}] [list +figures=$path +params=$params]]

# ENC beside the constants, for the S-curves
set channel [open $params a]
foreach mode {fast slow} { puts $channel "# enc_${mode}_e [dict get $enc $mode]" }
close $channel

set runs [compile $folder runs {popfe_model.sv popfe_runs.sv}]
set output [simulate $runs [list +params=$params +job=peak +noise=0]]
set model [figures_of $output]
foreach mode {fast slow} {
    set key model_peak_${mode}_ns
    if {![dict exists $model $key]} { fail "the model printed no $key" }
    set ours [dict get $model $key]
    set theirs [dict get $transistor $mode]
    puts "tran_peak_${mode}_ns = $theirs"
    puts "$key = $ours"
    puts "peak_err_${mode}_pct = [expr {abs($ours - $theirs) / $theirs * 100}]"
    puts "enc_${mode}_e = [dict get $enc $mode]"
}
# TIME OVER THRESHOLD AND DOUBLE-PULSE RESOLUTION
# rows "walk MODE 1000 VTH_MV CHARGE LEAD_NS TOT_NS" and "dpr MODE 1000 VTH_MV 4000 SPACING_NS"
set output [simulate $runs [list +params=$params +job=timewalk]]
foreach line [split $output \n] {
    set fields [regexp -all -inline {\S+} $line]
    switch -- [lindex $fields 0] {
        walk {
            lassign $fields - mode - - charge lead tot
            if {$charge in {4000 50000}} { puts "tot${charge}_${mode}_us = [expr {$tot / 1e3}]" }
        }
        dpr {
            lassign $fields - mode - - - spacing
            dict set resolution $mode [expr {$spacing / 1e3}]
        }
    }
}
foreach mode {fast slow} {
    if {![info exists resolution] || ![dict exists $resolution $mode]} { fail "the model printed no double-pulse resolution in $mode mode" }
    puts "dpr_${mode}_us = [dict get $resolution $mode]"
}
