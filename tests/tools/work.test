# ============================================================================
#  work.test    work count of a sign-off run, with its CPU records
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root tools work.tcl]
source $script

set scratch [file join [temporaryDirectory] worktest[pid]]
file delete -force $scratch
file mkdir $scratch

# A build folder with the given {path text ...} entries, paths under it
proc build {entries} {
    set folder [file join $::scratch build[incr ::serial]]
    foreach {path text} $entries {
        file mkdir [file dirname [file join $folder $path]]
        set channel [open [file join $folder $path] w]
        puts $channel $text
        close $channel
    }
    return $folder
}
set serial 0

# One ngspice segment's lines, as a run prints them
proc segment {iterations equations {analysis 1}} {
    set text "Circuit: * run\n"
    if {$analysis} {
        append text "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    }
    append text "Total iterations = $iterations\n\nCircuit Equations = $equations\n"
    return $text
}

test product {a segment's work is its iterations times its equations} {
    work::log [segment 10 4] x.log
} {40 1}

test reset {each segment between resets counts} {
    work::log "[segment 10 4]Reset re-loads circuit * run\n\n[segment 7 4]" x.log
} {68 2}

test cumulative {two counts in one segment: the last one stands} {
    work::log "[segment 5 3]Doing analysis at TEMP = 27\nTotal iterations = 12\nCircuit Equations = 3\n" x.log
} {36 1}

test uncounted {an analysis after the segment's last count fails} -body {
    work::log "[segment 5 3]Doing analysis at TEMP = 27\n[segment 2 3]" x.log
} -returnCodes error -result {work: an analysis with no count after it in x.log}

test uncounted-end {an analysis at the end of the log with no count fails} -body {
    work::log "[segment 5 3]Circuit: * run\nDoing analysis at TEMP = 27\n" x.log
} -returnCodes error -result {work: an analysis with no count after it in x.log}

test garbled {a garbled count fails} -body {
    work::log [segment 1.5e3 4] x.log
} -returnCodes error -result {work: garbled total iterations "1.5e3" in x.log}

test garbled-equations {garbled equations fail} -body {
    work::log [segment 15 four] x.log
} -returnCodes error -result {work: garbled circuit equations "four" in x.log}

test half {iterations without their equations fail} -body {
    work::log "Circuit: * run\nTotal iterations = 4\nCircuit: * run\n" x.log
} -returnCodes error -result {work: iterations without circuit equations in x.log}

test swapped {equations before their iterations fail} -body {
    work::log "Circuit: * run\nCircuit Equations = 4\nTotal iterations = 4\n" x.log
} -returnCodes error -result {work: circuit equations without iterations in x.log}

test no-count {a run folder without a count fails} -body {
    work::table [build [list spec/step/tt/run.log "gain_db = 6\ncpu_s = 1.0"]]
} -returnCodes error -match glob -result {work: no work count in *}

test no-cpu {a run folder without cpu_s fails} -body {
    work::table [build [list spec/step/tt/run.log [segment 3 2]]]
} -returnCodes error -match glob -result {work: no cpu_s in *}

test garbled-cpu {a garbled cpu_s fails} -body {
    work::table [build [list spec/step/tt/run.log "[segment 3 2]cpu_s = 1.2.3"]]
} -returnCodes error -match glob -result {work: garbled cpu_s*}

test table {a two-bench table of known counts sums per bench} {
    work::table [build [list \
        spec/step/tt/run.log "[segment 100 20]cpu_s = 10.5" \
        spec/step/ss_hot/run.log "[segment 50 20]cpu_s = 20.25" \
        spec/loop/tt/loop.log "[segment 7 3][segment 1 3]cpu_s = 3.0" \
        spec/loop/tt/command.log "pm_dm_deg = 70"]]
} {loop {1 24 3.0} step {2 3000 30.75}}

test faults {a fault's reruns are rows of their own; a fault judged by LVS alone has none} {
    work::table [build [list \
        spec/model/tt/blocks.log "[segment 10 20]cpu_s = 2" \
        faults/carray/run/spec/model/tt/blocks.log "[segment 30 20]cpu_s = 1" \
        faults/carray/run/spec/model/ss_hot/blocks.log "[segment 20 20]cpu_s = 1" \
        faults/carray/run.log "the sign-off's own log of the rerun" \
        faults/swapped/run/cells/ota/netgen.log "Circuits match uniquely."]]
} {model {1 200 2.0} fault:carray:model {2 1000 2.0}}

test fault-uncounted {a fault rerun without a count fails} -body {
    work::table [build [list \
        spec/model/tt/blocks.log "[segment 10 20]cpu_s = 2" \
        faults/carray/run/spec/model/tt/blocks.log "cpu_s = 1"]]
} -returnCodes error -match glob -result {work: no work count in *faults/carray/run/spec/model/tt}

test no-spec {a folder without a spec folder fails} -body {
    work::table [file join $scratch nothing-here]
} -returnCodes error -match glob -result {work: no spec folder*}

# A GNU time record with the given text
proc record {text} {
    set path [file join $::scratch time[incr ::serial].txt]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test whole {user and system seconds add up} {
    work::whole [record "wall_s = 900.5\ncpu_user_s = 5000.25\ncpu_system_s = 100.75"]
} {5101.0 900.5}

test whole-missing {a record without system seconds fails} -body {
    work::whole [record "wall_s = 900\ncpu_user_s = 5000"]
} -returnCodes error -match glob -result {work: no cpu_system_s in *}

test whole-absent {a missing record fails} -body {
    work::whole [file join $scratch no-record.txt]
} -returnCodes error -match glob -result {work: no time record*}

test limit {the whole run's work over the limit exits non-zero, and the CPU seconds gate nothing} {
    set one [build [list spec/step/tt/run.log "[segment 100 20]cpu_s = 1"]]
    set two [build [list spec/otaloop/tt/run.log "[segment 10 10]cpu_s = 99999"]]
    set time [record "wall_s = 50\ncpu_user_s = 99999\ncpu_system_s = 10"]
    list [catch {exec [info nameofexecutable] $script -limit 2099 $time $one $two}] \
         [catch {exec [info nameofexecutable] $script -limit 2100 $time $one $two}] \
         [catch {exec [info nameofexecutable] $script -limit 2100 $time $two $one}]
} {1 0 0}

test limit-garbled {a limit that is not a whole count fails} -body {
    work::main [list -limit 2.5e3 x y]
} -returnCodes error -result {work: -limit needs a positive whole count}

# A real ngspice run: a reset between two analyses counts both
proc simulate {name control} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "* work count test\nv1 in 0 pulse(0 1 0 1n 1n 1u 2u)\nr1 in a 1k\nc1 a 0 1n\nd1 a 0 dd\n.model dd d"
    puts $channel ".control\n$control\n.endc\n.end"
    close $channel
    set log [exec sh -c "cd $folder && ngspice -b deck.sp" 2>@1]
    return [work::log $log $name]
}

test ngspice-reset {a deck with a reset between two analyses counts both} {
    set tran [simulate tran "tran 1n 10u\nrusage totiter equations"]
    set op   [simulate op "op\nrusage totiter equations"]
    set both [simulate both "tran 1n 10u\nrusage totiter equations\nreset\nop\nrusage totiter equations"]
    list [expr {[lindex $tran 0] > 1000}] [expr {[lindex $op 0] > 0}] \
         [expr {[lindex $both 0] == [lindex $tran 0] + [lindex $op 0]}] [lindex $both 1]
} {1 1 1 2}

test ngspice-forgotten {a deck that resets without printing its count fails} -body {
    simulate forgotten "tran 1n 10u\nreset\nop\nrusage totiter equations"
} -returnCodes error -result {work: an analysis with no count after it in forgotten}

file delete -force $scratch
cleanupTests
