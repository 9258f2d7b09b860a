set root [file normalize [file join [file dirname [info script]] ..]]

# BENCHES AND THEIR CASES
# Each bench's sweep at every crossing; a key listed under forced is passed to signoff with --at,
# the others are set by the rows themselves.
set benches {disc bias loop servo strobe train}
set sweeps {
    disc   {fast {0 1}}
    bias   {fast {0 1}}
    loop   {fast {0 1} cdet {5e-15 5e-14}}
    servo  {fast {0 1} ileak {0 1e-9}}
    strobe {fast {0 1}}
    train  {fast {0 1} ileak {0 1e-9}}
}
set forced {loop {cdet}}

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# CONFIGURATION
# Reads the [[corner]] and [[spec]] tables of a configuration and of the files it includes, each in
# order. Only plain "key = value" lines are read; inline tables and lists are kept as text.
proc read_config {path {top 1}} {
    global root
    if {![file readable $path]} { fail "no configuration $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set corners {}
    set specs {}
    set includes {}
    set table ""
    set entry {}
    foreach line [concat [split $text \n] {{[[end]]}}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            if {$table eq "corner"} { lappend corners [dict merge $entry [dict create top $top]] }
            if {$table eq "spec"} { lappend specs $entry }
            set table $name
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S.*)$} $line -> key value]} {
            fail "garbled line in $path: $line"
        }
        regexp {^"([^"]*)"} $value -> value
        if {$table eq "" && $key eq "include"} {
            lappend includes $value
        } else {
            dict set entry $key $value
        }
    }
    foreach include $includes {
        set inner [read_config [file join $root $include] 0]
        set corners [concat [dict get $inner corners] $corners]
        set specs [concat [dict get $inner specs] $specs]
    }
    return [dict create corners $corners specs $specs]
}

# SIGNOFF'S OUTPUT
# "corner key=value ..." as a dict with the corner under the key corner.
proc parse_where {where} {
    set fields [split [string trim $where] " "]
    set result [dict create corner [lindex $fields 0]]
    foreach field [lrange $fields 1 end] {
        if {![regexp {^([A-Za-z_]\w*)=([-+0-9.eE]+)$} $field -> key value] || ![string is double -strict $value]} {
            error "garbled condition '$field' in '$where'"
        }
        dict set result $key $value
    }
    return $result
}

proc where_text {where} {
    set parts [list [dict get $where corner]]
    dict for {key value} $where {
        if {$key ne "corner"} { lappend parts "$key=[number_text $value]" }
    }
    join $parts " "
}

proc same_where {a b} {
    if {[dict get $a corner] ne [dict get $b corner] || [dict size $a] != [dict size $b]} { return 0 }
    dict for {key value} $a {
        if {$key eq "corner"} continue
        if {![dict exists $b $key] || $value != [dict get $b $key]} { return 0 }
    }
    return 1
}

# Every key of the case is in the run with the same value; the run may set more.
proc covers {run case} {
    if {[dict get $run corner] ne [dict get $case corner]} { return 0 }
    dict for {key value} $case {
        if {$key eq "corner"} continue
        if {![dict exists $run $key] || $value != [dict get $run $key]} { return 0 }
    }
    return 1
}

# The stdout of one signoff sim of one bench: its runs (where, ran, text) and its rows (name, status,
# limits, count of values, count outside, text). Any line that is none of these fails.
proc read_sim_log {path bench corners} {
    if {![file readable $path]} { error "no file $path" }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set runs {}
    set rows {}
    set closed 0
    foreach line $lines {
        if {[regexp {^Not a sign-off\.} $line]} {
            set closed 1
            continue
        }
        if {[regexp {^note:} $line]} continue
        if {[regexp {^row (\w+), ((met|missed)( on the \w+)?|not measured): (.*)$} $line -> name - status - text]} {
            if {$status eq ""} { set status "not measured" }
            set row [dict create name $name status $status text $text least "" most "" values 1 outside 0]
            if {$status ne "not measured"} {
                if {![regexp {^\S+( \S+)? \(([^)]*)\) at } $text -> - limit]} { error "garbled row line: $line" }
                foreach part [split $limit ,] {
                    set part [string trim $part]
                    if {[regexp {^at least ([-+0-9.eE]+)$} $part -> bound] && [string is double -strict $bound]} {
                        dict set row least $bound
                    } elseif {[regexp {^at most ([-+0-9.eE]+)$} $part -> bound] && [string is double -strict $bound]} {
                        dict set row most $bound
                    } else {
                        error "garbled limit '$part' in: $line"
                    }
                }
                if {[regexp {; (\d+) values from \S+ to \S+(, (\d+) outside)?$} $text -> count -> outside]} {
                    dict set row values $count
                    dict set row outside [expr {$outside eq "" ? 0 : $outside}]
                } elseif {[regexp {;} $text]} {
                    error "garbled row line: $line"
                } elseif {$status ne "met"} {
                    dict set row outside 1
                }
            }
            lappend rows $row
            continue
        }
        if {[regexp {^(\w+) ([^:]*): (.*)$} $line -> name where text] && $name eq $bench} {
            set where [parse_where $where]
            if {[dict get $where corner] ni $corners} { error "run at an unknown corner: $line" }
            set ran [regexp {^\w+=[-+0-9.eE]+(, |$| and \d+ more$)} $text]
            lappend runs [dict create where $where ran $ran text $text]
            continue
        }
        error "garbled line in $path: $line"
    }
    if {!$closed} { error "$path ends before signoff's last line" }
    if {[llength $runs] == 0} { error "$path reports no run" }
    return [dict create runs $runs rows $rows]
}

