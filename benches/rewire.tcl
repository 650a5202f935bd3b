# ==========================================================================
# rewire.tcl             product netlist with a bench's probes inserted
# ==========================================================================

namespace eval rewire {}

proc rewire::Fail {message} {
    return -code error -errorcode {REWIRE INPUT} "rewire: $message"
}

proc rewire::Read {path} {
    if {![file isfile $path]} {
        Fail "no such file: $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# SPICE lines with their continuations joined, comments dropped
proc rewire::Lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match {\**} [string trimleft $line]]} {
            continue
        }
        set semicolon [string first ";" $line]
        if {$semicolon >= 0} {
            set line [string trimright [string range $line 0 [expr {$semicolon - 1}]]]
        }
        if {[string match {+*} $line]} {
            if {![llength $lines]} {
                Fail "a continuation line comes first"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

# Port names of a subcircuit
proc rewire::Ports {text name} {
    foreach line [Lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"
                && [lindex $words 1] eq $name} {
            return [lrange $words 2 end]
        }
    }
    Fail "no subcircuit $name"
}

# The top subcircuit with the nets on some pins of one instance renamed and
# the bench's own lines added. Every other line is kept as it is, so the
# bench simulates the product's wiring.
proc rewire::subcircuit {text top instance cell cellText renames extra} {
    set pins [Ports $cellText $cell]
    set output {}
    set inside 0
    set found 0
    foreach line [Lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $top} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            foreach added $extra {
                lappend output $added
            }
            lappend output $line
            set inside 0
            continue
        } elseif {$inside && $first eq [string tolower $instance]} {
            if {[lindex $words end] ne $cell} {
                Fail "$instance is a [lindex $words end], not a $cell"
            }
            set nets [lrange $words 1 end-1]
            if {[llength $nets] != [llength $pins]} {
                Fail "$instance has [llength $nets] nets for the [llength $pins] pins of $cell"
            }
            dict for {pin net} $renames {
                set index [lsearch -exact $pins $pin]
                if {$index < 0} {
                    Fail "$cell has no pin $pin"
                }
                lset nets $index $net
            }
            set line [join [list [lindex $words 0] {*}$nets $cell]]
            incr found
        }
        if {$inside || $first eq ".subckt" && [lindex $words 1] eq $top} {
            lappend output $line
        }
    }
    if {!$found} {
        Fail "no instance $instance in $top"
    }
    return "[join $output \n]\n"
}

# The same, read from the cells folder
proc rewire::bonas {root renames extra} {
    set text     [Read [file join $root cells bonas.spice]]
    set cellText [Read [file join $root cells ota.spice]]
    return [subcircuit $text bonas xota ota $cellText $renames $extra]
}

# Deck head: kit, cells, the rewired filter and its bench. Probe sources
# take their AC values from vacp, vacn, iacp and iacn.
proc rewire::deck {title circuit root} {
    global env
    set deck "* $title\n"
    append deck ".include $env(SIGNOFF_HEADER)\n"
    append deck ".include $env(SIGNOFF_NETLIST)\n"
    append deck ".param vacp=0 vacn=0 iacp=0 iacn=0\n"
    append deck $circuit
    append deck ".include $root/benches/fixture.inc\n"
    append deck "vsp srcp vcmsrc 0 ac 1\nvsn srcn vcmsrc 0\n"
    append deck ".control\nset projroot = \"$root\"\n.endc\n"
    return $deck
}

# Deck tail: the run's work count (ngspice's iterations and equations since
# the last reset) and CPU seconds, then the end
proc rewire::finish {root} {
    return ".control\nrusage totiter equations\nshell tclsh $root/benches/cpu.tcl\n.endc\n.end\n"
}

# Runs the deck in the current folder and returns its log. Any ngspice
# error ends the bench. ngspice writes its output a line at a time, as
# signoff runs its decks, so that what a shell command prints from inside
# the run (benches/cpu.tcl) cannot land in the middle of one of its lines.
proc rewire::run {name deck} {
    set channel [open $name.sp w]
    puts -nonewline $channel $deck
    close $channel
    catch {exec stdbuf -oL ngspice -b $name.sp 2>@1} log
    set channel [open $name.log w]
    puts $channel $log
    close $channel
    if {[regexp -line {^\s*Error\y.*$} $log line]} {
        puts stderr "$name: $line"
        exit 1
    }
    return $log
}
