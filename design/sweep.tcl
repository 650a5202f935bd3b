# ----------------------------------------------------------------------
# sweep.tcl  ngspice characterization deck and table writer
# ----------------------------------------------------------------------

namespace eval sweep {
    variable kit [file join \
        [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech combined sky130.lib.spice]
    variable switch [file join [file dirname [file dirname [file normalize [info script]]]] \
        cells tgate.spice]
    variable width 5

    # device        polarity  lengths (um)
    variable devices {
        nfet_01v8_lvt  n  {0.15 0.25 0.5 1 2 4}
        nfet_01v8      n  {0.15 0.25 0.5 1 2 4 8}
        pfet_01v8      p  {0.15 0.25 0.5 1 2 4}
    }
    # Cascodes at the swing ends can sit below 0.1 V and the input pair
    # near 1.2 V, so the grid is dense at low VDS and reaches 1.5 V.
    variable vds_grid {0.05 0.075 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.7 1.0 1.5}
    variable vsb_grid {0 0.2 0.4 0.6}
    variable vgs_step 0.01
    variable vgs_stop 1.8

    # Thermal noise is taken at 1 GHz, above the flicker corner, from the
    # kit's own noise model, whose gamma differs strongly from 2/3.
    variable noise_vds  {0.2 1.0}
    variable noise_vgs  {0.25 1.5 0.05}
    variable noise_freq 1e9

    # Cells swept at the width of one finger, each {device w l}. The kit's
    # bins move the VGS of a narrow device by 20 to 60 mV from that of a
    # 5 um device at the same current density. luts.tcl fills the list
    # from the sizing specification.
    variable units {}

    # name     corner  temperature  supply  noise
    variable corners {
        ss_85   ss   85  1.62  1
        tt_27   tt   27  1.80  1
        ss_m40  ss  -40  1.62  1
        tt_85   tt   85  1.80  1
    }

    variable raw_params {
        id gm gmbs gds vth vdsat cgg cgs cgd cgb cdd css
        cgso cgdo cgbo capbd capbs
    }
    variable columns {
        l vds vsb vgs id gm gmb gds cgg cgs cgd cdd css vth vdsat
    }
    variable noise_columns {l vds vgs gmid gamma}
    variable boltzmann 1.380649e-23
}

proc sweep::fmt {value} {
    return [string map {. p - m} [format %g $value]]
}

proc sweep::instance_name {device l vds vsb {w ""}} {
    set size [expr {$w eq "" ? "" : "_w[fmt $w]"}]
    return "x[string map {_ {}} $device]${size}_l[fmt $l]_d[fmt $vds]_b[fmt $vsb]"
}

proc sweep::model_path {device l vds vsb {w ""}} {
    return "m.[instance_name $device $l $vds $vsb $w].msky130_fd_pr__$device"
}

proc sweep::unit_name {device w l} {
    return "${device}_w[fmt $w]_l[fmt $l]"
}

proc sweep::polarity {device} {
    variable devices
    foreach {name polarity lengths} $devices {
        if {$name eq $device} {
            return $polarity
        }
    }
    error "unknown device $device"
}

proc sweep::noise_name {device l vds} {
    return "xz[string map {_ {}} $device]_l[fmt $l]_d[fmt $vds]"
}

proc sweep::noise_points {} {
    variable noise_vgs
    lassign $noise_vgs start stop step
    set points {}
    for {set index 0} {$start + $index * $step <= $stop + 1e-9} {incr index} {
        lappend points [format %.3f [expr {$start + $index * $step}]]
    }
    return $points
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

proc sweep::junctions {width} {
    set area      [format %.4g [expr {$width * 0.29}]]
    set perimeter [format %.4g [expr {2 * ($width + 0.29)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

proc sweep::deck {corner temperature raw_file {supply 1.8}} {
    variable kit
    variable switch
    variable width
    variable devices
    variable units
    variable vds_grid
    variable vsb_grid
    variable vgs_step
    variable vgs_stop
    variable raw_params

    set lines [list "* gm/ID characterization, corner $corner, $temperature C"]
    lappend lines ".lib $kit $corner" ".temp $temperature" ".include $switch" ""

    lappend lines "* gate drive" "vgn gn 0 0 ac 1" "egp gp 0 gn 0 -1" ""
    lappend lines "* drain and body bias"
    foreach vds $vds_grid {
        lappend lines "vdn[fmt $vds] dn[fmt $vds] 0 $vds"
        lappend lines "vdp[fmt $vds] dp[fmt $vds] 0 -$vds"
    }
    foreach vsb $vsb_grid {
        lappend lines "vbn[fmt $vsb] bn[fmt $vsb] 0 -$vsb"
        lappend lines "vbp[fmt $vsb] bp[fmt $vsb] 0 $vsb"
    }
    lappend lines ""

    lappend lines "* devices under test"
    set saves {}
    set sizes {}
    foreach {device polarity lengths} $devices {
        foreach l $lengths {
            lappend sizes $device $polarity $l $width ""
        }
    }
    foreach {device w l} $units {
        lappend sizes $device [polarity $device] $l $w $w
    }
    foreach {device polarity l w size} $sizes {
        foreach vds $vds_grid {
            foreach vsb $vsb_grid {
                set name [instance_name $device $l $vds $vsb $size]
                lappend lines [format "%s d%s[fmt $vds] g%s 0 b%s[fmt $vsb]\
                    sky130_fd_pr__%s w=%g l=%g nf=1 %s" \
                    $name $polarity $polarity $polarity $device $w $l [junctions $w]]
                set path [model_path $device $l $vds $vsb $size]
                foreach param $raw_params {
                    lappend saves "@$path\[$param\]"
                }
            }
        }
    }
    lappend lines ""

    # The switch sits at half the supply with 1 mV across it, so its
    # current gives the on-resistance of the filter's switches at vcm.
    lappend lines "* switch at half the supply" "vswe swe 0 $supply" \
        "vswa swa 0 [expr {$supply / 2.0}]" "vswb swb 0 [expr {$supply / 2.0 + 1e-3}]" \
        "xswitch swa swb swe 0 swe 0 tgate" ""
    lappend saves "vswb#branch"

    lappend lines ".control" "set num_threads=1"
    while {[llength $saves] > 0} {
        lappend lines "save [join [lrange $saves 0 7] { }]"
        set saves [lrange $saves 8 end]
    }
    lappend lines "dc vgn 0 $vgs_stop $vgs_step"
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata $raw_file all" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# One noiseless 1 ohm load per polarity and VDS turns the drain noise
# current of every device on it into an output voltage density, and the
# analysis reports each device's channel term separately.
proc sweep::noise_deck {corner temperature} {
    variable kit
    variable width
    variable devices
    variable noise_vds
    variable noise_freq

    set lines [list "* thermal noise characterization, corner $corner, $temperature C"]
    lappend lines ".lib $kit $corner" ".temp $temperature" ""
    lappend lines "* gate drive" "vgn gn 0 0 ac 1" "egp gp 0 gn 0 -1" ""

    lappend lines "* loads and devices"
    set runs {}
    set probes {}
    foreach vds $noise_vds {
        foreach polarity {n p} {
            set sign [expr {$polarity eq "n" ? "" : "-"}]
            set node "z$polarity[fmt $vds]"
            lappend lines "v$node $node 0 $sign$vds"
            lappend lines "r$node $node o$node 1 noisy=0"
            lappend runs "noise v(o$node) vgn dec 1 $noise_freq $noise_freq 1"
        }
        foreach {device polarity lengths} $devices {
            foreach l $lengths {
                set name [noise_name $device $l $vds]
                lappend lines [format "%s oz%s[fmt $vds] g%s 0 0\
                    sky130_fd_pr__%s w=%g l=%g nf=1 %s" \
                    $name $polarity $polarity $device $width $l [junctions $width]]
                foreach param {gm id} {
                    lappend probes "@m.$name.msky130_fd_pr__$device\[$param\]"
                }
            }
        }
    }
    lappend lines ""

    lappend lines ".control" "set num_threads=1"
    lappend lines "foreach vgs [noise_points]" "alter vgn dc = \$vgs" "op"
    lappend lines "echo noise-point \$vgs"
    while {[llength $probes] > 0} {
        lappend lines "print [join [lrange $probes 0 7] { }]"
        set probes [lrange $probes 8 end]
    }
    foreach run $runs {
        lappend lines $run "print all" "destroy all"
    }
    lappend lines "end" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------
# Raw data to tables
# ----------------------------------------------------------------------

proc sweep::read_raw {raw_file} {
    if {![file readable $raw_file]} {
        error "sweep data $raw_file is missing"
    }
    set channel [open $raw_file r]
    set text [read $channel]
    close $channel

    set rows [split [string trim $text] \n]
    if {[llength $rows] < 2} {
        error "sweep data $raw_file holds no data rows"
    }
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    set data {}
    foreach row [lrange $rows 1 end] {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $header]} {
            error "sweep data $raw_file has a row of [llength $values]\
                fields under a header of [llength $header]"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "sweep data $raw_file holds a non-numeric field '$value'"
            }
        }
        lappend data $values
    }
    return [list $header $data]
}

# Fold the raw BSIM4 outputs into magnitudes per micrometre of width. The
# intrinsic capacitances exclude overlap and junction parts, which are
# added here, and cgs, cgd are transcapacitances of opposite sign.
proc sweep::table_rows {header data device lengths {size ""}} {
    variable width
    variable vds_grid
    variable vsb_grid
    variable raw_params

    set column [dict create]
    set index 0
    foreach name $header {
        if {![dict exists $column $name]} {
            dict set column $name $index
        }
        incr index
    }

    set rows {}
    foreach l $lengths {
        foreach vds $vds_grid {
            foreach vsb $vsb_grid {
                set path [model_path $device $l $vds $vsb $size]
                set where {}
                foreach param $raw_params {
                    set key "@$path\[$param\]"
                    if {![dict exists $column $key]} {
                        error "sweep data lacks $key"
                    }
                    lappend where [dict get $column $key]
                }
                foreach values $data {
                    set vgs [format %.4f [lindex $values 0]]
                    foreach param $raw_params position $where {
                        set raw($param) [lindex $values $position]
                    }
                    set cgg [expr {$raw(cgg) + $raw(cgso) + $raw(cgdo) + $raw(cgbo)}]
                    set cgs [expr {$raw(cgso) - $raw(cgs)}]
                    set cgd [expr {$raw(cgdo) - $raw(cgd)}]
                    set cdd [expr {$raw(cdd) + $raw(cgdo) + $raw(capbd)}]
                    set css [expr {$raw(css) + $raw(cgso) + $raw(capbs)}]
                    set row [list $l $vds $vsb $vgs]
                    set scale [expr {$size eq "" ? $width : $size}]
                    foreach value [list $raw(id) $raw(gm) $raw(gmbs) $raw(gds) \
                            $cgg $cgs $cgd $cdd $css] {
                        lappend row [format %.6e [expr {abs($value) / $scale}]]
                    }
                    lappend row [format %.5f [expr {abs($raw(vth))}]]
                    lappend row [format %.5f [expr {abs($raw(vdsat))}]]
                    lappend rows $row
                }
            }
        }
    }
    return $rows
}

# A table file: comment lines, a header of column names, tab-separated rows
proc sweep::write_tsv {file comments columns rows} {
    set channel [open $file w]
    foreach comment $comments {
        puts $channel "# $comment"
    }
    puts $channel [join $columns \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
}

proc sweep::write_table {file device corner temperature rows {size ""}} {
    variable columns
    variable width
    write_tsv $file [list "device sky130_fd_pr__$device" "corner $corner" \
        "temperature $temperature" "width [expr {$size eq "" ? $width : $size}]" \
        "units V and um, all other columns per um of width"] $columns $rows
}

proc sweep::table_file {directory device corner_name} {
    return [file join $directory $device.$corner_name.tsv]
}

proc sweep::switch_file {directory corner_name} {
    return [file join $directory tgate.$corner_name.tsv]
}

# On-resistance of the switch from the current through its 1 mV
proc sweep::switch_resistance {header data} {
    set position [lsearch -exact $header "vswb#branch"]
    if {$position < 0} {
        error "sweep data lacks the switch current"
    }
    set current [expr {abs([lindex $data 0 $position])}]
    if {$current <= 0} {
        error "the switch carries no current"
    }
    return [expr {1e-3 / $current}]
}

# ----------------------------------------------------------------------
# Run one corner
# ----------------------------------------------------------------------

proc sweep::run_corner {directory corner_name} {
    variable corners
    variable devices

    variable units
    variable switch

    set found 0
    foreach {name corner temperature supply noise} $corners {
        if {$name eq $corner_name} {
            set found 1
            break
        }
    }
    if {!$found} {
        error "unknown corner $corner_name"
    }

    set directory [file normalize $directory]
    set raw_file [file join $directory sweep.$corner_name.raw]
    file delete $raw_file
    simulate $directory sweep.$corner_name [deck $corner $temperature $raw_file $supply]
    lassign [read_raw $raw_file] header data
    foreach {device polarity lengths} $devices {
        set rows [table_rows $header $data $device $lengths]
        write_table [table_file $directory $device $corner_name] \
            $device $corner $temperature $rows
    }
    foreach {device w l} $units {
        set rows [table_rows $header $data $device [list $l] $w]
        write_table [table_file $directory [unit_name $device $w $l] $corner_name] \
            $device $corner $temperature $rows $w
    }
    write_tsv [switch_file $directory $corner_name] \
        [list "switch [file tail $switch] at half the supply" "corner $corner" \
            "temperature $temperature"] {vdd ron} \
        [list [list $supply [format %.2f [switch_resistance $header $data]]]]
    file delete $raw_file

    if {$noise} {
        set log_file [simulate $directory noise.$corner_name \
            [noise_deck $corner $temperature]]
        set rows [noise_rows [read_noise_log $log_file] $temperature]
        foreach {device polarity lengths} $devices {
            write_noise_table [noise_file $directory $device $corner_name] \
                $device $corner $temperature [dict get $rows $device]
        }
    }
}

proc sweep::simulate {directory stem text} {
    set directory  [file normalize $directory]
    set deck_file  [file join $directory $stem.spice]
    set log_file   [file join $directory $stem.log]
    set error_file [file join $directory $stem.err]
    set channel [open $deck_file w]
    puts -nonewline $channel $text
    close $channel

    # Warnings go to their own file because, merged, they can split the
    # printed values in mid-line. The run starts in the output directory,
    # where the model check leaves its bsim4v5.out.
    set start [pwd]
    cd $directory
    set failed [catch {exec ngspice -b $deck_file > $log_file 2> $error_file}]
    cd $start
    if {$failed} {
        error "ngspice failed on $deck_file (see $log_file and $error_file)"
    }
    return $log_file
}

# ----------------------------------------------------------------------
# Noise log to tables
# ----------------------------------------------------------------------

# Returns a dict keyed by instance name, each a list of {vgs gm id sid}.
proc sweep::read_noise_log {log_file} {
    if {![file readable $log_file]} {
        error "noise log $log_file is missing"
    }
    set channel [open $log_file r]
    set text [read $channel]
    close $channel

    set number {([-+0-9.eE]+)}
    set points [dict create]
    set vgs ""
    foreach line [split $text \n] {
        if {[regexp "^noise-point $number\$" $line -> value]} {
            if {$vgs ne ""} {
                dict for {name values} $current {
                    dict lappend points $name [list $vgs \
                        [dict get $values gm] [dict get $values id] [dict get $values sid]]
                }
            }
            set vgs $value
            set current [dict create]
        } elseif {[regexp "^@m\\.(\\w+)\\.\\w+\\\[(gm|id)\\\] = $number\$" $line -> name param value]} {
            dict set current $name $param $value
            if {![dict exists $current $name sid]} {
                dict set current $name sid 0.0
            }
        } elseif {[regexp "^onoise\\.m\\.(\\w+)\\.\\w+\\.id = $number\$" $line -> name value]} {
            if {$vgs eq "" || ![dict exists $current $name]} {
                error "noise log $log_file reports $name before its operating point"
            }
            set sum [expr {[dict get $current $name sid] + $value * $value}]
            dict set current $name sid $sum
        }
    }
    if {$vgs eq ""} {
        error "noise log $log_file holds no noise points"
    }
    dict for {name values} $current {
        dict lappend points $name [list $vgs \
            [dict get $values gm] [dict get $values id] [dict get $values sid]]
    }
    return $points
}

# The load is 1 ohm, so the squared output density is the drain current
# noise density in A^2/Hz.
proc sweep::noise_rows {points temperature} {
    variable devices
    variable noise_vds
    variable boltzmann
    set kt [expr {$boltzmann * ($temperature + 273.15)}]
    set rows [dict create]
    foreach {device polarity lengths} $devices {
        dict set rows $device {}
        foreach l $lengths {
            foreach vds $noise_vds {
                set name [noise_name $device $l $vds]
                if {![dict exists $points $name]} {
                    error "noise log lacks the device $name"
                }
                foreach point [dict get $points $name] {
                    lassign $point vgs gm id sid
                    set gm [expr {abs($gm)}]
                    set id [expr {abs($id)}]
                    if {$gm <= 0 || $id <= 0 || $sid <= 0} {
                        continue
                    }
                    dict lappend rows $device [list $l $vds $vgs \
                        [format %.4f [expr {$gm / $id}]] \
                        [format %.4f [expr {$sid / (4.0 * $kt * $gm)}]]]
                }
            }
        }
    }
    return $rows
}

proc sweep::write_noise_table {file device corner temperature rows} {
    variable noise_columns
    variable noise_freq
    write_tsv $file [list "device sky130_fd_pr__$device" "corner $corner" \
        "temperature $temperature" "frequency $noise_freq" \
        "gamma is the drain thermal noise density over 4kT gm"] $noise_columns $rows
}

proc sweep::noise_file {directory device corner_name} {
    return [file join $directory $device.$corner_name.noise.tsv]
}
