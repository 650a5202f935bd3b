# ============================================================================
#  blocks.test    clock generator bench on known stand-ins
# ============================================================================
# Each case runs the bench deck in a scratch project whose cell is a
# stand-in with known edges, so every figure has a known answer.

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set kit  "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
if {[info exists env(PDK_ROOT)]} {
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# Scratch project with the given cells; returns {exit figures}
proc runBench {bench cells} {
    global root kit
    set folder [file join [temporaryDirectory] $bench[incr ::serial]]
    file delete -force $folder
    file mkdir [file join $folder cells]
    dict for {name text} $cells {
        set channel [open [file join $folder cells $name.spice] w]
        puts $channel $text
        close $channel
    }
    # the clock bench loads its outputs with the product's switches
    if {![dict exists $cells tgate]} {
        file copy [file join $root cells tgate.spice] [file join $folder cells]
    }

    # the kit and supply that signoff would otherwise supply
    set channel [open [file join $root benches $bench.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [join [list [lindex $lines 0] ".lib $kit tt" ".param vdd=1.8" \
        {*}[lrange $lines 1 end]] \n]
    set deck [string map [list {$ROOT} $root] $deck]
    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel

    set status [catch {exec sh -c "cd $folder && ngspice -b deck.sp" 2>@1} log]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $name $value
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

# A pulse that rises at rise and falls at fall (ns within the 1 us period,
# 50 % points, 0.2 ns edges); complements are inverted
proc pulse {node rise fall} {
    set inverted [string match *b $node]
    lassign [expr {$inverted ? {1.8 0} : {0 1.8}}] low high
    if {$rise < $fall} {
        return "v$node $node vss pulse($low $high [expr {$rise - 0.1}]n 0.2n 0.2n [expr {$fall - $rise - 0.2}]n 1u)"
    }
    return "v$node $node vss pulse($high $low [expr {$fall - 0.1}]n 0.2n 0.2n [expr {$rise - $fall - 0.2}]n 1u)"
}

proc standIn {edges {stuck {}}} {
    set lines [list ".subckt clkgen clk ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss"]
    dict for {node times} $edges {
        if {$node eq $stuck} {
            lappend lines "v$node $node vss 0"
        } else {
            lappend lines [pulse $node {*}$times]
        }
    }
    lappend lines "rload vdd vss 1.8meg" ".ends"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
#  Clock generator bench
# ----------------------------------------------------------------------------

# gaps 8 (ph1 to ph2e) and 5 (ph2 to ph1e), leads 3 and 4, skew 0.5
set first {
    ph1 {10 500} ph1b {10.5 499.8} ph1e {10 497} ph1eb {10 497}
    ph2 {508 5}  ph2b {508 5}      ph2e {508 1}  ph2eb {508 1}
}
# gaps 5 and 7, leads 4 and 3, skew 0.7: the worst sides swap
set second {
    ph1 {12 500} ph1b {12 500} ph1e {12 496} ph1eb {12 496}
    ph2 {505 5}  ph2b {505 5}  ph2e {505 2}  ph2eb {505 1.3}
}

test clkgen-first {known edges, shorter gap after ph2} {
    lassign [runBench clkgen [dict create clkgen [standIn $first]]] status figures
    list $status [near $figures nonoverlap_min_ns 5 0.05] [near $figures nonoverlap_max_ns 8 0.05] \
        [near $figures early_min_ns 3 0.05] [near $figures early_max_ns 4 0.05] \
        [near $figures skew_max_ns 0.5 0.05] [near $figures iclk_ua 1.0 0.02] \
        [dict exists $figures cpu_s]
} {0 ok ok ok ok ok ok 1}

test clkgen-second {known edges, worst sides swapped} {
    lassign [runBench clkgen [dict create clkgen [standIn $second]]] status figures
    list $status [near $figures nonoverlap_min_ns 5 0.05] [near $figures nonoverlap_max_ns 7 0.05] \
        [near $figures early_min_ns 3 0.05] [near $figures early_max_ns 4 0.05] \
        [near $figures skew_max_ns 0.7 0.05]
} {0 ok ok ok ok ok}

test clkgen-stuck {a stuck early phase withholds its figures and fails} {
    lassign [runBench clkgen [dict create clkgen [standIn $first ph2e]]] status figures
    list [expr {$status != 0}] [dict exists $figures nonoverlap_min_ns] \
        [dict exists $figures early_min_ns]
} {1 0 0}

test clkgen-missing {a missing cell fails} {
    lassign [runBench clkgen [dict create other ".subckt other a\n.ends"]] status figures
    list [expr {$status != 0}] [dict exists $figures nonoverlap_min_ns]
} {1 0}

cleanupTests
