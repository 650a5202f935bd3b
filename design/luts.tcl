# ----------------------------------------------------------------------
# luts.tcl  build the gm/ID tables for every corner
# ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here sweep.tcl]
source [file join $here gmid.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh luts.tcl OUTPUT_DIRECTORY ?CORNER ...?"
    exit 2
}
set directory [lindex $argv 0]
set names [lrange $argv 1 end]
if {[llength $names] == 0} {
    foreach {name corner temperature supply noise} $sweep::corners {
        lappend names $name
    }
}

# Cells of the sizing specification
set sweep::units [gmid::unit_geometries [gmid::default_spec]]

file mkdir $directory
foreach name $names {
    if {[catch {sweep::run_corner $directory $name} message]} {
        puts stderr "luts: $message"
        exit 1
    }
    puts "luts: $name written"
}
