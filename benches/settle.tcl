#!/usr/bin/env tclsh
# ==========================================================================
# settle.tcl             worst integration-phase settling time
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
lassign [measure::read_columns [file join $directory settle.dat]] \
    time vod - ph2 - ph2e

# Phase edges
set phases [measure::integration_phases $time $ph2 $ph2e]

# Settling of the counted phases
set tolerance 1e-3
set result [measure::phase_settling $time $vod $phases $tolerance 0.08]
set bands  [lsearch -all -inline -not -exact [dict get $result band] {}]
set finest [measure::worst $bands min]

# Noise floor
# The phases that end between 19 us and 25.2 us, before the first one that
# carries the step, are steady, so
# their end values must agree to a tenth of the finest band, or the
# simulator's own error is what the figure measures.
set steady {}
foreach phase $phases {
    set end [lindex $phase 1]
    if {$end > 19e-6 && $end < 25.2e-6} {
        lappend steady [measure::value_at $time $vod $end]
    }
}
set wander [measure::wander $steady]
puts [format "wander_uv = %.3f" [expr {$wander * 1e6}]]
puts [format "band_uv = %.3f" [expr {$finest * 1e6}]]
if {$wander > 0.1 * $finest} {
    puts stderr [format "settle: steady phases wander by %.2f uV, over a tenth of the %.2f uV band" \
        [expr {$wander * 1e6}] [expr {$finest * 1e6}]]
    exit 1
}

puts [format "counted_phases = %d" [llength $bands]]
puts [format "settle_ns = %.2f" [expr {[dict get $result worst] * 1e9}]]
