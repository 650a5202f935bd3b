# ============================================================================
#  crossings.test    corner-crossing runs and their table
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root   [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases  [file join $root tests cases crossings]
set script [file join $root tools crossings.tcl]
source $script

proc case {name} {
    return [files::slurp [file join $::cases $name] test]
}

# A run folder holding {id log status ...}, as the runner leaves it
proc folder {entries {tree {commit 0123abc changed {cells/clkgen.spice}}}} {
    set folder [file join [temporaryDirectory] crossings[incr ::serial]]
    file delete -force $folder
    lappend ::folders $folder
    file mkdir $folder
    foreach {id log status} $entries {
        file copy [file join $::cases $log] [file join $folder $id.log]
        set channel [open [file join $folder $id.status] w]
        puts $channel $status
        close $channel
    }
    if {$tree ne ""} {
        set channel [open [file join $folder tree.txt] w]
        puts $channel $tree
        close $channel
    }
    return $folder
}
set serial  0
set folders {}

proc run {bench key} {
    return [dict create id $bench.$key bench $bench key $key \
        config signoff/bonas.toml arguments {--corner tt}]
}

# --------------------------------------------------------------------------
# Output of one run
# --------------------------------------------------------------------------
test parse-figures {figures of the result line, in order} {
    set parsed  [crossings::parse [case clkgen-met.log] clkgen]
    lassign [lindex [dict get $parsed results] 0] where figures
    list $where [llength [dict keys $figures]] [lindex [dict keys $figures] 0] \
        [dict get $figures nonoverlap_min_ns] [dict get $figures early_min_ns]
} {{ff_hot temp=-40.0} 24 t1r 6.972 2.611}

test parse-rows {met and missed rows with value, limit and place} {
    set parsed [crossings::parse [case clkgen-missed.log] clkgen]
    list [lmap row [dict get $parsed rows] {lindex $row 1}] [lindex [dict get $parsed rows] 0]
} {{missed met missed met met} {clock_nonoverlap_min missed {4.304 ns} {at least 5} {ff_hot temp=-40.0}}}

test parse-extracted {a row of a drawn block's configuration names no netlist} {
    set parsed [crossings::parse [case otaloop-extracted.log] otaloop]
    list [dict get [lindex [dict get $parsed results] 0 1] ugf_dm_mhz] [lindex [dict get $parsed rows] 0]
} {5.207 {ota_loop_ugf met {5.207 MHz} {at least 4.8} {ss_hot temp=85.0 vdd=1.98}}}

test parse-sweep {two result lines, the sweep summary cut from the place} {
    set parsed [crossings::parse [case tgate-sweep.log] tgate]
    list [lmap result [dict get $parsed results] {lindex $result 0}] \
        [lindex [dict get $parsed rows] 0 4]
} {{{tt temp=-40} {tt temp=85}} {tt temp=85}}

test parse-unjudged {a run with figures and no row} {
    set parsed [crossings::parse [case trim-unjudged.log] trim]
    list [dict get [lindex [dict get $parsed results] 0 1] tail_error_pct] [dict get $parsed rows]
} {2.362 {}}

test parse-broken {a run whose bench failed} -body {
    crossings::parse [case broken.log] tgate
} -returnCodes error -match glob -result {crossings: the bench failed at tt: ngspice: error: ron at vcm*}

test parse-not-measured {a row that was not measured fails} -body {
    crossings::parse [join [lrange [split [case broken.log] \n] 1 end] \n] tgate
} -returnCodes error -match glob -result {crossings: row switch_ron was not measured*}

test parse-garbled {a garbled number fails} -body {
    crossings::parse [case garbled.log] tgate
} -returnCodes error -match glob -result {crossings: garbled figure "ron_top=2210.8.1"*}

test parse-unparsed {an unknown line fails} -body {
    crossings::parse [case unparsed.log] tgate
} -returnCodes error -match glob -result {crossings: unparsed line: Traceback*}

test parse-unfinished {output without its closing line fails} -body {
    crossings::parse [case unfinished.log] tgate
} -returnCodes error -result {crossings: the run did not finish}

test parse-other-bench {output of another bench fails} -body {
    crossings::parse [case tgate-sweep.log] clkgen
} -returnCodes error -match glob -result {crossings: unparsed line: tgate tt*}

test parse-empty {empty output fails} -body {
    crossings::parse "" tgate
} -returnCodes error -result {crossings: the run did not finish}

# --------------------------------------------------------------------------
# Exit status
# --------------------------------------------------------------------------
test load-missed {exit 1 explained by a missed row} {
    set folder [folder {clkgen.old clkgen-missed.log 1}]
    llength [dict get [crossings::load [run clkgen old] $folder] rows]
} 5

test load-unexplained {exit 1 with every row met fails} -body {
    crossings::load [run clkgen cold] [folder {clkgen.cold clkgen-met.log 1}]
} -returnCodes error -result {crossings: run clkgen.cold failed with exit 1}

test load-error {exit 2 fails even with a missed row} -body {
    crossings::load [run clkgen old] [folder {clkgen.old clkgen-missed.log 2}]
} -returnCodes error -result {crossings: run clkgen.old failed with exit 2}

test load-no-status {a run without its status fails} -body {
    set folder [folder {clkgen.cold clkgen-met.log 0}]
    file delete [file join $folder clkgen.cold.status]
    crossings::load [run clkgen cold] $folder
} -returnCodes error -match glob -result {crossings: no file *clkgen.cold.status}

test load-no-log {a run without its output fails} -body {
    set folder [folder {clkgen.cold clkgen-met.log 0}]
    file rename [file join $folder clkgen.cold.log] [file join $folder clkgen.cold.txt]
    crossings::load [run clkgen cold] $folder
} -returnCodes error -match glob -result {crossings: run clkgen.cold: no file *clkgen.cold.log}

# --------------------------------------------------------------------------
# Plan
# --------------------------------------------------------------------------
proc plan {text} {
    set channel [file tempfile path plan.txt]
    puts $channel $text
    close $channel
    return [crossings::plan $path]
}

test plan-read {crossings, runs and notes} {
    set plan [crossings::plan [file join $cases plan.txt]]
    list [dict keys [dict get $plan crossings]] [lmap run [dict get $plan runs] {dict get $run id}] \
        [llength [dict get $plan notes]] [crossings::command [lindex [dict get $plan runs] 0] out]
} {{cold old} {clkgen.cold clkgen.old} 1 {signoff sim signoff/bonas.toml clkgen --corner ff_hot --at temp=-40 -j 1 --out out/clkgen.cold}}

test plan-unknown-crossing {a run at an unnamed crossing fails} -body {
    plan "crossing a \"A\"\nrun tgate b signoff/bonas.toml --corner tt"
} -returnCodes error -match glob -result {crossings: *:2 names the unknown crossing b}

test plan-repeat {a run listed twice fails} -body {
    plan "crossing a \"A\"\nrun tgate a x.toml\nrun tgate a y.toml"
} -returnCodes error -match glob -result {crossings: *:3 repeats the run tgate.a}

test plan-kind {a line of no known kind fails} -body {
    plan "crossing a \"A\"\nrn tgate a x.toml"
} -returnCodes error -match glob -result {crossings: *:2 has no known kind}

test plan-empty {a plan without runs fails} -body {
    plan "# nothing"
} -returnCodes error -match glob -result {crossings: * lists no run}

# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------
set plan [crossings::plan [file join $cases plan.txt]]

# Cells of the list-table row that starts with the given first cell
proc cells {text first} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "   * - $first"]
    set cells {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![regexp {^     - (.*)$} $line - cell]} {
            break
        }
        lappend cells $cell
    }
    return $cells
}

