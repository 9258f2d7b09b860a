# Run from the project's root: tclsh tests/cases/crossings_make_cases.tcl
# Writes the folders tests/cases/crossings_*, each as signoff sim leaves it for crossings/crossings.tcl
# (cases.txt, BENCH.txt and BENCH/spec/values.csv), for the corners and rows of crossings_config.toml.

set cases [file join [file dirname [info script]]]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# KNOWN CASE
# return_e 99.9 and 100.1 sit either side of at most 100, pm_deg 54.9 and 55.1 either side of at
# least 55, and one slow run counts one error.
set known [dict create]
dict set known cases.txt {train cold_high fast=0
train cold_high fast=1
train hot_low fast=0
train hot_low fast=1
loop cold_high fast=1 cdet=5e-15
loop cold_high fast=1 cdet=5e-14
loop hot_low fast=1 cdet=5e-15
loop hot_low fast=1 cdet=5e-14
}
dict set known train.txt {train cold_high fast=0: idle=0.41, errors=1, missed=1, extra=0, return_e=20
train cold_high fast=1: idle=0.41, errors=0, missed=0, extra=0, return_e=99.9
train hot_low fast=0: idle=0.42, errors=0, missed=0, extra=0, return_e=50
train hot_low fast=1: idle=0.42, errors=0, missed=0, extra=0, return_e=100.1
row count_fast, met on the schematic: 0 hits (at most 0) at cold_high fast=1; 2 values from 0 to 0
row count_slow, missed on the schematic: 1 hits (at most 0) at cold_high fast=0; 2 values from 0 to 1, 1 outside
row return_any, missed on the schematic: 100.1 e (at most 100) at hot_low fast=1; 4 values from 20 to 100.1, 1 outside
Not a sign-off. Schematic of popfe_disc and 5 more; runs in build/crossings/train/spec
}
dict set known train/spec/values.csv {row,where,value,unit,netlist
count_fast,cold_high fast=1,0,hits,schematic
count_fast,hot_low fast=1,0,hits,schematic
count_slow,cold_high fast=0,1,hits,schematic
count_slow,hot_low fast=0,0,hits,schematic
return_any,cold_high fast=0,20,e,schematic
return_any,cold_high fast=1,99.9,e,schematic
return_any,hot_low fast=0,50,e,schematic
return_any,hot_low fast=1,100.1,e,schematic
}
dict set known loop.txt {loop cold_high cdet=5e-15 fast=1: ugf_hz=7.1e+06, phase_at_ugf=-125.1, pm_deg=54.9
loop cold_high cdet=5e-14 fast=1: ugf_hz=2.2e+06, phase_at_ugf=-100, pm_deg=80
loop hot_low cdet=5e-15 fast=1: ugf_hz=7.3e+06, phase_at_ugf=-124.9, pm_deg=55.1
loop hot_low cdet=5e-14 fast=1: ugf_hz=2.3e+06, phase_at_ugf=-110, pm_deg=70
row margin, missed on the schematic: 54.9 deg (at least 55) at cold_high cdet=5e-15 fast=1; 4 values from 54.9 to 80, 1 outside
Not a sign-off. Schematic of popfe_preamp and 6 more; runs in build/crossings/loop/spec
}
dict set known loop/spec/values.csv {row,where,value,unit,netlist
margin,cold_high cdet=5e-15 fast=1,54.9,deg,schematic
margin,cold_high cdet=5e-14 fast=1,80,deg,schematic
margin,hot_low cdet=5e-15 fast=1,55.1,deg,schematic
margin,hot_low cdet=5e-14 fast=1,70,deg,schematic
}

