# ==========================================================================
# amplifier.tcl          OTA amplifier devices, found by their nets
# ==========================================================================
# The extracted OTA renames and splits its devices, so each device is placed
# in a group by the net on its gate (or, for a resistor, on its ends), with
# the inner net names of cells/ota.spice. The groups are then compared with
# those of the schematic.

source [file join [file dirname [info script]] rewire.tcl]

namespace eval amplifier {
    variable groups {
        pair         gate {inp inn}
        tail         gate {vbn}
        top          gate {vbp}
        pcascode     gate {vbpc}
        ncascode     gate {vbnc}
        bottom       gate {cmfb}
        degeneration end  {da db}
    }
    # OTA devices that are not summed
    variable others {
        switch       gate {ph1 ph1b ph2 ph2b}
    }
    variable tolerance 0.01
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12
                     f 1e-15 a 1e-18 {} 1}
}

proc amplifier::Fail {message} {
    return -code error -errorcode {AMPLIFIER INPUT} "amplifier: $message"
}

# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------
proc amplifier::Number {word what} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa]?)[a-z]*$}
    if {![regexp -nocase $pattern $word - mantissa suffix]} {
        Fail "$what is not a number: \"$word\""
    }
    return [expr {double($mantissa) * [dict get $scales [string tolower $suffix]]}]
}

# The kit's models take sizes in um. A size in metres is converted, as
# signoff does for Magic's netlist.
proc amplifier::Size {word what} {
    set size [Number $word $what]
    if {$size <= 0} {
        Fail "$what is not positive: \"$word\""
    }
    if {$size < 1e-3} {
        set size [expr {$size * 1e6}]
    }
    return $size
}

# One kit device line as a dict: name, kind (mos, resistor or passive),
# model, type, nets, width and length in um, count and members (the
# instances that it stands for, each {name model}). The type is the model,
# but for a poly resistor named for its width, which is compared as the
# plain model of that width, as LVS does.
proc amplifier::Device {line where} {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    set positional {}
    set values {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([a-z_]\w*)=(.+)$} $word - key value]} {
            dict set values $key $value
        } elseif {[dict size $values]} {
            Fail "$where: cannot read \"$word\" in \"$line\""
        } else {
            lappend positional $word
        }
    }
    set name  [lindex $words 0]
    set model [lindex $positional end]
    set nets  [lrange $positional 0 end-1]
    if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
        set kind mos
        set pins 4
    } elseif {[regexp {^sky130_fd_pr__res_} $model]} {
        set kind resistor
        set pins 3
    } elseif {[regexp {^sky130_fd_pr__(cap|diode)_} $model]} {
        return [dict create name $name kind passive model $model nets $nets]
    } else {
        Fail "$where: $name is a \"$model\", which is no kit device"
    }
    if {[llength $nets] != $pins} {
        Fail "$where: $name has [llength $nets] nets, a $model has $pins"
    }
    if {![dict exists $values l]} {
        Fail "$where: $name has no l"
    }
    set length [Size [dict get $values l] "$where: the l of $name"]
    set count 1.0
    if {[dict exists $values m]} {
        set count [Number [dict get $values m] "$where: the m of $name"]
    }

    # The kit's w is the whole channel's. nf only splits it into fingers, so
    # it does not multiply. A poly resistor named for its width may omit w.
    if {[dict exists $values w]} {
        set width [Size [dict get $values w] "$where: the w of $name"]
    } elseif {$kind eq "resistor" && [regexp {_([0-9]+)p([0-9]+)$} $model - whole fraction]} {
        set width [expr {double("$whole.$fraction")}]
    } else {
        Fail "$where: $name has no w"
    }
    set type $model
    if {$kind eq "resistor"} {
        regsub {_[0-9]+p[0-9]+$} $model {} type
    }
    return [dict create name $name kind $kind model $model type $type nets $nets \
        width $width length $length count $count members [list [list $name $model]]]
}

# Ports and devices of one subcircuit in a file
proc amplifier::read {path cell} {
    if {![file isfile $path]} {
        Fail "no such file: $path"
    }
    set channel [open $path r]
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }
    set ports   {}
    set devices {}
    set inside  0
    set closed  0
    foreach line [rewire::Lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set ports  [lrange $words 2 end]
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set closed 1
            break
        }
        switch -glob -- $first {
            x* {
                lappend devices [Device $line "$path, $cell"]
            }
            r* - c* {
                # wiring: Magic's Cw, and the ties that signoff adds
            }
            default {
                Fail "$path, $cell: cannot place \"$line\""
            }
        }
    }
    if {!$inside} {
        Fail "$path has no subcircuit $cell"
    }
    if {!$closed} {
        Fail "$path: the subcircuit $cell has no .ends"
    }
    return [dict create ports $ports devices $devices]
}