test table-columns {each column holds its own run, in the plan's order} {
    set folder [folder {clkgen.cold clkgen-met.log 0 clkgen.old clkgen-missed.log 1}]
    set text [crossings::table $plan $folder]
    list [cells $text ``nonoverlap_min_ns``] [cells $text ``clock_early_min``]
} {{6.972 4.304} {{met, 2.611 ns} {missed, 1.522 ns}}}

test table-reversed {the other order of the plan swaps the columns} {
    set reversed $plan
    dict set reversed runs [lreverse [dict get $plan runs]]
    set folder [folder {clkgen.cold clkgen-met.log 0 clkgen.old clkgen-missed.log 1}]
    cells [crossings::table $reversed $folder] ``nonoverlap_min_ns``
} {4.304 6.972}

test table-text {header, tree, note, command and missed rows} {
    set folder [folder {clkgen.cold clkgen-met.log 0 clkgen.old clkgen-missed.log 1}]
    set text [crossings::table $plan $folder]
    list [string match ".. Generated by tools/crossings.tcl*" $text] \
        [string match "*commit ``0123abc`` with uncommitted changes in ``cells/clkgen.spice`` among*" [regsub -all {\s+} $text " "]] \
        [string match "*A note that goes into the document.*" $text] \
        [string match "*``signoff sim signoff/bonas.toml clkgen --corner ff_hot --at temp=-40 -j 1 --out $folder/clkgen.old``*" $text] \
        [cells $text ``clock_nonoverlap_min``] \
        [cells [string range $text [string first "4 Rows missed" $text] end] ``clock_early_min``]
} {1 1 1 1 {{met, 6.972 ns} {missed, 4.304 ns}} {clkgen ``old`` {1.522 ns} {at least 2}}}

