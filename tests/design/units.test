# ----------------------------------------------------------------------
# units.test  branch currents from unit counts
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set spec [gmid::default_spec]

proc microamps {currents} {
    set result {}
    foreach name {tail input top cascode total} {
        lappend result $name [format %.3f [expr {[dict get $currents $name] * 1e6}]]
    }
    return [lappend result bottom_units [dict get $currents bottom_units]]
}

test units-1.1 {24 tail and 16 top units of 0.5 uA draw 16 uA} {
    microamps [gmid::branch_currents $spec 24 16]
} {tail 12.000 input 6.000 top 8.000 cascode 2.000 total 16.000 bottom_units 4}

test units-1.2 {bottom count is P - N/2} {
    list [dict get [gmid::branch_currents $spec 24 16] bottom_units] \
        [dict get [gmid::branch_currents $spec 20 15] bottom_units] \
        [dict get [gmid::branch_currents $spec 8 10] bottom_units]
} {4 5 6}

test units-1.3 {the tail sets the input current and the top units the total} {
    set currents [gmid::branch_currents $spec 6 16]
    list [near [dict get $currents input] 1.5e-6 1e-15] \
        [near [dict get $currents total] 16e-6 1e-15] \
        [near [dict get $currents cascode] 6.5e-6 1e-15]
} {1 1 1}

test units-1.4 {a top current below the tail is accepted down to one bottom unit} {
    dict get [gmid::branch_currents $spec 24 13] bottom_units
} 1

test units-1.5 {top units that leave the cascodes no bottom unit are refused} -body {
    gmid::branch_currents $spec 24 12
} -returnCodes error -match glob -result {P = 12 top units*less than*one bottom unit*N = 24 tail units}

test units-1.6 {a garbled unit count fails} -body {
    gmid::branch_currents $spec 5 x
} -returnCodes error -match glob -result {unit count P = 'x' is not a positive whole number}

test units-1.7 {a fractional or zero unit count fails} {
    list [catch {gmid::branch_currents $spec 2.5 5}] [catch {gmid::branch_currents $spec 0 5}]
} {1 1}

test units-1.8 {a bottom unit that does not divide the cascode current fails} -body {
    gmid::branch_currents [dict merge $spec {cells {
        tail {current 2e-6} top {current 2e-6} bottom {current 0.75e-6}}}] 1 1
} -returnCodes error -match glob -result {*not a whole number of bottom units}

test units-1.9 {an odd tail count leaves half a bottom unit} -body {
    gmid::branch_currents $spec 23 16
} -returnCodes error -match glob -result {*not a whole number of bottom units}

# ----------------------------------------------------------------------
# Slewing current
# ----------------------------------------------------------------------

test units-2.1 {a starved OTA slews with twice its cascode current} {
    # 12 uA tail, 8 uA a side on top: 2 x (8 - 6) uA
    near [gmid::slew_current [gmid::branch_currents $spec 24 16]] 4e-6 1e-15
} 1

test units-2.2 {an OTA with the tail under its top units slews with the tail} {
    # 6 uA tail, 8 uA a side on top
    near [gmid::slew_current [gmid::branch_currents $spec 12 16]] 6e-6 1e-15
} 1

test units-2.3 {a tail 8 % high comes off the cascode current alone} {
    # 22 tail and 16 top units: 11.88 uA tail, 8 - 5.94 = 2.06 uA a cascode
    microamps [gmid::tail_high [gmid::branch_currents $spec 22 16] 0.08]
} {tail 11.880 input 5.940 top 8.000 cascode 2.060 total 16.000 bottom_units 5}

remove_scratch
cleanupTests
