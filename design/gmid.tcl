# ----------------------------------------------------------------------
# gmid.tcl  gm/ID tables and folded-cascode OTA sizing arithmetic
# ----------------------------------------------------------------------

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
# Mirrored currents are built from repeated units of one geometry per
# kind, because the kit's model bins make a wider or multi-finger device
# track the bias diode badly across corners. Cascodes have no unit current.
#
# The bottom units of a side share one res_high_po_0p35 resistor to vss
# (l = 9 um). Its value at 85 C at high and low R comes from the kit's
# model: the high value sets the headroom and the gain, the low one the
# noise.
proc gmid::default_spec {} {
    return [dict create \
        corner          ss \
        celsius         85 \
        clock           1e6 \
        units           {c1 20 c2 27 c3 10} \
        unit_high       64e-15 \
        unit_low        47e-15 \
        cpar            30e-15 \
        cload           1e-12 \
        ccmfb_c         100e-15 \
        ccmfb_s         25e-15 \
        cwire           50e-15 \
        settle_time     330e-9 \
        settle_ratio    3000 \
        vod_step        0.47 \
        fu_min          4.8e6 \
        pole_ratio      4 \
        pm_min          60 \
        gain_min_db     60 \
        vdd             1.62 \
        vcm             0.81 \
        swing           0.4 \
        vds_source      0.2 \
        stack_margin    0 \
        cm_margin       0.04 \
        noise_max       240e-6 \
        flicker         50e-6 \
        current_max     20e-6 \
        gamma           0.7 \
        degeneration    {w 0.35 l 9 high 11.26e3 low 9.03e3} \
        cells {
            tail      {kind nmos  w 6   l 8    nf 1  current 2e-6}
            top       {kind pmos  w 10  l 4    nf 1  current 2e-6}
            bottom    {kind nmos  w 2   l 4    nf 1  current 1e-6}
            pcascode  {kind pmos  w 10  l 0.5  nf 2  current {}}
            ncascode  {kind nmos  w 4   l 0.5  nf 1  current {}}
        } \
        input_widths    {12 18 24 30 36} \
        input_lengths   {0.25 0.5 1} \
        input_finger    6 \
        tail_units_max  10 \
        top_units_max   10 \
    ]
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

proc gmid::external_load {spec} {
    return [expr {[dict get $spec cload] + [dict get $spec ccmfb_c]
        + [dict get $spec ccmfb_s] + [dict get $spec cwire]}]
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
    return [expr {[external_load $spec] + (1.0 - $beta) * $feedback + $cself}]
}

proc gmid::load_hold {spec unit beta cself} {
    set c [capacitors $spec $unit]
    return [expr {[external_load $spec] + (1.0 - $beta) * [dict get $c c2] + $cself}]
}

# ----------------------------------------------------------------------
# Settling, loop and noise
# ----------------------------------------------------------------------

proc gmid::slew_ratio {vod beta gmid} {
    set x [expr {$vod * $beta * $gmid / 2.0}]
    return [expr {$x < 1.0 ? 1.0 : $x}]
}

# Slewing plus linear settling in units of tau ("OTA for SC Circuits",
# section 13).
proc gmid::settle_count {x ratio} {
    return [expr {$x - 1.0 + log($x * $ratio)}]
}

proc gmid::required_fu {spec beta gmid} {
    variable pi
    set x [slew_ratio [dict get $spec vod_step] $beta $gmid]
    set count [settle_count $x [dict get $spec settle_ratio]]
    set fu [expr {$count / (2.0 * $pi * [dict get $spec settle_time])}]
    return [expr {max($fu, [dict get $spec fu_min])}]
}

# Crossover of a one-pole loop with a second pole, and its phase margin.
proc gmid::crossover {wu wp2} {
    if {$wp2 == Inf} {
        return $wu
    }
    set a [expr {1.0 / ($wp2 * $wp2)}]
    return [expr {sqrt((sqrt(1.0 + 4.0 * $a * $wu * $wu) - 1.0) / (2.0 * $a))}]
}

proc gmid::phase_margin {wu wp2} {
    variable pi
    set wc [crossover $wu $wp2]
    return [expr {90.0 - atan($wc / $wp2) * 180.0 / $pi}]
}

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
# section 14).
proc gmid::output_conductance {m1 m2 m3 m4 m5} {
    set fold [expr {[dict get $m1 gds] + [dict get $m2 gds]}]
    set g3 [expr {[dict get $m3 gm] + [dict get $m3 gmb]}]
    set g4 [expr {[dict get $m4 gm] + [dict get $m4 gmb]}]
    set gds5 [dict get $m5 gds]
    set upper [expr {[dict get $m3 gds] * $fold / ($fold + $g3)}]
    set lower [expr {[dict get $m4 gds] * $gds5 / ($gds5 + $g4)}]
    return [expr {$upper + $lower}]
}

# Noise factor of "OTA for SC Circuits", section 14, with a gamma for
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
    set kt     [expr {$boltzmann * ([dict get $spec celsius] + 273.15)}]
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
    set unit [dict get $spec unit_high]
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

# Branch currents of N tail units and P top units per side. The top units
# must carry the whole tail, so the cascode branch on the slewing side
# keeps a current of at least zero. The bottom units carry the rest of the
# top current, and their count must come out whole.
proc gmid::branch_currents {spec tail_units top_units} {
    foreach {name count} [list N $tail_units P $top_units] {
        if {![string is entier -strict $count] || $count < 1} {
            error "unit count $name = '$count' is not a positive whole number"
        }
    }
    set tail [expr {$tail_units * [dict get $spec cells tail current]}]
    set top  [expr {$top_units * [dict get $spec cells top current]}]
    if {$top < $tail * (1.0 - 1e-9)} {
        error "P = $top_units top units per side carry less than the\
            N = $tail_units tail units, so the slewing side would starve"
    }
    set cascode [expr {$top - $tail / 2.0}]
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

# Operating point of one cell instance
proc gmid::cell_point {tables spec role current vds vsb} {
    set cell [dict get $spec cells $role]
    set table [dict get $tables [dict get $cell kind]]
    return [lookup $table density [expr {$current / [dict get $cell w]}] \
        [dict get $cell l] [clamp [dict get $table grid_vds] $vds] $vsb]
}

proc gmid::gamma_for {tables role spec l vds gmid} {
    if {[dict exists $tables noise_$role]} {
        set table [dict get $tables noise_$role]
        return [gamma_at $table $l [clamp [dict get $table grid_vds] $vds] $gmid]
    }
    return [dict get $spec gamma]
}

# Design keys: tail_units (N), top_units (P), width and length of the
# input pair.
proc gmid::evaluate {tables spec design} {
    variable pi
    dict with design {}
    set lvt [dict get $tables lvt]

    set vdd    [dict get $spec vdd]
    set vcm    [dict get $spec vcm]
    set swing  [dict get $spec swing]
    set source [dict get $spec vds_source]
    set fold   [expr {$vdd - $source}]

    set currents [branch_currents $spec $tail_units $top_units]
    dict with currents {}

    # Operating points at the quiescent output
    set p1 [input_point $lvt $spec [expr {$input / $width}] $length $fold]
    set node [dict get $p1 tail]
    set p0 [cell_point $tables $spec tail [dict get $spec cells tail current] $node 0]
    set p2 [cell_point $tables $spec top [dict get $spec cells top current] $source 0]
    set p3 [cell_point $tables $spec pcascode $cascode [expr {$fold - $vcm}] $source]
    set r_high [dict get $spec degeneration high]
    set r_low  [dict get $spec degeneration low]
    set drop   [expr {$cascode * $r_high}]
    set p4 [cell_point $tables $spec ncascode $cascode [expr {$vcm - $source - $drop}] \
        [expr {$source + $drop}]]
    set p5 [cell_point $tables $spec bottom [dict get $spec cells bottom current] $source 0]

    set m0 [device $p0 $tail]
    set m1 [device $p1 $input]
    set m2 [device $p2 $top]
    set m3 [device $p3 $cascode]
    set m4 [device $p4 $cascode]
    set m5 [device $p5 $cascode]
    # Feedback and load at high capacitance
    set unit_high [dict get $spec unit_high]
    set kappa [kappa $m1 $m2 $m3]
    set miller [expr {[dict get $m1 gm] / ([dict get $m3 gm] + [dict get $m3 gmb])}]
    set cin [expr {[dict get $m1 cgg] + [dict get $m1 cgd] * $miller}]
    set cself [expr {[dict get $m3 cdd] + [dict get $m4 cdd]}]
    set beta [beta_integrate $spec $unit_high $cin]
    set load [load_integrate $spec $unit_high $beta $cself]

    # Loop dynamics
    set gmid1 [dict get $m1 gmid]
    set wu [expr {$beta * $kappa * [dict get $m1 gm] / $load}]
    set fold_cap [expr {[dict get $m1 cdd] + [dict get $m2 cdd] + [dict get $m3 css]}]
    set wp2 [expr {([dict get $m3 gm] + [dict get $m3 gmb]) / $fold_cap}]
    set margin [phase_margin $wu $wp2]
    set x [slew_ratio [dict get $spec vod_step] $beta $gmid1]
    set settle [expr {[settle_count $x [dict get $spec settle_ratio]] / $wu}]

    # Gain across the output swing, cascodes at their own VDS
    set gains {}
    set vdsat3 {}
    set vdsat4 {}
    set outputs [list [expr {$vcm - $swing}] $vcm [expr {$vcm + $swing}]]
    foreach output $outputs {
        set q3 [cell_point $tables $spec pcascode $cascode [expr {$fold - $output}] $source]
        set q4 [cell_point $tables $spec ncascode $cascode \
            [expr {$output - $source - $drop}] [expr {$source + $drop}]]
        set n3 [device $q3 $cascode]
        set n4 [device $q4 $cascode]
        set conductance [output_conductance $m1 $m2 $n3 $n4 [degenerated $m5 $r_high]]
        lappend gains [decibel [expr {[kappa $m1 $m2 $n3] * [dict get $m1 gm] / $conductance}]]
        lappend vdsat3 [dict get $q3 vdsat]
        lappend vdsat4 [dict get $q4 vdsat]
    }
    set gain_db [tcl::mathfunc::min {*}$gains]

    # Room left in each stack at its squeezed end of the swing, as in
    # "OTA for SC Circuits", section 15
    set stacks [dict create \
        pmos [expr {$vdd - [lindex $outputs end] - [dict get $p2 vdsat] - [lindex $vdsat3 end]}] \
        nmos [expr {[lindex $outputs 0] - $drop - [dict get $p5 vdsat] - [lindex $vdsat4 0]}]]

    # Noise at low capacitance with the same devices
    set unit_low [dict get $spec unit_low]
    set beta2_low [beta_integrate $spec $unit_low $cin]
    set beta1_low [beta_hold $spec $unit_low $cin]
    set load2_low [load_integrate $spec $unit_low $beta2_low $cself]
    set load1_low [load_hold $spec $unit_low $beta1_low $cself]
    set gamma1 [gamma_for $tables lvt $spec $length [dict get $p1 vds] $gmid1]
    set gamma2 [gamma_for $tables pmos $spec [dict get $p2 l] $source [dict get $p2 gmid]]
    set gamma5 [degenerated_gamma \
        [gamma_for $tables nmos $spec [dict get $p5 l] $source [dict get $p5 gmid]] \
        $m5 $r_low]
    set alpha [noise_factor $m1 $gamma1 $m2 $gamma2 $m5 $gamma5]
    set noise [noise_parts $spec $alpha $beta2_low $load2_low $beta1_low $load1_low $unit_low]

    # Input common-mode room, tail at its own VDS
    set room [expr {$node - [dict get $p0 vdsat]}]
    set room_cold ""
    if {[dict exists $tables cold_lvt] && [dict exists $tables cold_nmos]} {
        set cold [dict merge $tables [dict create \
            lvt [dict get $tables cold_lvt] nmos [dict get $tables cold_nmos]]]
        set c1 [input_point [dict get $cold lvt] $spec [dict get $p1 jd] $length $fold]
        set c0 [cell_point $cold $spec tail [dict get $spec cells tail current] \
            [dict get $c1 tail] 0]
        set room_cold [expr {[dict get $c1 tail] - [dict get $c0 vdsat]}]
    }

    set result [dict create \
        design $design currents $currents \
        beta $beta beta_hold [beta_hold $spec $unit_high $cin] \
        cin $cin cself $cself load $load kappa $kappa \
        fu [expr {$wu / (2.0 * $pi)}] fu_required [required_fu $spec $beta $gmid1] \
        fp2 [expr {$wp2 / (2.0 * $pi)}] phase_margin $margin \
        x $x settle $settle slew [expr {$tail / $load}] \
        gain_db $gain_db gains $gains loop_gain_db [expr {$gain_db + [decibel $beta]}] \
        stacks $stacks \
        alpha $alpha gammas [list $gamma1 $gamma2 $gamma5] noise $noise \
        beta_low $beta2_low load_low $load2_low \
        itail $tail i1 $input total $total \
        room $room room_cold $room_cold tail_node $node \
        drop $drop \
        bias [gate_voltages $spec $p0 $p2 $p3 $p4 $p5 $drop] \
        devices [dict create m0 $m0 m1 $m1 m2 $m2 m3 $m3 m4 $m4 m5 $m5]]
    dict set result checks [checks $spec $result]
    return $result
}

proc gmid::gate_voltages {spec p0 p2 p3 p4 p5 drop} {
    set vdd    [dict get $spec vdd]
    set source [dict get $spec vds_source]
    return [dict create \
        tail           [dict get $p0 vgs] \
        top_source     [expr {$vdd - [dict get $p2 vgs]}] \
        pmos_cascode   [expr {$vdd - $source - [dict get $p3 vgs]}] \
        nmos_cascode   [expr {$drop + $source + [dict get $p4 vgs]}] \
        bottom_source  [expr {$drop + [dict get $p5 vgs]}]]
}

proc gmid::checks {spec result} {
    set room [dict get $result room_cold]
    if {$room eq ""} {
        set room [dict get $result room]
    }
    set stack [tcl::mathfunc::min {*}[dict values [dict get $result stacks]]]
    set pole_ratio [expr {[dict get $result fp2] / [dict get $result fu]}]

    # name            value                                 limit                          sense
    set rows [list \
        settle        [dict get $result settle]             [dict get $spec settle_time]   max \
        ugf           [dict get $result fu]                 [dict get $result fu_required] min \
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
# relative excess over the failed limits, then by tail current, OTA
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
    return [list $count $excess [dict get $result itail] [dict get $result total] \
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

proc gmid::search {tables spec} {
    set best ""
    set count 0
    set skipped 0
    for {set n 1} {$n <= [dict get $spec tail_units_max]} {incr n} {
        for {set p $n} {$p <= [dict get $spec top_units_max]} {incr p} {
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

# Gate voltages of a sized design at another corner, same currents.
proc gmid::bias_at {tables spec result} {
    set vcm    [dict get $spec vcm]
    set source [dict get $spec vds_source]
    set fold   [expr {[dict get $spec vdd] - $source}]
    set currents [dict get $result currents]
    set density [expr {[dict get $result i1] / [dict get $result design width]}]
    set p1 [input_point [dict get $tables lvt] $spec $density \
        [dict get $result design length] $fold]
    set p0 [cell_point $tables $spec tail [dict get $spec cells tail current] \
        [dict get $p1 tail] 0]
    set p2 [cell_point $tables $spec top [dict get $spec cells top current] $source 0]
    set p3 [cell_point $tables $spec pcascode [dict get $currents cascode] \
        [expr {$fold - $vcm}] $source]
    set drop [dict get $result drop]
    set p4 [cell_point $tables $spec ncascode [dict get $currents cascode] \
        [expr {$vcm - $source - $drop}] [expr {$source + $drop}]]
    set p5 [cell_point $tables $spec bottom [dict get $spec cells bottom current] $source 0]
    return [gate_voltages $spec $p0 $p2 $p3 $p4 $p5 $drop]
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

    set sizing "[dict get $spec corner] [dict get $spec celsius] C"
    lappend lines [format "OTA sizing at %s, vdd %.2f V, MIM unit %.0f fF" \
        $sizing [dict get $spec vdd] [expr {[dict get $spec unit_high] * 1e15}]]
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
    set degeneration [dict get $spec degeneration]
    lappend lines [format "  %-14s %-4s %-14s %5d %7.2f %6.2f      %.2f kohm at high R, %.2f at low R, %.0f mV" \
        degeneration R5 res_high_po 1 [dict get $degeneration w] [dict get $degeneration l] [expr {[dict get $degeneration high] * 1e-3}] \
        [expr {[dict get $degeneration low] * 1e-3}] [expr {[dict get $result drop] * 1e3}]]
    lappend lines ""

    if {[catch {continuous_tail $spec $result} continuous]} {
        set continuous "none, $continuous"
    } else {
        set continuous [format "%.2f uA" [expr {$continuous * 1e6}]]
    }
    set fu [dict get $result fu]
    set fp2 [dict get $result fp2]
    lassign [dict get $result gains] gain_low gain_mid gain_high
    lappend lines "Figures at high capacitance"
    foreach {label value} [list \
        "beta2, integrating"      [format %.4f [dict get $result beta]] \
        "beta1, holding"          [format %.4f [dict get $result beta_hold]] \
        "Cin"                     [format "%.1f fF" [expr {[dict get $result cin] * 1e15}]] \
        "CLtot"                   [format "%.3f pF" [expr {[dict get $result load] * 1e12}]] \
        "kappa"                   [format %.3f [dict get $result kappa]] \
        "UGF"                     [format "%.2f MHz" [expr {$fu * 1e-6}]] \
        "non-dominant pole"       [format "%.1f MHz (%.1f x UGF)" [expr {$fp2 * 1e-6}] [expr {$fp2 / $fu}]] \
        "phase margin"            [format "%.1f deg" [dict get $result phase_margin]] \
        "slew rate"               [format "%.2f V/us" [expr {[dict get $result slew] * 1e-6}]] \
        "slewing ratio X"         [format %.2f [dict get $result x]] \
        "settling"                [format "%.1f ns" [expr {[dict get $result settle] * 1e9}]] \
        "OTA gain, swing ends"    [format "%.1f dB (low %.1f, centre %.1f, high %.1f)" [dict get $result gain_db] $gain_low $gain_mid $gain_high] \
        "DC loop gain"            [format "%.1f dB" [dict get $result loop_gain_db]] \
        "tail node"               [format "%.3f V" [dict get $result tail_node]] \
        "tail current"            [format "%.2f uA" [expr {[dict get $result itail] * 1e6}]] \
        "continuous tail"         $continuous \
        "OTA current"             [format "%.2f uA" [expr {[dict get $result total] * 1e6}]]] {
        lappend lines [format "  %-24s %s" $label $value]
    }
    lappend lines ""

    lassign [dict get $result gammas] gamma1 gamma2 gamma5
    lappend lines "Noise at [dict get $spec celsius] C and low capacitance (uV rms)"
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
    set header [format "  %-16s %9s" bias $sizing]
    dict for {name bias} $extra {
        lappend corners $bias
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

    lappend lines "Checks (input room at -40 C, noise at low capacitance)"
    lappend lines [format "  %-14s %14s %11s  %s" check value limit result]
    # name          scale  unit
    set units {
        settle        {1e9   ns}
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