test table-tree {files that the runs do not read are only counted} {
    set folder [folder {clkgen.cold clkgen-met.log 0 clkgen.old clkgen-missed.log 1} \
        {commit 0123abc changed {doc/notes.rst tests/tools/x.test}}]
    set text [regsub -all {\s+} [crossings::table $plan $folder] " "]
    list [string match "*``0123abc`` with no uncommitted change in the files that the runs read, and 2 other changed files.*" $text]
} 1

test table-none-missed {a table with every row met says so} {
    set one [dict create crossings {cold C} runs [list [run clkgen cold]] notes {}]
    set folder [folder {clkgen.cold clkgen-met.log 0}]
    string match "*No row was missed at any crossing.\n" [crossings::table $one $folder]
} 1

test table-missing-figure {a run that lacks a figure of its bench fails} -body {
    set two [dict create crossings {a A b B} runs [list [run tgate a] [run tgate b]] notes {}]
    set folder [folder {tgate.a tgate-sweep.log 0 tgate.b garbled.log 0}]
    set channel [open [file join $folder tgate.b.log] w]
    puts $channel "tgate tt: ron_mid=1021.5, cpu_s=0.17\nNot a sign-off. Schematic of tgate"
    close $channel
    crossings::table $two $folder
} -returnCodes error -match glob -result {crossings: run tgate.b lacks the figure ron_top*}

test table-no-tree {a folder without its tree record fails} -body {
    crossings::table $plan [folder {clkgen.cold clkgen-met.log 0 clkgen.old clkgen-missed.log 1} ""]
} -returnCodes error -match glob -result {crossings: no file *tree.txt}

test table-failed-run {a failed run stops the table and keeps the old document} {
    set folder [folder {clkgen.cold clkgen-met.log 0 clkgen.old clkgen-met.log 1}]
    set document [file join $folder doc.rst]
    set channel [open $document w]
    puts -nonewline $channel "old"
    close $channel
    list [catch {crossings::write $plan $folder $document} message] $message \
        [files::slurp $document test] [file exists $document.new]
} {1 {crossings: run clkgen.old failed with exit 1} old 0}

# --------------------------------------------------------------------------
# Runner
# --------------------------------------------------------------------------
# The runner is tried on a stand-in for signoff that prints its run's name
# and exits with the status that the name ends in.
test execute-status {output and exit status of every run, two at a time} -setup {
    rename crossings::command command.real
    proc crossings::command {run folder} {
        set status [string index [dict get $run key] end]
        return [list [info nameofexecutable] << "puts [dict get $run id]\nexit $status"]
    }
    rename crossings::Tree tree.real
    proc crossings::Tree {} {return {commit 0123abc changed {}}}
    set crossings::verbose 0
} -body {
    set folder [file join [temporaryDirectory] runner]
    lappend ::folders $folder
    set three [dict create crossings {} notes {} runs [list [run tgate a0] [run tgate b1] [run tgate c2]]]
    crossings::execute $three $folder
    lmap id {tgate.a0 tgate.b1 tgate.c2} {
        list [string trim [files::slurp [file join $folder $id.log] test]] \
             [string trim [files::slurp [file join $folder $id.status] test]]
    }
} -cleanup {
    rename crossings::command {}
    rename command.real crossings::command
    rename crossings::Tree {}
    rename tree.real crossings::Tree
    set crossings::verbose 1
} -result {{tgate.a0 0} {tgate.b1 1} {tgate.c2 2}}

file delete -force {*}$folders
cleanupTests
