# ============================================================================
#  tone.test    sampling a waveform and fitting a tone
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Instants 5 ns before each whole microsecond, as the held output is read
proc instants {first last} {
    set values {}
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        lappend values [expr {$cycle * 1e-6 - 5e-9}]
    }
    return $values
}

proc cosine {instants offset amplitude frequency phase {harmonic 0.0}} {
    lmap instant $instants {
        expr {$offset + $amplitude * cos(2 * $::pi * $frequency * $instant + $phase)
              + $harmonic * cos(4 * $::pi * $frequency * $instant)}
    }
}

# ----------------------------------------------------------------------------
#  sample
# ----------------------------------------------------------------------------

test sample-line {samples of a piecewise-linear waveform} {
    measure::sample {0 1 2 4} {0 10 40 0} {0.5 1.5 3.0 4}
} {5.0 25.0 20.0 0.0}

test sample-order {instants need not be sorted} {
    measure::sample {0 1 2} {0 10 40} {1.5 0.25}
} {25.0 2.5}

test sample-waveform {a dense sine sampled between points} {
    set time [grid 0 1e-4 10001]
    set wave [lmap instant $time {expr {sin(2 * $pi * 1e4 * $instant)}}]
    set worst 0.0
    foreach instant [instants 1 99] value [measure::sample $time $wave [instants 1 99]] {
        set worst [expr {max($worst, abs($value - sin(2 * $pi * 1e4 * $instant)))}]
    }
    expr {$worst < 1e-6 ? "ok" : $worst}
} ok

test held-instants {5 ns before the clock falls, mid-cycle, first to last} {
    lmap instant [measure::held_instants 30 32] {format %.4f [expr {$instant * 1e6}]}
} {30.4950 31.4950 32.4950}

test held-instants-one {a single cycle} {
    format %.4f [expr {[measure::held_instants 0 0] * 1e6}]
} {0.4950}

test held-instants-reversed {cycles that run backward fail} -body {
    measure::held_instants 32 30
} -returnCodes error -match glob -result {*from 32 back to 30*}

test held-instants-garbled {a cycle that is not a whole number fails} -body {
    measure::held_instants 30 3x
} -returnCodes error -match glob -result {*last is not a number*}

test held-instants-fraction {a fractional cycle fails} -body {
    measure::held_instants 30.5 40
} -returnCodes error -match glob -result {*first must be a whole cycle count*}

# ----------------------------------------------------------------------------
#  tone
# ----------------------------------------------------------------------------

test tone-full-period {one full period of a 10 kHz tone} {
    set times [instants 31 130]
    set result [measure::tone $times [cosine $times 0.3 0.4 10e3 0.7] 10e3]
    list [near [dict get $result amplitude] 0.4 1e-12] \
         [near [dict get $result phase_deg] [expr {0.7 * 180 / $pi}] 1e-9] \
         [near [dict get $result offset] 0.3 1e-12] [expr {[dict get $result rms] < 1e-12}]
} {ok ok ok 1}

test tone-negative-phase {phase keeps its sign} {
    set times [instants 31 130]
    set result [measure::tone $times [cosine $times 0.0 1.5 10e3 -0.7] 10e3]
    list [near [dict get $result amplitude] 1.5 1e-12] \
         [near [dict get $result phase_deg] [expr {-0.7 * 180 / $pi}] 1e-9]
} {ok ok}

test tone-partial-period {a window of 1.37 periods} {
    set times [instants 1 137]
    set result [measure::tone $times [cosine $times -0.1 0.25 10e3 2.0] 10e3]
    list [near [dict get $result amplitude] 0.25 1e-12] [near [dict get $result offset] -0.1 1e-12]
} {ok ok}

test tone-harmonic {a second harmonic over a full period leaves the fundamental} {
    set times [instants 31 130]
    set result [measure::tone $times [cosine $times 0.0 0.4 10e3 0.0 0.05] 10e3]
    list [near [dict get $result amplitude] 0.4 1e-12] \
         [relative [dict get $result rms] [expr {0.05 / sqrt(2)}] 1e-9]
} {ok ok}

# ----------------------------------------------------------------------------
#  Refused input
# ----------------------------------------------------------------------------

set index 0
foreach {command pattern} {
    {measure::sample {0 1 2} {0 1 2} {0.5 2.5}}        {*instant 2.5 is outside the data*}
    {measure::sample {0 1 2} {0 1 2} {-0.5}}           {*instant -0.5 is outside the data*}
    {measure::sample {0 1 2} {0 1 2} {}}               {*instants needs at least 1 values*}
    {measure::sample {0 1 2} {0 1} {0.5}}              {*differ in length*}
    {measure::sample {0 1 2} {0 1 2} {0.5 x}}          {*not a number: "x"}
    {measure::sample {} {} {0.5}}                      {*needs at least 2 values*}
    {measure::tone {1 2 3} {0 1 0} 0.25}                {*at least 4 samples*}
    {measure::tone {1 2 3 4} {0 1 0} 0.25}              {*differ in length*}
    {measure::tone {1 2 3 4} {0 1 0 bad} 0.25}          {*not a number: "bad"}
    {measure::tone {1 2 2 4} {0 1 0 1} 0.25}            {*not increasing*}
    {measure::tone {1 2 3 4} {0 1 0 1} 0}               {*frequency must be positive*}
    {measure::tone {1 2 3 4} {0 1 0 1} 10kHz}           {*frequency is not a number*}
    {measure::tone {1 2 3 4 5} {0 1 0 1 0} 1.0}         {*cannot separate the tone*}
    {measure::tone {} {} 1.0}                           {*needs at least 2 values*}
} {
    test tone-refused-[incr index] "refused: $command" -body $command \
        -returnCodes error -match glob -result "measure: $pattern"
}

cleanupTests
