# ----------------------------------------------------------------------
# evaluate.test  unit designs, worst-case picks, checks and ranking
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set spec [synthetic_spec {vod_step 0.01 fu_min 0}]
set design {tail_units 5 top_units 5 width 24 length 1}

proc evaluate_with {nmos_options pmos_options {design ""}} {
    if {$design eq ""} {
        set design $::design
    }
    set flat [gmid::load_table [synthetic_table flat.tsv gdsid {0.01 0.01}]]
    set nmos [gmid::load_table [synthetic_table nmos.tsv {*}$nmos_options]]
    set pmos [gmid::load_table [synthetic_table pmos.tsv {*}$pmos_options]]
    return [gmid::evaluate [dict create lvt $flat nmos $nmos pmos $pmos] $::spec $design]
}

proc lowest {values} {
    return [lsearch -exact $values [tcl::mathfunc::min {*}$values]]
}

proc check_value {result name} {
    foreach check [dict get $result checks] {
        if {[lindex $check 0] eq $name} {
            return [lindex $check 1]
        }
    }
}

set plain {gdsid {0.01 0.01}}

# ----------------------------------------------------------------------
# Devices from unit counts
# ----------------------------------------------------------------------

test evaluate-1.1 {device widths and currents follow the unit counts} {
    set devices [dict get [evaluate_with $plain $plain {tail_units 3 top_units 4 width 18 length 1}] devices]
    set widths {}
    set currents {}
    foreach name {m0 m1 m2 m3 m4 m5} {
        lappend widths [format %.6f [dict get $devices $name w]]
        lappend currents [format %.6f [expr {[dict get $devices $name id] * 1e6}]]
    }
    list $widths $currents
} {{18.000000 18.000000 40.000000 10.000000 4.000000 10.000000} {6.000000 3.000000 8.000000 5.000000 5.000000 5.000000}}

test evaluate-1.2 {beta follows the input capacitance of the evaluated pair} {
    # Cgd is zero, so Cin is the pair's Cgg, and beta2 = 37 u / (57 u + Cp + Cin)
    set result [evaluate_with $plain $plain]
    set cgg [dict get $result devices m1 cgg]
    list [expr {$cgg > 50e-15}] [near [dict get $result cin] $cgg 1e-21] \
        [near [dict get $result beta] [expr {2368e-15 / (3678e-15 + $cgg)}] 1e-12]
} {1 1 1}

# ----------------------------------------------------------------------
# Worst case over the output swing
# ----------------------------------------------------------------------

test evaluate-2.1 {a leaky NMOS cascode sets the gain at the low end} {
    set result [evaluate_with {gdsid {0.5 0.01}} $plain]
    list [lowest [dict get $result gains]] \
        [expr {[dict get $result gain_db] == [lindex [dict get $result gains] 0]}]
} {0 1}

test evaluate-2.2 {a leaky PMOS cascode sets the gain at the high end} {
    set result [evaluate_with $plain {gdsid {0.5 0.01}}]
    list [lowest [dict get $result gains]] \
        [expr {[dict get $result gain_db] == [lindex [dict get $result gains] 2]}]
} {2 1}

test evaluate-2.3 {the NMOS stack sets the swing when its Vdsat is larger} {
    set result [evaluate_with {vdsat {0.2 0.2} gdsid {0.01 0.01}} {vdsat {0.1 0.1} gdsid {0.01 0.01}}]
    # 0.41 V of room less 0.2 V twice, against 0.41 V less 0.1 V twice
    list [near [dict get $result stacks nmos] 0.01 1e-9] \
        [near [dict get $result stacks pmos] 0.21 1e-9] \
        [near [check_value $result swing] 0.01 1e-9]
} {1 1 1}

test evaluate-2.4 {the PMOS stack sets the swing when its Vdsat is larger} {
    set result [evaluate_with {vdsat {0.1 0.1} gdsid {0.01 0.01}} {vdsat {0.2 0.2} gdsid {0.01 0.01}}]
    list [near [dict get $result stacks pmos] 0.01 1e-9] \
        [near [check_value $result swing] 0.01 1e-9]
} {1 1}

test evaluate-2.5 {cascode Vdsat is taken at the squeezed end of the swing} {
    # Vdsat falls from 0.3 V at VDS 0 to 0.1 V at VDS 2, the cascode VDS is
    # 0.21 V there and the source VDS 0.2 V
    set falling {vdsat {0.3 0.1} gdsid {0.01 0.01}}
    set result [evaluate_with $falling $falling]
    set expected [expr {0.41 - (0.3 - 0.02) - (0.3 - 0.021)}]
    list [near [dict get $result stacks pmos] $expected 1e-9] \
        [near [dict get $result stacks nmos] $expected 1e-9]
} {1 1}

test evaluate-2.6 {the degeneration drop comes out of the NMOS stack} {
    set saved $::spec
    dict set ::spec degeneration high 1e4
    set result [evaluate_with {vdsat {0.1 0.1} gdsid {0.01 0.01}} {vdsat {0.1 0.1} gdsid {0.01 0.01}}]
    set ::spec $saved
    # the 5 uA cascode current drops 50 mV on 10 kohm
    list [near [dict get $result drop] 0.05 1e-9] \
        [near [dict get $result stacks nmos] [expr {0.41 - 0.2 - 0.05}] 1e-9] \
        [near [dict get $result stacks pmos] 0.21 1e-9]
} {1 1 1}

