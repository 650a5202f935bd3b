# ----------------------------------------------------------------------
# sweep.test  characterization deck and raw data conversion
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ----------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------

set deck [sweep::deck ss 85 /tmp/out.raw]
set lines [split $deck \n]

test sweep-1.1 {deck loads the requested corner and temperature} {
    list [expr {[lsearch -exact $lines ".lib $sweep::kit ss"] >= 0}] \
        [expr {[lsearch -exact $lines ".temp 85"] >= 0}] \
        [expr {[lsearch -exact $lines "set num_threads=1"] >= 0}]
} {1 1 1}

test sweep-1.2 {PMOS drain and body sit on the opposite sign} {
    list [expr {[lsearch -exact $lines "vdp0p2 dp0p2 0 -0.2"] >= 0}] \
        [expr {[lsearch -exact $lines "vbp0p4 bp0p4 0 0.4"] >= 0}] \
        [expr {[lsearch -exact $lines "vbn0p4 bn0p4 0 -0.4"] >= 0}]
} {1 1 1}

test sweep-1.3 {every device has junction geometry} {
    set missing 0
    set count 0
    foreach line $lines {
        if {[string match {x* sky130_fd_pr__*} $line]} {
            incr count
            foreach key {ad= as= pd= ps=} {
                if {[string first " $key" $line] < 0} {
                    incr missing
                }
            }
        }
    }
    # six lengths of each device and the nfet_01v8 tail length, 8 um, at
    # twelve VDS and four VSB
    list [expr {$count == (6 + 7 + 6) * 12 * 4}] $missing
} {1 0}

test sweep-1.6 {unit devices are swept at their own width} {
    set saved $sweep::units
    set sweep::units {nfet_01v8 1.5 8}
    set unit [split [sweep::deck ss 85 /tmp/out.raw] \n]
    set sweep::units $saved
    set line [lsearch -inline -glob $unit "xnfet01v8_w1p5_l8_d0p2_b0 *"]
    list [lrange [split $line] 1 4] [string match "* w=1.5 l=8 *" $line] \
        [llength [lsearch -all -glob $unit "xnfet01v8_w1p5_l8_*"]]
} {{dn0p2 gn 0 bn0} 1 48}

test sweep-1.7 {the switch sits at half the supply with 1 mV across it} {
    set switch [split [sweep::deck ss 85 /tmp/out.raw 1.62] \n]
    list [expr {[lsearch -exact $switch ".include $sweep::switch"] >= 0}] \
        [expr {[lsearch -exact $switch "vswa swa 0 0.81"] >= 0}] \
        [expr {[lsearch -exact $switch "vswb swb 0 0.811"] >= 0}] \
        [expr {[lsearch -exact $switch "xswitch swa swb swe 0 swe 0 tgate"] >= 0}]
} {1 1 1 1}

test sweep-1.4 {PMOS devices take the negative gate node} {
    set line [lsearch -inline -glob $lines "xpfet01v8_l1_d0p2_b0 *"]
    lrange [split $line] 1 4
} {dp0p2 gp 0 bp0}

test sweep-1.5 {noise deck loads each polarity through a noiseless 1 ohm} {
    set noise [split [sweep::noise_deck ss 85] \n]
    list [expr {[lsearch -exact $noise "rzn0p2 zn0p2 ozn0p2 1 noisy=0"] >= 0}] \
        [expr {[lsearch -exact $noise "vzp1 zp1 0 -1.0"] >= 0}]
} {1 1}

# ----------------------------------------------------------------------
# Raw sweep data
# ----------------------------------------------------------------------

set saved [list $sweep::vds_grid $sweep::vsb_grid]
set sweep::vds_grid {0.2}
set sweep::vsb_grid {0}

# param  raw value
set raw {
    id     1e-5    gm     2e-4    gmbs   3e-5    gds    1e-6
    vth    0.5     vdsat  0.1     cgg    5e-15   cgs    -3e-15
    cgd    -1e-16  cgb    -1e-15  cdd    2e-16   css    1e-15
    cgso   1e-15   cgdo   1e-15   cgbo   0       capbd  2e-15
    capbs  3e-15
}

proc raw_text {device sign {drop ""}} {
    set header {v-sweep}
    set row {0.5}
    dict for {param value} $::raw {
        if {$param eq $drop} {
            continue
        }
        lappend header "@[sweep::model_path $device 1 0.2 0]\[$param\]"
        if {$param eq "id"} {
            set value [expr {$sign * $value}]
        }
        lappend row $value
    }
    return "[join $header { }]\n[join $row { }]\n"
}

