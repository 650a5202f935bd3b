# ----------------------------------------------------------------------
# gmid.tcl  gm/ID tables and folded-cascode OTA sizing arithmetic
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tools complex.tcl]

namespace eval gmid {
    variable boltzmann 1.380649e-23
    variable pi        3.14159265358979
    variable columns   {l vds vsb vgs id gm gmb gds cgg cgs cgd cdd css vth vdsat}
    variable models    {lvt nfet_01v8_lvt nmos nfet_01v8 pmos pfet_01v8}
    variable serial    0
    variable cache
    array set cache {}
}

# ----------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------

# Device numbers follow the lecture "OTA for SC Circuits" (in Serbian),
# section 14. M1 is the input pair, M2 the top sources, M3 the PMOS
# cascodes, M4 the NMOS cascodes and M5 the bottom sources. M0 is the tail.
#
# Mirrored currents are built from repeated units of 0.5 uA, each of one
# geometry per kind, because the kit's model bins make a wider or
# multi-finger device track the bias diode badly across corners. The
# tables hold every cell at the width of one of its fingers. Cascodes have
# no unit current.
#
# The cascode gates are tapped off two branches of biasgen, each carrying
# one unit through a replica of an OTA cascode at a fifth of its width.
# The vbp diode is a top unit under the pmos replica, and vbpc lies one
# poly drop below vbp. The CMFB reference is a bottom unit under the nmos
# replica over fifteen degeneration resistors, and vbnc lies one poly
# drop above vbcm.
#
# Poly resistors are res_high_po_0p35 strings of equal pieces in series.
# The bottom units of a side sit on three pieces of 7.5 um. A piece is
# its end resistance plus a value per micrometre of length, both from
# operating points of the kit's models at 7.5 um and 310 um, and they give
# the kit's value at 9 um and 130 um to 0.01 %. The MIM unit's values come
# from an AC run of the kit's model.
#
# The OTA current budget of 17 uA (20 uA before) and the settling budget of
# 360 ns (330 ns before) are those of the step "Current" in "BONAS
# architecture", section 8.
#
# The flow reads the phase-2 loop's unity-gain frequency high. For the
# netlist at ss and 85 C it gives 5.09 MHz, where the loop bench on the
# extracted OTA gave 4.866 MHz (signoff sim signoff/bonas.toml loop
# --corner ss_hot), so the UGF floor of 4.8 MHz is asked of the flow with
# that ratio (fu_error). The trim sets the code from the supply current,
# which the tail does not change, so the tail's own error of up to 8 %
# (the tail trim row) comes off the bottom current alone. Settling is
# therefore judged with the tail that much high as well (tail_error).
proc gmid::default_spec {} {
    set spec [dict create \
        corner          ss_hot \
        noise_corner    ss_low \
        corners {
            tt       {process tt vdd 1.80 celsius  27 res nominal cap nominal tables tt_27}
            ss_cold  {process ss vdd 1.62 celsius -40 res high    cap high    tables ss_m40}
            ss_hot   {process ss vdd 1.62 celsius  85 res high    cap high    tables ss_85}
            tt_hot   {process tt vdd 1.80 celsius  85 res nominal cap nominal tables tt_85}
            ss_low   {process ss vdd 1.62 celsius  85 res low     cap low     tables ss_85}
        } \
        cold            ss_cold \
        cascode_bias    biasgen \
        clock           1e6 \
        units           {c1 20 c2 27 c3 10} \
        mim             {nominal 55.13e-15 high 63.71e-15 low 47.30e-15} \
        cpar            30e-15 \
        cbottom         30e-15 \
        cload           1e-12 \
        ccmfb_c         100e-15 \
        ccmfb_s         25e-15 \
        cwire           50e-15 \
        step            0.4 \
        settle_tolerance 1e-3 \
        settle_min_step 0.08 \
        settle_time     360e-9 \
        settle_ratio    3000 \
        vod_step        0.47 \
        fu_min          4.8e6 \
        fu_error        1.047 \
        tail_error      0.08 \
        pole_ratio      4 \
        pm_min          60 \
        gain_min_db     60 \
        swing           0.4 \
        stack_margin    0 \
        cm_margin       0.04 \
        noise_max       240e-6 \
        flicker         50e-6 \
        current_max     17e-6 \
        gamma           0.7 \
        poly {
            w 0.35
            ohms {
                nominal {-40 { 956.3  966.57} 27 { 963.3  994.94} 85 { 971.6 1028.32}}
                high    {-40 {1079.1 1100.41} 27 {1087.0 1132.70} 85 {1096.4 1170.70}}
                low     {-40 { 831.4  823.82} 27 { 837.3  848.00} 85 { 844.3  876.44}}
            }
        } \
        resistors {
            degeneration  {l 7.5  count 3}
            reference     {l 7.5  count 15}
            pmos_tap      {l 130  count 1}
            nmos_tap      {l 310  count 1}
        } \
        cells {
            tail      {kind nmos  w 1.5   l 8    nf 1  current 0.5e-6}
            top       {kind pmos  w 2.5   l 4    nf 1  current 0.5e-6}
            bottom    {kind nmos  w 1     l 4    nf 1  current 0.5e-6}
            pcascode  {kind pmos  w 12.5  l 0.5  nf 2  current {}}
            ncascode  {kind nmos  w 5     l 0.5  nf 1  current {}}
        } \
        bias {
            pmos_replica  {kind pmos  w 2.5  l 0.5  nf 1  current 0.5e-6}
            nmos_replica  {kind nmos  w 1    l 0.5  nf 1  current 0.5e-6}
        } \
        input_widths    {12 18 24 30 36} \
        input_lengths   {0.25 0.5 1} \
        input_finger    6 \
        tail_units      {8 32} \
        top_units_max   24 \
    ]
    return [at_corner $spec [dict get $spec corner] [dict get $spec noise_corner]]
}

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

# One poly piece of the given length, its end and length parts each
# linear in temperature between the kit's points
proc gmid::resistor_ohms {spec corner celsius length} {
    set points [dict get $spec poly ohms $corner]
    set temperatures [lmap {t parts} $points {set t}]
    set celsius [expr {min(max($celsius, [lindex $temperatures 0]), [lindex $temperatures end])}]
    foreach {t0 p0} [lrange $points 0 end-2] {t1 p1} [lrange $points 2 end] {
        if {$celsius >= $t0 && $celsius <= $t1} {
            set fraction [expr {($celsius - $t0) / double($t1 - $t0)}]
            lassign $p0 ends0 slope0
            lassign $p1 ends1 slope1
            set ends  [expr {$ends0 + $fraction * ($ends1 - $ends0)}]
            set slope [expr {$slope0 + $fraction * ($slope1 - $slope0)}]
            return [expr {$ends + $slope * $length}]
        }
    }
}

# A named string of equal pieces in series
proc gmid::string_ohms {spec name corner celsius} {
    set string [dict get $spec resistors $name]
    return [expr {[dict get $string count] \
        * [resistor_ohms $spec $corner $celsius [dict get $string l]]}]
}

# The specification with the supply, temperature and passives of one
# corner, and the capacitance and resistance of another for the noise
proc gmid::at_corner {spec name {noise ""}} {
    if {$noise eq ""} {
        set noise $name
    }
    foreach key [list $name $noise] {
        if {![dict exists $spec corners $key]} {
            error "unknown corner $key"
        }
    }
    set corner  [dict get $spec corners $name]
    set quiet   [dict get $spec corners $noise]
    set vdd     [dict get $corner vdd]
    set unit    [dict get $spec mim [dict get $corner cap]]
    set res     [dict get $corner res]
    set celsius [dict get $corner celsius]
    dict set spec at             $name
    dict set spec noise_at       $noise
    dict set spec process        [dict get $corner process]
    dict set spec vdd            $vdd
    dict set spec vcm            [expr {$vdd / 2.0}]
    dict set spec celsius        $celsius
    dict set spec unit           $unit
    dict set spec cap_scale      [expr {$unit / [dict get $spec mim nominal]}]
    dict set spec resistor       [string_ohms $spec degeneration $res $celsius]
    dict set spec noise_celsius  [dict get $quiet celsius]
    dict set spec unit_noise     [dict get $spec mim [dict get $quiet cap]]
    dict set spec resistor_noise [string_ohms $spec degeneration \
        [dict get $quiet res] [dict get $quiet celsius]]
    foreach string {reference pmos_tap nmos_tap} {
        dict set spec bias_ohms $string [string_ohms $spec $string $res $celsius]
    }
    return $spec
}

# A unit or bias cell of the specification
proc gmid::cell {spec role} {
    foreach group {cells bias} {
        if {[dict exists $spec $group $role]} {
            return [dict get $spec $group $role]
        }
    }
    error "unknown cell $role"
}

proc gmid::model {kind} {
    variable models
    return [dict get $models $kind]
}

# Every cell is swept at the width of one finger
proc gmid::unit_roles {spec} {
    return [concat [dict keys [dict get $spec cells]] [dict keys [dict get $spec bias]]]
}

proc gmid::finger_width {cell} {
    return [format %g [expr {[dict get $cell w] / double([dict get $cell nf])}]]
}

