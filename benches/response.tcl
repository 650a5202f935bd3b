#!/usr/bin/env tclsh
# ==========================================================================
# response.tcl           gain and phase at one frequency from held samples
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

proc fail {message} {
    puts stderr "response: $message"
    exit 1
}

if {![info exists env(SIGNOFF_FIN)]} {
    fail "SIGNOFF_FIN is not set, run the bench with --at fin=F in Hz"
}
if {![string is double -strict $env(SIGNOFF_FIN)] || $env(SIGNOFF_FIN) <= 0} {
    fail "fin must be a frequency in Hz with no suffix, got \"$env(SIGNOFF_FIN)\""
}
set frequency [expr {double($env(SIGNOFF_FIN))}]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign [measure::read_columns [file join $directory response.dat]] time vod

# Record length
# The deck ends on a whole period after 30 cycles of settling, so the
# record is taken from the data rather than from a second copy of its rule.
set span    [expr {[lindex $time end] - 30e-6}]
set periods [expr {round($span * $frequency)}]
if {$periods < 1 || abs($span * $frequency - $periods) > 1e-3} {
    fail "the run does not end on a whole period of $frequency Hz after 30 cycles"
}
set count [expr {int(floor($span * 1e6 + 1e-6))}]
if {$count < 100} {
    fail "the record holds $count samples, fewer than 100"
}

# Held samples
# The converter samples at the end of ph1, 5 ns before the clock falls.
set instants [measure::held_instants 30 [expr {29 + $count}]]
set fit [measure::tone $instants [measure::sample $time $vod $instants] $frequency]

# Gain and phase against the source
# The source is a sine from t = 0, which is a cosine at -90 degrees.
set phase [expr {[dict get $fit phase_deg] + 90.0}]
set phase [expr {$phase - 360.0 * ceil(($phase - 180.0) / 360.0)}]
puts [format "frequency_hz = %.6g" $frequency]
puts [format "gain_db = %.4f" [expr {20.0 * log10([dict get $fit amplitude] / 0.4)}]]
puts [format "phase_deg = %.3f" $phase]