# values.csv: a list of (row, where, value, unit).
proc read_values {path} {
    if {![file readable $path]} { error "no file $path" }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "$path has no header" }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]
            || [string tolower [lindex $fields 2]] in {nan inf -inf +inf}} {
            error "garbled line in $path: $line"
        }
        lassign $fields row where value unit
        lappend values [dict create row $row where [parse_where $where] value $value unit $unit]
    }
    return $values
}

proc within {value least most} {
    expr {($least eq "" || $value >= $least) && ($most eq "" || $value <= $most)}
}

proc limit_text {least most unit} {
    set parts {}
    if {$least ne ""} { lappend parts "at least $least" }
    if {$most ne ""} { lappend parts "at most $most" }
    return "[join $parts { and }] $unit"
}

# A row's at = {key = value or [values], ...} as a dict of lists.
proc parse_at {text} {
    set result [dict create]
    set inner [string trim $text]
    if {$inner eq ""} { return $result }
    if {![regexp {^\{(.*)\}$} $inner -> inner]} { error "garbled at: $text" }
    while {[string trim $inner] ne ""} {
        if {![regexp {^\s*(\w+)\s*=\s*(\[[^\]]*\]|[^,\[\]]+)(,|$)(.*)$} $inner -> key value - inner]} {
            error "garbled at: $text"
        }
        set levels {}
        foreach level [split [string trim $value {[] }] ,] {
            set level [string trim [string trim $level] \"]
            if {$level eq ""} { error "garbled at: $text" }
            lappend levels $level
        }
        dict set result $key $levels
    }
    return $result
}

# A row applies to a run that sets exactly its keys (and the forced ones), each to one of its values.
proc applies {at forced where} {
    set keys [dict keys $at]
    foreach key $forced {
        if {$key ni $keys} { lappend keys $key }
    }
    if {[lsort $keys] ne [lsort [dict keys [dict remove $where corner]]]} { return 0 }
    dict for {key levels} $at {
        if {$key in $forced} continue
        set value [dict get $where $key]
        set found 0
        foreach level $levels {
            if {[string is double -strict $level] ? $level == $value : $level eq $value} { set found 1 }
        }
        if {!$found} { return 0 }
    }
    return 1
}

# CASES OF ONE BENCH
# Returns a table line for each run of the bench, and one for each case of the plan that no run
# covers. Every row of the configuration that names one of the bench's figures judges the runs it
# applies to; one whose value signoff did not give is not measured there.
proc judge_bench {bench folder plan corners specs forced} {
    set log [read_sim_log [file join $folder $bench.txt] $bench $corners]
    set values [read_values [file join $folder $bench spec values.csv]]

    set rows [dict create]
    foreach spec $specs {
        if {![dict exists $spec figure] || ![string match "$bench.*" [dict get $spec figure]]} continue
        set name [dict get $spec name]
        set row [dict create figure [lindex [split [dict get $spec figure] .] 1] least "" most "" unit ""]
        foreach {key field} {min least max most unit unit} {
            if {[dict exists $spec $key]} { dict set row $field [dict get $spec $key] }
        }
        dict set row at [parse_at [expr {[dict exists $spec at] ? [dict get $spec at] : ""}]]
        dict set rows $name $row
    }
    if {[dict size $rows] == 0} { error "no row of the configuration names a figure of $bench" }

    # The rows signoff judged; its own verdicts stand in its output, the table only places values.
    set judged {}
    foreach printed [dict get $log rows] {
        set name [dict get $printed name]
        if {![dict exists $rows $name]} { error "signoff judged row $name, which names no figure of $bench" }
        lappend judged $name
        dict set rows $name status [dict get $printed status]
    }
    foreach name [dict keys $rows] {
        if {$name ni $judged} { error "signoff printed no verdict on row $name" }
    }

    set lines {}
    foreach run [dict get $log runs] {
        set where [dict get $run where]
        set line [dict create bench $bench where $where figures {} rows {} missed {} absent {} note ""]
        if {![dict get $run ran]} {
            dict set line note "did not run: [dict get $run text]"
            lappend lines $line
            continue
        }
        dict for {name row} $rows {
            if {![applies [dict get $row at] $forced $where]} continue
            set unit [dict get $row unit]
            dict lappend line rows "$name [limit_text [dict get $row least] [dict get $row most] $unit]"
            set found {}
            foreach value $values {
                if {[dict get $value row] eq $name && [same_where [dict get $value where] $where]} { set found $value }
            }
            if {$found eq ""} {
                dict lappend line absent $name
                continue
            }
            set shown [format "%s %.4g %s" [dict get $row figure] [dict get $found value] $unit]
            if {$shown ni [dict get $line figures]} { dict lappend line figures $shown }
            if {![within [dict get $found value] [dict get $row least] [dict get $row most]]} {
                dict lappend line missed $name
            }
        }
        if {[llength [dict get $line rows]] == 0} { dict set line note "no row judged it" }
        lappend lines $line
    }

    foreach case $plan {
        set covered 0
        foreach line $lines {
            if {[covers [dict get $line where] $case]} { set covered 1 }
        }
        if {!$covered} {
            lappend lines [dict create bench $bench where $case figures {} rows {} missed {} absent {} note "no run"]
        }
    }
    return $lines
}

