# ----------------------------------------------------------------------
# evaluate.test  unit designs, worst-case picks, checks and ranking
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set spec [synthetic_spec {vod_step 0.01 fu_min 0}]
set design {tail_units 20 top_units 20 width 24 length 1}

proc evaluate_with {nmos_options pmos_options {design ""}} {
    if {$design eq ""} {
        set design $::design
    }
    set flat [gmid::load_table [synthetic_table flat.tsv gdsid {0.01 0.01}]]
    set nmos [gmid::load_table [synthetic_table nmos.tsv {*}$nmos_options]]
    set pmos [gmid::load_table [synthetic_table pmos.tsv {*}$pmos_options]]
    return [gmid::evaluate [dict create lvt $flat nmos $nmos pmos $pmos switch 1000] \
        $::spec $design]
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
    set devices [dict get [evaluate_with $plain $plain {tail_units 12 top_units 16 width 18 length 1}] devices]
    set widths {}
    set currents {}
    foreach name {m0 m1 m2 m3 m4 m5} {
        lappend widths [format %.6f [dict get $devices $name w]]
        lappend currents [format %.6f [expr {[dict get $devices $name id] * 1e6}]]
    }
    list $widths $currents
} {{18.000000 18.000000 40.000000 12.500000 5.000000 10.000000} {6.000000 3.000000 8.000000 5.000000 5.000000 5.000000}}

test evaluate-1.2 {beta follows the input capacitance of the evaluated pair} {
    # Cgd is zero, so Cin is the pair's Cgg, and beta2 = 37 u / (57 u + Cp + Cin)
    # with the 63.71 fF unit of the sizing corner
    set result [evaluate_with $plain $plain]
    set cgg [dict get $result devices m1 cgg]
    list [expr {$cgg > 50e-15}] [near [dict get $result cin] $cgg 1e-21] \
        [near [dict get $result beta] [expr {2357.27e-15 / (3661.47e-15 + $cgg)}] 1e-12]
} {1 1 1}

# ----------------------------------------------------------------------
# Worst case over the output swing
# ----------------------------------------------------------------------

test evaluate-2.1 {a leaky NMOS cascode sets the gain at the low end} {
    set result [evaluate_with {gdsid {0.5 0.01}} $plain]
    lowest [dict get $result gains]
} 0

test evaluate-2.2 {a leaky PMOS cascode sets the gain at the high end} {
    set result [evaluate_with $plain {gdsid {0.5 0.01}}]
    lowest [dict get $result gains]
} 2

test evaluate-2.3 {the swing-end gain is the harmonic mean of the two sides} {
    # The CMFB holds the common mode, so 2 gm / (G_low + G_high): in linear
    # gains, 2 / (1 / A_low + 1 / A_high)
    set result [evaluate_with {gdsid {0.5 0.01}} $plain]
    lassign [dict get $result gains] low - high
    set mean [expr {2.0 / (10 ** (-$low / 20.0) + 10 ** (-$high / 20.0))}]
    list [near [dict get $result gain_db] [gmid::decibel $mean] 1e-9] \
        [expr {[dict get $result gain_db] > $low + 2.0}]
} {1 1}

test evaluate-2.4 {the NMOS stack sets the swing when its Vdsat is larger} {
    set result [evaluate_with {vdsat {0.2 0.2} gdsid {0.01 0.01}} {vdsat {0.1 0.1} gdsid {0.01 0.01}}]
    # Centred bias: 0.41 V of room less 0.2 V twice, against 0.41 V less
    # 0.1 V twice, split between the source and the cascode
    list [near [dict get $result stacks nmos] 0.005 1e-5] \
        [near [dict get $result stacks pmos] 0.105 1e-5] \
        [near [check_value $result swing] 0.005 1e-5]
} {1 1 1}

test evaluate-2.5 {the PMOS stack sets the swing when its Vdsat is larger} {
    set result [evaluate_with {vdsat {0.1 0.1} gdsid {0.01 0.01}} {vdsat {0.2 0.2} gdsid {0.01 0.01}}]
    list [near [dict get $result stacks pmos] 0.005 1e-5] \
        [near [check_value $result swing] 0.005 1e-5]
} {1 1}

test evaluate-2.6 {Vdsat is taken at each device's own VDS at the squeezed end} {
    # Vdsat falls from 0.3 V at VDS 0 to 0.1 V at VDS 2, so the centred
    # stack settles at 0.205 V a device, each 0.0745 V short of Vdsat
    set falling {vdsat {0.3 0.1} gdsid {0.01 0.01}}
    set result [evaluate_with $falling $falling]
    list [near [dict get $result stacks pmos] -0.0745 1e-6] \
        [near [dict get $result stacks nmos] -0.0745 1e-6]
} {1 1}

