# ============================================================================
#  settling.test    phase settling on known waveforms
# ============================================================================

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# First-order approach to a new level after every edge
proc response {times edges taus levels {initial 0.0}} {
    set starts [list $initial]
    foreach edge [lrange $edges 0 end-1] next [lrange $edges 1 end] \
            tau [lrange $taus 0 end-1] level [lrange $levels 0 end-1] {
        set from [lindex $starts end]
        lappend starts [expr {$level + ($from - $level) * exp(-($next - $edge) / $tau)}]
    }
    set values {}
    foreach time $times {
        set value $initial
        foreach edge $edges tau $taus level $levels from $starts {
            if {$time < $edge} {
                break
            }
            set value [expr {$level + ($from - $level) * exp(-($time - $edge) / $tau)}]
        }
        lappend values $value
    }
    return $values
}

proc settling {result index} {
    lindex [dict get $result settling] $index
}

set tau      100e-9
set expected [expr {$tau * log(1000.0)}]
set time     [grid 0 3e-6 3001]

# ----------------------------------------------------------------------------
#  Single phase
# ----------------------------------------------------------------------------

test exponential-rise {1 - exp(-t / tau) settles to 0.1 % in tau ln 1000} {
    set v [response $time {0.5e-6} [list $tau] {1.0}]
    set result [measure::phase_settling $time $v {{0.5e-6 2.5e-6}} 1e-3 1e-6]
    list [relative [dict get $result worst] $expected 0.01] [dict get $result worst_index] \
         [relative [lindex [dict get $result step] 0] 1.0 1e-6] \
         [relative [lindex [dict get $result band] 0] 1e-3 1e-6]
} {ok 0 ok ok}

test exponential-fall {a falling step gives the same time} {
    set v [response $time {0.5e-6} [list $tau] {-1.0}]
    set result [measure::phase_settling $time $v {{0.5e-6 2.5e-6}} 1e-3 1e-6]
    list [relative [dict get $result worst] $expected 0.01] \
         [relative [lindex [dict get $result step] 0] -1.0 1e-6]
} {ok ok}

test exponential-tolerance {a 1 % band settles in tau ln 100} {
    set v [response $time {0.5e-6} [list $tau] {1.0}]
    set result [measure::phase_settling $time $v {{0.5e-6 2.5e-6}} 1e-2 1e-6]
    relative [dict get $result worst] [expr {$tau * log(100.0)}] 0.01
} ok

test ringing {last excursion counts, not the first entry into the band} {
    # band 0.01; last point outside is t = 4 (0.98), back inside at t = 5
    set t {0 1 2 3 4 5 6 7 8 9 10}
    set v {0 1.2 0.9 1.05 0.98 1.003 0.9995 1 1 1 1}
    set result [measure::phase_settling $t $v {{0 10}} 0.01 0.1]
    near [dict get $result worst] [expr {4 + 0.01 / 0.023}] 1e-12
} ok

test ringing-offset {settling is counted from the phase start} {
    set t {0 1 2 3 4 5 6 7 8 9 10 11 12}
    set v {0 0 0 1.2 0.9 1.05 0.98 1.003 0.9995 1 1 1 1}
    set result [measure::phase_settling $t $v {{2 12}} 0.01 0.1]
    near [dict get $result worst] [expr {4 + 0.01 / 0.023}] 1e-12
} ok

test ringing-inverted {a mirrored waveform gives the same time} {
    set t {0 1 2 3 4 5 6 7 8 9 10}
    set v [lmap value {0 1.2 0.9 1.05 0.98 1.003 0.9995 1 1 1 1} {expr {-$value}}]
    set result [measure::phase_settling $t $v {{0 10}} 0.01 0.1]
    near [dict get $result worst] [expr {4 + 0.01 / 0.023}] 1e-12
} ok

test ringing-overshoot {last excursion above the band} {
    # band 0.01; 1.02 at t = 3 is the last point outside, 1.0 at t = 4
    set t {0 1 2 3 4 5}
    set v {0 0.5 0.97 1.02 1.0 1.0}
    set result [measure::phase_settling $t $v {{0 5}} 0.01 0.1]
    near [dict get $result worst] 3.5 1e-12
} ok

test instant-step {a step inside one short segment} {
    set result [measure::phase_settling {0 1 1.001 2} {0 0 1 1} {{1 2}} 0.01 0.1]
    near [dict get $result worst] 0.00099 1e-12
} ok

test window-interpolated {phase edges between samples} {
    # v = 2 t on [0, 4]; phase [0.5, 3.5] steps by 6, band 0.06, ends at 7
    set result [measure::phase_settling {0 1 2 3 4} {0 2 4 6 8} {{0.5 3.5}} 0.01 0.1]
    list [near [lindex [dict get $result step] 0] 6.0 1e-12] \
         [near [dict get $result worst] [expr {3.0 - 0.03}] 1e-12]
} {ok ok}

