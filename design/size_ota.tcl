# ----------------------------------------------------------------------
# size_ota.tcl  unit-count sizing of the folded-cascode OTA
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here gmid.tcl]

proc usage {} {
    puts stderr "usage: tclsh size_ota.tcl ?-luts DIRECTORY? ?-strict 0|1? ?-netlist FILE?\
        ?-bias biasgen|centred?"
    exit 2
}

set directory [file join [file dirname $here] build luts]
set strict 0
set netlist ""
set bias biasgen
if {[llength $argv] % 2} {
    usage
}
foreach {option value} $argv {
    switch -- $option {
        -luts    { set directory $value }
        -strict  { set strict $value }
        -netlist { set netlist $value }
        -bias    { set bias $value }
        default  { usage }
    }
}
if {![string is boolean -strict $strict] || $bias ni {biasgen centred}} {
    usage
}

# Corners of the figure table. The noise bench runs at 85 C, so the hot
# columns are the ones to set beside it.
set columns {tt ss_cold tt_hot ss_hot}

# Missing, garbled or too narrow tables exit 2
set spec [dict replace [gmid::default_spec] cascode_bias $bias]
if {[catch {
    set sets [dict create]
    foreach name [concat [dict get $spec at] [dict get $spec cold] $columns] {
        if {![dict exists $sets $name]} {
            dict set sets $name [gmid::load_corner $directory $spec $name]
        }
    }
    set cold [dict get $sets [dict get $spec cold]]
    set tables [dict merge [dict get $sets [dict get $spec at]] [dict create cold $cold]]
    if {$netlist eq ""} {
        set search [gmid::search $tables $spec]
        set best [dict get $search best]
        set title "Least-current design"
    } else {
        set best [gmid::evaluate $tables $spec [gmid::netlist_design $spec $netlist]]
        set title "Design of [file tail $netlist]"
    }
    set figures [dict create]
    foreach name $columns {
        set local [gmid::at_corner $spec $name]
        set corner [dict merge [dict get $sets $name] [dict create cold $cold]]
        dict set figures $name [gmid::evaluate $corner $local [dict get $best design]]
    }
} message]} {
    puts stderr "size_ota: $message (run make -C design luts)"
    exit 2
}

puts [gmid::report $spec $best [dict filter $figures key tt ss_cold]]
puts ""
set design [dict get $best design]
puts [format "%s at every corner: N = %d, P = %d, input pair %g um by %g um" $title \
    [dict get $design tail_units] [dict get $design top_units] \
    [dict get $design width] [dict get $design length]]
puts [gmid::figure_table $figures]
puts ""
if {$netlist eq ""} {
    puts [format "%d design points searched, %d outside the tables" \
        [dict get $search count] [dict get $search skipped]]
}

set failed [gmid::failures $best]
if {[llength $failed] > 0} {
    puts "failing checks: [join $failed {, }]"
    if {$strict} {
        exit 1
    }
}
