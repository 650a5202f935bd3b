# ============================================================================
#  plots.test        inputs of the datasheet plots
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases plots]
source [file join $root tools plots.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# A copy of the test run, for cases that change one of its files
proc copied {} {
    set folder [file join [temporaryDirectory] plots[incr ::serial]]
    file delete -force $folder
    file copy [case run] $folder
    lappend ::folders $folder
    return $folder
}
set serial  0
set folders {}

proc write {path text} {
    lappend ::folders $path
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc rounded {values {digits 3}} {
    return [lmap value $values {format %.${digits}f $value}]
}

set limits [plots::limits [case limits.toml]]
set values [plots::values [case run/spec/values.csv]]

# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------
test limits-corners {corners in the order of the file} {
    dict get $limits corners
} {tt ss_cold}

test limits-value {the limit and unit of a row} {
    list [plots::limit $limits noise max "uV rms" limits] [plots::limit $limits tail_trim max % limits]
} {250.0 8.0}

test limits-unit {a row in another unit fails} -body {
    plots::limit $limits noise max uV limits
} -returnCodes error -result {plots: row noise of limits is in uV rms, not uV}

test limits-row {a missing row fails} -body {
    plots::limit $limits settling max ns limits
} -returnCodes error -result {plots: limits has no row settling}

test places-temperature {one place a corner at the row's temperature} {
    plots::places $limits noise limits
} {{tt {tt temp=85} tt_temp_85} {ss_cold {ss_cold temp=85} ss_cold_temp_85}}

test places-samples {every sample of every corner} {
    lmap place [plots::places $limits tail_trim limits] {lindex $place 2}
} {tt_sample_1 tt_sample_2 ss_cold_sample_1 ss_cold_sample_2}

test places-two-temperatures {a row at two temperatures fails} -body {
    plots::places $limits pm_differential limits
} -returnCodes error -result {plots: row pm_differential of limits must be judged at one temperature}

# --------------------------------------------------------------------------
# Run folder
# --------------------------------------------------------------------------
test values-read {values keyed by row and place} {
    list [dict size $values] [dict get $values {noise {ss_cold temp=85}}]
} {6 90.0}

test values-garbled {a short line of values.csv fails} -body {
    set folder [copied]
    write [file join $folder spec values.csv] "row,where,value,unit,netlist\nnoise,tt temp=85,500\n"
    plots::values [file join $folder spec values.csv]
} -returnCodes error -match glob -result {plots: */values.csv:2 has 3 fields, not 5}

test figures-read {figures printed by a bench} {
    set figures [plots::figures [case run/spec/noise/tt_temp_85/command.log]]
    list [dict get $figures vn_ktc_uv] [dict get $figures op_cm_error_mv_ph2]
} {400.0 -0.911}

test figures-garbled {a garbled number fails} -body {
    plots::figures [case garbled.log]
} -returnCodes error -match glob -result {plots: vn_ota_ph2_uv in */garbled.log:2 is not a number: "50.0.0"}

test figures-unparsed {a line that is no figure fails} -body {
    plots::figures [case unparsed.log]
} -returnCodes error -match glob -result {plots: */unparsed.log:2 is not a figure: *}

test figures-missing {a missing log fails} -body {
    plots::figures [case nothing.log]
} -returnCodes error -match glob -result {plots: no file */nothing.log}

# --------------------------------------------------------------------------
# Noise parts
# --------------------------------------------------------------------------
test noise-parts {parts and total in the order of the corners} {
    plots::noise [case run] [plots::places $limits noise limits] $values
} {{tt 100.0 200.0 200.0 400.0 500.0} {ss_cold 60.0 50.0 40.0 20.0 90.0}}

test noise-missing-line {a log without one part fails} -body {
    set folder [copied]
    set path [file join $folder spec noise ss_cold_temp_85 command.log]
    write $path "vn_ota_ph1_uv = 60.00\nvn_ota_ph2_uv = 50.00\nvn_ktc_uv = 20.00\nvn_uv = 90.00\n"
    plots::noise $folder [plots::places $limits noise limits] $values
} -returnCodes error -match glob -result {plots: */ss_cold_temp_85/command.log has no line vn_flicker_uv}

test noise-sum {parts that do not add to the total fail} -body {
    set folder [copied]
    set path [file join $folder spec noise tt_temp_85 command.log]
    write $path "vn_ota_ph1_uv = 100.00\nvn_ota_ph2_uv = 200.00\nvn_flicker_uv = 200.00\nvn_ktc_uv = 200.00\nvn_uv = 500.00\n"
    plots::noise $folder [plots::places $limits noise limits] $values
} -returnCodes error -match glob -result {plots: the parts in */tt_temp_85/command.log add to 360.56 uV, not the total 500.0 uV}

test noise-table {a total that differs from values.csv fails} -body {
    set changed [dict replace $values {noise {tt temp=85}} 250.0]
    plots::noise [case run] [plots::places $limits noise limits] $changed
} -returnCodes error -match glob -result {plots: */command.log gives 500.0, but values.csv gives 250.0 for noise at tt temp=85}

test noise-missing-folder {a missing corner fails} -body {
    set folder [copied]
    file delete -force [file join $folder spec noise ss_cold_temp_85]
    plots::noise $folder [plots::places $limits noise limits] $values
} -returnCodes error -match glob -result {plots: no folder */noise/ss_cold_temp_85}

test noise-extra-folder {a folder that is no place of the row fails} -body {
    set folder [copied]
    file copy [file join $folder spec noise tt_temp_85] [file join $folder spec noise tt_temp_27]
    plots::noise $folder [plots::places $limits noise limits] $values
} -returnCodes error -match glob -result {plots: */noise/tt_temp_27 is no place of the row}

# --------------------------------------------------------------------------
# Trim errors
# --------------------------------------------------------------------------
# The worst error lies high in one sample and low in the next, and in two
# samples at the sample's own worst rounding. The case logs were written
# for a design tail of 12 uA.
set plots::target_ua 12
test trim-errors {signed errors against 12 uA for every reference} {
    set rows [plots::trim [case run] [plots::places $limits tail_trim limits] $values]
    join [lmap row $rows {list {*}[lrange $row 0 2] [format %.3f [lindex $row 3]]}] \n
} {tt 1 0.8 5.000
tt 1 1.0 0.000
tt 1 1.2 -1.000
tt 1 worst -2.000
tt 2 0.8 1.000
tt 2 1.0 0.000
tt 2 1.2 -5.000
tt 2 worst -5.500
ss_cold 1 0.8 2.000
ss_cold 1 1.0 -2.000
ss_cold 1 1.2 0.000
ss_cold 1 worst -3.000
ss_cold 2 0.8 -4.000
ss_cold 2 1.0 3.000
ss_cold 2 1.2 0.500
ss_cold 2 worst 1.500}

test trim-worst {a worst error that the tails do not give fails} -body {
    set folder [copied]
    set path [file join $folder spec trim tt_sample_2 command.log]
    write $path "tail_ua_0p8 = 12.1200\ntail_ua_1p0 = 12.0000\ntail_ua_1p2 = 11.4000\ntail_ua_worst = 12.0000\ntail_error_pct = 1.000\n"
    plots::trim $folder [plots::places $limits tail_trim limits] $values
} -returnCodes error -match glob -result {plots: the tails in */tt_sample_2/command.log give a worst error of 5.000 %, not 1.0 %}

test trim-worst-rounding {a worst error that only the worst rounding gives fails when it is left out} -body {
    set folder [copied]
    set path [file join $folder spec trim tt_sample_2 command.log]
    write $path "tail_ua_0p8 = 12.1200\ntail_ua_1p0 = 12.0000\ntail_ua_1p2 = 11.4000\ntail_ua_worst = 11.3400\ntail_error_pct = 5.000\n"
    plots::trim $folder [plots::places $limits tail_trim limits] $values
} -returnCodes error -match glob -result {plots: the tails in */tt_sample_2/command.log give a worst error of 5.500 %, not 5.0 %}

test trim-missing-worst {a log without the worst rounding fails} -body {
    set folder [copied]
    set path [file join $folder spec trim tt_sample_1 command.log]
    write $path "tail_ua_0p8 = 12.6000\ntail_ua_1p0 = 12.0000\ntail_ua_1p2 = 11.8800\ntail_error_pct = 5.000\n"
    plots::trim $folder [plots::places $limits tail_trim limits] $values
} -returnCodes error -match glob -result {plots: */tt_sample_1/command.log has no line tail_ua_worst}

test trim-missing-line {a log without one reference fails} -body {
    set folder [copied]
    set path [file join $folder spec trim ss_cold_sample_1 command.log]
    write $path "tail_ua_0p8 = 12.2400\ntail_ua_1p2 = 12.0000\ntail_error_pct = 2.000\n"
    plots::trim $folder [plots::places $limits tail_trim limits] $values
} -returnCodes error -match glob -result {plots: */ss_cold_sample_1/command.log has no line tail_ua_1p0}

test trim-missing-log {a sample without its log fails} -body {
    set folder [copied]
    file delete [file join $folder spec trim ss_cold_sample_2 command.log]
    plots::trim $folder [plots::places $limits tail_trim limits] $values
} -returnCodes error -match glob -result {plots: no file */ss_cold_sample_2/command.log}

# --------------------------------------------------------------------------
# Waveforms and netlists
# --------------------------------------------------------------------------
test step-held {held samples 5 ns before the clock falls, and the window} {
    set step [plots::step [case step.dat]]
    list [rounded [list [dict get $step before] [dict get $step settled]] 5] \
        [llength [dict get $step held]] [rounded [lindex [dict get $step held] 1]] \
        [llength [dict get $step trace]] [rounded [lindex [dict get $step trace] 0]]
} {{0.20495 0.59495} 40 {21.495 0.215} 43 {18.000 0.180}}

test step-short {a waveform that ends early fails} -body {
    set path [file join [temporaryDirectory] short.dat]
    write $path " 0.0 -0.8\n 50e-6 0.8\n"
    plots::step $path
} -returnCodes error -match glob -result {plots: instant * is outside the data \[0.0, 5e-5\]}

test step-columns {a waveform with the wrong columns fails} -body {
    plots::step [case settle.dat]
} -returnCodes error -match glob -result {plots: */settle.dat has 6 columns, not time and vod}

test settle-window {the settle window of the differential output} {
    set trace [plots::settle [case settle.dat]]
    list [llength $trace] [rounded [lindex $trace 0]]
} {5 {25.000 -0.250}}

test settle-own-window {a window of its own, as the slewing plot takes} {
    set trace [plots::settle [case settle.dat] {25.0 26.0}]
    list [llength $trace] [rounded [lindex $trace 0]] [rounded [lindex $trace end]]
} {2 {25.000 -0.250} {26.000 -0.260}}

test settle-window-outside {a window past the data fails} -body {
    plots::settle [case settle.dat] {25.0 40.0}
} -returnCodes error -match glob -result {plots: */settle.dat does not cover 25.0 to 40.0 us}

test limits-conditions {each corner's process and supply} {
    dict get $limits conditions
} {tt {tt 1.8} ss_cold {ss 1.62}}

test limits-no-supply {a corner without its supply fails} -body {
    set path [file join [temporaryDirectory] nosupply.toml]
    write $path "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"
    plots::limits $path
} -returnCodes error -match glob -result {plots: corner tt of */nosupply.toml has no vdd}

test units-counts {unit counts of the arrays} {
    plots::units [case carray.spice]
} {c1 2 c2 3 c3 1}

test units-missing {a netlist without an array fails} -body {
    plots::units [case schematic.spice]
} -returnCodes error -match glob -result {plots: no c1 units in */schematic.spice}

test netlist-kind {extracted and schematic OTA} {
    list [plots::netlist [list [case carray.spice]]] [plots::netlist [list [case schematic.spice]]]
} {{extracted OTA} schematic}

test netlist-mixed {netlists that differ within one plot fail} -body {
    plots::netlist [list [case carray.spice] [case schematic.spice]]
} -returnCodes error -match glob -result {plots: the netlists of one plot differ*}

# --------------------------------------------------------------------------
# Response record and ideal H(z)
# --------------------------------------------------------------------------
test response-read {comment and rows of the record} {
    lassign [plots::response [case response.csv]] comment rows
    list [string range $comment 0 15] [llength $rows] [lindex $rows 3]
} {{hand-made test c} 9 {10000.0 5.823 -11.57 5.843}}

test response-garbled {a garbled number fails} -body {
    plots::response [case response-garbled.csv]
} -returnCodes error -match glob -result {plots: */response-garbled.csv:5 is not a number: "5.9.48"}

test response-header {a record without its header fails} -body {
    set path [file join [temporaryDirectory] header.csv]
    write $path "# made here\n1000,6.0,-1.0,6.0\n2000,6.0,-2.0,6.0\n"
    plots::response $path
} -returnCodes error -match glob -result {plots: * has no header frequency_hz,*}

test response-order {rows in any order are sorted by frequency} {
    set path [file join [temporaryDirectory] order.csv]
    write $path "# made here\nfrequency_hz,transistor_db,transistor_phase_deg,model_db\n2000,5.9,-2.0,6.0\n1000,6.0,-1.0,6.0\n"
    lindex [plots::response $path] 1
} {{1000.0 6.0 -1.0 6.0} {2000.0 5.9 -2.0 6.0}}

test response-repeated {a repeated frequency fails} -body {
    set path [file join [temporaryDirectory] repeated.csv]
    write $path "# made here\nfrequency_hz,transistor_db,transistor_phase_deg,model_db\n1000,5.9,-2.0,6.0\n1000,6.0,-1.0,6.0\n"
    plots::response $path
} -returnCodes error -match glob -result {plots: *repeated.csv repeats the frequency 1000.0}

test response-missing {a missing record fails} -body {
    plots::response [case nothing.csv]
} -returnCodes error -match glob -result {plots: no file */nothing.csv}

# 20:27:10 gives 2 at DC, 20/64 at half the clock and -3 dB at 50.567 kHz.
test ideal-gain {gain of H(z) at DC, the corner and half the clock} {
    set units {c1 20 c2 27 c3 10}
    rounded [list [plots::ideal_db $units 1.0] [plots::ideal_db $units 50566.8] \
        [plots::ideal_db $units 500e3]]
} {6.021 3.010 -10.103}

foreach folder $folders {
    file delete -force $folder
}
cleanupTests
