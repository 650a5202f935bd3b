# ============================================================================
#  realmodel.test    model parameters from block runs, and model runs
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure.tcl]
source [file join $root benches realmodel.tcl]

set pi 3.14159265358979323846

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc rows {lines} {
    return [makeFile [join $lines \n] data[incr ::serial].dat]
}

# ----------------------------------------------------------------------------
#  Arrays and summing node
# ----------------------------------------------------------------------------

# One AC point as wrdata writes it: sump, sumn, then the three array
# sources, each as frequency, re, im. A source's current is -jwC.
proc arrays {c1 c2 c3 total} {
    set f 1e5
    set w [expr {2 * $::pi * $f}]
    set half [expr {1.0 / ($w * $total)}]
    set line [list $f 0 [expr {-$half}] $f 0 $half]
    foreach c [list $c1 $c2 $c3] {
        lappend line $f 0 [expr {-$w * $c}]
    }
    return [rows [list [join $line]]]
}

test arrays-known {array values and the parasitic} {
    set result [realmodel::arrays [arrays 1.1e-12 1.5e-12 0.55e-12 3.3e-12]]
    lmap name {C1 C2 C3 CP} {near [dict get $result $name] [dict get {
        C1 1.1e-12 C2 1.5e-12 C3 0.55e-12 CP 0.15e-12} $name] 1e-18}
} {ok ok ok ok}

test arrays-no-parasitic {a summing node no larger than its arrays fails} -body {
    realmodel::arrays [arrays 1.1e-12 1.5e-12 0.55e-12 3.1e-12]
} -returnCodes error -match glob -result {*no more than its arrays*}

test arrays-columns {a file with a vector missing fails} -body {
    realmodel::arrays [rows {"1e5 0 -1 1e5 0 1"}]
} -returnCodes error -match glob -result {*columns, expected 15*}

test arrays-missing {a missing file fails} -body {
    realmodel::arrays [file join [temporaryDirectory] none.dat]
} -returnCodes error -match glob -result {*no such file*}

# ----------------------------------------------------------------------------
#  DC transfer
# ----------------------------------------------------------------------------

# Sweep, output, sweep, summing node, with the output falling as the
# sweep rises
proc transfer {coefficients {last 0.9}} {
    set lines {}
    for {set index -36} {$index <= 36} {incr index} {
        set output [expr {-$index * $last / 36.0}]
        set summing 0.0
        foreach coefficient [lreverse $coefficients] {
            set summing [expr {$summing * $output + $coefficient}]
        }
        lappend lines "[expr {$index * 0.0125}] $output [expr {$index * 0.0125}] $summing"
    }
    return [rows $lines]
}

test transfer-known {the polynomial of a known transfer} {
    set result [realmodel::transfer [transfer {1e-6 -3e-4 2e-6 -2e-5 -4e-6 -3e-5}] 0.85]
    lmap name {S0 S1 S2 S3 S4 S5} expected {1e-6 -3e-4 2e-6 -2e-5 -4e-6 -3e-5} {
        near [dict get $result $name] $expected 1e-10
    }
} {ok ok ok ok ok ok}

test transfer-rising {a summing node that rises with the output fails} -body {
    realmodel::transfer [transfer {0 3e-4}] 0.85
} -returnCodes error -match glob -result {*does not fall*}

test transfer-short {a sweep that stops short of the swing fails} -body {
    realmodel::transfer [transfer {0 -3e-4} 0.5] 0.85
} -returnCodes error -match glob -result {*does not reach*}

