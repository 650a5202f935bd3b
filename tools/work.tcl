#!/usr/bin/env tclsh
# ==========================================================================
# work.tcl               simulation work of a sign-off run, bench by bench
# ==========================================================================
# Usage: tclsh tools/work.tcl ?-limit COUNT? TIMEFILE BUILD ...
#
# The work of an ngspice run is a count that every machine reads alike:
# its Newton iterations times its circuit equations. Every bench prints
# ngspice's counters ("rusage totiter equations") before each reset, which
# zeroes them, and at the end of the run. A log is cut into segments at
# each "Circuit:" line (a load or a reset); the last count of a segment is
# its work. An analysis after the last count of its segment, a count
# without its equations, a garbled number or a run folder without any
# count fails the table.
#
# Each BUILD is one configuration's sign-off folder. Its benches are the
# folders under spec/, one run folder a corner or sample, and a planted
# fault's reruns, under faults/NAME/run/spec/, are rows of their own. The
# limit applies to the work of all BUILD folders together. The CPU
# seconds of each bench (benches/cpu.tcl) and the whole run's CPU seconds
# and wall time from TIMEFILE, GNU time's record of the sign-off, are
# printed beside it with the machine's cores and processor, as records:
# they follow the machine and gate nothing.

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval work {}

proc work::Fail {message} {
    return -code error -errorcode {WORK INPUT} "work: $message"
}

# A whole number, as NAME in the file at PATH
proc work::Count {value name path} {
    set value [string trim $value]
    if {![regexp {^[0-9]+$} $value]} {
        Fail "garbled $name \"$value\" in $path"
    }
    return [scan $value %lld]
}

# A plain decimal number of seconds, as NAME in the file at PATH
proc work::Seconds {value name path} {
    set value [string trim $value]
    if {![regexp {^[0-9]+(\.[0-9]*)?$} $value]} {
        Fail "garbled $name \"$value\" in $path"
    }
    return $value
}

# Work of one ngspice log's text: {work counts}, where counts is the number
# of segments that held a count
proc work::log {text path} {
    set work     0
    set counted  0
    set count    {}
    set pending  0
    set iterations {}
    foreach line [concat [split $text \n] [list "Circuit: (end of log)"]] {
        if {[string match "Circuit: *" $line]} {
            if {$iterations ne {}} {
                Fail "iterations without circuit equations in $path"
            }
            if {$pending} {
                Fail "an analysis with no count after it in $path"
            }
            if {$count ne {}} {
                set work [expr {$work + [lindex $count 0] * [lindex $count 1]}]
                incr counted
            }
            set count {}
        } elseif {[string match "Doing analysis at *" $line]} {
            set pending 1
        } elseif {[regexp {^Total iterations = (.*)$} $line - value]} {
            if {$iterations ne {}} {
                Fail "iterations without circuit equations in $path"
            }
            set iterations [Count $value "total iterations" $path]
        } elseif {[regexp {^Circuit Equations = (.*)$} $line - value]} {
            if {$iterations eq {}} {
                Fail "circuit equations without iterations in $path"
            }
            set count [list $iterations [Count $value "circuit equations" $path]]
            set iterations {}
            set pending 0
        }
    }
    return [list $work $counted]
}

# Work and CPU seconds of one run folder, over the ngspice runs in its logs
proc work::run {folder} {
    set work    0
    set counted 0
    set seconds 0.0
    set timed   0
    foreach path [lsort [glob -nocomplain -directory $folder *.log]] {
        set text [files::slurp $path work]
        lassign [log $text $path] logWork logCounted
        set work [expr {$work + $logWork}]
        incr counted $logCounted
        foreach {- value} [regexp -all -inline -line {^cpu_s = (.*)$} $text] {
            set seconds [expr {$seconds + [Seconds $value cpu_s $path]}]
            incr timed
        }
    }
    if {!$counted} {
        Fail "no work count in $folder"
    }
    if {!$timed} {
        Fail "no cpu_s in $folder"
    }
    return [list $work $seconds]
}