# ----------------------------------------------------------------------
# Checks and ranking
# ----------------------------------------------------------------------

proc fake_result {stacks noise} {
    return [dict create settle 300e-9 fu 5e6 fu_required 4.8e6 fp2 40e6 \
        phase_margin 80 gain_db 65 stacks $stacks room_cold 0.1 room 0.2 \
        noise [dict create total $noise] total 19e-6]
}

proc verdicts {result} {
    set verdicts {}
    foreach check [gmid::checks $::spec $result] {
        lappend verdicts [lindex $check 0] [lindex $check 4]
    }
    return $verdicts
}

test evaluate-3.1 {every check passes inside its limit} {
    verdicts [fake_result {pmos 0.1 nmos 0.12} 240e-6]
} {settle 1 ugf 1 pole_ratio 1 phase_margin 1 gain_db 1 swing 1 input_room 1 noise 1 current 1}

test evaluate-3.2 {a short PMOS stack fails the swing} {
    dict get [verdicts [fake_result {pmos -0.01 nmos 0.12} 240e-6]] swing
} 0

test evaluate-3.3 {a short NMOS stack fails the swing} {
    dict get [verdicts [fake_result {pmos 0.12 nmos -0.01} 240e-6]] swing
} 0

test evaluate-3.4 {noise fails just above the 240 uV target} {
    list [dict get [verdicts [fake_result {pmos 0.1 nmos 0.1} 239e-6]] noise] \
        [dict get [verdicts [fake_result {pmos 0.1 nmos 0.1} 241e-6]] noise]
} {1 0}

test evaluate-3.5 {a UGF below the settling requirement fails} {
    set result [dict merge [fake_result {pmos 0.1 nmos 0.1} 1e-6] {fu_required 5.1e6}]
    dict get [verdicts $result] ugf
} 0

test evaluate-3.6 {the cold input room is judged when present} {
    set result [dict merge [fake_result {pmos 0.1 nmos 0.1} 1e-6] {room_cold 0.03 room 0.2}]
    dict get [verdicts $result] input_room
} 0

test evaluate-3.7 {fewer failures rank first whatever the current} {
    list [gmid::better {0 0.0 9e-6} {1 0.1 1e-6}] [gmid::better {1 0.1 1e-6} {0 0.0 9e-6}]
} {1 0}

test evaluate-3.8 {smaller excess ranks first at equal failure count} {
    list [gmid::better {1 0.2 9e-6} {1 0.3 1e-6}] [gmid::better {1 0.3 1e-6} {1 0.2 9e-6}]
} {1 0}

test evaluate-3.9 {lower tail current, then OTA current, then noise break ties} {
    list [gmid::better {0 0.0 8e-6 30e-6 1} {0 0.0 9e-6 20e-6 1}] \
        [gmid::better {0 0.0 9e-6 20e-6 1} {0 0.0 8e-6 30e-6 1}] \
        [gmid::better {0 0.0 8e-6 20e-6 2} {0 0.0 8e-6 30e-6 1}] \
        [gmid::better {0 0.0 8e-6 30e-6 1} {0 0.0 8e-6 20e-6 2}] \
        [gmid::better {0 0.0 8e-6 20e-6 1} {0 0.0 8e-6 20e-6 2}] \
        [gmid::better {0 0.0 8e-6 20e-6 2} {0 0.0 8e-6 20e-6 1}]
} {1 0 1 0 1 0}

test evaluate-3.10 {rank sums the relative excess of failed checks only} {
    set result [dict merge [fake_result {pmos 0.1 nmos 0.1} 270e-6] {itail 5e-6 total 24e-6}]
    dict set result checks [gmid::checks $spec $result]
    lassign [gmid::rank $result] count excess current total noise
    # (270 - 240) / 240 for noise and (24 - 20) / 20 for current
    list $count [near $excess 0.325 1e-9] $current $total $noise
} {2 1 5e-6 24e-6 270e-6}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc report_line {result pattern} {
    return [lsearch -inline -glob [split [gmid::report $::spec $result] \n] $pattern]
}

test evaluate-4.1 {report gives counts, width and fingers of each instance} {
    set result [evaluate_with $plain $plain {tail_units 3 top_units 4 width 18 length 1}]
    set input [report_line $result "  input pair *"]
    set top [report_line $result "  top source *"]
    set bottom [report_line $result "  bottom source *"]
    list [lrange $input 4 7] [lrange $top 4 8] [lrange $bottom 4 8]
} {{1 18.00 1.00 3} {4 10.00 1.00 1 2.000} {5 2.00 1.00 1 1.000}}

test evaluate-4.2 {report prints every noise part} {
    set result [evaluate_with $plain $plain]
    set ph2 [format %.1f [expr {[dict get $result noise ph2] * 1e6}]]
    list [expr {[lindex [report_line $result "  OTA, ph2 state *"] end] == $ph2}] \
        [lindex [report_line $result "  kT/C *"] end] \
        [lindex [report_line $result "  flicker allowance *"] end]
} {1 140.5 50.0}

test evaluate-4.3 {report marks a failed check} {
    set result [evaluate_with $plain $plain]
    set local [dict merge $spec {noise_max 1e-9}]
    dict set result checks [gmid::checks $local $result]
    lindex [split [lsearch -inline -glob [split [gmid::report $local $result] \n] "  noise *"]] end
} FAIL

remove_scratch
cleanupTests
