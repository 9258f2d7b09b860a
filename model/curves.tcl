set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build curves]
set usage "usage: tclsh model/curves.tcl scurves|timewalk PARAMS_FILE, or fit TABLE_FILE"

# About 4 minutes of S-curves in all; a fitted sigma is then known to about 12%.
set trials 20
set seed 1

proc fail {message} {
    puts stderr "curves.tcl: $message"
    exit 1
}

proc number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

proc whole {text} {
    return [expr {[string is entier -strict $text] && $text >= 0}]
}

# ERROR FUNCTION
# Chebyshev fit of erfc, fractional error under 1.2e-7 (Numerical Recipes, erfcc).
proc erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set value [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587
        + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    return [expr {$x >= 0 ? $value : 2.0 - $value}]
}

proc probability {charge middle sigma} {
    return [expr {0.5 * [erfc [expr {($middle - $charge) / (sqrt(2.0) * $sigma)}]]}]
}

# S-CURVE TABLE
# Rows "mode threshold_e vth_mv charge_e trials hits doubles"; '#' starts a comment line. Returns a
# dict from "mode threshold" to its rows {charge trials hits}, sorted by charge.
proc read_scurves {path} {
    if {![file readable $path]} { fail "no table $path" }
    set channel [open $path]
    set curves [dict create]
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields mode threshold vth charge count hits doubles
        if {[llength $fields] != 7 || $mode ni {fast slow} || ![number $threshold] || ![number $vth]
                || ![number $charge] || ![whole $count] || ![whole $hits] || ![whole $doubles]} {
            close $channel
            fail "garbled row in $path: $line"
        }
        if {$count == 0 || $hits > $count || $doubles > $hits} {
            close $channel
            fail "counts out of range in $path: $line"
        }
        dict lappend curves "$mode [format %.0f $threshold]" [list $charge $count $hits]
    }
    close $channel
    if {[dict size $curves] == 0} { fail "no rows in $path" }
    dict for {key rows} $curves {
        set rows [lsort -real -index 0 $rows]
        for {set i 1} {$i < [llength $rows]} {incr i} {
            if {[lindex $rows $i 0] == [lindex $rows [expr {$i - 1}] 0]} {
                fail "two rows at [lindex $rows $i 0] e in the S-curve $key of $path"
            }
        }
        dict set curves $key $rows
    }
    return $curves
}

