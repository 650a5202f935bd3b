# ============================================================================
#  spectrum.test    harmonic distortion, slew, capacitance and polynomial fits
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# One sample a clock of a tone with periods whole periods in length samples,
# with relative harmonics given as {order amplitude ...}
proc record {length periods harmonics {offset 0.5}} {
    set values {}
    for {set n 0} {$n < $length} {incr n} {
        set angle [expr {2 * $::pi * $periods * $n / double($length)}]
        set value [expr {$offset + 0.8 * sin($angle)}]
        foreach {order amplitude} $harmonics {
            set value [expr {$value + 0.8 * $amplitude * cos($order * $angle + 0.3)}]
        }
        lappend values $value
    }
    return $values
}

# ----------------------------------------------------------------------------
#  thd
# ----------------------------------------------------------------------------

test thd-two-harmonics {1 % second and 0.1 % third harmonic} {
    near [measure::thd [record 2000 20 {2 0.01 3 0.001}] 20] -39.9568 0.001
} ok

test thd-factor-two {doubling every harmonic adds 6.02 dB} {
    set single [measure::thd [record 2000 20 {2 0.001 5 0.0005}] 20]
    set double [measure::thd [record 2000 20 {2 0.002 5 0.001}] 20]
    near [expr {$double - $single}] 6.0206 0.001
} ok

test thd-high-order {a harmonic above half the clock is read where it folds} {
    near [measure::thd [record 100 7 {8 0.01}] 7] -40.0 0.001
} ok

test thd-count {harmonics beyond count are left out} {
    near [measure::thd [record 2000 20 {2 0.01 4 0.01}] 20 3] -40.0 0.001
} ok

test thd-fold-onto-tone {a harmonic folding onto the tone fails} -body {
    measure::thd [record 100 25 {}] 25
} -returnCodes error -match glob -result {*folds onto*}

test thd-fractional {a record of part of a period fails} -body {
    measure::thd [record 2000 20 {2 0.01}] 19.5
} -returnCodes error -match glob -result {*whole number*}

test thd-flat {a record with no tone fails} -body {
    measure::thd [lrepeat 100 0.5] 5
} -returnCodes error -match glob -result {*no tone*}

test thd-garbled {a garbled sample fails} -body {
    measure::thd [lreplace [record 200 5 {2 0.01}] 7 7 0.5x] 5
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
#  slew
# ----------------------------------------------------------------------------

test slew-rising {a 1 V/us ramp} {
    relative [measure::slew {0 1e-6 2e-6 3e-6} {0 0 1 1} 1e-8] 1e6 1e-9
} ok

test slew-falling {the same ramp downwards} {
    relative [measure::slew {0 1e-6 2e-6 3e-6} {1 1 0 0} 1e-8] 1e6 1e-9
} ok

test slew-faster-first {the faster of two ramps, faster one first} {
    relative [measure::slew {0 1e-6 1.5e-6 2e-6 4e-6 5e-6} {0 0 1 1 2 2} 1e-8] 2e6 1e-9
} ok

test slew-faster-last {the faster of two ramps, faster one last} {
    relative [measure::slew {0 1e-6 3e-6 4e-6 4.5e-6 5e-6} {0 0 1 1 2 2} 1e-8] 2e6 1e-9
} ok

test slew-span {a span longer than the data fails} -body {
    measure::slew {0 1e-6} {0 1} 2e-6
} -returnCodes error -match glob -result {*longer than the data*}

test slew-garbled {a garbled value fails} -body {
    measure::slew {0 1e-6 2e-6} {0 nan 1} 1e-8
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
#  capacitance
# ----------------------------------------------------------------------------

test capacitance-one-pf {1 pF at 1 MHz} {
    relative [measure::capacitance 1e6 {1 0} [list 0 [expr {2 * $pi * 1e6 * 1e-12}]]] 1e-12 1e-12
} ok

test capacitance-scaled {2 V across 3 pF at 100 kHz} {
    relative [measure::capacitance 1e5 {0 2} [list [expr {-2 * 2 * $pi * 1e5 * 3e-12}] 0]] 3e-12 1e-12
} ok

test capacitance-reversed {a current of the wrong sign fails} -body {
    measure::capacitance 1e6 {1 0} [list 0 [expr {-2 * $pi * 1e6 * 1e-12}]]
} -returnCodes error -match glob -result {*not capacitive*}

test capacitance-lossy {a resistive node fails} -body {
    measure::capacitance 1e6 {1 0} {1e-6 1e-6}
} -returnCodes error -match glob -result {*lossy*}

test capacitance-garbled {a garbled pair fails} -body {
    measure::capacitance 1e6 {1} {0 1e-6}
} -returnCodes error -match glob -result {*re im*}

# ----------------------------------------------------------------------------
#  polyfit
# ----------------------------------------------------------------------------

test polyfit-known {a fifth-order polynomial is recovered} {
    set coefficients {1e-6 -3e-4 2e-6 -2e-5 -5e-6 -3e-5}
    set x {}
    set y {}
    for {set index -34} {$index <= 34} {incr index} {
        set value [expr {$index * 0.025}]
        lappend x $value
        set sum 0.0
        foreach coefficient [lreverse $coefficients] {
            set sum [expr {$sum * $value + $coefficient}]
        }
        lappend y $sum
    }
    lassign [measure::polyfit $x $y 5] fitted rms
    set worst 0.0
    foreach a $fitted b $coefficients {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [expr {$worst < 1e-12}] [expr {$rms < 1e-15}]
} {1 1}

test polyfit-line {a straight line through noisy-free points} {
    lassign [measure::polyfit {-1 0 1 2} {-1 1 3 5} 1] fitted
    list [near [lindex $fitted 0] 1 1e-12] [near [lindex $fitted 1] 2 1e-12]
} {ok ok}

test polyfit-few {too few points for the degree fail} -body {
    measure::polyfit {0 1 2 3} {0 1 4 9} 2
} -returnCodes error -match glob -result {*at least 6 points*}

test polyfit-garbled {a garbled point fails} -body {
    measure::polyfit {0 1 2 3 4 5} {0 1 x 9 16 25} 1
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
