# ============================================================================
#  spread.test    worst code rounding on readings of known answer
# ============================================================================
# The supply step is 10.57 uA times the factor, so the unrounded code is
# 26 / f - 20 (12.5, 6 and 1.67 at 0.8, 1.0 and 1.2). The corner tail is
# the design's 11 uA times (1 + bias) f (20 + code) / 26, so the worst
# rounding lies at code 2.45 (tail low) or 2.55 (tail high).

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches spread.tcl]

set step 10.57e-6
set tail 11e-6

proc readings {factors} {
    global step
    lmap f $factors {list $f [expr {5e-6 * $f}] [expr {5e-6 * $f + $step * $f}]}
}

proc corner {factors bias} {
    global step tail
    lmap f $factors {
        set code [trim::rounded [trim::unrounded [expr {$step * $f}] $step]]
        list $f $code [expr {$tail * (1 + $bias) * $f * (20 + $code) / 26.0}]
    }
}

proc worst {factors bias {inside 0.05}} {
    global step tail
    set result [spread::worst [readings $factors] [corner $factors $bias] $step $tail $inside]
    list [format %.5f [dict get $result factor]] [dict get $result code] \
        [format %.5f [dict get $result error]]
}

# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------
test low-tail {a tail 4 % low is worst just under the edge of code 2} {
    worst {0.8 1.0 1.2} -0.04
} [list [format %.5f [expr {26 / 22.45}]] 2 [format %.5f [expr {0.96 * 22 / 22.45 - 1}]]]

test high-tail {a tail 4 % high is worst just over the same edge, at code 3} {
    worst {0.8 1.0 1.2} 0.04
} [list [format %.5f [expr {26 / 22.55}]] 3 [format %.5f [expr {1.04 * 23 / 22.55 - 1}]]]

test rows-in-any-order {readings given from high to low factor give the same} {
    expr {[worst {1.2 1.0 0.8} -0.04] eq [worst {0.8 1.0 1.2} -0.04]}
} 1

test inside-moves-aim {an aim 0.2 inside the step gives code 2.3} {
    lindex [worst {0.8 1.0 1.2} -0.04 0.2] 0
} [format %.5f [expr {26 / 22.3}]]

test narrow-spread {a spread of 0.9 to 1.1 reaches codes 3.64 to 8.89 only} {
    worst {0.9 1.0 1.1} -0.04
} [list [format %.5f [expr {26 / 24.45}]] 4 [format %.5f [expr {0.96 * 24 / 24.45 - 1}]]]

# ----------------------------------------------------------------------------
#  Runs at the worst rounding
# ----------------------------------------------------------------------------
# Each run is {factor unrounded}; the aim for a tail 4 % low is code 2.45 at
# 26 / 22.45, with the step edge at 2.5.
proc next {bias runs} {
    global step tail
    set factors {0.8 1.0 1.2}
    set worst [spread::worst [readings $factors] [corner $factors $bias] $step $tail]
    set answer [spread::next [readings $factors] $step $worst $runs]
    if {[lindex $answer 0] eq "run"} {
        lset answer 1 [format %.5f [lindex $answer 1]]
    }
    return $answer
}
set low  [expr {26 / 22.45}]
set high [expr {26 / 22.55}]

test run-on-aim {a run 0.002 off the aim is taken} {
    next -0.04 [list [list $low 2.452]]
} {take 0}

test run-too-far-inside {a run 0.07 further inside than the aim moves the aim by its miss} {
    next -0.04 [list [list $low 2.38]]
} [list run [format %.5f [expr {26 / 22.52}]]]

test run-over-the-edge {a run that crosses the step moves the aim back by its miss} {
    next -0.04 [list [list $low 2.51]]
} [list run [format %.5f [expr {26 / 22.39}]]]

test run-bracketed {runs on either side of the edge are halved} {
    next -0.04 [list [list $low 2.38] [list 1.15 2.53]]
} [list run [format %.5f [expr {0.5 * ($low + 1.15)}]]]

test run-nearest {of two runs on the aimed code the one nearer the edge is taken} {
    list [next -0.04 [list [list 1.17 2.35] [list $low 2.47]]] \
         [next -0.04 [list [list $low 2.47] [list 1.17 2.35]]]
} {{take 1} {take 0}}

test run-high-tail {a run 0.103 inside for a tail 4 % high aims 0.053 nearer the edge} {
    next 0.04 [list [list $high 2.603]]
} [list run [format %.5f [expr {26 / 22.497}]]]

test run-none {no run is refused} -body {
    next -0.04 {}
} -returnCodes error -result {spread: no run at the worst rounding yet}

test run-garbled {a run without its code is refused} -body {
    next -0.04 [list [list $low]]
} -returnCodes error -match glob -result {spread: run row * does not hold 2 numbers}

# ----------------------------------------------------------------------------
#  Refused
# ----------------------------------------------------------------------------
foreach inside {0 0.5 -0.05 abc} {
    test aim-on-step-$inside "an aim $inside of a code inside the step is refused" -body {
        worst {0.8 1.0 1.2} -0.04 $inside
    } -returnCodes error -match glob -result {spread: an aim * would cross the step}
}

test one-reading {a single reading is refused} -body {
    spread::worst [readings 1.0] [corner {0.8 1.0 1.2} 0] $step $tail
} -returnCodes error -match glob -result {spread: readings needs two rows*}

test garbled-reading {a reading that is not a number is refused} -body {
    set rows [readings {0.8 1.0 1.2}]
    lset rows 1 2 nan
    spread::worst $rows [corner {0.8 1.0 1.2} 0] $step $tail
} -returnCodes error -match glob -result {spread: readings row * holds "nan"*}

test short-row {a corner row without its tail is refused} -body {
    set rows [corner {0.8 1.0 1.2} 0]
    lset rows 2 [lrange [lindex $rows 2] 0 1]
    spread::worst [readings {0.8 1.0 1.2}] $rows $step $tail
} -returnCodes error -match glob -result {spread: corner row * does not hold 3 numbers}

test falling-step {a supply step that falls with the reference is refused} -body {
    set rows [readings {0.8 1.0 1.2}]
    lset rows 2 2 [lindex $rows 1 2]
    spread::worst $rows [corner {0.8 1.0 1.2} 0] $step $tail
} -returnCodes error -match glob -result {spread: idd15 - idd0 must be positive and rise*}

test repeated-factor {a factor read twice is refused} -body {
    spread::worst [readings {0.8 1.0 1.0}] [corner {0.8 1.0 1.2} 0] $step $tail
} -returnCodes error -match glob -result {spread: readings has the factor 1.0 twice}

cleanupTests
