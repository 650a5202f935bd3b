#!/usr/bin/env tclsh
# ============================================================================
#  trim.tcl    bias DAC code from the production supply readings
# ============================================================================

source [file join [file dirname [file normalize [info script]]] design.tcl]

namespace eval trim {
    variable target  $design::supply_step

    variable lowest   0
    variable highest 15
    variable usage   "usage: tclsh trim/trim.tcl ?-target AMPS? IDD0 IDD15"
}

# ----------------------------------------------------------------------------
#  Trim law
# ----------------------------------------------------------------------------

# Plain decimal numbers only, so that "nan", "inf", hex and unit suffixes are
# refused rather than read by Tcl. Readings of 1 A and more are refused too,
# to catch values given in microamperes.
proc trim::current {value name} {
    if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $value]} {
        error "trim: $name is not a number in amperes: \"$value\""
    }
    set number [scan $value %g]
    if {$number <= 0 || $number >= 1.0} {
        error "trim: $name must be a positive current below 1 A, got \"$value\""
    }
    return $number
}

# idd15 - idd0 is proportional to the reference current and the DAC gain is
# (20 + code) / 26, so the code that restores the nominal current is
# 26 * target / dI - 20 before rounding.
proc trim::unrounded {difference target} {
    return [expr {26.0 * $target / $difference - 20.0}]
}

# Halves round up.
proc trim::rounded {unrounded} {
    variable lowest
    variable highest
    return [expr {min($highest, max($lowest, round($unrounded)))}]
}

# DAC gain against that of the nominal code
proc trim::gain {code} {
    return [expr {(20.0 + $code) / 26.0}]
}

proc trim::code {idd0 idd15 target} {
    set idd0   [current $idd0 idd0]
    set idd15  [current $idd15 idd15]
    set target [current $target target]

    set difference [expr {$idd15 - $idd0}]
    if {$difference <= 0} {
        error "trim: idd15 ($idd15 A) must exceed idd0 ($idd0 A)"
    }

    # The codes correct dI/target from 0.74 to 1.30. A reading well outside
    # that (a dead bit, a swapped or stuck reading) is refused rather than
    # clipped into a code that looks valid.
    set ratio [expr {$difference / $target}]
    if {$ratio < 0.70 || $ratio > 1.35} {
        error [format "trim: idd15 - idd0 is %.3f of the target, outside 0.70 to 1.35" $ratio]
    }
    return [rounded [unrounded $difference $target]]
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

proc trim::main {arguments} {
    variable target
    variable usage
    set goal $target
    if {[lindex $arguments 0] eq "-target"} {
        if {[llength $arguments] < 2} {
            error "trim: -target needs a value ($usage)"
        }
        set goal      [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    } elseif {[string match -?* [lindex $arguments 0]]
              && ![string is double -strict [lindex $arguments 0]]} {
        error "trim: unknown option \"[lindex $arguments 0]\" ($usage)"
    }
    if {[llength $arguments] != 2} {
        error "trim: expected 2 currents, got [llength $arguments] ($usage)"
    }
    return [code {*}$arguments $goal]
}

if {[info exists ::argv0]
    && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {trim::main $::argv} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
    exit 0
}