# ----------------------------------------------------------------------------
#  Several phases
# ----------------------------------------------------------------------------

set twoTime   [grid 0 4.5e-6 4501]
set twoPhases {{0.5e-6 2.5e-6} {2.5e-6 4.5e-6}}

test two-phases-slow-second {worst follows the slower phase} {
    set v [response $twoTime {0.5e-6 2.5e-6} {50e-9 100e-9} {1.0 0.0}]
    set result [measure::phase_settling $twoTime $v $twoPhases 1e-3 1e-6]
    list [dict get $result worst_index] \
         [relative [dict get $result worst] [expr {100e-9 * log(1000.0)}] 0.01] \
         [relative [settling $result 0] [expr {50e-9 * log(1000.0)}] 0.01] \
         [dict get $result counted]
} {1 ok ok {1 1}}

test two-phases-slow-first {worst follows the slower phase, swapped} {
    set v [response $twoTime {0.5e-6 2.5e-6} {100e-9 50e-9} {1.0 0.0}]
    set result [measure::phase_settling $twoTime $v $twoPhases 1e-3 1e-6]
    list [dict get $result worst_index] \
         [relative [dict get $result worst] [expr {100e-9 * log(1000.0)}] 0.01] \
         [relative [settling $result 1] [expr {50e-9 * log(1000.0)}] 0.01]
} {0 ok ok}

set threeTime   [grid 0 6.5e-6 6501]
set threePhases {{0.5e-6 2.5e-6} {2.5e-6 4.5e-6} {4.5e-6 6.5e-6}}
set threeWave   [response $threeTime {0.5e-6 2.5e-6 4.5e-6} {50e-9 300e-9 80e-9} {1.0 1.0001 0.0}]

test small-step-skipped {a phase below min_step is not counted} {
    set result [measure::phase_settling $threeTime $threeWave $threePhases 1e-3 1e-3]
    list [dict get $result worst_index] [dict get $result counted] [settling $result 1] \
         [lindex [dict get $result band] 1] \
         [relative [lindex [dict get $result step] 1] 1e-4 0.01] \
         [relative [dict get $result worst] [expr {80e-9 * log(1000.0)}] 0.01]
} {2 {1 0 1} {} {} ok ok}

test small-step-counted {the same phase counts with min_step 0} {
    set result [measure::phase_settling $threeTime $threeWave $threePhases 1e-3 0]
    list [dict get $result worst_index] [dict get $result counted]
} {1 {1 1 1}}

test no-phase-counted {every phase below min_step is an error} -body {
    measure::phase_settling $threeTime $threeWave $threePhases 1e-3 10
} -returnCodes error -match glob -result {measure: no phase has a step larger than*}

# ----------------------------------------------------------------------------
#  Refused input
# ----------------------------------------------------------------------------
#  Phase edges from the clock waveforms
# ----------------------------------------------------------------------------

# ph2 rises at 0.5 us in 1 ns; ph2e leaves the rail at 2.5 us and falls
# linearly for 100 ns, so it passes 99 % at 2.501 us and 90 % at 2.51 us.
proc clock_edges {times} {
    set ph2 {}
    set ph2e {}
    foreach time $times {
        lappend ph2 [expr {$time < 0.5e-6 ? 0.0 : ($time < 0.501e-6 ? 1.8 * ($time - 0.5e-6) / 1e-9 : 1.8)}]
        lappend ph2e [expr {$time < 2.5e-6 ? 1.8 : ($time < 2.6e-6 ? 1.8 * (1 - ($time - 2.5e-6) / 100e-9) : 0.0)}]
    }
    return [list $ph2 $ph2e]
}

# The output settles with tau from 0.5 us, then the opening switch adds
# 5 mV (five bands) from 2.504 us, inside the ph2e edge.
proc glitched {times} {
    set values [response $times {0.5e-6} [list $::tau] {1.0}]
    return [lmap time $times value $values {
        expr {$time >= 2.504e-6 ? $value + 5e-3 : $value}
    }]
}

test phases-from-edges {a phase runs from ph2 at half supply to ph2e at 99 %} {
    lassign [clock_edges $time] ph2 ph2e
    set phases [measure::integration_phases $time $ph2 $ph2e]
    lassign [lindex $phases 0] start end
    list [llength $phases] [near $start 0.5005e-6 1e-12] [near $end 2.501e-6 1e-12]
} {1 ok ok}

