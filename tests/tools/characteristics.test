# ============================================================================
#  characteristics.test    datasheet table from a sign-off run
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases characteristics]
source [file join $root tools characteristics.tcl]

proc table {} {
    global cases
    return [characteristics::table [characteristics::rows [file join $cases rows.toml]] \
                [characteristics::values [file join $cases values.csv]] "run X"]
}

# The cells of one table row, from its parameter on
proc cells {text parameter} {
    set lines [split $text \n]
    set index [lsearch -exact $lines "   * - $parameter"]
    if {$index < 0} {
        return "no row $parameter"
    }
    return [lmap line [lrange $lines [expr {$index + 1}] [expr {$index + 7}]] {
        string range $line 7 end
    }]
}

proc edited {name map} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return [makeFile [string map $map $text] edited[incr ::serial]]
}
set serial 0

test row-conditions {a row's own conditions follow its corners} -body {
    set saved $characteristics::conditions
    set characteristics::conditions {noise "code held from test"}
    lindex [cells [table] "Output noise"] 0
} -cleanup {
    set characteristics::conditions $saved
} -match glob -result {*, code held from test}

test rows-read {names, limits and the stretch flag} {
    set rows [characteristics::rows [file join $cases rows.toml]]
    list [llength $rows] [dict get [lindex $rows 0] min] [dict get [lindex $rows 2] stretch] \
         [dict exists [lindex $rows 1] min]
} {4 5.7 true 0}

test corners {least, typical at tt and greatest over corners} {
    cells [table] "DC gain"
} {{3 corners} {5.7 to 6.3} 5.99 6.01 6.03 dB {extracted OTA}}

test corners-reversed {the same figures in the other order} {
    set path [edited values.csv {dc_gain,ss_cold,6.03 dc_gain,ss_cold,5.99 dc_gain,ff_hot,5.99 dc_gain,ff_hot,6.03}]
    set text [characteristics::table [characteristics::rows [file join $cases rows.toml]] \
                  [characteristics::values $path] "run X"]
    lrange [cells $text "DC gain"] 2 4
} {5.99 6.01 6.03}

test temperature {a row held at one temperature says so} {
    lrange [cells [table] "Output noise"] 0 5
} {{2 corners, 85 C} {at most 250} 220 220 230 {uV rms}}

test seeds {the typical value of a seeded row is the tt mean} {
    cells [table] "Clock gap"
} {{2 corners, 2 seeds} {at least 5} 7 8 11 ns schematic}

test stretch {a stretch row is marked, and the model is its source} {
    cells [table] "THD on the model (stretch)"
} {tt {at most -60} -90 -90 -90 dBc model}

test run-named {the caption names the run} {
    string match "*Electrical characteristics, run X*" [table]
} 1

test missing-row {a row with no figure in the run fails} -body {
    set path [edited values.csv {thd,tt,-90,dBc,schematic {}}]
    characteristics::table [characteristics::rows [file join $cases rows.toml]] \
        [characteristics::values $path] "run X"
} -returnCodes error -match glob -result {*no figure of row thd*}

test garbled-value {a value that is not a number fails} -body {
    characteristics::values [edited values.csv {6.03 6.0x}]
} -returnCodes error -match glob -result {*no number*}

test garbled-header {a file that is not values.csv fails} -body {
    characteristics::values [edited values.csv {row,where row;where}]
} -returnCodes error -match glob -result {*header*}

test garbled-key {an unread line in a row fails} -body {
    characteristics::rows [edited rows.toml [list "max    = 250" "max    = \[250\]"]]
} -returnCodes error -match glob -result {*unread value*}

test missing-file {a missing file fails} -body {
    characteristics::values [file join $cases none.csv]
} -returnCodes error -match glob -result {*no file*}

cleanupTests