test transfer-garbled {a garbled line fails} -body {
    set path [transfer {0 -3e-4}]
    set channel [open $path a]
    puts $channel "0.1 0.2 0.1 x"
    close $channel
    realmodel::transfer $path 0.85
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
#  Slew
# ----------------------------------------------------------------------------

# A step at 1 us that kicks the wrong way first, then slews at 5 V/us
# until 60 % and settles slower after that
proc step {sign} {
    set lines {}
    foreach {t v} {0 0 1e-6 0 1.002e-6 -0.02 1.006e-6 0 1.126e-6 0.6 1.5e-6 0.8 2e-6 0.8} {
        lappend lines "$t [expr {$sign * $v}]"
    }
    return [rows $lines]
}

test slew-rising {5 V/us on a rising step} {
    near [realmodel::slew [step 1] 1e-6] 5e6 1
} ok

test slew-falling {5 V/us on a falling step} {
    near [realmodel::slew [step -1] 1e-6] 5e6 1
} ok

test slew-small {a step too small to slew fails} -body {
    realmodel::slew [rows {"0 0" "1e-6 0" "1.1e-6 0.1" "2e-6 0.1"}] 1e-6
} -returnCodes error -match glob -result {*only*}

# ----------------------------------------------------------------------------
#  Model runs
# ----------------------------------------------------------------------------

# Ideal H(z) of the damped integrator, with a settling error kept in ph2
proc ideal_db {frequency {residue 0.0}} {
    set c1 20.0
    set c2 27.0
    set c3 10.0
    set pole [expr {(1 - $residue) * $c2 / ($c2 + $c3) + $residue}]
    set gain [expr {(1 - $residue) * $c1 / ($c2 + $c3)}]
    set angle [expr {2 * $::pi * $frequency / 1e6}]
    set re [expr {1 - $pole * cos($angle)}]
    set im [expr {$pole * sin($angle)}]
    return [expr {20 * log10($gain / hypot($re, $im))}]
}

# The start-up transient has decayed below 1e-13 by cycle 100.
proc model {name parameters stimulus} {
    set folder [temporaryDirectory]
    set path [realmodel::run $::root $folder $name $parameters $stimulus]
    return [realmodel::samples $path 100]
}

proc model_gain {name parameters stimulus} {
    lassign [model $name $parameters [concat $stimulus CYCLES 200]] instants outputs
    return [realmodel::gain $instants $outputs 10e3 0.4]
}

test model-ideal-10k {ideal parameters give the ideal H(z) at 10 kHz} {
    list [near [model_gain ideal {} {}] 5.8527 0.0001] \
         [near [model_gain ideal {} {}] [ideal_db 10e3] 1e-9]
} {ok ok}

test model-ideal-dc {ideal parameters give a DC gain of exactly 2} {
    lassign [model dc {} {AMPLITUDE 0 OFFSET 0.3 CYCLES 200}] - outputs
    near [lindex $outputs end] 0.6 1e-12
} ok

test model-finite-gain {an OTA gain of 100 gives C1 / (C3 + (C1 + C3) / 100)} {
    lassign [model finite {S1 -0.01} {AMPLITUDE 0 OFFSET 0.3 CYCLES 200}] - outputs
    near [lindex $outputs end] [expr {0.3 * 20.0 / (10.0 + 30.0 / 100.0)}] 1e-12
} ok

# Unsettled ph2 leaves exp(-T / tau) C1 / (C1 + C2 + C3) of each step,
# T = 500 ns. Half the reference current doubles tau.
test model-settling {tau of 100 ns leaves exp(-5) of the step} {
    set residue [expr {exp(-5.0) * 20.0 / 57.0}]
    near [model_gain slow {TAU2 1e-7} {}] [ideal_db 10e3 $residue] 1e-6
} ok

test model-trim-law {half the reference current doubles tau} {
    set residue [expr {exp(-2.5) * 20.0 / 57.0}]
    near [model_gain half {TAU2 1e-7} {IREF 1e-6}] [ideal_db 10e3 $residue] 1e-6
} ok

test model-unknown {an unknown parameter fails} -body {
    model_gain unknown {C4 1e-12} {}
} -returnCodes error -match glob -result {*no model or testbench parameter C4*}

test model-garbled {a garbled value fails in the compiler} -body {
    model_gain garbled {C1 1.1e-12x} {}
} -returnCodes error -match glob -result {*C1 is not a number*}

cleanupTests