# Dict of bench -> {runs work seconds} over the bench folders of one spec
# folder
proc work::Benches {spec {prefix ""}} {
    set result {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set runs    [lsort [glob -nocomplain -types d -directory $bench *]]
        set work    0
        set seconds 0.0
        foreach folder $runs {
            lassign [run $folder] runWork runSeconds
            set work    [expr {$work + $runWork}]
            set seconds [expr {$seconds + $runSeconds}]
        }
        dict set result $prefix[file tail $bench] [list [llength $runs] $work $seconds]
    }
    return $result
}

# Dict of bench -> {runs work seconds}. A planted fault's reruns lie under
# faults/NAME/run/spec and make rows of their own, named fault:NAME:BENCH;
# a fault judged by LVS or DRC alone has no such folder.
proc work::table {build} {
    set spec [file join $build spec]
    if {![file isdirectory $spec]} {
        Fail "no spec folder in $build"
    }
    set result [Benches $spec]
    if {![dict size $result]} {
        Fail "no bench folders in $spec"
    }
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $build faults] *]] {
        set rerun [file join $fault run spec]
        if {[file isdirectory $rerun]} {
            set result [dict merge $result [Benches $rerun "fault:[file tail $fault]:"]]
        }
    }
    return $result
}

# User plus system seconds and wall seconds from a GNU time record written
# with -f "wall_s = %e\ncpu_user_s = %U\ncpu_system_s = %S"
proc work::whole {path} {
    if {![file isfile $path]} {
        Fail "no time record $path"
    }
    set text [files::slurp $path work]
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

# Cores and processor of this machine, for the records
proc work::machine {} {
    set text [files::slurp /proc/cpuinfo work]
    set cores [llength [regexp -all -inline -line {^processor\s*:} $text]]
    if {![regexp -line {^model name\s*:\s*(.*)$} $text - model]} {
        set model "processor not named"
    }
    return "$cores cores, [string trim $model]"
}

proc work::main {arguments} {
    set limit {}
    if {[lindex $arguments 0] eq "-limit"} {
        set limit [lindex $arguments 1]
        if {![regexp {^[0-9]+$} $limit] || $limit == 0} {
            Fail "-limit needs a positive whole count"
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2} {
        Fail "usage: tclsh tools/work.tcl ?-limit COUNT? TIMEFILE BUILD ..."
    }
    lassign [whole [lindex $arguments 0]] cpu wall
    set whole 0
    set ngspice 0.0
    foreach build [lrange $arguments 1 end] {
        set work 0
        set seconds 0.0
        puts "[file tail $build]:"
        puts [format "%-36s %5s %10s %9s" bench runs work_m cpu_s]
        dict for {bench entry} [table $build] {
            lassign $entry runs benchWork benchSeconds
            puts [format "%-36s %5d %10.1f %9.1f" $bench $runs [expr {$benchWork / 1e6}] $benchSeconds]
            set work [expr {$work + $benchWork}]
            set seconds [expr {$seconds + $benchSeconds}]
        }
        puts [format "%-36s %5s %10.1f %9.1f" total "" [expr {$work / 1e6}] $seconds]
        set whole   [expr {$whole + $work}]
        set ngspice [expr {$ngspice + $seconds}]
    }
    puts "whole sign-off: work $whole (iterations times circuit equations)"
    puts [format "record: %.0f CPU-seconds in %.0f s on %s" $cpu $wall [machine]]
    puts [format "record: %.0f of them outside the ngspice runs (Icarus, Magic, KLayout, Netgen, the sign-off command), not counted as work" \
        [expr {max(0.0, $cpu - $ngspice)}]]
    if {$limit ne {}} {
        puts [format "work: %.1f %% of the limit of %s" [expr {100.0 * $whole / $limit}] $limit]
        if {$whole > $limit} {
            Fail "work $whole is over the limit of $limit"
        }
    }
}

if {[info exists ::argv0]
    && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {work::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