# VARIANTS
# Each is the known case with some lines replaced ({file {old new ...}}); an empty new line drops the
# old one, and none writes no file at all.
set variants {
    no_figure {train.txt {
        {train cold_high fast=1: idle=0.41, errors=0, missed=0, extra=0, return_e=99.9}
        {train cold_high fast=1: no line 'name = number' was printed}
        {row count_fast, met on the schematic: 0 hits (at most 0) at cold_high fast=1; 2 values from 0 to 0}
        {row count_fast, not measured: 1 of 2 runs gave no value: at cold_high fast=1, no line 'errors = number' was printed (only: none); see build/crossings/train/spec/train/cold_high_fast_1/run.log}
        {row return_any, missed on the schematic: 100.1 e (at most 100) at hot_low fast=1; 4 values from 20 to 100.1, 1 outside}
        {row return_any, not measured: 1 of 4 runs gave no value: at cold_high fast=1, no line 'return_e = number' was printed (only: none); see build/crossings/train/spec/train/cold_high_fast_1/run.log}
    } train/spec/values.csv {
        {count_fast,cold_high fast=1,0,hits,schematic} {}
        {count_fast,hot_low fast=1,0,hits,schematic} {}
        {return_any,cold_high fast=0,20,e,schematic} {}
        {return_any,cold_high fast=1,99.9,e,schematic} {}
        {return_any,hot_low fast=0,50,e,schematic} {}
        {return_any,hot_low fast=1,100.1,e,schematic} {}
    }}
    simulator_error {loop.txt {
        {loop hot_low cdet=5e-14 fast=1: ugf_hz=2.3e+06, phase_at_ugf=-110, pm_deg=70}
        {loop hot_low cdet=5e-14 fast=1: ngspice: Error: unknown subckt: xch in vout; see build/crossings/loop/spec/loop/hot_low_cdet_5e-14_fast_1/run.log}
        {row margin, missed on the schematic: 54.9 deg (at least 55) at cold_high cdet=5e-15 fast=1; 4 values from 54.9 to 80, 1 outside}
        {row margin, not measured: 1 of 4 runs gave no value: at hot_low cdet=5e-14 fast=1, ngspice: Error: unknown subckt: xch in vout; see build/crossings/loop/spec/loop/hot_low_cdet_5e-14_fast_1/run.log}
    } loop/spec/values.csv {
        {margin,cold_high cdet=5e-15 fast=1,54.9,deg,schematic} {}
        {margin,cold_high cdet=5e-14 fast=1,80,deg,schematic} {}
        {margin,hot_low cdet=5e-15 fast=1,55.1,deg,schematic} {}
        {margin,hot_low cdet=5e-14 fast=1,70,deg,schematic} {}
    }}
    no_run {train.txt {
        {train hot_low fast=0: idle=0.42, errors=0, missed=0, extra=0, return_e=50} {}
        {row count_slow, missed on the schematic: 1 hits (at most 0) at cold_high fast=0; 2 values from 0 to 1, 1 outside}
        {row count_slow, missed on the schematic: 1 hits (at most 0) at cold_high fast=0}
        {row return_any, missed on the schematic: 100.1 e (at most 100) at hot_low fast=1; 4 values from 20 to 100.1, 1 outside}
        {row return_any, missed on the schematic: 100.1 e (at most 100) at hot_low fast=1; 3 values from 20 to 100.1, 1 outside}
    } train/spec/values.csv {
        {count_slow,hot_low fast=0,0,hits,schematic} {}
        {return_any,hot_low fast=0,50,e,schematic} {}
    }}
    missing_figure {train.txt {
        {train cold_high fast=0: idle=0.41, errors=1, missed=1, extra=0, return_e=20}
        {train cold_high fast=0: idle=0.41, errors=1, missed=1, extra=0}
        {row return_any, missed on the schematic: 100.1 e (at most 100) at hot_low fast=1; 4 values from 20 to 100.1, 1 outside}
        {row return_any, not measured: 1 of 4 runs gave no value: at cold_high fast=0, no line 'return_e = number' was printed (only: idle, errors, missed, extra); see build/crossings/train/spec/train/cold_high_fast_0/run.log}
    } train/spec/values.csv {
        {return_any,cold_high fast=0,20,e,schematic} {}
        {return_any,cold_high fast=1,99.9,e,schematic} {}
        {return_any,hot_low fast=0,50,e,schematic} {}
        {return_any,hot_low fast=1,100.1,e,schematic} {}
    }}
    garbled_limit {loop.txt {
        {row margin, missed on the schematic: 54.9 deg (at least 55) at cold_high cdet=5e-15 fast=1; 4 values from 54.9 to 80, 1 outside}
        {row margin, missed on the schematic: 54.9 deg (at least fifty-five) at cold_high cdet=5e-15 fast=1; 4 values from 54.9 to 80, 1 outside}
    }}
    garbled_value {loop/spec/values.csv {
        {margin,hot_low cdet=5e-15 fast=1,55.1,deg,schematic}
        {margin,hot_low cdet=5e-15 fast=1,55.1.1,deg,schematic}
    }}
    nan_value {train/spec/values.csv {
        {return_any,hot_low fast=0,50,e,schematic}
        {return_any,hot_low fast=0,nan,e,schematic}
    }}
    stray_line {train.txt {
        {train hot_low fast=0: idle=0.42, errors=0, missed=0, extra=0, return_e=50}
        "train hot_low fast=0: idle=0.42, errors=0, missed=0, extra=0, return_e=50\nTraceback (most recent call last):"
    }}
    cut_short {loop.txt {
        {Not a sign-off. Schematic of popfe_preamp and 6 more; runs in build/crossings/loop/spec} {}
    }}
    no_values {loop/spec/values.csv none}
}

proc write_case {folder files} {
    file delete -force $folder
    dict for {name text} $files {
        if {$text ne "none"} { write_file [file join $folder $name] $text }
    }
}

write_case [file join $cases crossings_known] $known
dict for {variant edits} $variants {
    set files $known
    dict for {name replacements} $edits {
        if {$replacements eq "none"} {
            dict set files $name none
            continue
        }
        set lines [split [dict get $files $name] \n]
        foreach {old new} $replacements {
            set index [lsearch -exact $lines $old]
            if {$index < 0} { error "$variant: no line '$old' in $name" }
            if {$new eq ""} {
                set lines [lreplace $lines $index $index]
            } else {
                set lines [lreplace $lines $index $index {*}[split [subst -nocommands -novariables $new] \n]]
            }
        }
        dict set files $name [join $lines \n]
    }
    write_case [file join $cases crossings_$variant] $files
}