# ERROR-FUNCTION FIT
# Least squares on the hit fractions, Levenberg-Marquardt in the 50% point and sigma (electrons).
# Returns {middle sigma middle_error sigma_error}; the errors scale the covariance by the residual.
proc fit_scurve {name rows} {
    set n [llength $rows]
    if {$n < 5} { fail "S-curve $name has $n rows, 5 needed" }
    set charges {}
    set fractions {}
    set partial 0
    foreach row $rows {
        lassign $row charge count hits
        lappend charges $charge
        lappend fractions [expr {double($hits) / $count}]
        if {$hits > 0 && $hits < $count} { incr partial }
    }
    if {[lindex $fractions 0] >= 0.5 || [lindex $fractions end] <= 0.5} {
        if {[lindex $fractions 0] > [lindex $fractions end]} { fail "S-curve $name falls with charge" }
        fail "S-curve $name does not cross 50% inside its charges"
    }
    if {$partial < 2} { fail "S-curve $name is a step: $partial rows between 0 and 1" }

    # Start from the interpolated 50% point and the 16% to 84% width.
    set span [expr {[lindex $charges end] - [lindex $charges 0]}]
    set crossings {}
    foreach level {0.1587 0.5 0.8413} {
        set at ""
        for {set i 1} {$i < $n && $at eq ""} {incr i} {
            set a [lindex $fractions [expr {$i - 1}]]
            set b [lindex $fractions $i]
            if {$a < $level && $b >= $level} {
                set qa [lindex $charges [expr {$i - 1}]]
                set at [expr {$qa + ($level - $a) / ($b - $a) * ([lindex $charges $i] - $qa)}]
            }
        }
        lappend crossings $at
    }
    lassign $crossings low middle high
    set sigma [expr {$low ne "" && $high ne "" && $high > $low ? ($high - $low) / 2.0 : $span / 8.0}]

    set lambda 1e-3
    set cost [scurve_cost $charges $fractions $middle $sigma]
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        lassign [scurve_normal $charges $fractions $middle $sigma] a b c gm gs
        set aa [expr {$a * (1 + $lambda)}]
        set cc [expr {$c * (1 + $lambda)}]
        set determinant [expr {$aa * $cc - $b * $b}]
        if {$determinant <= 0} { fail "S-curve $name: singular fit" }
        set dm [expr {($cc * $gm - $b * $gs) / $determinant}]
        set ds [expr {($aa * $gs - $b * $gm) / $determinant}]
        set trial_sigma [expr {$sigma + $ds}]
        set trial_cost [expr {$trial_sigma > 0 ? [scurve_cost $charges $fractions [expr {$middle + $dm}] $trial_sigma] : Inf}]
        if {$trial_cost <= $cost} {
            set middle [expr {$middle + $dm}]
            set sigma $trial_sigma
            set cost $trial_cost
            set lambda [expr {$lambda / 10}]
            if {abs($dm) < 1e-9 * $sigma && abs($ds) < 1e-9 * $sigma} break
        } else {
            set lambda [expr {$lambda * 10}]
            # No step lowers the cost any more: the minimum is reached to rounding.
            if {$lambda > 1e12} break
        }
    }
    if {$iteration >= 500} { fail "S-curve $name: the fit did not converge" }
    if {$middle < [lindex $charges 0] || $middle > [lindex $charges end]} {
        fail "S-curve $name: fitted 50% point $middle e lies outside its charges"
    }
    if {$sigma > $span} { fail "S-curve $name: fitted sigma $sigma e is wider than its charges" }

    lassign [scurve_normal $charges $fractions $middle $sigma] a b c
    set scale [expr {$cost / ($n - 2) / ($a * $c - $b * $b)}]
    return [list $middle $sigma [expr {sqrt($c * $scale)}] [expr {sqrt($a * $scale)}]]
}

proc scurve_cost {charges fractions middle sigma} {
    set cost 0.0
    foreach q $charges p $fractions {
        set cost [expr {$cost + ($p - [probability $q $middle $sigma]) ** 2}]
    }
    return $cost
}

# Normal equations J'J = {a b; b c} and J'r = {gm gs} of the residuals in the 50% point and sigma.
proc scurve_normal {charges fractions middle sigma} {
    lassign {0.0 0.0 0.0 0.0 0.0} a b c gm gs
    foreach q $charges p $fractions {
        set z [expr {($q - $middle) / $sigma}]
        set density [expr {exp(-0.5 * $z * $z) / sqrt(2 * acos(-1))}]
        set jm [expr {-$density / $sigma}]
        set js [expr {-$density * $z / $sigma}]
        set r [expr {$p - [probability $q $middle $sigma]}]
        set a [expr {$a + $jm * $jm}]
        set b [expr {$b + $jm * $js}]
        set c [expr {$c + $js * $js}]
        set gm [expr {$gm + $jm * $r}]
        set gs [expr {$gs + $js * $r}]
    }
    return [list $a $b $c $gm $gs]
}

# Every S-curve of a table file, its figures printed; returns a dict from curve to fit.
proc fit_table {path} {
    set fits [dict create]
    dict for {key rows} [read_scurves $path] {
        dict set fits $key [fit_scurve $key $rows]
    }
    dict for {key fit} $fits {
        lassign $key mode threshold
        lassign $fit middle sigma middle_error sigma_error
        puts [format "mid_%s_%s_e = %.2f" $mode $threshold $middle]
        puts [format "mid_error_%s_%s_e = %.2f" $mode $threshold $middle_error]
        puts [format "sigma_%s_%s_e = %.2f" $mode $threshold $sigma]
        puts [format "sigma_error_%s_%s_e = %.2f" $mode $threshold $sigma_error]
    }
    return $fits
}