# NOTES/CROSSINGS.MD
proc number_text {value} {
    if {$value == 0} { return 0 }
    format %g $value
}

proc conditions_text {corner where} {
    set parts [list [dict get $corner process] "[dict get $corner temp] C" "[dict get $corner vdd] V"]
    if {[dict exists $corner res]} { lappend parts "res and cap [dict get $corner res]" }
    dict for {key value} $where {
        if {$key in {corner fast}} continue
        lappend parts "$key [number_text $value]"
    }
    join $parts ", "
}

proc result_text {line} {
    if {[dict get $line note] ne ""} { return [dict get $line note] }
    set parts {}
    if {[llength [dict get $line missed]]} { lappend parts "missed [join [dict get $line missed] {, }]" }
    if {[llength [dict get $line absent]]} { lappend parts "not measured [join [dict get $line absent] {, }]" }
    if {[llength $parts] == 0} { return met }
    join $parts "; "
}

proc write_notes {path corners lines seconds jobs} {
    set out {}
    lappend out "# Crossings" ""
    lappend out "This file is generated by `make crossings` (crossings/crossings.tcl), which runs `signoff sim`"
    lappend out "on crossings/popfe_crossings.toml and tabulates what it printed; rerun it rather than edit this"
    lappend out "file. Each block's shortest bench is run on the schematic at corners that cross the process,"
    lappend out "supply, temperature and passive corners of the locked limits, and each case is held to the"
    lappend out "limits of the configuration's rows that name the bench's figures. A case that did not run or"
    lappend out "printed no figure is listed as such and never counts as met."
    if {$seconds ne ""} {
        lappend out "" "The last run took $seconds s with `signoff sim -j $jobs`."
    }
    lappend out "" "## Crossings" ""
    lappend out "| Crossing | Process | Temperature | Supply | Resistors and capacitors |"
    lappend out "|---|---|---|---|---|"
    foreach corner $corners {
        lappend out "| [dict get $corner name] | [dict get $corner process] | [dict get $corner temp] C\
            | [dict get $corner vdd] V | [expr {[dict exists $corner res] ? [dict get $corner res] : {typical}}] |"
    }

    lappend out "" "## Results" ""
    lappend out "| Crossing | Bench | Mode | Conditions | Figures | Rows | Result |"
    lappend out "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach line $lines {
            set where [dict get $line where]
            if {[dict get $where corner] ne [dict get $corner name]} continue
            set mode [expr {![dict exists $where fast] ? "" : ([dict get $where fast] != 0 ? "fast" : "slow")}]
            lappend out "| [dict get $corner name] | [dict get $line bench] | $mode\
                | [conditions_text $corner $where] | [join [dict get $line figures] {, }]\
                | [join [dict get $line rows] {, }] | [result_text $line] |"
        }
    }

    set misses {}
    foreach line $lines {
        if {[result_text $line] ne "met"} {
            lappend misses "- [dict get $line bench] at [where_text [dict get $line where]]: [result_text $line]"
        }
    }
    lappend out "" "## Cases that missed" ""
    if {[llength $misses] == 0} {
        lappend out "Every case met every row that judges it."
    } else {
        lappend out {*}$misses
    }

    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
}