test phases-glitch-in-edge {a glitch inside the closing edge is not read as settling} {
    lassign [clock_edges $time] ph2 ph2e
    set phases [measure::integration_phases $time $ph2 $ph2e]
    set result [measure::phase_settling $time [glitched $time] $phases 1e-3 1e-6]
    relative [dict get $result worst] [expr {$expected - 0.0005e-6}] 0.01
} ok

test phases-glitch-at-90 {ended at 90 % of the supply, the same glitch is read} {
    lassign [clock_edges $time] ph2 ph2e
    set late [measure::crossings $time $ph2e 1.62 fall]
    set result [measure::phase_settling $time [glitched $time] [list [list 0.5005e-6 $late]] 1e-3 1e-6]
    expr {[dict get $result worst] > 1.9e-6}
} 1

test phases-overshoot {clock edges that overshoot the rail leave the end at 99 % of it} {
    lassign [clock_edges $time] ph2 ph2e
    # 40 mV spikes on both clocks' edges, above the 1.8 V rail
    foreach index {501 502 2500 2501} {
        lset ph2 $index 1.84
        lset ph2e [expr {$index - 400}] 1.84
    }
    set phases [measure::integration_phases $time $ph2 $ph2e]
    lassign [lindex $phases 0] start end
    list [llength $phases] [near $end 2.501e-6 1e-12]
} {1 ok}

test phases-two-cycles {each ph2 rise pairs with the next ph2e fall} {
    set ph2 {0 1.8 1.8 0 0 1.8 1.8 0 0}
    set ph2e {0 1.8 1.8 0 0 1.8 1.8 0 0}
    set t {0 1 2 3 4 5 6 7 8}
    measure::integration_phases $t $ph2 $ph2e
} {{0.5 2.01} {4.5 6.01}}

test phases-no-end {a ph2e that never falls is refused} -body {
    measure::integration_phases {0 1 2 3} {0 1.8 1.8 1.8} {0 1.8 1.8 1.8}
} -returnCodes error -result "measure: no ph2 rise is followed by a fall of ph2e"

test phases-no-clock {a ph2 that stays at 0 V is refused} -body {
    measure::integration_phases {0 1 2 3} {0 0 0 0} {0 1.8 0 0}
} -returnCodes error -result "measure: ph2 never rises above 0 V"

test phases-garbled {unequal lengths are refused} -body {
    measure::integration_phases {0 1 2 3} {0 1.8 1.8} {0 1.8 0 0}
} -returnCodes error -match glob -result "measure: *differ in length*"

# ----------------------------------------------------------------------------

set t {0 1 2 3}
set v {0 1 1 1}
set index 0
foreach {command pattern} {
    {measure::phase_settling {} {} {{0 1}} 0.01 0}               {*needs at least 2 values*}
    {measure::phase_settling $t {0 1 1} {{0 1}} 0.01 0}           {*differ in length*}
    {measure::phase_settling {0 1 1 3} $v {{0 1}} 0.01 0}         {*not increasing*}
    {measure::phase_settling $t {0 1 x 1} {{0 1}} 0.01 0}         {*not a number: "x"}
    {measure::phase_settling $t $v {} 0.01 0}                      {*non-empty list*}
    {measure::phase_settling $t $v "\{0 1" 0.01 0}                 {*non-empty list*}
    {measure::phase_settling $t $v {{0 1 2}} 0.01 0}               {*phase 0 is not a {start end} pair*}
    {measure::phase_settling $t $v {{0 2} {1}} 0.01 0}             {*phase 1 is not a {start end} pair*}
    {measure::phase_settling $t $v {{2 1}} 0.01 0}                 {*phase 0 ends at 1.0, before it starts*}
    {measure::phase_settling $t $v {{1 1}} 0.01 0}                 {*before it starts*}
    {measure::phase_settling $t $v {{-1 2}} 0.01 0}                {*outside the data}
    {measure::phase_settling $t $v {{1 4}} 0.01 0}                 {*outside the data}
    {measure::phase_settling $t $v {{0 a}} 0.01 0}                 {*phase 0 end is not a number*}
    {measure::phase_settling $t $v {{0 2}} 0 0}                    {*tol must lie between 0 and 1*}
    {measure::phase_settling $t $v {{0 2}} 1.5 0}                  {*tol must lie between 0 and 1*}
    {measure::phase_settling $t $v {{0 2}} {} 0}                   {*tol is not a number*}
    {measure::phase_settling $t $v {{0 2}} 0.01 -1}                {*min_step must not be negative*}
    {measure::phase_settling $t $v {{0 2}} 0.01 nan}               {*min_step is not a number*}
} {
    test settling-refused-[incr index] "refused: $command" -body $command \
        -returnCodes error -match glob -result "measure: $pattern"
}

cleanupTests