# {device w l} of every role, once each, for the table sweep
proc gmid::unit_geometries {spec} {
    set result {}
    set seen {}
    foreach role [unit_roles $spec] {
        set cell [cell $spec $role]
        set geometry [list [model [dict get $cell kind]] [finger_width $cell] [dict get $cell l]]
        if {$geometry ni $seen} {
            lappend seen $geometry
            lappend result {*}$geometry
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Table loading
# ----------------------------------------------------------------------

# Whole text of a table file
proc gmid::read_text {file what} {
    if {![file isfile $file]} {
        error "$what $file is missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc gmid::load_table {file} {
    variable columns
    variable serial

    set text [read_text $file "gm/ID table"]

    set meta [dict create]
    set header {}
    set curves [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            set fields [regexp -all -inline {\S+} [string range $line 1 end]]
            if {[llength $fields] >= 2} {
                dict set meta [lindex $fields 0] [lrange $fields 1 end]
            }
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            foreach name $columns {
                set position [lsearch -exact $header $name]
                if {$position < 0} {
                    error "gm/ID table $file lacks the column '$name'"
                }
                set where($name) $position
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "gm/ID table $file line $number has [llength $fields]\
                fields, the header has [llength $header]"
        }
        foreach name $columns {
            set value [lindex $fields $where($name)]
            if {![is_number $value]} {
                error "gm/ID table $file line $number: '$value' in column\
                    '$name' is not a number"
            }
            set row($name) $value
        }
        set key [curve_key $row(l) $row(vds) $row(vsb)]
        dict set curves $key {}
        foreach name $columns {
            lappend data($key,$name) $row($name)
        }
    }
    if {$header eq ""} {
        error "gm/ID table $file has no header"
    }
    if {[dict size $curves] == 0} {
        error "gm/ID table $file has no data rows"
    }

    set grid_l {}
    set grid_vds {}
    set grid_vsb {}
    dict for {key curve} $curves {
        lassign [split $key /] l vds vsb
        lappend grid_l $l
        lappend grid_vds $vds
        lappend grid_vsb $vsb
    }
    set grid_l   [lsort -real -unique $grid_l]
    set grid_vds [lsort -real -unique $grid_vds]
    set grid_vsb [lsort -real -unique $grid_vsb]

    foreach l $grid_l {
        foreach vds $grid_vds {
            foreach vsb $grid_vsb {
                set key [curve_key $l $vds $vsb]
                if {![dict exists $curves $key]} {
                    error "gm/ID table $file lacks the curve L=$l VDS=$vds VSB=$vsb"
                }
                set curve [dict create]
                foreach name $columns {
                    dict set curve $name $data($key,$name)
                }
                dict set curves $key [prepare_curve $file $key $curve]
            }
        }
    }

    incr serial
    return [dict create name $file serial $serial meta $meta \
        grid_l $grid_l grid_vds $grid_vds grid_vsb $grid_vsb curves $curves]
}

proc gmid::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc gmid::curve_key {l vds vsb} {
    return [format %g/%g/%g $l $vds $vsb]
}

# Current-like columns are kept as ratios to the drain current, so that
# interpolation returns exactly the requested gm/ID.
proc gmid::prepare_curve {file key curve} {
    set vgs [dict get $curve vgs]
    if {[llength $vgs] < 3} {
        error "gm/ID table $file curve $key has fewer than three points"
    }
    set previous -Inf
    foreach value $vgs {
        if {$value <= $previous} {
            error "gm/ID table $file curve $key: VGS does not rise monotonically"
        }
        set previous $value
    }
    foreach name {id gm gmb gds} {
        set values($name) [dict get $curve $name]
    }
    set ratios {gmid {} gmbid {} gdsid {} logid {}}
    set peak 0
    set best -Inf
    set index 0
    foreach id $values(id) gm $values(gm) gmb $values(gmb) gds $values(gds) {
        if {$id <= 0} {
            error "gm/ID table $file curve $key holds a drain current of $id"
        }
        set gmid [expr {$gm / $id}]
        dict lappend ratios gmid $gmid
        dict lappend ratios gmbid [expr {$gmb / $id}]
        dict lappend ratios gdsid [expr {$gds / $id}]
        dict lappend ratios logid [expr {log($id)}]
        if {$gmid > $best} {
            set best $gmid
            set peak $index
        }
        incr index
    }
    return [dict merge $curve $ratios [dict create peak $peak]]
}

proc gmid::load_noise_table {file} {
    set text [read_text $file "noise table"]

    set header {}
    set curves [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            foreach name {l vds gmid gamma} {
                set where($name) [lsearch -exact $header $name]
                if {$where($name) < 0} {
                    error "noise table $file lacks the column '$name'"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "noise table $file line $number has [llength $fields]\
                fields, the header has [llength $header]"
        }
        foreach name {l vds gmid gamma} {
            set value [lindex $fields $where($name)]
            if {![is_number $value]} {
                error "noise table $file line $number: '$value' in column\
                    '$name' is not a number"
            }
            set row($name) $value
        }
        set key [format %g/%g $row(l) $row(vds)]
        dict lappend curves $key [list $row(gmid) $row(gamma)]
    }
    if {[dict size $curves] == 0} {
        error "noise table $file has no data rows"
    }
    set grid_vds {}
    dict for {key points} $curves {
        lappend grid_vds [lindex [split $key /] 1]
    }
    incr serial
    return [dict create name $file serial $serial curves $curves \
        grid_vds [lsort -real -unique $grid_vds]]
}

# Gamma on the falling side of gm/ID, interpolated in gm/ID and VDS.
proc gmid::gamma_at {table l vds target} {
    set sum 0.0
    foreach {point weight} [bracket [dict get $table grid_vds] $vds VDS] {
        set key [format %g/%g $l $point]
        if {![dict exists $table curves $key]} {
            error "noise table [dict get $table name] lacks L=$l VDS=$point"
        }
        set points [dict get $table curves $key]
        set peak 0
        set index 0
        foreach pair $points {
            if {[lindex $pair 0] > [lindex $points $peak 0]} {
                set peak $index
            }
            incr index
        }
        set value ""
        foreach high [lrange $points $peak end-1] low [lrange $points $peak+1 end] {
            lassign $high high_gmid high_gamma
            lassign $low low_gmid low_gamma
            if {$target <= $high_gmid && $target >= $low_gmid} {
                set fraction [expr {$high_gmid == $low_gmid ? 0.0
                    : ($high_gmid - $target) / ($high_gmid - $low_gmid)}]
                set value [expr {$high_gamma + $fraction * ($low_gamma - $high_gamma)}]
                break
            }
        }
        if {$value eq ""} {
            error "gm/ID [format %.2f $target] is outside the noise table\
                [dict get $table name] at L=$l"
        }
        set sum [expr {$sum + $weight * $value}]
    }
    return $sum
}


# On-resistance of the filter's switches at half the supply
proc gmid::load_switch {file} {
    set text [read_text $file "switch table"]
    set header {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {$header eq ""} {
            set header $fields
            continue
        }
        set position [lsearch -exact $header ron]
        if {$position < 0 || [llength $fields] != [llength $header]} {
            error "switch table $file has no on-resistance"
        }
        set value [lindex $fields $position]
        if {![is_number $value] || $value <= 0} {
            error "switch table $file: '$value' is not a resistance"
        }
        return $value
    }
    error "switch table $file has no data rows"
}

# File stem of a unit table, as sweep::unit_name writes it
proc gmid::unit_stem {device w l} {
    set size [string map {. p - m} [format %g $w]]
    set length [string map {. p - m} [format %g $l]]
    return "${device}_w${size}_l${length}"
}

# Every table of one corner of the specification: the three devices, each
# unit at its own width, the noise tables where the corner has them and
# the switch
proc gmid::load_corner {directory spec name} {
    set corner [dict get $spec corners $name tables]
    set tables [dict create]
    foreach {kind device} {lvt nfet_01v8_lvt nmos nfet_01v8 pmos pfet_01v8} {
        dict set tables $kind [load_table [file join $directory $device.$corner.tsv]]
        set noise [file join $directory $device.$corner.noise.tsv]
        if {[file exists $noise]} {
            dict set tables noise_$kind [load_noise_table $noise]
        }
    }
    foreach role [unit_roles $spec] {
        set cell [cell $spec $role]
        set stem [unit_stem [model [dict get $cell kind]] [finger_width $cell] [dict get $cell l]]
        dict set tables unit_$role [load_table [file join $directory $stem.$corner.tsv]]
    }
    dict set tables switch [load_switch [file join $directory tgate.$corner.tsv]]
    return $tables
}

# ----------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------

proc gmid::curve_point {curve index fraction} {
    set next [expr {$index + 1}]
    set result [dict create]
    foreach name {vgs cgg cgs cgd cdd css vth vdsat gmid gmbid gdsid logid} {
        set values [dict get $curve $name]
        set low  [lindex $values $index]
        set high [lindex $values $next]
        dict set result $name [expr {$low + $fraction * ($high - $low)}]
    }
    return $result
}

proc gmid::curve_at_gmid {curve target} {
    set gmid [dict get $curve gmid]
    set peak [dict get $curve peak]
    if {$target > [lindex $gmid $peak]} {
        error "gm/ID [format %.2f $target] exceeds the table maximum\
            [format %.2f [lindex $gmid $peak]]"
    }
    set last [expr {[llength $gmid] - 1}]
    for {set index $peak} {$index < $last} {incr index} {
        set high [lindex $gmid $index]
        set low  [lindex $gmid $index+1]
        if {$target <= $high && $target >= $low} {
            set fraction [expr {$high == $low ? 0.0 : ($high - $target) / ($high - $low)}]
            return [curve_point $curve $index $fraction]
        }
    }
    error "gm/ID [format %.2f $target] is below the table range"
}

proc gmid::curve_at_density {curve target} {
    set logid [dict get $curve logid]
    set wanted [expr {log($target)}]
    set last [expr {[llength $logid] - 1}]
    for {set index 0} {$index < $last} {incr index} {
        set low  [lindex $logid $index]
        set high [lindex $logid $index+1]
        if {$wanted >= $low && $wanted <= $high && $high > $low} {
            return [curve_point $curve $index [expr {($wanted - $low) / ($high - $low)}]]
        }
    }
    error "current density [format %.3g $target] A/um is outside the table range"
}

proc gmid::bracket {grid value what} {
    set first [lindex $grid 0]
    set last  [lindex $grid end]
    if {$value < $first - 1e-9 || $value > $last + 1e-9} {
        error "$what [format %g $value] is outside the table range $first to $last"
    }
    foreach point $grid {
        if {abs($point - $value) < 1e-9} {
            return [list $point 1.0]
        }
    }
    foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
        if {$value > $low && $value < $high} {
            set weight [expr {($value - $low) / ($high - $low)}]
            return [list $low [expr {1.0 - $weight}] $high $weight]
        }
    }
}

# Per-micrometre values at the requested operating point. The target is a
# gm/ID or a current density (mode gmid or density). VDS and VSB are
# interpolated linearly between table curves, and L must be a table length.
proc gmid::lookup {table mode target l vds vsb} {
    variable cache
    set key [list [dict get $table serial] $mode $target $l $vds $vsb]
    if {[info exists cache($key)]} {
        return $cache($key)
    }

    set found 0
    foreach length [dict get $table grid_l] {
        if {abs($length - $l) < 1e-9} {
            set found 1
            set l $length
        }
    }
    if {!$found} {
        error "length $l um is not in the table [dict get $table name]"
    }

    set names {vgs cgg cgs cgd cdd css vth vdsat gmid gmbid gdsid logid}
    foreach name $names {
        set sum($name) 0.0
    }
    foreach {vds_point vds_weight} [bracket [dict get $table grid_vds] $vds VDS] {
        foreach {vsb_point vsb_weight} [bracket [dict get $table grid_vsb] $vsb VSB] {
            set curve [dict get $table curves [curve_key $l $vds_point $vsb_point]]
            if {$mode eq "gmid"} {
                set point [curve_at_gmid $curve $target]
            } elseif {$mode eq "density"} {
                set point [curve_at_density $curve $target]
            } else {
                error "unknown lookup mode $mode"
            }
            foreach name $names {
                set sum($name) [expr {$sum($name) + $vds_weight * $vsb_weight * [dict get $point $name]}]
            }
        }
    }

    set jd [expr {exp($sum(logid))}]
    set result [dict create \
        l $l vds $vds vsb $vsb vgs $sum(vgs) vth $sum(vth) vdsat $sum(vdsat) \
        gmid $sum(gmid) jd $jd \
        gm  [expr {$sum(gmid) * $jd}] \
        gmb [expr {$sum(gmbid) * $jd}] \
        gds [expr {$sum(gdsid) * $jd}] \
        cgg $sum(cgg) cgs $sum(cgs) cgd $sum(cgd) cdd $sum(cdd) css $sum(css)]
    set cache($key) $result
    return $result
}

# Drain current per micrometre at a gate-source voltage, VDS and VSB
# interpolated as in lookup
proc gmid::density_at_vgs {table l vds vsb vgs} {
    set sum 0.0
    foreach {vds_point vds_weight} [bracket [dict get $table grid_vds] $vds VDS] {
        foreach {vsb_point vsb_weight} [bracket [dict get $table grid_vsb] $vsb VSB] {
            set curve [dict get $table curves [curve_key $l $vds_point $vsb_point]]
            set voltages [dict get $curve vgs]
            set logid [dict get $curve logid]
            if {$vgs < [lindex $voltages 0] || $vgs > [lindex $voltages end]} {
                error "VGS [format %.3f $vgs] V is outside the table range"
            }
            foreach low [lrange $voltages 0 end-1] high [lrange $voltages 1 end] \
                    first [lrange $logid 0 end-1] second [lrange $logid 1 end] {
                if {$vgs >= $low && $vgs <= $high} {
                    set value [expr {$first + ($second - $first) * ($vgs - $low) / ($high - $low)}]
                    break
                }
            }
            set sum [expr {$sum + $vds_weight * $vsb_weight * $value}]
        }
    }
    return [expr {exp($sum)}]
}

# Scales a per-micrometre point to a device carrying the given current.
proc gmid::device {point current} {
    set width [expr {$current / [dict get $point jd]}]
    set result [dict create id $current w $width]
    foreach name {l vds vsb vgs vth vdsat gmid} {
        dict set result $name [dict get $point $name]
    }
    foreach name {gm gmb gds cgg cgs cgd cdd css} {
        dict set result $name [expr {$width * [dict get $point $name]}]
    }
    return $result
}

# ----------------------------------------------------------------------
# Switched-capacitor network
# ----------------------------------------------------------------------

proc gmid::sc_gain {units} {
    return [expr {double([dict get $units c1]) / [dict get $units c3]}]
}

proc gmid::sc_corner {clock units} {
    variable pi
    set ratio [expr {double([dict get $units c3]) / [dict get $units c2]}]
    return [expr {$clock * log(1.0 + $ratio) / (2.0 * $pi)}]
}

proc gmid::sc_pole {units} {
    set c2 [dict get $units c2]
    return [expr {double($c2) / ($c2 + [dict get $units c3])}]
}

# |H| of H(z) = C1/(C2+C3) z^-1/2 / (1 - p z^-1)
proc gmid::sc_response {clock frequency units} {
    variable pi
    set pole [sc_pole $units]
    set scale [expr {double([dict get $units c1]) / ([dict get $units c2] + [dict get $units c3])}]
    set angle [expr {2.0 * $pi * $frequency / $clock}]
    set denominator [expr {sqrt(1.0 - 2.0 * $pole * cos($angle) + $pole * $pole)}]
    return [expr {$scale / $denominator}]
}

proc gmid::decibel {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

proc gmid::capacitors {spec unit} {
    set result [dict create]
    dict for {name count} [dict get $spec units] {
        dict set result $name [expr {$count * $unit}]
    }
    return $result
}

# Capacitance on each output outside the feedback network. The CMFB's
# sampling capacitor Cs is on the output in ph2 only.
proc gmid::external_load {spec {phase 2}} {
    set cmfb [dict get $spec ccmfb_c]
    if {$phase == 2} {
        set cmfb [expr {$cmfb + [dict get $spec ccmfb_s]}]
    }
    return [expr {[dict get $spec cload] + [dict get $spec cwire]
        + [dict get $spec cap_scale] * $cmfb}]
}

proc gmid::beta_integrate {spec unit cin} {
    set c [capacitors $spec $unit]
    set feedback [expr {[dict get $c c2] + [dict get $c c3]}]
    return [expr {$feedback / ($feedback + [dict get $c c1] + $cin + [dict get $spec cpar])}]
}

proc gmid::beta_hold {spec unit cin} {
    set c [capacitors $spec $unit]
    set feedback [dict get $c c2]
    return [expr {$feedback / ($feedback + $cin + [dict get $spec cpar])}]
}

proc gmid::load_integrate {spec unit beta cself} {
    set c [capacitors $spec $unit]
    set feedback [expr {[dict get $c c2] + [dict get $c c3]}]
    return [expr {[external_load $spec 2] + (1.0 - $beta) * $feedback + $cself}]
}

proc gmid::load_hold {spec unit beta cself} {
    set c [capacitors $spec $unit]
    return [expr {[external_load $spec 1] + (1.0 - $beta) * [dict get $c c2] + $cself}]
}

# ----------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------

proc gmid::admittance {s c {g 0.0}} {
    return [complex::add [list $g 0.0] [complex::multiply $s [list $c 0.0]]]
}

# A capacitor in series with a resistance
proc gmid::series {s c r} {
    set impedance [complex::add [list $r 0.0] [complex::divide {1.0 0.0} [admittance $s $c]]]
    return [complex::divide {1.0 0.0} $impedance]
}

# Element values of the differential half circuit around the OTA
proc gmid::network {spec cin cself ron} {
    set c [capacitors $spec [dict get $spec unit]]
    return [dict merge $c [dict create \
        summing  [expr {$cin + [dict get $spec cpar]}] \
        output1  [expr {[external_load $spec 1] + $cself}] \
        output2  [expr {[external_load $spec 2] + $cself}] \
        bottom   [dict get $spec cbottom] \
        ron      $ron]]
}

# Return ratio of the half circuit at the complex frequency s, broken at
# the OTA's output current. In ph2, C3 reaches the output and the summing
# node through one switch each, and C1 reaches the summing node through
# one switch while its bottom plate sees half the joining switch to the
# other side, a virtual ground. In ph1 only C2 is in the loop.
proc gmid::return_ratio {network phase gm wp2 gout s} {
    dict with network {}
    set yo [admittance $s [set output$phase] $gout]
    if {$phase == 2} {
        set plate [admittance $s $bottom [expr {2.0 / $ron}]]
        set sample [complex::divide {1.0 0.0} [complex::add \
            [complex::divide {1.0 0.0} [series $s $c1 $ron]] \
            [complex::divide {1.0 0.0} $plate]]]
        set yf [complex::add [admittance $s $c2] [series $s $c3 [expr {2.0 * $ron}]]]
        set ys [complex::add [admittance $s $summing] $sample]
    } else {
        set yf [admittance $s $c2]
        set ys [admittance $s $summing]
    }
    set transconductance [complex::divide [list $gm 0.0] \
        [complex::add {1.0 0.0} [complex::multiply $s [list [expr {1.0 / $wp2}] 0.0]]]]
    set denominator [complex::add [complex::multiply $yo [complex::add $ys $yf]] \
        [complex::multiply $yf $ys]]
    return [complex::multiply $transconductance [complex::divide $yf $denominator]]
}

# 1 + T(-sigma), real on the negative real axis, or nothing at a pole of T
proc gmid::closed_loop {network phase gm wp2 gout sigma} {
    if {[catch {lindex [return_ratio $network $phase $gm $wp2 $gout \
            [list [expr {-$sigma}] 0.0]] 0} value]} {
        return ""
    }
    return [expr {$value + 1.0}]
}

# Unity-gain frequency and phase margin of the return ratio, and the time
# constant of the closed loop's slowest real pole, where T(-sigma) = -1.
# A loop whose poles have all turned complex is given the time constant of
# its unity-gain frequency.
proc gmid::loop {network phase gm wp2 gout} {
    variable pi
    set low 1e3
    set high 1e10
    for {set step 0} {$step < 80} {incr step} {
        set frequency [expr {sqrt($low * $high)}]
        lassign [return_ratio $network $phase $gm $wp2 $gout \
            [list 0.0 [expr {2.0 * $pi * $frequency}]]] re im
        if {hypot($re, $im) > 1.0} {
            set low $frequency
        } else {
            set high $frequency
        }
    }
    set margin [expr {180.0 + atan2($im, $re) * 180.0 / $pi}]

    set tau ""
    set previous ""
    for {set sigma 1e5} {$sigma < 1e11 && $tau eq ""} {set sigma [expr {$sigma * 1.05}]} {
        set value [closed_loop $network $phase $gm $wp2 $gout $sigma]
        if {$previous ne "" && $value ne "" && $previous < 0 && $value >= 0} {
            set a [expr {$sigma / 1.05}]
            set b $sigma
            for {set step 0} {$step < 60} {incr step} {
                set middle [expr {0.5 * ($a + $b)}]
                set check [closed_loop $network $phase $gm $wp2 $gout $middle]
                if {$check eq ""} {
                    break
                }
                if {$check < 0} {
                    set a $middle
                } else {
                    set b $middle
                }
            }
            if {$check ne "" && abs($check) < 1e-3} {
                set tau [expr {1.0 / $middle}]
            }
        }
        set previous $value
    }
    if {$tau eq ""} {
        set tau [expr {1.0 / (2.0 * $pi * $frequency)}]
    }
    return [dict create fu $frequency pm $margin tau $tau]
}

# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

proc gmid::slew_ratio {vod beta gmid} {
    set x [expr {$vod * $beta * $gmid / 2.0}]
    return [expr {$x < 1.0 ? 1.0 : $x}]
}

# Slewing plus linear settling in units of tau ("OTA for SC Circuits",
# section 13). Slewing hands over at 1/X of the step, so the linear part
# is ln(ratio / X), as in the lecture's listing. Its text prints ln(ratio X).
proc gmid::settle_count {x ratio} {
    return [expr {$x - 1.0 + log($ratio / $x)}]
}

proc gmid::required_fu {spec beta gmid} {
    variable pi
    set x [slew_ratio [dict get $spec vod_step] $beta $gmid]
    set count [settle_count $x [dict get $spec settle_ratio]]
    set fu [expr {$count / (2.0 * $pi * [dict get $spec settle_time])}]
    return [expr {max($fu, [dict get $spec fu_min] * [dict get $spec fu_error])}]
}

# Differential current of a slewing OTA. The side whose input takes the
# whole tail passes P - N units to its cascode, or none when the tail is
# larger, and then the other input takes the tail's excess from its own
# top units. The difference is the smaller of the tail and twice the
# quiescent cascode current. A starved side's top units work into the
# collapsed fold node, at the VDS given as their current (stretched).
proc gmid::slew_current {currents {stretched ""}} {
    set top [dict get $currents top]
    if {$stretched eq ""} {
        set stretched $top
    }
    set tail [dict get $currents tail]
    return [expr {min($tail, $stretched + $top - $tail)}]
}

# Summing-node and output voltages the instant the ph2 switches close:
# C1 brings the sampled input, the emptied C3 joins C2, and the OTA has
# not moved yet. Differential volts.
proc gmid::charge_share {network previous input} {
    dict with network {}
    set feedback [expr {$c2 + $c3}]
    set a [expr {$feedback + $c1 + $summing}]
    set b [expr {$output2 + $feedback}]
    set left  [expr {-$c2 * $previous - $c1 * $input}]
    set right [expr {($output2 + $c2) * $previous}]
    set output [expr {($right * $a + $feedback * $left) / ($a * $b - $feedback * $feedback)}]
    set summing_node [expr {($left + $feedback * $output) / $a}]
    return [list $summing_node $output]
}

# Time to the band from an output error e0. Above SR tau the OTA slews and
# then settles linearly from SR tau ("OTA for SC Circuits", section 13).
# A starved OTA slews further, down to the error given as its handover.
proc gmid::settle_time {e0 band rate tau {handover ""}} {
    set linear [expr {$handover eq "" ? $rate * $tau : $handover}]
    set time 0.0
    set error $e0
    if {$error > $linear} {
        set time [expr {($error - $linear) / $rate}]
        set error $linear
    }
    if {$error > $band} {
        set time [expr {$time + $tau * log($error / $band)}]
    }
    return $time
}

# Branch currents with the tail raised by a fraction of its own, the top
# units held by the trim
proc gmid::tail_high {currents error} {
    set tail [expr {[dict get $currents tail] * (1.0 + $error)}]
    return [dict replace $currents tail $tail input [expr {$tail / 2.0}] \
        cascode [expr {[dict get $currents top] - $tail / 2.0}]]
}

# Fold node recovery of a starved OTA as handover takes it: the charge of
# a whole collapse, the current that lends it and the residual error
proc gmid::recovery {currents fold_cap fold node load wp2} {
    set tail [dict get $currents tail]
    set top  [dict get $currents top]
    if {$tail <= $top} {
        return {}
    }
    return [list [expr {$fold_cap * ($fold - $node)}] [expr {$tail - $top}] \
        [expr {[dict get $currents cascode] / $load / $wp2}]]
}

# Handover error of a starved OTA in one phase. Its fold node lends the
# output (tail - top) for as long as the OTA slews, up to the charge of a
# whole collapse, and the handover moves from SR tau towards the residual
# of a whole collapse in proportion. Recovery is {charge current residual}.
proc gmid::handover {error rate tau recovery} {
    set linear [expr {$rate * $tau}]
    if {![llength $recovery] || $error <= $linear} {
        return $linear
    }
    lassign $recovery charge current residual
    set share 1.0
    if {$charge > 0} {
        set share [expr {min(1.0, $current * ($error - $linear) / $rate / $charge)}]
    }
    return [expr {$linear - ($linear - $residual) * $share}]
}

# Each counted phase of the settle bench's full-scale step: its output
# step, band and settling time, and the worst of them
proc gmid::settling {spec network beta load tau currents recovery {stretched ""}} {
    set units [dict get $spec units]
    set gain [sc_gain $units]
    set pole [sc_pole $units]
    set scale [expr {double([dict get $units c1]) / ([dict get $units c2] + [dict get $units c3])}]
    set input [dict get $spec step]
    set previous [expr {-$gain * $input}]
    set rate [expr {[slew_current $currents $stretched] / $load}]
    set phases {}
    set worst 0.0
    for {set count 0} {$count < 100} {incr count} {
        set final [expr {$pole * $previous + $scale * $input}]
        set step [expr {abs($final - $previous)}]
        if {$step <= [dict get $spec settle_min_step]} {
            break
        }
        lassign [charge_share $network $previous $input] summing_node
        set error [expr {abs($summing_node) / $beta}]
        set band [expr {[dict get $spec settle_tolerance] * $step}]
        set time [settle_time $error $band $rate $tau [handover $error $rate $tau $recovery]]
        lappend phases [list $step $band $time]
        set worst [expr {max($worst, $time)}]
        set previous $final
    }
    return [dict create worst $worst phases $phases rate $rate]
}

# ----------------------------------------------------------------------
# Gain and noise
# ----------------------------------------------------------------------

proc gmid::kappa {m1 m2 m3} {
    set g3 [expr {[dict get $m3 gm] + [dict get $m3 gmb]}]
    return [expr {$g3 / ($g3 + [dict get $m1 gds] + [dict get $m2 gds])}]
}

# A source degenerated by R: its output conductance falls by
# 1 + (gm + gmb + gds) R. With x = (gm + gmb) R its drain noise current
# becomes 4kT (gamma gm + x (gm + gmb)) / (1 + x)^2, which is returned as
# the gamma to use with the undegenerated gm.
proc gmid::degenerated {device r} {
    set loop [expr {1.0 + ([dict get $device gm] + [dict get $device gmb]
        + [dict get $device gds]) * $r}]
    return [dict replace $device gds [expr {[dict get $device gds] / $loop}]]
}

proc gmid::degenerated_gamma {gamma device r} {
    set gm [dict get $device gm]
    set total [expr {$gm + [dict get $device gmb]}]
    set x [expr {$total * $r}]
    return [expr {($gamma + $x * $total / $gm) / ((1.0 + $x) ** 2)}]
}

# Output conductance of the two cascoded branches ("OTA for SC Circuits",
# section 14)
proc gmid::output_conductance {m1 m2 m3 m4 m5} {
    set fold [expr {[dict get $m1 gds] + [dict get $m2 gds]}]
    set g3 [expr {[dict get $m3 gm] + [dict get $m3 gmb]}]
    set g4 [expr {[dict get $m4 gm] + [dict get $m4 gmb]}]
    set gds5 [dict get $m5 gds]
    set upper [expr {[dict get $m3 gds] * $fold / ($fold + $g3)}]
    set lower [expr {[dict get $m4 gds] * $gds5 / ($gds5 + $g4)}]
    return [expr {$upper + $lower}]
}

# Differential gain with one output at each end of its swing. The CMFB
# holds the output common mode, so the two sides' currents must raise
# equal and opposite voltages, and the gain is set by the mean of the
# two output conductances.
proc gmid::differential_gain {transconductance high low} {
    return [expr {2.0 * $transconductance / ($high + $low)}]
}


# Noise factor of "OTA for SC Circuits", section 14, with a gamma for
# each device. Cascode noise is neglected.
# each device. Cascode noise is neglected.
proc gmid::noise_factor {m1 gamma1 m2 gamma2 m5 gamma5} {
    set others [expr {$gamma2 * [dict get $m2 gm] + $gamma5 * [dict get $m5 gm]}]
    return [expr {2.0 * $gamma1 * (1.0 + $others / ($gamma1 * [dict get $m1 gm]))}]
}

# Sampled differential output noise in V rms at one capacitor unit. The
# ph1 output noise is sampled once. After ph2 the charge on C2 is what
# persists, and its voltage carries the ph2 output noise times
# (1 - beta2), decaying by the integrator pole in each later cycle. The
# kT/C part is that of the switched network, and flicker noise is a fixed
# allowance added in power.
proc gmid::noise_parts {spec alpha beta2 load2 beta1 load1 unit} {
    variable boltzmann
    set kt     [expr {$boltzmann * ([dict get $spec noise_celsius] + 273.15)}]
    set pole   [sc_pole [dict get $spec units]]
    set memory [expr {1.0 - $pole * $pole}]
    set c      [capacitors $spec $unit]

    set ph1 [expr {$alpha * $kt / ($beta1 * $load1)}]
    set ph2 [expr {$alpha * $kt * (1.0 - $beta2) ** 2 / ($beta2 * $load2) / $memory}]
    set switched [expr {4.0 * $kt * ([dict get $c c1] + [dict get $c c3])
        / (([dict get $c c2] + [dict get $c c3]) ** 2 * $memory)}]
    set thermal [expr {$ph1 + $ph2 + $switched}]
    set flicker [dict get $spec flicker]

    return [dict create \
        ph1      [expr {sqrt($ph1)}] \
        ph2      [expr {sqrt($ph2)}] \
        switched [expr {sqrt($switched)}] \
        thermal  [expr {sqrt($thermal)}] \
        flicker  $flicker \
        total    [expr {sqrt($thermal + $flicker * $flicker)}]]
}

# ----------------------------------------------------------------------
# Feedback factor iteration
# ----------------------------------------------------------------------

# Fixed-point form of the beta search in "OTA for SC Circuits", sections
# 13 and 16, for a continuous input pair current at a fixed gm/ID. Cin and
# the self-loading grow with that current and are given per ampere of it.
proc gmid::solve_beta {spec gmid kappa cin_per_amp cself_per_amp} {
    variable pi
    set unit [dict get $spec unit]
    set maximum [beta_integrate $spec $unit 0.0]
    set beta [expr {0.75 * $maximum}]
    set current 0.0
    for {set step 1} {$step <= 200} {incr step} {
        set cself [expr {$cself_per_amp * $current}]
        set fu [required_fu $spec $beta $gmid]
        set load [load_integrate $spec $unit $beta $cself]
        set gm [expr {2.0 * $pi * $fu * $load / ($kappa * $beta)}]
        set current [expr {$gm / $gmid}]
        set cin [expr {$cin_per_amp * $current}]
        set next [beta_integrate $spec $unit $cin]
        if {$next < 0.01 * $maximum} {
            error "feedback factor collapses: the input capacitance outgrows\
                the feedback network"
        }
        if {abs($next - $beta) < 1e-12 && $step > 1} {
            set cself [expr {$cself_per_amp * $current}]
            return [dict create beta $next current $current cin $cin \
                cself $cself fu $fu load $load iterations $step]
        }
        set beta $next
    }
    error "feedback factor did not converge (last beta [format %.4f $beta])"
}

# Least continuous tail current that settles in time with the devices of
# an evaluated design, scaled with the input pair current.
proc gmid::continuous_tail {spec result} {
    set i1 [dict get $result i1]
    set solution [solve_beta $spec [dict get $result devices m1 gmid] \
        [dict get $result kappa] [expr {[dict get $result cin] / $i1}] \
        [expr {[dict get $result cself] / $i1}]]
    return [expr {2.0 * [dict get $solution current]}]
}

# ----------------------------------------------------------------------
# Unit counts
# ----------------------------------------------------------------------

# Branch currents of N tail units and P top units per side. The bottom
# units carry the rest of the top current, at least one unit, and their
# count must come out whole. P may lie below N: the cascode on the slewing
# side then starves, which the settling model holds.
proc gmid::branch_currents {spec tail_units top_units} {
    foreach {name count} [list N $tail_units P $top_units] {
        if {![string is entier -strict $count] || $count < 1} {
            error "unit count $name = '$count' is not a positive whole number"
        }
    }
    set tail [expr {$tail_units * [dict get $spec cells tail current]}]
    set top  [expr {$top_units * [dict get $spec cells top current]}]
    set cascode [expr {$top - $tail / 2.0}]
    if {$cascode < [dict get $spec cells bottom current] * (1.0 - 1e-9)} {
        error "P = $top_units top units per side leave the cascodes less than\
            one bottom unit over half of N = $tail_units tail units"
    }
    set bottom [expr {$cascode / [dict get $spec cells bottom current]}]
    if {abs($bottom - round($bottom)) > 1e-6} {
        error "the cascode current [format %.3g $cascode] A is not a whole\
            number of bottom units"
    }
    return [dict create tail $tail input [expr {$tail / 2.0}] top $top \
        cascode $cascode bottom_units [expr {round($bottom)}] \
        total [expr {2.0 * $top}]]
}


# ----------------------------------------------------------------------
# Design evaluation
# ----------------------------------------------------------------------

proc gmid::clamp {grid value} {
    return [expr {min(max($value, [lindex $grid 0]), [lindex $grid end])}]
}

# Input pair with its source at the tail node and its body at ground.
proc gmid::input_point {table spec density l fold_node} {
    set vsb 0.0
    for {set step 0} {$step < 20} {incr step} {
        set vds [clamp [dict get $table grid_vds] [expr {$fold_node - $vsb}]]
        set used [clamp [dict get $table grid_vsb] $vsb]
        set point [lookup $table density $density $l $vds $used]
        set tail [expr {[dict get $spec vcm] - [dict get $point vgs]}]
        if {$tail <= 0} {
            error "input pair VGS [format %.3f [dict get $point vgs]] V\
                leaves no room for the tail"
        }
        if {abs($tail - $vsb) < 1e-4} {
            break
        }
        set vsb $tail
    }
    return [dict merge $point [dict create tail $tail]]
}

# Operating point of one cell instance. A unit is read from its own
# table where the tables hold one.
proc gmid::cell_point {tables spec role current vds vsb} {
    set cell [cell $spec $role]
    if {[dict exists $tables unit_$role]} {
        set table [dict get $tables unit_$role]
    } else {
        set table [dict get $tables [dict get $cell kind]]
    }
    return [lookup $table density [expr {$current / [dict get $cell w]}] \
        [dict get $cell l] [clamp [dict get $table grid_vds] $vds] \
        [clamp [dict get $table grid_vsb] $vsb]]
}

# Bias nodes of biasgen's two cascode branches, each carrying one unit.
# In the vbp branch the top unit's drain (p0) sits one replica VSG above
# vbpc, and in the CMFB reference the bottom unit's drain (n2) one replica
# VGS below vbnc, so each unit works near its OTA counterpart's drain
# voltage.
proc gmid::biasgen {tables spec} {
    set vdd [dict get $spec vdd]
    set ohms [dict get $spec bias_ohms]

    # vbp diode and vbpc tap
    set current [dict get $spec bias pmos_replica current]
    set p0 [expr {$vdd - 0.25}]
    for {set step 0} {$step < 60} {incr step} {
        set diode [cell_point $tables $spec top $current [expr {$vdd - $p0}] 0]
        set vbp [expr {$vdd - [dict get $diode vgs]}]
        set vbpc [expr {$vbp - $current * [dict get $ohms pmos_tap]}]
        set replica [cell_point $tables $spec pmos_replica $current \
            [expr {$p0 - $vbp}] [expr {$vdd - $p0}]]
        set next [expr {$vbpc + [dict get $replica vgs]}]
        if {abs($next - $p0) < 1e-6} {
            break
        }
        set p0 [expr {0.5 * ($p0 + $next)}]
    }
    set p0 $next

    # CMFB reference and vbnc tap
    set current [dict get $spec bias nmos_replica current]
    set source [expr {$current * [dict get $ohms reference]}]
    set n2 [expr {$source + 0.25}]
    for {set step 0} {$step < 60} {incr step} {
        set reference [cell_point $tables $spec bottom $current [expr {$n2 - $source}] $source]
        set vbcm [expr {$source + [dict get $reference vgs]}]
        set vbnc [expr {$vbcm + $current * [dict get $ohms nmos_tap]}]
        set replica [cell_point $tables $spec nmos_replica $current \
            [expr {$vbcm - $n2}] $n2]
        set next [expr {$vbnc - [dict get $replica vgs]}]
        if {abs($next - $n2) < 1e-6} {
            break
        }
        set n2 [expr {0.5 * ($n2 + $next)}]
    }
    return [dict create vbp $vbp vbpc $vbpc p0 $p0 vbcm $vbcm vbnc $vbnc n2 $next]
}

# Node below a cascode whose gate is held: the fold node under the PMOS
# cascode or the source of the NMOS cascode, with the cascode at its own
# VDS to the output and with its body effect
proc gmid::cascode_node {tables spec role current gate output} {
    set vdd [dict get $spec vdd]
    set pmos [expr {[dict get [cell $spec $role] kind] eq "pmos"}]
    set node [expr {$pmos ? $vdd - 0.25 : 0.25}]
    for {set step 0} {$step < 60} {incr step} {
        if {$pmos} {
            set point [cell_point $tables $spec $role $current [expr {$node - $output}] [expr {$vdd - $node}]]
            set next [expr {$gate + [dict get $point vgs]}]
        } else {
            set point [cell_point $tables $spec $role $current [expr {$output - $node}] $node]
            set next [expr {$gate - [dict get $point vgs]}]
        }
        if {abs($next - $node) < 1e-6} {
            break
        }
        set node [expr {0.5 * ($node + $next)}]
    }
    return [list $next $point]
}

# Cascode gates and the nodes below the cascodes. With the bias "biasgen"
# the gates are the taps of biasgen, so the fold node lies one PMOS
# cascode VSG below vbpc and the NMOS cascode source one VGS below vbnc,
# both with their body effect. With the bias "centred" the flow places the
# two nodes so that the source and the cascode of each stack keep equal
# margins over Vdsat at the end of the swing that squeezes them, and the
# gates are what biasgen must deliver.
proc gmid::cascode_bias {tables spec current drop} {
    set vdd [dict get $spec vdd]
    set vcm [dict get $spec vcm]
    switch -- [dict get $spec cascode_bias] {
        biasgen {
            set taps [biasgen $tables $spec]
            set vbpc [dict get $taps vbpc]
            set vbnc [dict get $taps vbnc]
            lassign [cascode_node $tables $spec pcascode $current $vbpc $vcm] fold p3
            lassign [cascode_node $tables $spec ncascode $current $vbnc $vcm] low p4
        }
        centred {
            set high   [expr {$vcm + [dict get $spec swing]}]
            set bottom [expr {$vcm - [dict get $spec swing]}]
            set fold [expr {$vdd - 0.2}]
            set low  [expr {$drop + 0.2}]
            for {set step 0} {$step < 60} {incr step} {
                set p2 [cell_point $tables $spec top [dict get $spec cells top current] \
                    [expr {$vdd - $fold}] 0]
                set p5 [cell_point $tables $spec bottom [dict get $spec cells bottom current] \
                    [expr {$low - $drop}] $drop]
                set q3 [cell_point $tables $spec pcascode $current [expr {$fold - $high}] \
                    [expr {$vdd - $fold}]]
                set q4 [cell_point $tables $spec ncascode $current [expr {$bottom - $low}] $low]
                set spare_p [expr {$vdd - $high - [dict get $p2 vdsat] - [dict get $q3 vdsat]}]
                set spare_n [expr {$bottom - $drop - [dict get $p5 vdsat] - [dict get $q4 vdsat]}]
                set next_fold [expr {$vdd - [dict get $p2 vdsat] - 0.5 * $spare_p}]
                set next_low  [expr {$drop + [dict get $p5 vdsat] + 0.5 * $spare_n}]
                if {abs($next_fold - $fold) < 1e-6 && abs($next_low - $low) < 1e-6} {
                    break
                }
                set fold [expr {0.5 * ($fold + $next_fold)}]
                set low  [expr {0.5 * ($low + $next_low)}]
            }
            set p3 [cell_point $tables $spec pcascode $current [expr {$fold - $vcm}] \
                [expr {$vdd - $fold}]]
            set p4 [cell_point $tables $spec ncascode $current [expr {$vcm - $low}] $low]
            set vbpc [expr {$fold - [dict get $p3 vgs]}]
            set vbnc [expr {$low + [dict get $p4 vgs]}]
        }
        default {
            error "unknown cascode bias [dict get $spec cascode_bias]"
        }
    }
    if {$fold >= $vdd || $low <= $drop} {
        error "the cascode bias leaves no room for the sources"
    }
    return [dict create vbpc $vbpc vbnc $vbnc fold $fold low $low p3 $p3 p4 $p4]
}

proc gmid::gamma_for {tables role spec l vds gmid} {
    if {[dict exists $tables noise_$role]} {
        set table [dict get $tables noise_$role]
        return [gamma_at $table $l [clamp [dict get $table grid_vds] $vds] $gmid]
    }
    return [dict get $spec gamma]
}

# Design keys: tail_units (N), top_units (P), width and length of the
# input pair. The specification carries its corner (at_corner).
proc gmid::evaluate {tables spec design} {
    variable pi
    dict with design {}
    set lvt [dict get $tables lvt]

    set vdd    [dict get $spec vdd]
    set vcm    [dict get $spec vcm]
    set swing  [dict get $spec swing]

    set currents [branch_currents $spec $tail_units $top_units]
    dict with currents {}

    # Bias nodes and operating points at the quiescent output
    set r    [dict get $spec resistor]
    set drop [expr {$cascode * $r}]
    set bias [cascode_bias $tables $spec $cascode $drop]
    set fold [dict get $bias fold]
    set low  [dict get $bias low]
    set p1 [input_point $lvt $spec [expr {$input / $width}] $length $fold]
    set node [dict get $p1 tail]
    set p0 [cell_point $tables $spec tail [dict get $spec cells tail current] $node 0]
    set p2 [cell_point $tables $spec top [dict get $spec cells top current] [expr {$vdd - $fold}] 0]
    set p3 [dict get $bias p3]
    set p4 [dict get $bias p4]
    set p5 [cell_point $tables $spec bottom [dict get $spec cells bottom current] \
        [expr {$low - $drop}] $drop]

    set m0 [device $p0 $tail]
    set m1 [device $p1 $input]
    set m2 [device $p2 $top]
    set m3 [device $p3 $cascode]
    set m4 [device $p4 $cascode]
    set m5 [device $p5 $cascode]
    set gm1 [dict get $m1 gm]
    set g3 [expr {[dict get $m3 gm] + [dict get $m3 gmb]}]

    # Gain across the output swing. The cascode gates are held, so the
    # nodes under the cascodes follow their VGS, which rises steeply once
    # a cascode nears the triode region at its end of the swing.
    set conductances {}
    set margins {}
    set outputs [list [expr {$vcm - $swing}] $vcm [expr {$vcm + $swing}]]
    foreach output $outputs {
        lassign [cascode_node $tables $spec pcascode $cascode [dict get $bias vbpc] $output] upper q3
        lassign [cascode_node $tables $spec ncascode $cascode [dict get $bias vbnc] $output] lower q4
        set q2 [cell_point $tables $spec top [dict get $spec cells top current] [expr {$vdd - $upper}] 0]
        set q5 [cell_point $tables $spec bottom [dict get $spec cells bottom current] \
            [expr {$lower - $drop}] $drop]
        set n2 [device $q2 $top]
        set n3 [device $q3 $cascode]
        set n4 [device $q4 $cascode]
        set n5 [device $q5 $cascode]
        lappend conductances [output_conductance $m1 $n2 $n3 $n4 [degenerated $n5 $r]]
        lappend margins \
            [expr {min($vdd - $upper - [dict get $q2 vdsat], $upper - $output - [dict get $q3 vdsat])}] \
            [expr {min($lower - $drop - [dict get $q5 vdsat], $output - $lower - [dict get $q4 vdsat])}]
    }
    lassign $conductances g_low g_centre g_high
    set kappa [kappa $m1 $m2 $m3]
    set transconductance [expr {$kappa * $gm1}]
    set gains [lmap conductance $conductances {decibel [expr {$transconductance / $conductance}]}]
    set gain_centre [lindex $gains 1]
    set gain_db [decibel [differential_gain $transconductance $g_high $g_low]]

    # Least saturation margin in each stack at the end of the swing that
    # squeezes it
    set stacks [dict create pmos [lindex $margins 4] nmos [lindex $margins 1]]

    # Feedback network at the corner's capacitance
    set unit [dict get $spec unit]
    set miller [expr {$gm1 / $g3}]
    set cin [expr {[dict get $m1 cgg] + [dict get $m1 cgd] * $miller}]
    set cself [expr {[dict get $m3 cdd] + [dict get $m4 cdd]}]
    set beta [beta_integrate $spec $unit $cin]
    set load [load_integrate $spec $unit $beta $cself]
    set network [network $spec $cin $cself [dict get $tables switch]]

    # Loops of both phases, with the fold node's pole
    set fold_cap [expr {[dict get $m1 cdd] + [dict get $m2 cdd] + [dict get $m3 css]}]
    set wp2 [expr {$g3 / $fold_cap}]
    set integrate [loop $network 2 $transconductance $wp2 $g_centre]
    set hold      [loop $network 1 $transconductance $wp2 $g_centre]
    set fu [dict get $integrate fu]
    set gmid1 [dict get $m1 gmid]

    # Settling of every counted phase. When the tail outweighs the top
    # units, the fold node on the slewing side collapses to the tail node
    # at the start of a large phase and lends its charge to the output.
    # Its cascode stays off until the same charge has come back from the
    # top units, so over the two the output slews at the starved rate all
    # the way, and the fold node recovers about as the error reaches zero
    # (settle runs of the netlist at tt, ss_cold and ss_hot). The output
    # still moves at the cascode current then, and the loop takes over
    # within the fold node's time constant. The top units on the slewing
    # side carry a little more than their quiescent current meanwhile.
    set role [expr {[dict exists $tables unit_top] ? "unit_top" : "pmos"}]
    set table [dict get $tables $role]
    set l [dict get $spec cells top l]
    set vgs [dict get $p2 vgs]
    set stretched [expr {$top * [density_at_vgs $table $l [expr {$vdd - $node}] 0 $vgs]
        / [density_at_vgs $table $l [expr {$vdd - $fold}] 0 $vgs]}]
    set recovery [recovery $currents $fold_cap $fold $node $load $wp2]
    set settling [settling $spec $network $beta $load [dict get $integrate tau] \
        $currents $recovery [expr {[llength $recovery] ? $stretched : ""}]]

    # The same with the tail at the top of its trimmed error
    set high [tail_high $currents [dict get $spec tail_error]]
    set settle_tail Inf
    if {[dict get $high cascode] > 0} {
        set recovery [recovery $high $fold_cap $fold $node $load $wp2]
        set settle_tail [dict get [settling $spec $network $beta $load \
            [dict get $integrate tau] $high $recovery \
            [expr {[llength $recovery] ? $stretched : ""}]] worst]
    }

    # Noise at the noise corner's capacitance and resistance
    set unit_low [dict get $spec unit_noise]
    set beta2_low [beta_integrate $spec $unit_low $cin]
    set beta1_low [beta_hold $spec $unit_low $cin]
    set load2_low [load_integrate $spec $unit_low $beta2_low $cself]
    set load1_low [load_hold $spec $unit_low $beta1_low $cself]
    set gamma1 [gamma_for $tables lvt $spec $length [dict get $p1 vds] $gmid1]
    set gamma2 [gamma_for $tables pmos $spec [dict get $p2 l] [dict get $p2 vds] [dict get $p2 gmid]]
    set gamma5 [degenerated_gamma \
        [gamma_for $tables nmos $spec [dict get $p5 l] [dict get $p5 vds] [dict get $p5 gmid]] \
        $m5 [dict get $spec resistor_noise]]
    set alpha [noise_factor $m1 $gamma1 $m2 $gamma2 $m5 $gamma5]
    set noise [noise_parts $spec $alpha $beta2_low $load2_low $beta1_low $load1_low $unit_low]

    # Input common-mode room, tail at its own VDS, at the cold corner
    set room [expr {$node - [dict get $p0 vdsat]}]
    set room_cold ""
    if {[dict exists $tables cold]} {
        set cold [dict get $tables cold]
        set local [at_corner $spec [dict get $spec cold]]
        set c1 [input_point [dict get $cold lvt] $local [dict get $p1 jd] $length $fold]
        set c0 [cell_point $cold $local tail [dict get $spec cells tail current] \
            [dict get $c1 tail] 0]
        set room_cold [expr {[dict get $c1 tail] - [dict get $c0 vdsat]}]
    }

    set result [dict create \
        design $design currents $currents corner [dict get $spec at] \
        beta $beta beta_hold [beta_hold $spec $unit $cin] \
        cin $cin cself $cself load $load kappa $kappa network $network \
        fu $fu fu_hold [dict get $hold fu] fu_required [required_fu $spec $beta $gmid1] \
        tau [dict get $integrate tau] tau_hold [dict get $hold tau] \
        fp2 [expr {$wp2 / (2.0 * $pi)}] phase_margin [dict get $integrate pm] \
        phase_margin_hold [dict get $hold pm] \
        settle [dict get $settling worst] phases [dict get $settling phases] \
        settle_tail $settle_tail \
        slew [dict get $settling rate] starved [expr {$tail > $top}] \
        gain_db $gain_db gain_centre $gain_centre gains $gains \
        loop_gain_db [expr {$gain_db + [decibel $beta]}] \
        stacks $stacks \
        alpha $alpha gammas [list $gamma1 $gamma2 $gamma5] noise $noise \
        beta_low $beta2_low load_low $load2_low \
        itail $tail i1 $input total $total \
        room $room room_cold $room_cold tail_node $node \
        fold_node $fold bottom_node $low drop $drop \
        bias [gate_voltages $spec $p0 $p2 $p5 $bias $drop] \
        devices [dict create m0 $m0 m1 $m1 m2 $m2 m3 $m3 m4 $m4 m5 $m5]]
    dict set result checks [checks $spec $result]
    return $result
}

proc gmid::gate_voltages {spec p0 p2 p5 bias drop} {
    return [dict create \
        tail           [dict get $p0 vgs] \
        top_source     [expr {[dict get $spec vdd] - [dict get $p2 vgs]}] \
        pmos_cascode   [dict get $bias vbpc] \
        nmos_cascode   [dict get $bias vbnc] \
        bottom_source  [expr {$drop + [dict get $p5 vgs]}]]
}

proc gmid::checks {spec result} {
    set room [dict get $result room_cold]
    if {$room eq ""} {
        set room [dict get $result room]
    }
    set stack [tcl::mathfunc::min {*}[dict values [dict get $result stacks]]]
    set pole_ratio [expr {[dict get $result fp2] / [dict get $result fu]}]
    set floor [expr {[dict get $spec fu_min] * [dict get $spec fu_error]}]

    # name            value                                 limit                          sense
    set rows [list \
        settle        [dict get $result settle]             [dict get $spec settle_time]   max \
        settle_tail   [dict get $result settle_tail]        [dict get $spec settle_time]   max \
        ugf           [dict get $result fu]                 $floor                         min \
        pole_ratio    $pole_ratio                           [dict get $spec pole_ratio]    min \
        phase_margin  [dict get $result phase_margin]       [dict get $spec pm_min]        min \
        gain_db       [dict get $result gain_db]            [dict get $spec gain_min_db]   min \
        swing         $stack                                [dict get $spec stack_margin]  min \
        input_room    $room                                 [dict get $spec cm_margin]     min \
        noise         [dict get $result noise total]        [dict get $spec noise_max]     max \
        current       [dict get $result total]              [dict get $spec current_max]   max]
    set checks {}
    foreach {name value limit sense} $rows {
        if {$sense eq "max"} {
            set pass [expr {$value <= $limit * (1.0 + 1e-9)}]
        } else {
            set pass [expr {$value >= $limit * (1.0 - 1e-9)}]
        }
        lappend checks [list $name $value $limit $sense $pass]
    }
    return $checks
}

proc gmid::failures {result} {
    set names {}
    foreach check [dict get $result checks] {
        if {![lindex $check 4]} {
            lappend names [lindex $check 0]
        }
    }
    return $names
}

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

# Designs rank by the number of failed checks, then by the summed
# relative excess over the failed limits, then by OTA current, tail
# current and noise.
proc gmid::rank {result} {
    set count 0
    set excess 0.0
    foreach check [dict get $result checks] {
        lassign $check name value limit sense pass
        if {!$pass} {
            incr count
            set excess [expr {$excess + abs($value - $limit) / abs($limit)}]
        }
    }
    return [list $count $excess [dict get $result total] [dict get $result itail] \
        [dict get $result noise total]]
}

proc gmid::better {rank other} {
    foreach mine $rank theirs $other {
        if {$mine < $theirs} {
            return 1
        }
        if {$mine > $theirs} {
            return 0
        }
    }
    return 0
}

# Tail units come in pairs, so that the cascode current is a whole number
# of bottom units. Every side keeps at least one bottom unit.
proc gmid::search {tables spec} {
    set best ""
    set count 0
    set skipped 0
    lassign [dict get $spec tail_units] first last
    for {set n $first} {$n <= $last} {incr n 2} {
        for {set p [expr {$n / 2 + 1}]} {$p <= [dict get $spec top_units_max]} {incr p} {
            foreach width [dict get $spec input_widths] {
                foreach length [dict get $spec input_lengths] {
                    set design [dict create tail_units $n top_units $p \
                        width $width length $length]
                    if {[catch {evaluate $tables $spec $design} result]} {
                        incr skipped
                        continue
                    }
                    incr count
                    set rank [rank $result]
                    if {$best eq "" || [better $rank $best_rank]} {
                        set best $result
                        set best_rank $rank
                    }
                }
            }
        }
    }
    if {$best eq ""} {
        error "no design point could be evaluated"
    }
    return [dict create best $best count $count skipped $skipped]
}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

# Unit counts and input pair of an OTA netlist, found by device and
# geometry: every tail unit, the top and bottom units of both sides, and
# the first input device.
proc gmid::netlist_design {spec file} {
    set text [read_text $file "netlist"]
    set counts [dict create tail 0 top 0 bottom 0]
    set width ""
    foreach line [split $text \n] {
        if {![regexp {^\s*x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\S+)\s+(.*)$} $line - device rest]} {
            continue
        }
        set size [dict create nf 1]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
            dict set size $key $value
        }
        if {![dict exists $size w] || ![dict exists $size l]} {
            continue
        }
        if {$device eq [model lvt] && $width eq ""} {
            set width [dict get $size w]
            set length [dict get $size l]
            continue
        }
        dict for {role count} $counts {
            set cell [dict get $spec cells $role]
            if {$device eq [model [dict get $cell kind]]
                    && abs([dict get $size w] - [dict get $cell w]) < 1e-6
                    && abs([dict get $size l] - [dict get $cell l]) < 1e-6} {
                dict incr counts $role
            }
        }
    }
    if {$width eq "" || [dict get $counts tail] == 0 || [dict get $counts top] % 2} {
        error "netlist $file holds no OTA of the specification's units"
    }
    set design [dict create tail_units [dict get $counts tail] \
        top_units [expr {[dict get $counts top] / 2}] width $width length $length]
    set currents [branch_currents $spec [dict get $design tail_units] [dict get $design top_units]]
    if {[dict get $currents bottom_units] * 2 != [dict get $counts bottom]} {
        error "netlist $file holds [dict get $counts bottom] bottom units, the\
            currents need [expr {2 * [dict get $currents bottom_units]}]"
    }
    return $design
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc gmid::report {spec result {extra {}}} {
    variable models
    set lines {}
    set devices  [dict get $result devices]
    set currents [dict get $result currents]
    set design   [dict get $result design]
    set noise    [dict get $result noise]

    lappend lines [format "OTA sizing at %s (%s, %.2f V, %g C), MIM unit %.1f fF, noise at %s" \
        [dict get $spec at] [dict get $spec process] [dict get $spec vdd] \
        [dict get $spec celsius] [expr {[dict get $spec unit] * 1e15}] [dict get $spec noise_at]]
    lappend lines [format "Units: N = %d tail, P = %d top per side, %d bottom per side" \
        [dict get $design tail_units] [dict get $design top_units] \
        [dict get $currents bottom_units]]
    lappend lines ""

    lappend lines "Devices, one line per instance geometry (count per side, the tail in total)"
    lappend lines [format "  %-14s %-4s %-14s %5s %7s %6s %3s %8s %6s %6s %6s" \
        group name device count "W (um)" "L (um)" nf "ID (uA)" gm/ID Vdsat VGS]
    # key  role      group
    foreach {key role group} {
        m1  input     "input pair"
        m0  tail      "tail"
        m2  top       "top source"
        m3  pcascode  "PMOS cascode"
        m4  ncascode  "NMOS cascode"
        m5  bottom    "bottom source"
    } {
        set item [dict get $devices $key]
        if {$role eq "input"} {
            set kind lvt
            set width [dict get $design width]
            set fingers [expr {round($width / [dict get $spec input_finger])}]
        } else {
            set kind    [dict get $spec cells $role kind]
            set width   [dict get $spec cells $role w]
            set fingers [dict get $spec cells $role nf]
        }
        set count [expr {round([dict get $item w] / $width)}]
        lappend lines [format "  %-14s %-4s %-14s %5d %7.2f %6.2f %3d %8.3f %6.2f %6.3f %6.3f" \
            $group [string toupper $key] [dict get $models $kind] $count $width \
            [dict get $item l] $fingers [expr {[dict get $item id] / $count * 1e6}] \
            [dict get $item gmid] [dict get $item vdsat] [dict get $item vgs]]
    }
    set degeneration [dict get $spec resistors degeneration]
    lappend lines [format "  %-14s %-4s %-14s %5d %7.2f %6.2f      %.2f kohm in series, %.2f for noise, %.0f mV" \
        degeneration R5 res_high_po [dict get $degeneration count] [dict get $spec poly w] \
        [dict get $degeneration l] [expr {[dict get $spec resistor] * 1e-3}] \
        [expr {[dict get $spec resistor_noise] * 1e-3}] [expr {[dict get $result drop] * 1e3}]]
    lappend lines ""

    if {[catch {continuous_tail $spec $result} continuous]} {
        set continuous "none, $continuous"
    } else {
        set continuous [format "%.2f uA" [expr {$continuous * 1e6}]]
    }
    set fu [dict get $result fu]
    set fp2 [dict get $result fp2]
    lassign [dict get $result gains] gain_low gain_mid gain_high
    set ron [dict get $result network ron]
    set slewing [expr {[dict get $result starved] ? "starved, twice the cascode current" : "the tail"}]
    lappend lines "Figures at [dict get $spec at]"
    foreach {label value} [list \
        "beta2, integrating"      [format %.4f [dict get $result beta]] \
        "beta1, holding"          [format %.4f [dict get $result beta_hold]] \
        "Cin"                     [format "%.1f fF" [expr {[dict get $result cin] * 1e15}]] \
        "CLtot"                   [format "%.3f pF" [expr {[dict get $result load] * 1e12}]] \
        "switch on-resistance"    [format "%.2f kohm" [expr {$ron * 1e-3}]] \
        "kappa"                   [format %.3f [dict get $result kappa]] \
        "UGF, ph2"                [format "%.2f MHz" [expr {$fu * 1e-6}]] \
        "UGF, ph1"                [format "%.2f MHz" [expr {[dict get $result fu_hold] * 1e-6}]] \
        "closed-loop tau, ph2"    [format "%.1f ns" [expr {[dict get $result tau] * 1e9}]] \
        "non-dominant pole"       [format "%.1f MHz (%.1f x UGF)" [expr {$fp2 * 1e-6}] [expr {$fp2 / $fu}]] \
        "phase margin, ph2"       [format "%.1f deg" [dict get $result phase_margin]] \
        "slew rate"               [format "%.2f V/us (%s)" [expr {[dict get $result slew] * 1e-6}] $slewing] \
        "settling"                [format "%.1f ns (%s)" [expr {[dict get $result settle] * 1e9}] \
                                      [join [lmap phase [dict get $result phases] {format %.0f [expr {[lindex $phase 2] * 1e9}]}] ", "]] \
        "settling, tail high"     [format "%.1f ns (tail %.0f %% high)" [expr {[dict get $result settle_tail] * 1e9}] \
                                      [expr {[dict get $spec tail_error] * 100}]] \
        "OTA gain, swing ends"    [format "%.1f dB differential (a side low %.1f, centre %.1f, high %.1f)" [dict get $result gain_db] $gain_low $gain_mid $gain_high] \
        "DC loop gain"            [format "%.1f dB" [dict get $result loop_gain_db]] \
        "fold, bottom node"       [format "%.3f V, %.3f V" [dict get $result fold_node] [dict get $result bottom_node]] \
        "tail node"               [format "%.3f V" [dict get $result tail_node]] \
        "tail current"            [format "%.2f uA" [expr {[dict get $result itail] * 1e6}]] \
        "continuous tail"         $continuous \
        "OTA current"             [format "%.2f uA" [expr {[dict get $result total] * 1e6}]]] {
        lappend lines [format "  %-24s %s" $label $value]
    }
    lappend lines ""

    lassign [dict get $result gammas] gamma1 gamma2 gamma5
    lappend lines "Noise at [dict get $spec noise_at] (uV rms)"
    lappend lines [format "  %-24s %.2f (gamma M1 %.2f, M2 %.2f, M5 %.2f degenerated)" \
        alpha [dict get $result alpha] $gamma1 $gamma2 $gamma5]
    foreach {label key} {
        "OTA, ph1"            ph1
        "OTA, ph2 state"      ph2
        "kT/C"                switched
        "thermal total"       thermal
        "flicker allowance"   flicker
        "total"               total
    } {
        lappend lines [format "  %-24s %6.1f" $label [expr {[dict get $noise $key] * 1e6}]]
    }
    lappend lines ""

    lappend lines "Gate voltages at the operating point (V)"
    set corners [list [dict get $result bias]]
    set header [format "  %-16s %9s" bias [dict get $spec at]]
    dict for {name other} $extra {
        lappend corners [dict get $other bias]
        append header [format " %9s" $name]
    }
    lappend lines $header
    foreach {key label} {
        tail tail top_source "top source" pmos_cascode "PMOS cascode"
        nmos_cascode "NMOS cascode" bottom_source "bottom source"
    } {
        set line [format "  %-16s" $label]
        foreach bias $corners {
            append line [format " %9.3f" [dict get $bias $key]]
        }
        lappend lines $line
    }
    lappend lines ""

    lappend lines "Checks (input room at [dict get $spec cold], noise at [dict get $spec noise_at])"
    lappend lines [format "  %-14s %14s %11s  %s" check value limit result]
    # name          scale  unit
    set units {
        settle        {1e9   ns}
        settle_tail   {1e9   ns}
        ugf           {1e-6  MHz}
        pole_ratio    {1     x}
        phase_margin  {1     deg}
        gain_db       {1     dB}
        swing         {1e3   mV}
        input_room    {1e3   mV}
        noise         {1e6   uV}
        current       {1e6   uA}
    }
    foreach check [dict get $result checks] {
        lassign $check name value limit sense pass
        lassign [dict get $units $name] scale unit
        set bound [expr {$sense eq "max" ? "<=" : ">="}]
        lappend lines [format "  %-14s %10.3f %-3s %2s %8.3f  %s" $name \
            [expr {$value * $scale}] $unit $bound [expr {$limit * $scale}] \
            [expr {$pass ? "pass" : "FAIL"}]]
    }
    return [join $lines \n]
}

# Figures of one design at several corners, a column each
proc gmid::figure_table {results} {
    set lines {}
    set header [format "  %-28s" figure]
    dict for {name result} $results {
        append header [format " %9s" $name]
    }
    lappend lines $header
    # label                         key                   scale
    foreach {label key scale} {
        "OTA current (uA)"           total                 1e6
        "OTA gain, swing ends (dB)"  gain_db               1
        "OTA gain, centre (dB)"      gain_centre           1
        "Loop UGF, ph2 (MHz)"        fu                    1e-6
        "Loop UGF, ph1 (MHz)"        fu_hold               1e-6
        "Phase margin, ph2 (deg)"    phase_margin          1
        "Settling (ns)"              settle                1e9
        "Settling, tail high (ns)"   settle_tail           1e9
        "Noise (uV rms)"             {noise total}         1e6
    } {
        set line [format "  %-28s" $label]
        dict for {name result} $results {
            append line [format " %9.2f" [expr {[dict get $result {*}$key] * $scale}]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}