# Writes the table from a folder of signoff sim runs. Returns the count of cases that did not run or
# printed no figure; any that did not run ends the generator with a failure.
proc tabulate {config folder output seconds jobs} {
    global forced
    set configuration [read_config $config]
    set corners {}
    foreach corner [dict get $configuration corners] {
        if {[dict get $corner top]} { lappend corners $corner }
    }
    if {[llength $corners] == 0} { error "$config names no corner of its own" }
    set names [lmap corner $corners {dict get $corner name}]

    set plan [dict create]
    set path [file join $folder cases.txt]
    if {![file readable $path]} { error "no file $path" }
    set channel [open $path]
    foreach line [split [string trim [read $channel]] \n] {
        set bench [lindex $line 0]
        set case [parse_where [join [lrange $line 1 end] " "]]
        if {[dict get $case corner] ni $names} { error "case at an unknown corner: $line" }
        dict lappend plan $bench $case
    }
    close $channel
    if {[dict size $plan] == 0} { error "$path holds no case" }

    set lines {}
    dict for {bench cases} $plan {
        set keys [expr {[dict exists $forced $bench] ? [dict get $forced $bench] : {}}]
        lappend lines {*}[judge_bench $bench $folder $cases $names [dict get $configuration specs] $keys]
    }
    write_notes $output $corners $lines $seconds $jobs

    set broken 0
    foreach line $lines {
        if {[dict get $line note] ne "" || [llength [dict get $line absent]]} {
            incr broken
            puts stderr "not run or not measured: [dict get $line bench] [where_text [dict get $line where]]: [result_text $line]"
        } elseif {[llength [dict get $line missed]]} {
            puts "missed: [dict get $line bench] [where_text [dict get $line where]]: [result_text $line]"
        }
    }
    puts "[llength $lines] cases tabulated in $output"
    return $broken
}

# RUN OF EVERY CASE
proc run_cases {config folder jobs} {
    global benches sweeps forced
    set configuration [read_config $config]
    set names {}
    foreach corner [dict get $configuration corners] {
        if {[dict get $corner top]} { lappend names [dict get $corner name] }
    }
    file mkdir $folder
    set plan {}
    foreach bench $benches {
        set cases [lmap name $names {dict create corner $name}]
        dict for {key levels} [dict get $sweeps $bench] {
            set cases [concat {*}[lmap case $cases {
                lmap level $levels {dict merge $case [dict create $key $level]}
            }]]
        }
        foreach case $cases {
            lappend plan "$bench [dict get $case corner] [join [lmap {key value} [dict remove $case corner] {string cat $key = $value}] { }]"
        }

        set command [list signoff sim $config $bench --corner [join $names ,] -j $jobs --out [file join $folder $bench]]
        if {[dict exists $forced $bench]} {
            foreach key [dict get $forced $bench] {
                lappend command --at "$key=[join [dict get $sweeps $bench $key] ,]"
            }
        }
        set start [clock seconds]
        puts "[join $command { }]"
        set status [catch {exec {*}$command >& [file join $folder $bench.txt]} message options]
        if {$status} {
            set code [dict get $options -errorcode]
            # signoff sim exits 1 when a row is missed or not measured; the table says which.
            if {[lindex $code 0] ne "CHILDSTATUS" || [lindex $code 2] != 1} {
                fail "signoff sim of $bench failed: $message (see [file join $folder $bench.txt])"
            }
        }
        puts "  $bench: [expr {[clock seconds] - $start}] s"
    }
    set channel [open [file join $folder cases.txt] w]
    puts $channel [join $plan \n]
    close $channel
}

# MAIN
lassign $argv command
switch -- $command {
    run {
        if {$argc != 4} { fail "usage: tclsh crossings/crossings.tcl run CONFIG JOBS OUTPUT" }
        lassign $argv - config jobs output
        set config [file normalize $config]
        set output [file normalize $output]
        cd $root
        set folder build/crossings
        set start [clock seconds]
        run_cases $config $folder $jobs
        set seconds [expr {[clock seconds] - $start}]
        if {[catch {tabulate $config $folder $output $seconds $jobs} broken]} { fail $broken }
    }
    table {
        if {$argc != 4} { fail "usage: tclsh crossings/crossings.tcl table CONFIG FOLDER OUTPUT" }
        lassign $argv - config folder output
        lassign [lmap path [list $config $folder $output] {file normalize $path}] config folder output
        cd $root
        if {[catch {tabulate $config $folder $output "" ""} broken]} { fail $broken }
    }
    default {
        fail "usage: tclsh crossings/crossings.tcl run CONFIG JOBS OUTPUT | table CONFIG FOLDER OUTPUT"
    }
}
if {$broken > 0} { fail "$broken cases did not run or printed no figure" }
