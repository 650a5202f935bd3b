# ============================================================================
#  switches.test  switch groups and on-resistance on known stand-ins
# ============================================================================
# The bench runs in a scratch project whose tgate is a resistor with a known
# law and whose top level holds a known set of switches, so each figure has
# a known answer.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set kit  "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
if {[info exists env(PDK_ROOT)]} {
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}
source [file join $root benches switches.tcl]

# A top level with s1 single and s6 doubled, on one side
set top {
.subckt bonas vdd vss inp outp ph1 ph1b ph2 ph2b
xs1p inp x1p ph1 ph1b vdd vss tgate
xs6p z3p outp ph2 ph2b vdd vss tgate
xs6p2 outp z3p ph2 ph2b vdd vss tgate
xota a b c ota
.ends bonas
}

# Runs the bench in a scratch project; returns {exit figures}
proc runSwitches {top tgate} {
    global root kit env
    set folder [file join [temporaryDirectory] switches[incr ::serial]]
    file delete -force $folder
    file mkdir [file join $folder cells] [file join $folder run] [file join $folder benches]
    foreach {name text} [list bonas.spice $top netlist.spice $tgate header.spice ".lib $kit tt\n.param vdd=1.8\n"] {
        set channel [open [file join $folder [expr {$name eq "bonas.spice" ? "cells" : "run"}] $name] w]
        puts $channel $text
        close $channel
    }
    file copy [file join $root benches cpu.tcl] [file join $folder benches]
    set environment [list SIGNOFF_DIR=[file join $folder run] \
        SIGNOFF_HEADER=[file join $folder run header.spice] \
        SIGNOFF_NETLIST=[file join $folder run netlist.spice]]
    set status [catch {exec sh -c "cd $folder && env $environment tclsh [file join $root benches switches.tcl]" 2>@1} log]
    file delete -force $folder
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
    }
    if {[regexp -line {^the worst switch is (\S+)$} $log - name]} {
        dict set figures worst_switch $name
    }
    return [list $status $figures]
}
set serial 0

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name missing"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$name is $value, expected $expected"
}

# ----------------------------------------------------------------------------
#  Groups
# ----------------------------------------------------------------------------

test groups-parallel {instances on the same nets and enables form one switch} {
    set groups [switches::groups $top]
    list [lsort [dict keys $groups]] [dict get $groups s1p count] [dict get $groups s6p count] \
         [dict get $groups s1p swing] [dict get $groups s6p swing]
} {{s1p s6p} 1 2 0.3 0.4}

test groups-other-enable {the same nets on another phase are another switch} -body {
    switches::groups [string map {"xs6p2 outp z3p ph2 ph2b" "xs6p2 outp z3p ph1 ph1b"} $top]
} -returnCodes error -result {switches: s6p is used for two switches on different nets}

test groups-unknown {a switch with no swing in the table is refused} -body {
    switches::groups [string map {xs1p xs9p} $top]
} -returnCodes error -result {switches: xs9p has no swing in the bench's table}

test groups-unnamed {a tgate not named as a switch is refused} -body {
    switches::groups [string map {xs1p xsw} $top]
} -returnCodes error -result {switches: xsw is not named as a switch (xs<number><side>)}

test groups-none {a top level with no switch is refused} -body {
    switches::groups ".subckt bonas a b\nxota a b ota\n.ends bonas\n"
} -returnCodes error -result {switches: no tgate instance in bonas}

# ----------------------------------------------------------------------------
#  Bench on resistor stand-ins
# ----------------------------------------------------------------------------

set fixed   ".subckt tgate a b en enb vdd vss\nr1 a b 5k\n.ends"
set rising  ".subckt tgate a b en enb vdd vss\nr1 a b r=\{4k + 10k*(v(a)-0.5)\}\n.ends"
set falling ".subckt tgate a b en enb vdd vss\nr1 a b r=\{4k + 10k*(1.3-v(a))\}\n.ends"

test bench-fixed {a 5 kohm cell reads 5 kohm alone and 2.5 kohm doubled} {
    lassign [runSwitches $top $fixed] status figures
    list $status [near $figures ron_s1p_kohm 5.0 0.01] [near $figures ron_s6p_kohm 2.5 0.01] \
         [near $figures ron_kohm 5.0 0.01] [dict get $figures worst_switch]
} {0 ok ok ok s1p}

# s1p sweeps 0.6 to 1.2 V (4 kohm at its mid-swing 0.9 V minus 2,
# 10 kohm at the top); s6p sweeps 0.5 to 1.3 V, doubled (2 to 6 kohm).
test bench-rising {the worst point of each switch's own swing} {
    lassign [runSwitches $top $rising] status figures
    list $status [near $figures ron_s1p_kohm 11.0 0.1] [dict exists $figures ron_s1p_mid_kohm] \
         [near $figures ron_s6p_kohm 6.0 0.1] [near $figures ron_kohm 11.0 0.1]
} {0 ok 0 ok ok}

test bench-falling {the same when the resistance runs the other way} {
    lassign [runSwitches $top $falling] status figures
    list $status [near $figures ron_s1p_kohm 11.0 0.1] [near $figures ron_s6p_kohm 6.0 0.1] \
         [near $figures ron_kohm 11.0 0.1]
} {0 ok ok ok}

# With 4 kohm + 40 kohm/V away from vcm, s1p alone reads 16 kohm and s6p
# doubled 10; with the doubling moved to s1p, s6p alone reads 20 and s1p 8.
set steep ".subckt tgate a b en enb vdd vss\nr1 a b r=\{4k + 40k*abs(v(a)-0.9)\}\n.ends"
set moved [string map {"xs6p2 outp z3p" "xs1p2 x1p inp ph1 ph1b vdd vss tgate\n*"} $top]

test bench-worst-s1p {the worst switch is found} {
    lassign [runSwitches $top $steep] status figures
    list $status [near $figures ron_s1p_kohm 16.0 0.2] [near $figures ron_s6p_kohm 10.0 0.2] \
         [dict get $figures worst_switch] [near $figures ron_kohm 16.0 0.2]
} {0 ok ok s1p ok}

test bench-worst-s6p {the worst switch is found in the other order} {
    lassign [runSwitches $moved $steep] status figures
    list $status [near $figures ron_s1p_kohm 8.0 0.2] [near $figures ron_s6p_kohm 20.0 0.2] \
         [dict get $figures worst_switch] [near $figures ron_kohm 20.0 0.2]
} {0 ok ok s6p ok}

test bench-missing-cell {a netlist with no tgate fails} {
    lassign [runSwitches $top ".subckt other a\n.ends"] status figures
    list [expr {$status != 0}] [dict exists $figures ron_kohm]
} {1 0}

test bench-missing-top {a project with no top level fails} {
    lassign [runSwitches "" $fixed] status figures
    list [expr {$status != 0}] [dict exists $figures ron_kohm]
} {1 0}

cleanupTests
