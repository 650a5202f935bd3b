#!/usr/bin/env tclsh
# ==========================================================================
# cputime.tcl            CPU seconds of a sign-off run, bench by bench
# ==========================================================================
# Usage: tclsh tools/cputime.tcl ?-limit SECONDS? TIMEFILE BUILD ...
# TIMEFILE is GNU time's record of the whole sign-off, every configuration
# and every fault rerun in one process, and the limit applies to its user
# plus system seconds. The bench table of each BUILD folder is printed
# beside it. Every ngspice run prints "cpu_s = N" at its end
# (benches/cpu.tcl). A run folder without one, or with a garbled one,
# fails the table.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval cputime {}

proc cputime::Fail {message} {
    return -code error -errorcode {CPUTIME INPUT} "cputime: $message"
}

# A plain decimal number of seconds, as NAME in the file at PATH
proc cputime::Seconds {value name path} {
    if {![regexp {^[0-9]+(\.[0-9]*)?$} [string trim $value]]} {
        Fail "garbled $name \"$value\" in $path"
    }
    return [string trim $value]
}

# Seconds of one run folder, summed over the ngspice runs in its logs
proc cputime::run {folder} {
    set total 0.0
    set found 0
    foreach log [glob -nocomplain -directory $folder *.log] {
        set text [files::slurp $log cputime]
        foreach {- value} [regexp -all -inline -line {^cpu_s = (.*)$} $text] {
            set total [expr {$total + [Seconds $value cpu_s $log]}]
            incr found
        }
    }
    if {!$found} {
        Fail "no cpu_s in $folder"
    }
    return $total
}

# Dict of bench -> {runs seconds}
proc cputime::table {build} {
    set spec [file join $build spec]
    if {![file isdirectory $spec]} {
        Fail "no spec folder in $build"
    }
    set result {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set runs 0
        set seconds 0.0
        foreach folder [glob -nocomplain -types d -directory $bench *] {
            set seconds [expr {$seconds + [run $folder]}]
            incr runs
        }
        dict set result [file tail $bench] [list $runs $seconds]
    }
    if {![dict size $result]} {
        Fail "no bench folders in $spec"
    }
    return $result
}

# User plus system seconds and wall seconds from a GNU time record written
# with -f "wall_s = %e\ncpu_user_s = %U\ncpu_system_s = %S"
proc cputime::whole {path} {
    if {![file isfile $path]} {
        Fail "no time record $path"
    }
    set text [files::slurp $path cputime]
    set values {}
    foreach name {wall_s cpu_user_s cpu_system_s} {
        if {![regexp -line "^$name = (.*)\$" $text - value]} {
            Fail "no $name in $path"
        }
        dict set values $name [Seconds $value $name $path]
    }
    return [list [expr {[dict get $values cpu_user_s] + [dict get $values cpu_system_s]}] \
        [dict get $values wall_s]]
}

proc cputime::main {arguments} {
    set limit {}
    if {[lindex $arguments 0] eq "-limit"} {
        set limit [lindex $arguments 1]
        if {![string is double -strict $limit] || $limit <= 0} {
            Fail "-limit needs a positive number of seconds"
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2} {
        Fail "usage: tclsh tools/cputime.tcl ?-limit SECONDS? TIMEFILE BUILD ..."
    }
    lassign [whole [lindex $arguments 0]] cpu wall
    foreach build [lrange $arguments 1 end] {
        set total 0.0
        puts "[file tail $build]:"
        puts [format "%-12s %6s %10s" bench runs cpu_s]
        dict for {bench entry} [table $build] {
            lassign $entry runs seconds
            puts [format "%-12s %6d %10.1f" $bench $runs $seconds]
            set total [expr {$total + $seconds}]
        }
        puts [format "%-12s %6s %10.1f  (%.1f CPU-minutes)" total "" $total [expr {$total / 60}]]
    }
    puts [format "whole sign-off: %.0f CPU-seconds (%.1f CPU-minutes) in %.0f s" \
        $cpu [expr {$cpu / 60}] $wall]
    if {$limit ne {} && $cpu > $limit} {
        Fail [format "%.0f CPU-seconds is over the budget of %.0f" $cpu $limit]
    }
}

if {[info exists ::argv0]
    && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {cputime::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
