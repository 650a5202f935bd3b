# ----------------------------------------------------------------------
# beta.test  self-consistent feedback factor against a closed form
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# With kappa 1 and no self-loading, Cin = gm1 / wT. Without slewing,
# beta (Cf + Cs + Cp) + r (CL + (1 - beta) Cf) = Cf with r = wu / wT, so
# beta = (Cf - r (CL + Cf)) / (Cf + Cs + Cp - r Cf).
proc closed_form_beta {spec ft} {
    set pi 3.14159265358979
    set unit [dict get $spec unit]
    set cf [expr {37 * $unit}]
    set cs [expr {20 * $unit}]
    set cp [dict get $spec cpar]
    set cl [gmid::external_load $spec]
    set wu [expr {log([dict get $spec settle_ratio]) / [dict get $spec settle_time]}]
    set ratio [expr {$wu / (2.0 * $pi * $ft)}]
    return [expr {($cf - $ratio * ($cl + $cf)) / ($cf + $cs + $cp - $ratio * $cf)}]
}

proc solve {spec ft} {
    set cin_per_amp [expr {22.0 / (2.0 * 3.14159265358979 * $ft)}]
    return [gmid::solve_beta $spec 22.0 1.0 $cin_per_amp 0.0]
}

set spec [dict merge [gmid::default_spec] {vod_step 0.01 fu_min 0}]

test beta-1.1 {iteration meets the closed form to 1e-4} {
    near [dict get [solve $spec 1e8] beta] [closed_form_beta $spec 1e8] 1e-4
} 1

test beta-1.2 {the input capacitance pulls beta well below its maximum} {
    set maximum [gmid::beta_integrate $spec [dict get $spec unit] 0]
    expr {$maximum - [dict get [solve $spec 1e8] beta] > 0.01}
} 1

test beta-1.3 {a faster device moves beta as the closed form does} {
    near [dict get [solve $spec 1e9] beta] [closed_form_beta $spec 1e9] 1e-4
} 1

test beta-1.4 {assumed and computed beta agree at the solution} {
    set solution [solve $spec 1e8]
    near [gmid::beta_integrate $spec [dict get $spec unit] [dict get $solution cin]] \
        [dict get $solution beta] 1e-9
} 1

test beta-1.5 {the input pair current sets the required UGF} {
    # gm1 = wu CLtot / beta with kappa = 1
    set solution [solve $spec 1e8]
    set gm [expr {22.0 * [dict get $solution current]}]
    near [expr {[dict get $solution beta] * $gm / [dict get $solution load]}] \
        [expr {log(3000) / 360e-9}] 1.0
} 1

test beta-1.6 {no solution exists when Cin outgrows the feedback capacitor} -body {
    gmid::solve_beta $spec 22.0 1.0 1.0 0.0
} -returnCodes error -match glob -result {feedback factor collapses*}

test beta-1.7 {the continuous tail is twice the solved input current} {
    set cin [expr {5e-6 * 22.0 / (2.0 * 3.14159265358979 * 1e8)}]
    set result [dict create i1 5e-6 kappa 1.0 cin $cin cself 0.0 devices {m1 {gmid 22.0}}]
    near [gmid::continuous_tail $spec $result] \
        [expr {2.0 * [dict get [solve $spec 1e8] current]}] 1e-15
} 1

remove_scratch
cleanupTests