# --------------------------------------------------------------------------
# Grouping
# --------------------------------------------------------------------------
proc amplifier::Group {device table} {
    lassign [dict get $device nets] first second
    foreach {group rule nets} $table {
        if {$rule eq "gate" && [dict get $device kind] eq "mos"} {
            if {$second in $nets} {
                return $group
            }
        } elseif {$rule eq "end" && [dict get $device kind] eq "resistor"} {
            if {$first in $nets || $second in $nets} {
                return $group
            }
        }
    }
    return ""
}

# Merge key of a device: drain and source sorted, as extraction swaps them,
# and a resistor's body left out, as LVS does not compare it
proc amplifier::Terminals {device} {
    lassign [dict get $device nets] first second third fourth
    if {[dict get $device kind] eq "mos"} {
        return [list $second {*}[lsort [list $first $third]] $fourth]
    }
    return [lsort [list $first $second]]
}

# Resistors joined end to end through a net that nothing else touches
proc amplifier::Series {resistors blocked} {
    while 1 {
        set ends {}
        set index 0
        foreach device $resistors {
            foreach net [lrange [dict get $device nets] 0 1] {
                dict lappend ends $net $index
            }
            incr index
        }
        set joined 0
        dict for {net users} $ends {
            if {$net in $blocked || [llength $users] != 2} {
                continue
            }
            lassign $users one two
            set a [lindex $resistors $one]
            set b [lindex $resistors $two]
            if {[dict get $a type] ne [dict get $b type]
                    || ![Same [dict get $a width] [dict get $b width]]
                    || ![Same [dict get $a count] [dict get $b count]]} {
                continue
            }
            set outer {}
            foreach device [list $a $b] {
                lassign [dict get $device nets] first second
                lappend outer [expr {$first eq $net ? $second : $first}]
            }
            dict set a nets [list {*}$outer [lindex [dict get $a nets] 2]]
            dict set a length [expr {[dict get $a length] + [dict get $b length]}]
            dict set a members [concat [dict get $a members] [dict get $b members]]
            lset resistors $one $a
            set resistors [lreplace $resistors $two $two]
            set joined 1
            break
        }
        if {!$joined} {
            return $resistors
        }
    }
}

proc amplifier::Same {a b} {
    expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}
}

