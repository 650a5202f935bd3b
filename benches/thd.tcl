#!/usr/bin/env tclsh
# ==========================================================================
# thd.tcl                harmonic distortion at 10 kHz from held samples
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

proc fail {message} {
    puts stderr "thd: $message"
    exit 1
}

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign [measure::read_columns [file join $directory thd.dat]] time vod

# Record length
# The deck ends on a whole period after 30 cycles of settling, one sample a
# clock and 100 a period.
set span    [expr {[lindex $time end] - 30e-6}]
set periods [expr {round($span * 10e3)}]
if {abs($span * 10e3 - $periods) > 1e-3} {
    fail "the run does not end on a whole 10 kHz period after 30 cycles"
}
if {$periods < 4} {
    fail "the record holds $periods periods, fewer than 4"
}
set count [expr {100 * $periods}]

# Held samples
# The converter samples at the end of ph1, 5 ns before the clock falls.
set instants [measure::held_instants 30 [expr {29 + $count}]]
set samples [measure::sample $time $vod $instants]

# Period to period repeat
# A settled, well resolved record repeats every 100 samples. The largest
# change shows what is left of start-up and of the simulator's error.
set repeat 0.0
foreach early [lrange $samples 0 end-100] late [lrange $samples 100 end] {
    set repeat [expr {max($repeat, abs($late - $early))}]
}

set fit [measure::tone $instants $samples 10e3]
puts [format "gain_db = %.4f" [expr {20.0 * log10([dict get $fit amplitude] / 0.4)}]]
puts [format "thd_dbc = %.2f" [measure::thd $samples $periods]]
puts [format "repeat_uv = %.2f" [expr {$repeat * 1e6}]]
puts "record_periods = $periods"