test evaluate-2.7 {the degeneration drop comes out of the NMOS stack} {
    set saved $::spec
    dict set ::spec resistor 1e4
    set result [evaluate_with {vdsat {0.1 0.1} gdsid {0.01 0.01}} {vdsat {0.1 0.1} gdsid {0.01 0.01}}]
    set ::spec $saved
    # the 5 uA cascode current drops 50 mV on 10 kohm
    list [near [dict get $result drop] 0.05 1e-9] \
        [near [dict get $result stacks nmos] [expr {(0.41 - 0.2 - 0.05) / 2}] 1e-5] \
        [near [dict get $result stacks pmos] 0.105 1e-5]
} {1 1 1}

# Synthetic VGS rises by 0.05 V per e-fold of density. The units and the
# replicas of biasgen all run at the density of the OTA's own cells (top
# 0.2 A/m, bottom 0.5 A/m) at 22 tail and 16 top units, 2.5 uA a cascode.
set tapped {tail_units 22 top_units 16 width 24 length 1}

proc with_taps {changes body} {
    set saved $::spec
    dict set ::spec cascode_bias biasgen
    dict set ::spec bias_ohms {reference 1e5 pmos_tap 1e5 nmos_tap 2e5}
    foreach {path value} $changes {
        dict set ::spec {*}$path $value
    }
    set code [catch {uplevel 1 $body} result]
    set ::spec $saved
    return -code $code $result
}

test evaluate-2.8 {the fold node lies a tap drop and a cascode VSG below vbp} {
    # 0.5 uA through 100 kohm drops 50 mV, and the OTA's pmos cascode at
    # e^-2 of the top unit's density has 0.1 V less VSG: 1.62 - 0.15 V
    with_taps [list {cells pcascode w} [expr {12.5 * exp(2.0)}]] {
        set result [evaluate_with $plain $plain $tapped]
    }
    list [near [dict get $result fold_node] 1.47 1e-6] \
        [near [dict get $result bias pmos_cascode] [expr {1.57 - 0.3 - 0.05 * log(200.0)}] 1e-6]
} {1 1}

test evaluate-2.9 {the bottom node lies a tap drop above the reference's source} {
    # The reference's 0.5 uA raises its source by 50 mV on 100 kohm, the tap
    # adds 100 mV on 200 kohm, and the OTA's nmos cascode at e^-2 of the
    # bottom unit's density has 0.1 V less VGS
    with_taps [list {cells ncascode w} [expr {5.0 * exp(2.0)}]] {
        set result [evaluate_with $plain $plain $tapped]
    }
    list [near [dict get $result bottom_node] 0.25 1e-6] \
        [near [dict get $result bias nmos_cascode] [expr {0.45 + 0.05 * log(500.0)}] 1e-6]
} {1 1}

test evaluate-2.10 {each replica sets its unit's drain one VGS from the tap} {
    # Replicas at e^-2 of their units' density: the top unit's drain sits
    # 0.15 V under vdd and the reference unit's drain 0.2 V over its source
    with_taps [list {bias pmos_replica w} [expr {2.5 * exp(2.0)}] \
            {bias nmos_replica w} [expr {exp(2.0)}]] {
        set flat [gmid::load_table [synthetic_table flat.tsv gdsid {0.01 0.01}]]
        set nodes [gmid::biasgen [dict create nmos $flat pmos $flat] $::spec]
    }
    list [near [dict get $nodes p0] 1.47 1e-6] [near [dict get $nodes n2] 0.25 1e-6] \
        [near [dict get $nodes vbcm] [expr {0.35 + 0.05 * log(500.0)}] 1e-6]
} {1 1 1}

# ----------------------------------------------------------------------
# Checks and ranking
# ----------------------------------------------------------------------

proc fake_result {stacks noise} {
    return [dict create settle 350e-9 settle_tail 355e-9 fu 5e6 fp2 40e6 \
        phase_margin 80 gain_db 65 stacks $stacks room_cold 0.1 room 0.2 \
        noise [dict create total $noise] total 16e-6]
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
} {settle 1 settle_tail 1 ugf 1 pole_ratio 1 phase_margin 1 gain_db 1 swing 1 input_room 1 noise 1 current 1}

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

