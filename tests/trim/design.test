# ============================================================================
#  design.test    design figures of the trims
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root trim design.tcl]
source [file join $root trim trim.tcl]

test tail-step {code 0 to 15 moves the tail by 15/26 of its design value} {
    format %.4e [design::tail_step]
} 6.3462e-06

test one-step {one trim step is a 26th of the nominal gain} {
    format %.5f [design::one_step]
} 0.03846

test tail-error-high {a tail 4.2 % high misses by more than one step} {
    set error [design::tail_error 11.46e-6]
    list [format %.4f $error] [expr {abs($error) > [design::one_step]}]
} {0.0418 1}

test tail-error-low {a tail 3.4 % low stays within one step} {
    set error [design::tail_error 10.63e-6]
    list [format %.4f $error] [expr {abs($error) > [design::one_step]}]
} {-0.0336 0}

test tail-error-stale {a tail trimmed to an older 12 uA design misses by two steps} {
    expr {[design::tail_error 12e-6] > 2 * [design::one_step]}
} 1

test trim-target {the production trim aims at the recorded supply step} {
    expr {$trim::target == $design::supply_step}
} 1

foreach {value} {0 -1e-6 abc {} 1.5} {
    test tail-error-refused-$value "refused: \"$value\"" -body {
        design::tail_error $value
    } -returnCodes error -match glob -result {design: tail current must be a positive current*}
}

cleanupTests
