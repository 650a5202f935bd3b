#!/usr/bin/env tclsh
# ==========================================================================
# characteristics.tcl    datasheet table from a sign-off run
# ==========================================================================
# Usage: tclsh tools/characteristics.tcl VALUES RUN_NAME OUTPUT CONFIG ...

source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval characteristics {
    # where each figure comes from, by the bench that makes it
    variable sources {
        clkgen  schematic
        tgate   schematic
        model   model
    }

    # conditions that a row's places do not show
    variable conditions {
        tail_trim "code read at 1.8 V and 27 C and held, reference at 0.8, 1.0 and 1.2 of nominal and at each seed's worst rounding"
    }
}

proc characteristics::Fail {message} {
    return -code error -errorcode {CHARACTERISTICS INPUT} "characteristics: $message"
}

# --------------------------------------------------------------------------
# Rows of the configurations
# --------------------------------------------------------------------------
# Each [[spec]] block gives name, figure, min, max, unit, about and stretch.
# Keys of other blocks, and array or table values, are not read.
proc characteristics::rows {paths} {
    set rows {}
    foreach path $paths {
        set inside 0
        set number 0
        foreach line [split [files::slurp $path characteristics] \n] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[string index $line 0] eq "\["} {
                set inside [expr {$line eq "\[\[spec\]\]"}]
                if {$inside} {
                    lappend rows [dict create stretch false]
                }
                continue
            }
            if {!$inside} {
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.*)$} $line - key value]} {
                Fail "$path:$number is not a key and value"
            }
            if {$key ni {name figure min max unit about stretch}} {
                continue
            }
            if {[regexp {^"([^"]*)"$} $value - text]} {
                set value $text
            } elseif {![string is double -strict $value] && $value ni {true false}} {
                Fail "$path:$number has an unread value for $key"
            }
            set row [lindex $rows end]
            dict set row $key $value
            lset rows end $row
        }
    }
    foreach row $rows {
        foreach key {name figure unit about} {
            if {![dict exists $row $key]} {
                Fail "a row in $paths has no $key"
            }
        }
    }
    return $rows
}

# --------------------------------------------------------------------------
# Figures of the run
# --------------------------------------------------------------------------
# values.csv holds row,where,value,unit,netlist. Returns a dict from row
# name to a list of {where value}.
proc characteristics::values {path} {
    set values [dict create]
    set lines [split [string trim [files::slurp $path characteristics]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        Fail "$path does not start with the header of values.csv"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            Fail "$path:$number has [llength $fields] fields"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            Fail "$path:$number has no number: $value"
        }
        dict lappend values $row [list $where $value]
    }
    return $values
}

# Conditions, least, typical and greatest of one row's figures. The typical
# value is the one at tt, or the mean of the tt seeds.
proc characteristics::summary {figures} {
    set corners {}
    set temps {}
    set seeds 0
    set typical {}
    set all {}
    foreach figure $figures {
        lassign $figure where value
        lappend all $value
        set words [split $where]
        lappend corners [lindex $words 0]
        if {[regexp {temp=(-?[0-9.]+)} $where - temp]} {
            lappend temps $temp
        }
        if {[regexp {sample (\d+)} $where - sample]} {
            set seeds [expr {max($seeds, $sample)}]
        }
        if {[lindex $words 0] eq "tt"} {
            lappend typical $value
        }
    }
    set corners [lsort -unique $corners]
    set temps [lsort -real -unique $temps]

    set conditions [expr {[llength $corners] == 1 ? [lindex $corners 0] : "[llength $corners] corners"}]
    if {[llength $temps]} {
        append conditions ", [join $temps { and }] C"
    }
    if {$seeds} {
        append conditions ", $seeds seeds"
    }
    set typ ""
    if {[llength $typical]} {
        set typ [Format [expr {[tcl::mathop::+ {*}$typical] / [llength $typical]}]]
    }
    return [list $conditions [Format [tcl::mathfunc::min {*}$all]] $typ \
                 [Format [tcl::mathfunc::max {*}$all]]]
}

proc characteristics::Format {value} {
    return [format %.4g $value]
}

proc characteristics::limit {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[Format [dict get $row min]] to [Format [dict get $row max]]"
    }
    if {[dict exists $row min]} {
        return "at least [Format [dict get $row min]]"
    }
    if {[dict exists $row max]} {
        return "at most [Format [dict get $row max]]"
    }
    Fail "row [dict get $row name] has no limit"
}

proc characteristics::source {row} {
    variable sources
    set bench [lindex [split [dict get $row figure] .] 0]
    if {[dict get $row figure] eq "model.gain_error_db"} {
        return "model and extracted OTA"
    }
    if {[dict exists $sources $bench]} {
        return [dict get $sources $bench]
    }
    return "extracted OTA"
}

# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------
proc characteristics::table {rows values run} {
    variable conditions
    set text ".. Generated by tools/characteristics.tcl, do not edit.\n\n"
    append text ".. list-table:: Electrical characteristics, $run\n"
    append text "   :header-rows: 1\n\n"
    foreach heading {Parameter Conditions Limit Min Typ Max Unit Source} {
        append text [expr {$heading eq "Parameter" ? "   * - " : "     - "}]$heading\n
    }
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $values $name]} {
            Fail "the run holds no figure of row $name"
        }
        set about [dict get $row about]
        if {[dict get $row stretch] eq "true"} {
            append about " (stretch)"
        }
        lassign [summary [dict get $values $name]] where least typical greatest
        if {[dict exists $conditions $name]} {
            append where ", [dict get $conditions $name]"
        }
        set cells [list $about $where [limit $row] $least $typical $greatest \
                        [dict get $row unit] [source $row]]
        set first 1
        foreach cell $cells {
            append text [expr {$first ? "   * - " : "     - "}]$cell\n
            set first 0
        }
    }
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "characteristics.tcl"} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh tools/characteristics.tcl VALUES RUN_NAME OUTPUT CONFIG ..."
        exit 2
    }
    lassign $argv values run output
    if {[catch {
        set text [characteristics::table [characteristics::rows [lrange $argv 3 end]] \
                      [characteristics::values $values] $run]
    } message]} {
        puts stderr $message
        exit 1
    }
    files::spit $output $text
}
