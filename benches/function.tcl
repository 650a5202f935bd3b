#!/usr/bin/env tclsh
# ==========================================================================
# function.tcl           gain at 10 kHz from the held output samples
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign [measure::read_columns [file join $directory function.dat]] time vod

# The converter samples at the end of ph1, 5 ns before the clock falls.
# One full 10 kHz period is taken after 30 cycles of settling.
set instants [measure::held_instants 30 129]
set samples [measure::sample $time $vod $instants]

set amplitude [dict get [measure::tone $instants $samples 10e3] amplitude]
puts [format "gain10k_db = %.4f" [expr {20.0 * log10($amplitude / 0.4)}]]