proc amplifier::Within {a b} {
    variable tolerance
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# The amplifier devices of a netlist read by amplifier::read, merged: a list
# of dicts with group, model, terminals, length, width (w times m, summed
# over parallel devices and, for a resistor, its width times the number in
# parallel) and members (each {name model}). A device whose drain and source
# (or ends) share a net is a dummy and is dropped.
proc amplifier::select {netlist where} {
    variable groups
    variable others
    set blocked [dict get $netlist ports]
    set transistors {}
    set resistors   {}
    foreach device [dict get $netlist devices] {
        lassign [dict get $device nets] first second third
        switch [dict get $device kind] {
            passive {
                lappend blocked {*}[dict get $device nets]
            }
            mos {
                lappend blocked {*}[dict get $device nets]
                if {$first ne $third} {
                    lappend transistors $device
                }
            }
            resistor {
                if {$first ne $second} {
                    lappend resistors $device
                }
            }
        }
    }

    # parallel devices
    set merged {}
    foreach device [concat $transistors [Series $resistors $blocked]] {
        set group [Group $device $groups]
        if {$group eq ""} {
            if {[Group $device $others] eq ""} {
                Fail "$where: [dict get $device name] ([dict get $device model]\
                    on [join [dict get $device nets]]) fits no group"
            }
            continue
        }
        set model     [dict get $device type]
        set terminals [Terminals $device]
        set length    [dict get $device length]
        set width     [expr {[dict get $device width] * [dict get $device count]}]
        set index 0
        foreach entry $merged {
            if {[dict get $entry group] eq $group && [dict get $entry model] eq $model
                    && [dict get $entry terminals] eq $terminals
                    && [Same [dict get $entry length] $length]} {
                break
            }
            incr index
        }
        if {$index == [llength $merged]} {
            lappend merged [dict create group $group model $model terminals $terminals \
                length $length width 0.0 members {}]
        }
        set entry [lindex $merged $index]
        dict set entry width [expr {[dict get $entry width] + $width}]
        dict lappend entry members {*}[dict get $device members]
        lset merged $index $entry
    }
    return [lsort -command amplifier::Order $merged]
}

proc amplifier::Order {a b} {
    foreach key {group terminals model length} {
        set order [string compare [dict get $a $key] [dict get $b $key]]
        if {$order} {
            return $order
        }
    }
    return 0
}

# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------
proc amplifier::Describe {entry} {
    set terminals [dict get $entry terminals]
    if {[llength $terminals] == 4} {
        lassign $terminals gate one two body
        set nets "gate $gate, channel $one $two, body $body"
    } else {
        set nets "ends [join $terminals]"
    }
    format "%s %s (%s, L %.4g, W %.4g)" [dict get $entry group] \
        [dict get $entry model] $nets [dict get $entry length] [dict get $entry width]
}

# Differences between two merged sets, as sentences
proc amplifier::compare {reference found} {
    set unmatched $found
    set differences {}
    foreach wanted $reference {
        set candidates {}
        set index 0
        foreach entry $unmatched {
            if {[dict get $entry group] eq [dict get $wanted group]
                    && [dict get $entry model] eq [dict get $wanted model]
                    && [dict get $entry terminals] eq [dict get $wanted terminals]} {
                if {[Within [dict get $entry length] [dict get $wanted length]]} {
                    set candidates [linsert $candidates 0 $index]
                } else {
                    lappend candidates $index
                }
            }
            incr index
        }
        if {![llength $candidates]} {
            lappend differences "missing [Describe $wanted]"
            continue
        }
        set index [lindex $candidates 0]
        set entry [lindex $unmatched $index]
        set unmatched [lreplace $unmatched $index $index]
        if {![Within [dict get $entry length] [dict get $wanted length]]
                || ![Within [dict get $entry width] [dict get $wanted width]]} {
            lappend differences [format "%s where the schematic has L %.4g, W %.4g" \
                [Describe $entry] [dict get $wanted length] [dict get $wanted width]]
        }
    }
    foreach entry $unmatched {
        lappend differences "extra [Describe $entry]"
    }
    return $differences
}

# The amplifier devices of the netlist that is simulated, checked against
# the schematic's
proc amplifier::devices {netlist schematic {cell ota}} {
    variable groups
    set reference [read $schematic $cell]
    set wanted    [select $reference $schematic]
    set present {}
    foreach entry $wanted {
        dict set present [dict get $entry group] 1
    }
    foreach {group rule nets} $groups {
        if {![dict exists $present $group]} {
            Fail "$schematic has no $group device (by $rule on [join $nets /])"
        }
    }
    set simulated [read $netlist $cell]
    if {[dict get $simulated ports] ne [dict get $reference ports]} {
        Fail "$netlist: the ports of $cell are not the schematic's"
    }
    set found [select $simulated $netlist]
    set differences [compare $wanted $found]
    if {[llength $differences]} {
        Fail "the amplifier of $netlist is not the schematic's:\n  [join $differences "\n  "]"
    }
    return $found
}

# --------------------------------------------------------------------------
# Noise vectors
# --------------------------------------------------------------------------
# ngspice names a MOSFET's noise onoise.m.PATH.NAME.mMODEL, with the flicker
# part in NAME.1overf, and a resistor's onoise_r.PATH.NAME, with the flicker
# part in NAME_1overf. A kit poly resistor holds the two resistors rhead and
# rbody, one level further down (x0) where the model is named for its width.
proc amplifier::vectors {devices path} {
    set vectors {}
    foreach entry $devices {
        foreach member [dict get $entry members] {
            lassign $member name model
            if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
                set total "onoise.m.$path.$name.m$model"
                lappend vectors [list transistor $total $total.1overf]
                continue
            }
            if {[regexp {^sky130_fd_pr__res_high_po_[0-9]+p[0-9]+$} $model]} {
                set inner $name.x0
            } elseif {$model eq "sky130_fd_pr__res_high_po"} {
                set inner $name
            } else {
                Fail "no noise vectors are known for a $model"
            }
            foreach part {rbody rhead} {
                set total "onoise_r.$path.$inner.$part"
                lappend vectors [list resistor $total ${total}_1overf]
            }
        }
    }
    return $vectors
}

# One line a merged device, for the bench's log
proc amplifier::table {devices} {
    set lines {}
    foreach entry $devices {
        lappend lines [format "%-13s %-30s %-30s %8.4g %8.4g  %s" [dict get $entry group] \
            [dict get $entry model] [join [dict get $entry terminals]] \
            [dict get $entry length] [dict get $entry width] \
            [join [lmap member [dict get $entry members] {lindex $member 0}]]]
    }
    return [join $lines \n]
}
