# ----------------------------------------------------------------------
# helpers.tcl  shared fixtures for the design tests
# ----------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set project [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $project design gmid.tcl]
source [file join $project design sweep.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gmid-test-[pid]]
file mkdir $scratch

proc scratch_file {name text} {
    set file [file join $::scratch $name]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc remove_scratch {} {
    file delete -force $::scratch
}

# Synthetic device: gm/ID falls linearly from 30 to 10 S/A over VGS 0.3 to
# 0.8 V, the drain current rises exponentially, fT is constant and gds,
# gmb, Cgd and the drain and source capacitances are zero. Every VDS and
# VSB curve is the same unless vdsat or gdsid (gds/ID) give one value per
# VDS.
proc synthetic_table {name args} {
    set options [dict merge {lengths {1} vds {0 2} vsb {0 1} ft 1e8 vdsat {} gdsid {}} $args]
    set wt [expr {2.0 * 3.14159265358979 * [dict get $options ft]}]
    set lines [list "# device synthetic" \
        [join {l vds vsb vgs id gm gmb gds cgg cgs cgd cdd css vth vdsat} \t]]
    foreach l [dict get $options lengths] {
        set index 0
        foreach vds [dict get $options vds] {
            set vdsat [lindex [dict get $options vdsat] $index]
            if {$vdsat eq ""} {
                set vdsat 0.1
            }
            set gdsid [lindex [dict get $options gdsid] $index]
            if {$gdsid eq ""} {
                set gdsid 0
            }
            incr index
            foreach vsb [dict get $options vsb] {
                for {set step 0} {$step <= 10} {incr step} {
                    set vgs [expr {0.3 + 0.05 * $step}]
                    set gmid [expr {30.0 - 40.0 * ($vgs - 0.3)}]
                    set id [expr {1e-9 * exp(20.0 * $step * 0.05)}]
                    set gm [expr {$gmid * $id}]
                    set cgg [expr {$gm / $wt}]
                    set gds [expr {$gdsid * $id}]
                    lappend lines [join [list $l $vds $vsb [format %.2f $vgs] \
                        $id $gm 0 $gds $cgg $cgg 0 0 0 0.4 $vdsat] \t]
                }
            }
        }
    }
    return [scratch_file $name [join $lines \n]\n]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Default spec with every length at 1 um, the synthetic tables' length,
# no degeneration, the centred cascode bias, a switch of 1 kohm and
# neither the flow's UGF error nor a tail error
proc synthetic_spec {{changes {}}} {
    set spec [gmid::default_spec]
    foreach group {cells bias} {
        foreach role [dict keys [dict get $spec $group]] {
            dict set spec $group $role l 1
        }
    }
    dict set spec input_lengths {1}
    dict set spec cascode_bias centred
    dict set spec fu_error 1.0
    dict set spec tail_error 0.0
    dict set spec resistor 0
    dict set spec resistor_noise 0
    return [dict merge $spec $changes]
}

# Table directory laid out as the sizing script reads it, every device and
# unit synthetic, with the lengths of the default spec
proc synthetic_directory {name args} {
    set directory [file join $::scratch $name]
    file mkdir $directory
    set lengths {0.25 0.5 1 4 8}
    set spec [gmid::default_spec]
    foreach corner {ss_85 ss_m40 tt_27 tt_85} {
        foreach device {nfet_01v8_lvt nfet_01v8 pfet_01v8} {
            file rename -force [synthetic_table $name.tsv lengths $lengths {*}$args] \
                [file join $directory $device.$corner.tsv]
        }
        foreach {device w l} [gmid::unit_geometries $spec] {
            file rename -force [synthetic_table $name.tsv lengths [list $l] {*}$args] \
                [file join $directory [gmid::unit_stem $device $w $l].$corner.tsv]
        }
        scratch_file $name/tgate.$corner.tsv "vdd\tron\n1.62\t1000\n"
    }
    foreach device {nfet_01v8_lvt nfet_01v8 pfet_01v8} {
        set lines [list [join {l vds vgs gmid gamma} \t]]
        foreach l $lengths {
            foreach vds {0.2 1.0} {
                foreach gmid {30 20 10} vgs {0.3 0.55 0.8} {
                    lappend lines [join [list $l $vds $vgs $gmid 1.0] \t]
                }
            }
        }
        scratch_file $name/$device.ss_85.noise.tsv [join $lines \n]\n
    }
    return $directory
}
