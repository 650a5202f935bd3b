# ============================================================================
#  cputime.test    CPU table of a sign-off run
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root tools cputime.tcl]
source $script

# A build folder with the given {bench run log text ...} entries
proc build {entries} {
    set folder [file join [temporaryDirectory] cpu[incr ::serial]]
    file delete -force $folder
    foreach {bench run log text} $entries {
        file mkdir [file join $folder spec $bench $run]
        set channel [open [file join $folder spec $bench $run $log] w]
        puts $channel $text
        close $channel
    }
    return $folder
}
set serial 0

test sums {runs and logs add up per bench} {
    set folder [build {
        step tt run.log "gain_db = 6\ncpu_s = 10.5"
        step ss_hot run.log "cpu_s = 20.25"
        loop tt loop.log "cpu_s = 3.0\nother = 1"
        loop tt command.log "pm_dm_deg = 70"
    }]
    cputime::table $folder
} {loop {1 3.0} step {2 30.75}}

test several-runs {two ngspice runs in one log both count} {
    set folder [build {trim tt tailtrim.log "cpu_s = 1.5\ncpu_s = 2.5"}]
    cputime::table $folder
} {trim {1 4.0}}

test missing {a run folder without cpu_s fails} -body {
    cputime::table [build {step tt run.log "gain_db = 6"}]
} -returnCodes error -match glob -result {cputime: no cpu_s in *}

test garbled {a garbled figure fails} -body {
    cputime::table [build {step tt run.log "cpu_s = 1.2.3"}]
} -returnCodes error -match glob -result {cputime: garbled cpu_s*}

test no-spec {a folder without a spec folder fails} -body {
    cputime::table [file join [temporaryDirectory] nothing-here]
} -returnCodes error -match glob -result {cputime: no spec folder*}

# A GNU time record with the given text
proc record {text} {
    set path [file join [temporaryDirectory] time[incr ::serial].txt]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test whole {user and system seconds add up} {
    cputime::whole [record "wall_s = 900.5\ncpu_user_s = 5000.25\ncpu_system_s = 100.75"]
} {5101.0 900.5}

test whole-missing {a record without system seconds fails} -body {
    cputime::whole [record "wall_s = 900\ncpu_user_s = 5000"]
} -returnCodes error -match glob -result {cputime: no cpu_system_s in *}

test whole-garbled {a garbled record fails} -body {
    cputime::whole [record "wall_s = 900\ncpu_user_s = 5e3x\ncpu_system_s = 1"]
} -returnCodes error -match glob -result {cputime: garbled cpu_user_s*}

test whole-absent {a missing record fails} -body {
    cputime::whole [file join [temporaryDirectory] no-record.txt]
} -returnCodes error -match glob -result {cputime: no time record*}

test limit {the whole run's CPU over the limit exits non-zero} {
    set folder [build {step tt run.log "cpu_s = 10"}]
    set time [record "wall_s = 50\ncpu_user_s = 90\ncpu_system_s = 10"]
    list [catch {exec [info nameofexecutable] $script -limit 99 $time $folder} message] \
         [catch {exec [info nameofexecutable] $script -limit 101 $time $folder}]
} {1 0}

test limit-benches-ignored {bench seconds below the limit do not rescue a whole run above it} {
    set folder [build {step tt run.log "cpu_s = 1"}]
    set time [record "wall_s = 50\ncpu_user_s = 200\ncpu_system_s = 0"]
    catch {exec [info nameofexecutable] $script -limit 101 $time $folder}
} 1

cleanupTests
