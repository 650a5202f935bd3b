#!/usr/bin/env tclsh
# ==========================================================================
# step.tcl               settled gain and step-derived corner
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign [measure::read_columns [file join $directory step.dat]] time vod

# Held samples, 5 ns before the clock falls. The step is sampled in the
# ph1 that ends at 21.5 us, so sample 22 is the first to move.
proc held {time vod first last} {
    return [measure::sample $time $vod [measure::held_instants $first $last]]
}

set before [lindex [held $time $vod 20 20] 0]
set after  [lindex [held $time $vod 59 59] 0]
set gain   [expr {($after - $before) / 0.8}]
puts [format "gain_db = %.4f" [expr {20.0 * log10($gain)}]]

lassign [measure::geometric_fit [held $time $vod 21 45]] - - pole
puts [format "pole = %.6f" $pole]
puts [format "f3db_khz = %.3f" [expr {[measure::corner_from_pole $pole 1e6] / 1e3}]]
