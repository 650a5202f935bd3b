#!/usr/bin/env tclsh
# ==========================================================================
# startup.tcl            time from the supply ramp to a settled output
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign [measure::read_columns [file join $directory startup.dat]] time vod - vocm

# held output, 5 ns before the clock falls
set instants [measure::held_instants 1 109]
set differential [measure::sample $time $vod $instants]
set common       [measure::sample $time $vocm $instants]

set final [lindex $differential end]
set error [lmap value $differential {expr {$value - $final}}]
set ready [expr {max([measure::settled_after $instants $error 1e-3],
                     [measure::settled_after $instants $common 10e-3])}]
puts [format "ready_us = %.2f" [expr {$ready * 1e6}]]