test evaluate-3.5 {a UGF below the 4.8 MHz floor fails} {
    set local [dict merge $spec {fu_min 4.8e6}]
    set result [dict merge [fake_result {pmos 0.1 nmos 0.1} 1e-6] {fu 4.7e6}]
    lindex [lsearch -inline -index 0 [gmid::checks $local $result] ugf] 4
} 0

test evaluate-3.12 {the UGF floor carries the flow's own error} {
    # 4.8 MHz x 1.047 = 5.026 MHz
    set result [dict merge [fake_result {pmos 0.1 nmos 0.1} 1e-6] {fu 5.0e6}]
    set known [dict merge $spec {fu_min 4.8e6 fu_error 1.047}]
    set plain [dict merge $spec {fu_min 4.8e6 fu_error 1.0}]
    set row [lsearch -inline -index 0 [gmid::checks $known $result] ugf]
    list [near [lindex $row 2] 5.0256e6 1.0] [lindex $row 4] \
        [lindex [lsearch -inline -index 0 [gmid::checks $plain $result] ugf] 4]
} {1 0 1}

test evaluate-3.13 {settling with the tail high fails on its own} {
    set result [dict merge [fake_result {pmos 0.1 nmos 0.1} 1e-6] {settle_tail 361e-9}]
    list [dict get [verdicts $result] settle] [dict get [verdicts $result] settle_tail]
} {1 0}

test evaluate-3.11 {settling and current fail just past 360 ns and 17 uA} {
    set over [dict merge [fake_result {pmos 0.1 nmos 0.1} 1e-6] {settle 361e-9 total 17.5e-6}]
    list [dict get [verdicts [fake_result {pmos 0.1 nmos 0.1} 1e-6]] settle] \
        [dict get [verdicts $over] settle] [dict get [verdicts $over] current]
} {1 0 0}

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

test evaluate-3.9 {OTA current ranks before tail current, and noise breaks ties} {
    set a [dict merge [fake_result {pmos 0.1 nmos 0.1} 200e-6] {itail 10e-6 total 15e-6}]
    set b [dict merge [fake_result {pmos 0.1 nmos 0.1} 200e-6] {itail 8e-6 total 16e-6}]
    set c [dict merge [fake_result {pmos 0.1 nmos 0.1} 190e-6] {itail 10e-6 total 15e-6}]
    foreach name {a b c} {
        dict set $name checks [gmid::checks $spec [set $name]]
    }
    list [gmid::better [gmid::rank $a] [gmid::rank $b]] \
        [gmid::better [gmid::rank $b] [gmid::rank $a]] \
        [gmid::better [gmid::rank $c] [gmid::rank $a]]
} {1 0 1}

test evaluate-3.10 {rank sums the relative excess of failed checks only} {
    set result [dict merge [fake_result {pmos 0.1 nmos 0.1} 270e-6] {itail 5e-6 total 24e-6}]
    dict set result checks [gmid::checks $spec $result]
    lassign [gmid::rank $result] count excess total current noise
    # (270 - 240) / 240 for noise and (24 - 17) / 17 for current
    list $count [near $excess [expr {0.125 + 7.0 / 17.0}] 1e-9] $total $current $noise
} {2 1 24e-6 5e-6 270e-6}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc report_line {result pattern} {
    return [lsearch -inline -glob [split [gmid::report $::spec $result] \n] $pattern]
}

test evaluate-4.1 {report gives counts, width and fingers of each instance} {
    set result [evaluate_with $plain $plain {tail_units 12 top_units 16 width 18 length 1}]
    set input [report_line $result "  input pair *"]
    set top [report_line $result "  top source *"]
    set bottom [report_line $result "  bottom source *"]
    list [lrange $input 4 7] [lrange $top 4 8] [lrange $bottom 4 8]
} {{1 18.00 1.00 3} {16 2.50 1.00 1 0.500} {10 1.00 1.00 1 0.500}}

test evaluate-4.2 {report prints every noise part} {
    set result [evaluate_with $plain $plain]
    set ph2 [format %.1f [expr {[dict get $result noise ph2] * 1e6}]]
    list [expr {[lindex [report_line $result "  OTA, ph2 state *"] end] == $ph2}] \
        [lindex [report_line $result "  kT/C *"] end] \
        [lindex [report_line $result "  flicker allowance *"] end]
} {1 140.0 50.0}

test evaluate-4.3 {report marks a failed check} {
    set result [evaluate_with $plain $plain]
    set local [dict merge $spec {noise_max 1e-9}]
    dict set result checks [gmid::checks $local $result]
    lindex [split [lsearch -inline -glob [split [gmid::report $local $result] \n] "  noise *"]] end
} FAIL

remove_scratch
cleanupTests
