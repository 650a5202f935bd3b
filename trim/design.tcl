# ============================================================================
#  design.tcl    design figures that every trim aims at
# ============================================================================
# The supply step is idd15 - idd0 of the typical design at nominal reference
# current, with the clock running and zero input: the trim lines that the
# supply bench prints at tt. The tail current is the OTA's 22 tail units of
# 0.5 uA. A change to either design moves its figure here and nowhere else.

namespace eval design {
    variable supply_step  10.57e-6
    variable tail_current 11.0e-6

    # DAC gain (20 + code) / 26: code 15 adds 15 units to the 20 of code 0,
    # and one code is a unit, a 26th of the nominal gain
    variable units_nominal 26
    variable units_switched 15
}

# Tail current step from code 0 to code 15 of the typical design
proc design::tail_step {} {
    variable tail_current
    variable units_nominal
    variable units_switched
    return [expr {$tail_current * $units_switched / double($units_nominal)}]
}

# Largest trimmed tail error that one trim step allows, as a fraction
proc design::one_step {} {
    variable units_nominal
    return [expr {1.0 / $units_nominal}]
}

# Fraction by which a measured tail current misses the design's; refuses
# anything but a positive current in amperes
proc design::tail_error {tail} {
    variable tail_current
    if {![string is double -strict $tail] || !($tail > 0) || $tail >= 1.0} {
        error "design: tail current must be a positive current in amperes, got \"$tail\""
    }
    return [expr {$tail / $tail_current - 1.0}]
}
