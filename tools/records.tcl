#!/usr/bin/env tclsh
# ==========================================================================
# records.tcl            transistor and model records from signoff runs
# ==========================================================================
# Usage: tclsh tools/records.tcl response CORNER RUNS MODEL CSV FREQUENCIES
#        tclsh tools/records.tcl thd CORNER RUNS MODEL CSV COMMAND
# RUNS and MODEL are the --out folders of signoff sim. FREQUENCIES is the
# comma-separated list given to --at fin=, in Hz.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval records {
    variable decimal {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
}

proc records::Fail {message} {
    return -code error -errorcode {RECORDS INPUT} "records: $message"
}

# --------------------------------------------------------------------------
# Figures printed in a run's log
# --------------------------------------------------------------------------
# Lines of the form "name = number". Other lines are left alone, because a
# command bench may print more, but a wanted name must be printed exactly
# once and hold a plain number.
proc records::figure {path name} {
    set values [dict values [Matching $path [string map {. \\.} $name]]]
    if {![llength $values]} {
        Fail "$path prints no $name"
    }
    return [lindex $values 0]
}

# Every figure whose name matches the pattern, keyed by the pattern's
# capture where it has one and else by the name
proc records::Matching {path pattern} {
    variable decimal
    set found [dict create]
    set number 0
    foreach line [split [files::slurp $path records] \n] {
        incr number
        set match [regexp -inline "^\\s*($pattern)\\s*=(.*)\$" $line]
        if {![llength $match]} {
            continue
        }
        set name  [lindex $match 1]
        set key   [lindex $match end-1]
        set value [string trim [lindex $match end]]
        if {![regexp "^$decimal\$" $value]} {
            Fail "$path:$number has a garbled $name: \"[string trim $line]\""
        }
        if {[dict exists $found $key]} {
            Fail "$path:$number prints $name a second time"
        }
        dict set found $key $value
    }
    return $found
}

proc records::Hertz {text what} {
    variable decimal
    if {![regexp "^$decimal\$" $text] || $text <= 0 || $text != round($text)} {
        Fail "$what is not a whole frequency in Hz: \"$text\""
    }
    return [expr {entier(round($text))}]
}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------
# signoff sim leaves each run in OUT/spec/BENCH/WHERE, where WHERE is the
# corner followed by the swept parameter, if any.
proc records::Folder {out bench corner} {
    set folder [file join $out spec $bench $corner]
    if {![file isdirectory $folder]} {
        Fail "no run of $bench at $corner in $out"
    }
    return $folder
}

# Transistor gain and phase by frequency, from the post script's output
proc records::transistor_response {runs corner frequencies} {
    set folders [glob -nocomplain -types d -directory [file join $runs spec response] ${corner}_*]
    if {![llength $folders]} {
        Fail "no response run at $corner in $runs"
    }
    set rows [dict create]
    foreach folder $folders {
        set log [file join $folder post.log]
        set frequency [Hertz [figure $log frequency_hz] "frequency_hz of $log"]
        if {[dict exists $rows $frequency]} {
            Fail "two response runs at $frequency Hz in $runs"
        }
        dict set rows $frequency [list [figure $log gain_db] [figure $log phase_deg]]
    }
    set wanted [lsort -integer [lmap frequency $frequencies {Hertz $frequency "a listed frequency"}]]
    set found  [lsort -integer [dict keys $rows]]
    if {$found ne $wanted} {
        Fail "the response runs in $runs are at $found Hz, not at $wanted Hz"
    }
    return [lmap frequency $found {list $frequency {*}[dict get $rows $frequency]}]
}

# The model bench's gain at each frequency, from model_gain_<F>hz_db
proc records::model_response {model corner frequencies} {
    set log    [file join [Folder $model model $corner] command.log]
    set gains  [Matching $log {model_gain_([0-9]+)hz_db}]
    if {![dict size $gains]} {
        Fail "$log prints no model_gain_<F>hz_db line, so the model column cannot be filled"
    }
    set result [dict create]
    foreach frequency $frequencies {
        set frequency [Hertz $frequency "a listed frequency"]
        if {![dict exists $gains $frequency]} {
            Fail "$log prints no model_gain_${frequency}hz_db"
        }
        dict set result $frequency [dict get $gains $frequency]
    }
    return $result
}

# --------------------------------------------------------------------------
# Record files
# --------------------------------------------------------------------------
proc records::provenance {target} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        Fail "git cannot name the commit: $commit"
    }
    if {[catch {exec git status --porcelain} status]} {
        Fail "git cannot list the changes: $status"
    }
    set line "# generated by tools/records.tcl from make $target at commit [string trim $commit]"
    if {[string trim $status] ne ""} {
        append line " with uncommitted changes"
    }
    return $line
}

proc records::response {corner runs model frequencies} {
    set gains [model_response $model $corner $frequencies]
    set lines [list frequency_hz,transistor_db,transistor_phase_deg,model_db]
    foreach row [transistor_response $runs $corner $frequencies] {
        lassign $row frequency gain phase
        lappend lines [join [list $frequency $gain $phase [dict get $gains $frequency]] ,]
    }
    return $lines
}

proc records::thd {corner runs model command} {
    if {[regexp {[,"\n]} $command]} {
        Fail "the command cannot go in a CSV field as it is: $command"
    }
    set log     [file join [Folder $runs thd $corner] post.log]
    set periods [figure $log record_periods]
    if {$periods != round($periods) || $periods < 4} {
        Fail "$log holds $periods periods, and the record needs 4 or more whole periods"
    }
    set model [figure [file join [Folder $model model $corner] command.log] thd_dbc]
    return [list corner,transistor_thd_dbc,model_thd_dbc,record_periods,command \
        [join [list $corner [figure $log thd_dbc] $model $periods $command] ,]]
}

# The file is replaced only once every line has been built.
proc records::write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

proc records::main {arguments} {
    lassign $arguments target corner runs model path last
    if {[llength $arguments] != 6 || $target ni {response thd}} {
        Fail "usage: tclsh tools/records.tcl response|thd CORNER RUNS MODEL CSV FREQUENCIES|COMMAND"
    }
    if {$target eq "response"} {
        set lines [response $corner $runs $model [split $last ,]]
    } else {
        set lines [thd $corner $runs $model $last]
    }
    write $path [linsert $lines 0 [provenance $target]]
    return [join $lines \n]
}

if {[info exists ::argv0]
    && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {records::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
    puts $message
}