test sweep-2.1 {raw values become per-micrometre totals} {
    set file [scratch_file n.raw [raw_text nfet_01v8 1]]
    lassign [sweep::read_raw $file] header data
    set row [lindex [sweep::table_rows $header $data nfet_01v8 {1}] 0]
    lassign $row l vds vsb vgs id gm gmb gds cgg cgs cgd cdd css vth vdsat
    list $l $vds $vsb $vgs [near $id 2e-6 1e-15] [near $gm 4e-5 1e-15] \
        [near $gmb 6e-6 1e-15] [near $gds 2e-7 1e-15] \
        [near $cgg 1.4e-15 1e-21] [near $cgs 8e-16 1e-21] \
        [near $cgd 2.2e-16 1e-21] [near $cdd 6.4e-16 1e-21] \
        [near $css 1e-15 1e-21] $vth $vdsat
} {1 0.2 0 0.5000 1 1 1 1 1 1 1 1 1 0.50000 0.10000}

test sweep-2.2 {PMOS drain current is stored as a magnitude} {
    set file [scratch_file p.raw [raw_text pfet_01v8 -1]]
    lassign [sweep::read_raw $file] header data
    near [lindex [sweep::table_rows $header $data pfet_01v8 {1}] 0 4] 2e-6 1e-15
} 1

test sweep-2.3 {a missing vector fails} -body {
    set file [scratch_file drop.raw [raw_text nfet_01v8 1 cgso]]
    lassign [sweep::read_raw $file] header data
    sweep::table_rows $header $data nfet_01v8 {1}
} -returnCodes error -match glob -result {sweep data lacks *cgso*}

test sweep-2.4 {a missing raw file fails} -body {
    sweep::read_raw [file join $scratch none.raw]
} -returnCodes error -match glob -result {*none.raw is missing}

test sweep-2.5 {a garbled raw file fails} -body {
    sweep::read_raw [scratch_file bad.raw "v-sweep a b\n0.1 2 x\n"]
} -returnCodes error -match glob -result {*non-numeric field 'x'}

test sweep-2.7 {a unit's values are per micrometre of its own width} {
    set file [scratch_file u.raw [string map [list \
        [sweep::model_path nfet_01v8 1 0.2 0] [sweep::model_path nfet_01v8 1 0.2 0 2.5]] \
        [raw_text nfet_01v8 1]]]
    lassign [sweep::read_raw $file] header data
    near [lindex [sweep::table_rows $header $data nfet_01v8 {1} 2.5] 0 4] 4e-6 1e-15
} 1

test sweep-2.8 {the switch resistance comes from its current through 1 mV} {
    list [near [sweep::switch_resistance {v-sweep vswb#branch} {{0 -2e-7}}] 5000.0 1e-6] \
        [catch {sweep::switch_resistance {v-sweep} {{0}}}]
} {1 1}

test sweep-2.6 {a truncated raw row fails} -body {
    sweep::read_raw [scratch_file cut.raw "v-sweep a b\n0.1 2 3\n0.2 4\n"]
} -returnCodes error -match glob -result {*row of 2 fields under a header of 3}

lassign $saved sweep::vds_grid sweep::vsb_grid

# ----------------------------------------------------------------------
# Noise log
# ----------------------------------------------------------------------

set saved [list $sweep::devices $sweep::noise_vds]
set sweep::devices {nfet_01v8 n {1}}
set sweep::noise_vds {0.2}

# gamma 2 at 85 C: Sid = 2 x 4kT x 1e-4
set density [expr {sqrt(2.0 * 4.0 * 1.380649e-23 * 358.15 * 1e-4)}]
set name [sweep::noise_name nfet_01v8 1 0.2]
set log [join [list \
    "noise-point 0.500" \
    "@m.$name.msky130_fd_pr__nfet_01v8\[gm\] = 1.000000e-04" \
    "@m.$name.msky130_fd_pr__nfet_01v8\[id\] = 1.000000e-05" \
    "onoise.m.$name.msky130_fd_pr__nfet_01v8.id = [format %.9e $density]" \
    "onoise.m.$name.msky130_fd_pr__nfet_01v8.id = 0.000000e+00"] \n]

test sweep-3.1 {gamma is the drain noise over 4kT gm} {
    set points [sweep::read_noise_log [scratch_file noise.log $log\n]]
    sweep::noise_rows $points 85
} {nfet_01v8 {{1 0.2 0.500 10.0000 2.0000}}}

test sweep-3.2 {a log without noise points fails} -body {
    sweep::read_noise_log [scratch_file silent.log "nothing here\n"]
} -returnCodes error -match glob -result {*holds no noise points}

test sweep-3.3 {a device missing from the log fails} -body {
    set sweep::devices {nfet_01v8 n {1 2}}
    sweep::noise_rows [sweep::read_noise_log [scratch_file part.log $log\n]] 85
} -cleanup {
    set sweep::devices {nfet_01v8 n {1}}
} -returnCodes error -match glob -result {noise log lacks the device *l2*}

test sweep-3.4 {a missing log fails} -body {
    sweep::read_noise_log [file join $scratch none.log]
} -returnCodes error -match glob -result {*none.log is missing}

lassign $saved sweep::devices sweep::noise_vds

remove_scratch
cleanupTests
