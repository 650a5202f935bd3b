#!/usr/bin/env tclsh
# ==========================================================================
# switches.tcl           on-resistance of every switch as the filter builds it
# ==========================================================================

source [file join [file dirname [info script]] rewire.tcl]

namespace eval switches {
    # Swing around vcm that each switch's terminals see, in V
    variable swings {
        s1 0.3  s2 0.3
        s3 0.1  s4 0.1  s5 0.1  s7 0.1
        s6 0.4  s8 0.4
    }
}

proc switches::Fail {message} {
    return -code error -errorcode {SWITCHES INPUT} "switches: $message"
}

# Groups of tgate instances in the top level: instances on the same two nets
# with the same enables are one switch. Returns a dict from the first
# instance's switch name (s1p, s6n, ...) to {a b count swing}.
proc switches::groups {text} {
    variable swings
    set groups [dict create]
    set keys [dict create]
    set inside 0
    foreach line [rewire::Lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "bonas"} {
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        }
        if {!$inside || [lindex $words end] ne "tgate"} {
            continue
        }
        if {[llength $words] != 8} {
            Fail "[lindex $words 0] has [expr {[llength $words] - 2}] nets, a tgate has 6"
        }
        lassign $words instance a b en enb
        if {![regexp {^x(s\d+)([pn]?)} [string tolower $instance] - base side]} {
            Fail "$instance is not named as a switch (xs<number><side>)"
        }
        if {![dict exists $swings $base]} {
            Fail "$instance has no swing in the bench's table"
        }
        set key [list {*}[lsort [list $a $b]] $en $enb]
        if {[dict exists $keys $key]} {
            set name [dict get $keys $key]
            dict set groups $name count [expr {[dict get $groups $name count] + 1}]
            continue
        }
        set name $base$side
        if {[dict exists $groups $name]} {
            Fail "$name is used for two switches on different nets"
        }
        dict set keys $key $name
        dict set groups $name [dict create a $a b $b count 1 swing [dict get $swings $base]]
    }
    if {![dict size $groups]} {
        Fail "no tgate instance in bonas"
    }
    return $groups
}

# Deck: each switch, with all its instances in parallel and its enables on,
# carries 10 mV while its common voltage sweeps its own swing around vdd/2.
# The sweep variable runs from -1 to 1.
proc switches::deck {groups header netlist root} {
    set deck "* on-resistance of every switch\n.include $header\n.include $netlist\n"
    append deck "vdd vdd 0 {vdd}\nvcm cm 0 {vdd/2}\nvoffset offset 0 0\n"
    set names [lsort [dict keys $groups]]
    foreach name $names {
        dict with groups $name {
            append deck "e$name a$name cm offset 0 $swing\nvt$name b$name a$name 10m\n"
            for {set index 1} {$index <= $count} {incr index} {
                append deck "x${name}_$index a$name b$name vdd 0 vdd 0 tgate\n"
            }
        }
    }
    append deck ".control\nset num_threads=1\ndc voffset -1 1 0.02\n"
    foreach name $names {
        append deck "let r$name = 0.01 / (-i(vt$name))\n"
        append deck "let worst$name = vecmax(r$name) / 1k\n"
        append deck "print worst$name\n"
    }
    append deck ".endc\n[rewire::finish $root]"
    return $deck
}

# Figures from the log: each switch's worst resistance over its swing, and
# the worst of all
proc switches::figures {log groups} {
    set lines {}
    set worsts {}
    foreach name [lsort [dict keys $groups]] {
        if {![regexp -line "^worst$name = (\\S+)" $log - worst]
                || ![string is double -strict $worst] || !($worst > 0)} {
            Fail "no worst resistance of $name in the log"
        }
        lappend lines [format "ron_%s_kohm = %.3f" $name $worst]
        lappend worsts [list $worst $name]
    }
    lassign [lindex [lsort -real -decreasing -index 0 $worsts] 0] value name
    lappend lines "the worst switch is $name" [format "ron_kohm = %.3f" $value]
    return $lines
}

proc switches::main {root} {
    global env
    set groups [groups [rewire::Read [file join $root cells bonas.spice]]]
    cd $env(SIGNOFF_DIR)
    set log [rewire::run switches [deck $groups $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]]
    foreach line [figures $log $groups] {
        puts $line
    }
}

if {[info exists ::argv0]
    && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {switches::main [pwd]} message]} {
        puts stderr $message
        exit 1
    }
}
