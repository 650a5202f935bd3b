# ----------------------------------------------------------------------
# corners.test  corner values, unit tables and the switch table
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set spec [gmid::default_spec]

# ----------------------------------------------------------------------
# Passives and supply
# ----------------------------------------------------------------------

test corners-1.1 {a poly piece is its ends plus its length, linear in temperature} {
    # kit values: 8425.4 ohm for 7.5 um at 27 C and 364013 ohm for 310 um
    # at high R and 85 C
    list [near [gmid::resistor_ohms $spec nominal 27 7.5] 8425.4 0.1] \
        [near [gmid::resistor_ohms $spec nominal 56 7.5] 8554.675 1e-6] \
        [near [gmid::resistor_ohms $spec high -60 7.5] 9332.175 1e-6] \
        [near [gmid::resistor_ohms $spec high 85 310] 364013 1]
} {1 1 1 1}

test corners-1.2 {tt takes 1.8 V, nominal capacitance and three nominal resistors} {
    set typical [gmid::at_corner $spec tt]
    list [dict get $typical vdd] [dict get $typical vcm] [dict get $typical unit] \
        [near [dict get $typical resistor] [expr {3 * 8425.35}] 1e-6] \
        [near [dict get $typical cap_scale] 1.0 1e-12]
} {1.80 0.9 55.13e-15 1 1}

test corners-1.3 {the sizing corner takes its noise at low capacitance and resistance} {
    list [dict get $spec at] [dict get $spec unit] [dict get $spec unit_noise] \
        [near [dict get $spec resistor] [expr {3 * 9876.65}] 1e-6] \
        [near [dict get $spec resistor_noise] [expr {3 * 7417.6}] 1e-6]
} {ss_hot 63.71e-15 47.30e-15 1 1}

test corners-1.4 {an unknown corner fails} -body {
    gmid::at_corner $spec ff_hot
} -returnCodes error -match glob -result {unknown corner ff_hot}

test corners-1.5 {noise takes the temperature of its own corner} {
    # kT/C part of the switched network at 55.13 fF units: 118.7 uV at
    # 27 C and 129.7 uV at 85 C
    set parts {}
    foreach name {tt tt_hot} {
        set noise [gmid::noise_parts [gmid::at_corner $spec $name] 1.0 0.6 2e-12 0.9 1.3e-12 55.13e-15]
        lappend parts [format %.1f [expr {[dict get $noise switched] * 1e6}]]
    }
    set parts
} {118.7 129.7}

test corners-1.6 {every cell is swept once at the width of one finger} {
    gmid::unit_geometries $spec
} {nfet_01v8 1.5 8 pfet_01v8 2.5 4 nfet_01v8 1 4 pfet_01v8 6.25 0.5 nfet_01v8 5 0.5 pfet_01v8 2.5 0.5 nfet_01v8 1 0.5}

test corners-1.7 {unit table names follow the sweep's} {
    list [gmid::unit_stem pfet_01v8 6.25 0.5] [sweep::unit_name pfet_01v8 6.25 0.5]
} {pfet_01v8_w6p25_l0p5 pfet_01v8_w6p25_l0p5}

test corners-1.8 {the bias strings take the corner's resistance} {
    # fifteen 7.5 um pieces, and the 130 um and 310 um taps, high R at 85 C
    set ohms [dict get $spec bias_ohms]
    list [near [dict get $ohms reference] [expr {15 * 9876.65}] 1e-6] \
        [near [dict get $ohms pmos_tap] 153287.4 1e-6] \
        [near [dict get $ohms nmos_tap] 364013.4 1e-6]
} {1 1 1}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

test corners-2.1 {a unit is read from its own table} {
    set nmos [gmid::load_table [synthetic_table nmos.tsv vdsat {0.1 0.1}]]
    set unit [gmid::load_table [synthetic_table unit.tsv lengths {8} vdsat {0.25 0.25}]]
    set local [dict replace [synthetic_spec] cells [dict replace [dict get $spec cells] \
        tail [dict replace [dict get $spec cells tail] l 8]]]
    set plain [dict create nmos $nmos]
    set own [dict create nmos $nmos unit_tail $unit]
    list [dict get [gmid::cell_point $own $local tail 0.5e-6 0.3 0] vdsat] \
        [catch {gmid::cell_point $plain $local tail 0.5e-6 0.3 0}]
} {0.25 1}

test corners-2.2 {drain current density at a gate voltage} {
    # synthetic density 1 nA/um x exp(20 (VGS - 0.3))
    set table [gmid::load_table [synthetic_table density.tsv]]
    list [near [gmid::density_at_vgs $table 1 0.5 0 0.5] [expr {1e-9 * exp(4.0)}] 1e-15] \
        [near [gmid::density_at_vgs $table 1 0.5 0 0.525] [expr {1e-9 * exp(4.5)}] 1e-15]
} {1 1}

test corners-2.3 {the switch table gives its on-resistance} {
    gmid::load_switch [scratch_file tgate.tsv "# switch\nvdd\tron\n1.62\t6196.73\n"]
} 6196.73

test corners-2.4 {a switch table without a resistance fails} -body {
    gmid::load_switch [scratch_file empty.tsv "vdd\tron\n1.62\tx\n"]
} -returnCodes error -match glob -result {*'x' is not a resistance}

test corners-2.5 {a starved side's stretched top units add to the slewing current} {
    # 12 uA tail, 8 uA a side on top, the slewing side's units at 8.4 uA
    near [gmid::slew_current {tail 12e-6 top 8e-6 cascode 2e-6} 8.4e-6] 4.4e-6 1e-15
} 1

remove_scratch
cleanupTests
