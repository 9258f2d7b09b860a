set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Value of the one line 'name = N' in text, a whole number from 0 to most.
proc count_figure {text name most where} {
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
    if {[llength $lines] != 1} { fail "$where prints $name [llength $lines] times, not once" }
    if {![regexp "^\\s*$name\\s*=\\s*(\\d+)\\s*$" [lindex $lines 0] -> value]} {
        fail "$where: unreadable line '[string trim [lindex $lines 0]]'"
    }
    scan $value %d value
    if {$value > $most} { fail "$where: $name = $value is more than $most" }
    return $value
}

# Exit status of a run, as written beside its log.
proc exit_status {path} {
    set text [string trim [read_text $path]]
    if {![string is integer -strict $text]} { fail "$path holds '$text', not an exit status" }
    return $text
}

# A run that reports misses must exit non-zero (by $fatal) and a clean one with 0; any other ending is
# a broken run, whatever it printed. Misses are figures for signoff to judge, so they still exit 0 here.
proc figure_of_run {folder run name most} {
    set text [read_text [file join $folder $run.out]]
    set status [exit_status [file join $folder $run.status]]
    set value [count_figure $text $name $most $run.out]
    if {$value == 0 && $status != 0} { fail "$run.out: $name = 0, but the run exited with $status" }
    if {$value > 0 && $status == 0} { fail "$run.out: $name = $value, but the run exited with 0" }
    return [list $value $text]
}

proc figures {folder} {
    lassign [figure_of_run $folder bench failures 1000000] failures text
    set checks [count_figure $text checks 1000000 bench.out]
    if {$checks == 0} { fail "bench.out: the bench made no check" }
    if {$failures > $checks} { fail "bench.out: $failures failures in $checks checks" }
    lassign [figure_of_run $folder reset unknown_outputs 12] unknown
    foreach line [split $text \n] {
        if {[string match "mismatch *" $line]} { puts $line }
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

proc run {folder name arguments} {
    set status [catch {exec vvp -n [file join $folder $name.vvp] {*}$arguments >[file join $folder $name.out] 2>@1} message options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} { fail "vvp $name did not run: $message" }
        set code [lindex $error 2]
    }
    set channel [open [file join $folder $name.status] w]
    puts $channel $code
    close $channel
}

proc compile {folder name top sources} {
    if {[catch {exec iverilog -g2012 -o [file join $folder $name.vvp] -s $top {*}$sources 2>@1} message]} {
        fail "iverilog could not build $name: $message"
    }
}

# FIGURES OF RUNS ALREADY MADE
if {[lindex $argv 0] eq "--figures"} {
    if {$argc != 2} { fail "usage: tclsh logic.tcl --figures FOLDER" }
    figures [lindex $argv 1]
    exit 0
}

# BUILD AND RUN
set folder [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder
set model [file join $root model popfe_model.sv]
set parameters [file join $root model popfe_tt.params]
foreach file [list $model $parameters] {
    if {![file exists $file]} { fail "$file is missing" }
}
foreach run {bench reset} {
    file delete -force {*}[glob -nocomplain -directory $folder $run.vvp $run.out $run.status]
}

set rtl [file join $root rtl popfe_occ.sv]
compile $folder bench popfe_occ_tb [list $rtl $model [file join $root benches popfe_occ_tb.sv]]
compile $folder reset popfe_occ_reset [list $rtl [file join $root benches popfe_occ_reset.sv]]
run $folder bench [list +params=$parameters +seed=1]
run $folder reset {}
figures $folder