# PARAMETER FILE
# The ENC of the corner's .noise run sits in comment lines "# enc_fast_e X" and "# enc_slow_e X".
proc read_enc {path} {
    if {![file readable $path]} { fail "no parameter file $path" }
    set channel [open $path]
    set enc [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^#\s*enc_(fast|slow)_e\s+(\S+)\s*$} $line -> mode value]} {
            if {![number $value] || $value <= 0} { close $channel; fail "garbled ENC in $path: $line" }
            if {[dict exists $enc $mode]} { close $channel; fail "two ENC lines for $mode in $path" }
            dict set enc $mode $value
        }
    }
    close $channel
    foreach mode {fast slow} {
        if {![dict exists $enc $mode]} { fail "$path has no \"# enc_${mode}_e\" line" }
    }
    return $enc
}

# The parameter file as the documents name it, and the run named on the plots.
proc params_name {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

proc run_label {path target} {
    if {[regexp {^popfe_(\w+)\.params$} [file tail $path] -> corner]} {
        return "model, parameters from the transistor runs at $corner (make $target)"
    }
    return "model, parameters from [params_name $path] (make $target)"
}

# MODEL RUN
# Compiles the bench and runs one job; returns its rows, each a list of fields, and its run time.
proc run_job {job params arguments} {
    global root build
    foreach tool {iverilog vvp gnuplot} {
        if {[auto_execok $tool] eq ""} { fail "no $tool on PATH" }
    }
    file mkdir $build
    set program [file join $build popfe_runs.vvp]
    set log [file join $build $job.log]
    if {[catch {exec iverilog -g2012 -o $program [file join $root model popfe_model.sv] \
            [file join $root model popfe_runs.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    set start [clock milliseconds]
    set status [catch {exec vvp -n $program +job=$job +params=[file normalize $params] {*}$arguments >& $log}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} { fail "vvp failed, log $log:\n[string range $text end-1500 end]" }

    set rows {}
    set done 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [regexp {: \$finish called at } $line]} continue
        if {$line eq "done $job"} {
            set done 1
        } elseif {[lindex $fields 0] in {scurve walk dpr} && [lindex $fields 1] in {fast slow} && !$done} {
            foreach field [lrange $fields 2 end] {
                if {![number $field]} { fail "not a number in $log: $line" }
            }
            lappend rows $fields
        } else {
            fail "unparsed line in $log: $line"
        }
    }
    if {!$done} { fail "the $job job did not finish, log $log" }
    return [list $rows $seconds]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# PLOTS
# gnuplot reads the data files written beside its script in build/curves.
proc plot {name script} {
    global root build
    set path [file join $build $name.gp]
    set png [file join $root doc $name.png]
    file delete $png
    write_file $path "set terminal pngcairo size 640,420 font 'sans,10' noenhanced\nset output '$png'\nset grid\n$script"
    if {[catch {exec gnuplot $path 2>@1} message]} { fail "gnuplot $name: $message" }
    if {![file exists $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
}

# S-CURVES
proc scurves {params} {
    global root build trials seed
    file delete [file join $root doc scurves.txt] [file join $root doc scurves.png]
    set enc [read_enc $params]
    lassign [run_job scurve $params [list +trials=$trials +seed=$seed \
        +enc_fast_e=[dict get $enc fast] +enc_slow_e=[dict get $enc slow]]] rows seconds

    set table [file join $root doc scurves.txt]
    set text "# popfe S-curves, generated by model/curves.tcl scurves (model/popfe_runs.sv) from [params_name $params], $trials trials a charge, seed $seed\n"
    append text "# mode threshold_e vth_mv charge_e trials hits doubles\n"
    foreach row $rows {
        if {[lindex $row 0] ne "scurve" || [llength $row] != 8} { fail "not an S-curve row: $row" }
        append text [join [lrange $row 1 end] " "] \n
    }
    write_file $table $text
    set fits [fit_table $table]
    foreach mode {fast slow} {
        puts [format "enc_%s_e = %.2f" $mode [dict get $enc $mode]]
        foreach threshold {600 1000 2000} {
            if {![dict exists $fits "$mode $threshold"]} { fail "no S-curve $mode $threshold in $table" }
        }
    }
    if {[dict size $fits] != 6} { fail "[dict size $fits] S-curves in $table, 6 expected" }
    puts [format "scurve_run_s = %.1f" $seconds]

    # Sigma beside the ENC
    puts "\nS-curve fits, $trials trials a charge, against the ENC of [params_name $params]"
    puts [format "%-5s %11s %16s %16s %8s" mode threshold "50% point" sigma ENC]
    dict for {key fit} $fits {
        lassign $key mode threshold
        lassign $fit middle sigma middle_error sigma_error
        puts [format "%-5s %9s e %8.1f +- %3.0f %9.1f +- %3.0f %6.1f e" $mode $threshold $middle $middle_error \
            $sigma $sigma_error [dict get $enc $mode]]
    }

    # Fits as comment lines at the table's end
    set channel [open $table a]
    puts $channel "# erf fit: mode threshold_e mid_e mid_error_e sigma_e sigma_error_e enc_e"
    dict for {key fit} $fits {
        lassign $fit middle sigma middle_error sigma_error
        puts $channel [format "# fit %s %.2f %.2f %.2f %.2f %.2f" $key $middle $middle_error $sigma $sigma_error \
            [dict get $enc [lindex $key 0]]]
    }
    close $channel
    scurve_plot $params $table $fits
}

proc scurve_plot {params table fits} {
    global build
    set curves [read_scurves $table]
    set script "set title \"S-curves at the 600, 1000 and 2000 e thresholds\\n[run_label $params scurves]\"\n"
    append script "set xlabel 'pad charge (e)'\nset ylabel 'hit probability'\nset yrange \[-0.05:1.05\]\n"
    set top 0
    dict for {key rows} $curves { set top [expr {max($top, [lindex $rows end 0])}] }
    append script "set key below horizontal\nset xrange \[0:[expr {100 * ceil(($top + 150) / 100.0)}]\]\n"
    set plots {}
    foreach mode {fast slow} color {#1f77b4 #d62728} {
        set first 1
        foreach threshold {600 1000 2000} {
            set key "$mode $threshold"
            lassign [dict get $fits $key] middle sigma
            set rows [dict get $curves $key]
            set data ""
            foreach row $rows {
                lassign $row charge count hits
                append data "$charge [expr {double($hits) / $count}]\n"
            }
            write_file [file join $build scurve_${mode}_$threshold.dat] $data
            set low [lindex $rows 0 0]
            set high [lindex $rows end 0]
            set data ""
            for {set i 0} {$i <= 200} {incr i} {
                set q [expr {$low + ($high - $low) * $i / 200.0}]
                append data "$q [probability $q $middle $sigma]\n"
            }
            write_file [file join $build scurve_fit_${mode}_$threshold.dat] $data
            set title [expr {$first ? "title '$mode mode, erf fit'" : "notitle"}]
            lappend plots "'[file join $build scurve_${mode}_$threshold.dat]' with points pt 7 ps 0.6 lc rgb '$color' notitle"
            lappend plots "'[file join $build scurve_fit_${mode}_$threshold.dat]' with lines lw 1.5 lc rgb '$color' $title"
            set first 0
        }
    }
    append script "plot [join $plots ", \\\n     "]\n"
    plot scurves $script
}

# TIME WALK, TIME OVER THRESHOLD AND DOUBLE-PULSE RESOLUTION
proc timewalk {params} {
    global root build
    file delete {*}[lmap name {timewalk.txt timewalk.png tot.png} {file join $root doc $name}]
    if {![file readable $params]} { fail "no parameter file $params" }
    lassign [run_job timewalk $params {}] rows seconds

    set walk {}
    set pairs {}
    foreach row $rows {
        switch -- [lindex $row 0] {
            walk { if {[llength $row] != 7} { fail "garbled walk row: $row" }; lappend walk [lrange $row 1 end] }
            dpr { if {[llength $row] != 6} { fail "garbled dpr row: $row" }; lappend pairs [lrange $row 1 end] }
            default { fail "not a time-walk row: $row" }
        }
    }
    set table [file join $root doc timewalk.txt]
    set text "# popfe time walk, time over threshold and double-pulse resolution, generated by model/curves.tcl timewalk (model/popfe_runs.sv) from [params_name $params], noise off\n"
    append text "# mode threshold_e vth_mv charge_e lead_ns tot_ns\n"
    foreach row $walk { append text [join $row " "] \n }
    append text "# mode threshold_e vth_mv charge_e double_pulse_ns\n"
    foreach row $pairs { append text [join $row " "] \n }
    write_file $table $text

    # Figures of each mode
    foreach mode {fast slow} {
        set lead [dict create]
        set tot [dict create]
        set walk_data ""
        set tot_data ""
        foreach row $walk {
            lassign $row row_mode threshold vth charge lead_ns tot_ns
            if {$row_mode ne $mode} continue
            if {$lead_ns <= 0 || $tot_ns <= 0} { fail "non-positive time in $table: $row" }
            dict set lead [expr {int($charge)}] $lead_ns
            dict set tot [expr {int($charge)}] $tot_ns
            if {$charge >= 1200 && $charge <= 8000} { append walk_data "$charge $lead_ns\n" }
            append tot_data "$charge [expr {$tot_ns / 1000.0}]\n"
        }
        foreach charge {1200 4000 8000 50000} {
            if {![dict exists $lead $charge]} { fail "no $mode row at $charge e in $table" }
        }
        set spacing [lsearch -inline -index 0 $pairs $mode]
        if {$spacing eq ""} { fail "no $mode double-pulse row in $table" }
        puts [format "lead1200_%s_ns = %.2f" $mode [dict get $lead 1200]]
        puts [format "lead8000_%s_ns = %.2f" $mode [dict get $lead 8000]]
        puts [format "walk_%s_ns = %.2f" $mode [expr {[dict get $lead 1200] - [dict get $lead 8000]}]]
        puts [format "tot4000_%s_ns = %.1f" $mode [dict get $tot 4000]]
        puts [format "tot50000_%s_us = %.3f" $mode [expr {[dict get $tot 50000] / 1000.0}]]
        puts [format "dpr4000_%s_ns = %.1f" $mode [lindex $spacing 4]]
        write_file [file join $build walk_$mode.dat] $walk_data
        write_file [file join $build tot_$mode.dat] $tot_data
    }
    puts [format "timewalk_run_s = %.1f" $seconds]

    set style {fast {lc rgb '#1f77b4' pt 7} slow {lc rgb '#d62728' pt 5}}
    set script "set title \"Time walk at the 1000 e threshold, noise off\\n[run_label $params timewalk]\"\n"
    append script "set xlabel 'pad charge (e)'\nset ylabel 'hit leading edge after the pulse start (ns)'\n"
    append script "set key right top\nset xrange \[1000:8200\]\nset yrange \[0:*\]\n"
    append script "plot '[file join $build walk_fast.dat]' with linespoints [dict get $style fast] ps 0.7 title 'fast mode', \\\n"
    append script "     '[file join $build walk_slow.dat]' with linespoints [dict get $style slow] ps 0.7 title 'slow mode'\n"
    plot timewalk $script

    set script "set title \"Time over the 1000 e threshold, noise off\\n[run_label $params timewalk]\"\n"
    append script "set xlabel 'pad charge (e)'\nset ylabel 'time over threshold (us)'\n"
    append script "set key left top\nset xrange \[0:51000\]\nset yrange \[0:*\]\n"
    append script "plot '[file join $build tot_fast.dat]' with linespoints [dict get $style fast] ps 0.7 title 'fast mode', \\\n"
    append script "     '[file join $build tot_slow.dat]' with linespoints [dict get $style slow] ps 0.7 title 'slow mode'\n"
    plot tot $script
}

# COMMAND
if {$argc != 2} { fail $usage }
lassign $argv command path
switch -- $command {
    scurves { scurves $path }
    timewalk { timewalk $path }
    fit { fit_table $path }
    default { fail $usage }
}
